cmp_tran  comparator delay and carrier ripple rejection
* ============================================================================
* cmp_tran.sp  comparator delay at 2 mV and ripple rejection
* ============================================================================

.include ../cells/bias.spice
.include ../cells/comparator.spice

.param ripple = 0
.param offset = -2m
.param step   = 4m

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
* Each input comes through 10 kOhm onto the detector's 10 pF hold capacitor.
* inp steps by 4 mV, from 2 mV below inn to 2 mV above, and back.

Vinn   srcn 0 0.5
Vinp   srcp 0 pwl(0 {0.5+offset} 100u {0.5+offset} 100.1u {0.5+offset+step} 200u {0.5+offset+step} 200.1u {0.5+offset})
Vrip   srcr srcp sin(0 {ripple} 125k)
Rinn   srcn inn 10k
Rinp   srcr inp 10k
Cinn   inn  0   10p
Cinp   inp  0   10p

* The slicer inputs sit 10 mV apart on the high side, at the level of the
* detector's slice nodes, so the output is the wake stage's alone.
Vslm   slice_src_main 0 0.16
Vslh   slice_src_half 0 0.15
Rslm   slice_src_main slice_main 10k
Rslh   slice_src_half slice_half 10k

* ----------------------------------------------------------------------------
* Comparator and load
* ----------------------------------------------------------------------------

Vmeter vdd vddcmp 0
Xcmp   vddcmp 0 inp inn slice_main slice_half hold ibn_cmp out comparator
XLn    outb out 0   0   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XLp    outb out vdd vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cout   out  0 20f
Coutb  outb 0 2f

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
* The comparator's current includes the 20 nA of its ibn_cmp diode.
* toggles counts every crossing of vdd/2 in the ripple run, and one more if
* data starts high.

.control
set num_threads=1
save v(out) v(vdd) i(vmeter)

tran 0.1u 300u
meas tran vsupply find v(vdd) at=1u
let vhalf = 0.5*vsupply
meas tran t_rise when v(out)=$&vhalf rise=1
meas tran t_fall when v(out)=$&vhalf fall=1
let delay_rise_us = (t_rise - 100u)*1e6
let delay_fall_us = (t_fall - 200u)*1e6
print delay_rise_us delay_fall_us
meas tran idle_low avg i(vmeter) from=50u to=95u
meas tran idle_high avg i(vmeter) from=150u to=195u
let cmp_current_na = idle_low*1e9
let cmp_current_high_na = idle_high*1e9
print cmp_current_na cmp_current_high_na

alterparam ripple = 3m
alterparam offset = -1m
alterparam step = 0
reset
tran 0.05u 400u
meas tran vsupply find v(vdd) at=1u
let vhalf = 0.5*vsupply
let high = v(out) gt vhalf
let count = length(high)
let edges = abs(high[1,count-1] - high[0,count-2])
let toggles = mean(edges)*(count-1) + high[0]
meas tran ripple_in pp v(inp) from=200u to=400u
meas tran out_max max v(out) from=0 to=400u
print toggles
.endc

.end
