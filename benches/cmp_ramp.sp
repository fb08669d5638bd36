cmp_ramp  wake stage on a slow falling ramp under carrier ripple
* ============================================================================
* cmp_ramp.sp  toggles of a slow falling ramp with carrier ripple
* ============================================================================

.include ../cells/bias.spice
.include ../cells/comparator.spice

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------

Vsup   vdd  0    {vdd}
Iref   vdd  iref 20n
Rref   vdd  iref 1G
Xbias  vdd 0 iref hold_bias vmid ibn_amp ibn_aux ibp_det ibp_dac ibn_cmp hold_amp bias
XLamp  ibn_amp ibn_amp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLaux  ibn_aux ibn_aux vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLdet  ibp_det ibp_det 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLdac  ibp_dac ibp_dac 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vhold  hold 0 0

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* As in cmp_tran, each input comes through 10 kOhm onto 10 pF. inp starts
* 2 mV above inn and falls at 0.05 mV/us to 2 mV below it, the slowest end of
* a 4 mV pulse, with 3 mV peak of carrier ripple on top.

Vinn   srcn 0 0.5
Vinp   srcp 0 pwl(0 0.502 200u 0.502 280u 0.498 500u 0.498)
Vrip   srcr srcp sin(0 3m 125k)
Rinn   srcn inn 10k
Rinp   srcr inp 10k
Cinn   inn  0   10p
Cinp   inp  0   10p

* The slicer inputs sit 10 mV apart on the high side, so the output is the
* wake stage's alone.
Vslm   slice_src_main 0 0.16
Vslh   slice_src_half 0 0.15
Rslm   slice_src_main slice_main 10k
Rslh   slice_src_half slice_half 10k

* ----------------------------------------------------------------------------
* Comparator and load
* ----------------------------------------------------------------------------

Xcmp   vdd 0 inp inn slice_main slice_half hold ibn_cmp out comparator
XLn    outb out 0   0   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XLp    outb out vdd vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cout   out  0 20f
Coutb  outb 0 2f

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* From 150 us, when the filters have settled on the ripple, out must be high
* and fall exactly once. extra_toggles counts every other crossing of vdd/2,
* and one more if out is low at 150 us.

.control
set num_threads=1
save v(out) v(vdd) v(srcp)
tran 0.05u 500u 0 0.05u
meas tran vsupply find v(vdd) at=1u
let vhalf = 0.5*vsupply
let window = time ge 150u
let high = v(out) gt vhalf
let count = length(high)
let edges = abs(high[1,count-1] - high[0,count-2]) * window[1,count-1]
let crossings = mean(edges)*(count-1)
meas tran start_level find v(out) at=150u
let start_low = start_level lt vhalf
let extra_toggles = abs(crossings - 1) + start_low
meas tran t_fall when v(out)=$&vhalf fall=last
meas tran t_zero when v(srcp)=0.5 fall=1
let trip_delay_us = (t_fall - t_zero)*1e6
print crossings extra_toggles trip_delay_us
.endc

.end
