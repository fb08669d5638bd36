* amp_dc  amplifier headroom and supply current over the supply range
* ============================================================================
* amp_dc.sp  top-source headroom and current from 1.62 to 1.98 V
* ============================================================================
.include ../cells/amp.spice
.include ../cells/detector.spice
.include ../cells/bias.spice

* ----------------------------------------------------------------------------
* Supply and reference
* ----------------------------------------------------------------------------
vsupply  vdd 0 {vdd}
iref_src vdd iref 20n
rref     vdd iref 1g
xbias    vdd 0 iref hold vmid ibn_amp ibn_aux ibp_det ibp_dac ibn_cmp bias

* stand-ins for the DAC and comparator bias diodes
xdac_diode ibp_dac ibp_dac 0   0   sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmp_diode ibn_cmp ibn_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Quiet coil, amplifier on its own supply pin
* ----------------------------------------------------------------------------
.param c_macro = 2.75p
rloss  lf_in_r 0  282.8
lcoil  lf_in_r lf_in 7.2m
ctune  lf_in 0     {225p - c_macro}

vamp     vdd_amp 0 {vdd}
xamp     vdd_amp 0 lf_in amp_out amp_out ibn_amp ibn_aux amp
xdet     vdd 0 amp_out vmid hold ibp_det det_main det_rep detector

.control
set num_threads=1
save i(vamp) v(vdd_amp) v(xamp.xcore.ps) v(amp_out)

* lowest supply first; the headroom figure is the least of the three
alterparam vdd=1.62
reset
tran 1u 1m
meas tran amp_1v62_a avg i(vamp) from=0.5m to=1m
meas tran ps_1v62 avg v(xamp.xcore.ps) from=0.5m to=1m
set ps_1v62 = $&ps_1v62
set amp_1v62_a = $&amp_1v62_a
meas tran out_1v62 avg v(amp_out) from=0.5m to=1m

alterparam vdd=1.8
reset
tran 1u 1m
meas tran amp_1v80_a avg i(vamp) from=0.5m to=1m
meas tran ps_1v80 avg v(xamp.xcore.ps) from=0.5m to=1m
set ps_1v80 = $&ps_1v80
set amp_1v80_a = $&amp_1v80_a

alterparam vdd=1.98
reset
tran 1u 1m
meas tran amp_1v98_a avg i(vamp) from=0.5m to=1m
meas tran ps_1v98 avg v(xamp.xcore.ps) from=0.5m to=1m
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
