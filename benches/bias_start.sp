bias_start  start-up timer release after a supply ramp
* ============================================================================
* bias_start.sp  hold release after 10 us and 10 ms supply ramps
* ============================================================================

.include ../cells/bias.spice

.param ramp = 10u

* ----------------------------------------------------------------------------
* Supply and reference
* ----------------------------------------------------------------------------
* The reference ramps with the supply, as a bench reference fed from the same
* rail would.

Vsup   vdd  0    pwl(0 0 {ramp} {vdd})
Iref   vdd  iref pwl(0 0 {ramp} 20n)
Rref   vdd  iref 1G

Xbias  vdd 0 iref hold vmid ibn_amp ibn_aux ibp_det ibp_dac ibn_cmp hold_amp bias

* ----------------------------------------------------------------------------
* Line loads
* ----------------------------------------------------------------------------

XLamp  ibn_amp ibn_amp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLaux  ibn_aux ibn_aux vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLcmp  ibn_cmp ibn_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLdet  ibp_det ibp_det 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLdac  ibp_dac ibp_dac 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Chold  hold 0 50f
Chold_amp hold_amp 0 10f

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
* Release times count from the moment the supply reaches 90 %. hold_short_*
* is the worst shortfall of hold below vdd from vdd = 1.0 V until 100 us
* before the release. Below 1.0 V the slow, cold PMOS threshold leaves no
* logic working at all.

.control
set num_threads=1
save v(vdd) v(hold) v(hold_amp) v(xbias.tmr) i(vsup)

* 10 us ramp, with steps fine enough to resolve the release edge
tran 1u 30m 0 1u uic
meas tran vfinal find v(vdd) at=29m
let v90 = 0.9*vfinal
let vhalf = 0.5*vfinal
meas tran t_arrive when v(vdd)=$&v90 rise=1
meas tran t_logic when v(vdd)=1.0 rise=1
meas tran t_release when v(hold)=$&vhalf fall=1
let t_check = t_release - 100u
let shortfall = v(vdd) - v(hold)
meas tran hold_short_10us max shortfall from=$&t_logic to=$&t_check
let release_10us_ms = (t_release - t_arrive)*1e3
let v90h = 0.9*vfinal
let v10h = 0.1*vfinal
meas tran t_fall90 when v(hold)=$&v90h fall=last
meas tran t_fall10 when v(hold)=$&v10h fall=last
let hold_fall_us = (t_fall10 - t_fall90)*1e6
meas tran t_release_amp when v(hold_amp)=$&vhalf fall=1
let amp_lead_10us_ms = (t_release - t_release_amp)*1e3
print release_10us_ms hold_short_10us hold_fall_us amp_lead_10us_ms

* 10 ms ramp
alterparam ramp = 10m
reset
tran 5u 40m uic
meas tran vfinal find v(vdd) at=39m
let v90 = 0.9*vfinal
let vhalf = 0.5*vfinal
meas tran t_arrive when v(vdd)=$&v90 rise=1
meas tran t_logic when v(vdd)=1.0 rise=1
meas tran t_release when v(hold)=$&vhalf fall=1
let t_check = t_release - 100u
let shortfall = v(vdd) - v(hold)
meas tran hold_short_10ms max shortfall from=$&t_logic to=$&t_check
let release_10ms_ms = (t_release - t_arrive)*1e3
let release_10ms_from_start_ms = t_release*1e3
meas tran t_release_amp when v(hold_amp)=$&vhalf fall=1
let amp_lead_10ms_ms = (t_release - t_release_amp)*1e3
print release_10ms_ms release_10ms_from_start_ms hold_short_10ms amp_lead_10ms_ms
.endc

.end
