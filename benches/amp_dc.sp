* amp_dc  amplifier headroom and supply current over the supply range
* ============================================================================
* amp_dc.sp  top-source headroom and current from 1.62 to 1.98 V
* ============================================================================
.include ../cells/amp.spice
.include ../cells/detector.spice
.include ../cells/bias.spice
.include harness.spice

* ----------------------------------------------------------------------------
* Supply and reference
* ----------------------------------------------------------------------------
vsupply  vdd 0 {vdd}
iref_src vdd iref 20n
rref     vdd iref 1g
xbias    vdd 0 iref hold vmid ibn_amp ibn_aux ibp_det ibp_dac ibn_cmp hold_amp bias

* stand-ins for the DAC and comparator bias diodes
xdac_diode ibp_dac ibp_dac 0   0   sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmp_diode ibn_cmp ibn_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Quiet coil, amplifier on its own supply pin
* ----------------------------------------------------------------------------
vemf   emf 0 dc 0 ac 1
rloss  lf_in_r emf 282.8
lcoil  lf_in_r lf_in 7.2m
ctune  lf_in 0     {225p - c_macro}

vamp     vdd_amp 0 {vdd}
xamp     vdd_amp 0 lf_in amp_out amp_out ibn_amp ibn_aux hold_amp amp
xdet     vdd 0 amp_out vmid hold ibp_det det_main det_rep slice_main slice_half detector

.control
set num_threads=1

* Rf gate level and time constant at the corner's own supply
* Rf Cf is read from the low corner of amp_out over lf_in, where the pair's
* small-signal resistance meets the whole feedback capacitance (Cf and the
* balance capacitors in series), so it needs no device names.
op
let rf_sink_vds_mv = v(xamp.rfd) * 1e3
let rf_vsg_mv = (v(xamp.rfm) - v(xamp.rfg)) * 1e3
echo "rf_sink_vds_mv = $&rf_sink_vds_mv"
echo "rf_vsg_mv = $&rf_vsg_mv"
ac dec 50 1 100k
let gain = mag(v(amp_out) / v(lf_in))
meas ac gain_mid find gain at=20k
let gain_corner = gain_mid / sqrt(2)
meas ac f_low when gain=gain_corner rise=1
let rf_cf_ms = 1e3 / (2 * pi * f_low)
echo "rf_cf_ms = $&rf_cf_ms"
destroy all

save i(vamp) v(vdd_amp) v(xamp.ps) v(amp_out)

* lowest supply first; the headroom figure is the least of the three
alterparam vdd=1.62
reset
tran 1u 1m
meas tran amp_1v62_a avg i(vamp) from=0.5m to=1m
meas tran ps_1v62 avg v(xamp.ps) from=0.5m to=1m
set ps_1v62 = $&ps_1v62
set amp_1v62_a = $&amp_1v62_a
meas tran out_1v62 avg v(amp_out) from=0.5m to=1m

alterparam vdd=1.8
reset
tran 1u 1m
meas tran amp_1v80_a avg i(vamp) from=0.5m to=1m
meas tran ps_1v80 avg v(xamp.ps) from=0.5m to=1m
set ps_1v80 = $&ps_1v80
set amp_1v80_a = $&amp_1v80_a

alterparam vdd=1.98
reset
tran 1u 1m
meas tran amp_1v98_a avg i(vamp) from=0.5m to=1m
meas tran ps_1v98 avg v(xamp.ps) from=0.5m to=1m
set ps_1v98 = $&ps_1v98
set amp_1v98_a = $&amp_1v98_a

let headroom_mv = (1.62 - $ps_1v62) * 1e3
let headroom_1v80_mv = (1.8 - $ps_1v80) * 1e3
let headroom_1v98_mv = (1.98 - $ps_1v98) * 1e3
let amp_1v62_ua = -$amp_1v62_a * 1e6
let amp_1v80_ua = -$amp_1v80_a * 1e6
let amp_1v98_ua = -$amp_1v98_a * 1e6
let current_max = max(max(amp_1v62_ua, amp_1v80_ua), amp_1v98_ua)
let current_min = min(min(amp_1v62_ua, amp_1v80_ua), amp_1v98_ua)
let current_spread_pct = (current_max - current_min) / amp_1v80_ua * 100
echo "headroom_mv = $&headroom_mv"
echo "headroom_1v80_mv = $&headroom_1v80_mv"
echo "headroom_1v98_mv = $&headroom_1v98_mv"
echo "amp_1v62_ua = $&amp_1v62_ua"
echo "amp_1v80_ua = $&amp_1v80_ua"
echo "amp_1v98_ua = $&amp_1v98_ua"
echo "current_spread_pct = $&current_spread_pct"
.endc
.end
