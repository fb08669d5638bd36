* amp_burst  amplifier output DC under a 2 ms carrier burst
* ============================================================================
* amp_burst.sp  amp_out DC before, during and after a 4 mV burst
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
* Coil with a 2 ms burst
* ----------------------------------------------------------------------------
* The second source starts exactly 250 cycles after the first, in antiphase,
* so the EMF is a clean burst from 0.2 ms to 2.2 ms. 0.206 mV of EMF gives 4 mV
* at lf_in once the tank (Q = 20) has settled.
.param emf_peak = 0.206m
vburst emf  emf2 dc 0 sin(0 {emf_peak}  125k 0.2m)
vstop  emf2 0    dc 0 sin(0 {-emf_peak} 125k 2.2m)
xcoil  emf   lf_in 0 coil

xamp     vdd 0 lf_in amp_out amp_out ibn_amp ibn_aux hold_amp amp
xdet     vdd 0 amp_out vmid hold ibp_det det_main det_rep slice_main slice_half detector

.control
set num_threads=1
save v(lf_in) v(amp_out)
* 20 ns: at 80 ns the rectification on the gigaohm pair was not resolved, and
* the figure read 1.49 mV at tt_1v80_27c against 0.76 mV at 20 ns and 0.72 at 10 ns.
* The run starts from the operating point, where amp_out stays flat, so the
* level before the burst is taken from its first 0.2 ms.
tran 20n 3.3m 0 20n

* averages over whole carrier cycles (25 before, 50 during and after)
meas tran out_before avg v(amp_out) from=0     to=0.2m
meas tran out_during avg v(amp_out) from=1.7m  to=2.1m
meas tran out_after  avg v(amp_out) from=2.9m  to=3.3m
meas tran lf_in_max  max v(lf_in)   from=1.7m  to=2.1m
meas tran lf_in_min  min v(lf_in)   from=1.7m  to=2.1m
meas tran out_max    max v(amp_out) from=1.7m  to=2.1m
meas tran out_min    min v(amp_out) from=1.7m  to=2.1m
let shift_during = abs(out_during - out_before) * 1e3
let shift_after  = abs(out_after - out_before) * 1e3
let dc_shift_mv  = max(shift_during, shift_after)
let lf_in_mv     = (lf_in_max - lf_in_min) / 2 * 1e3
let out_mv       = (out_max - out_min) / 2 * 1e3
let burst_gain_db = 20 * log10(out_mv / lf_in_mv)
echo "dc_shift_mv = $&dc_shift_mv"
echo "shift_during_mv = $&shift_during"
echo "shift_after_mv = $&shift_after"
echo "lf_in_mv = $&lf_in_mv"
echo "out_mv = $&out_mv"
echo "burst_gain_db = $&burst_gain_db"
.endc
.end
