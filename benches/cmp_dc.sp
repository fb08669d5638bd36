cmp_dc  comparator trip point and gain against input common mode
* ============================================================================
* cmp_dc.sp  comparator trip point, gain and held output
* ============================================================================

.include ../cells/bias.spice
.include ../cells/comparator.spice

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
* The bias cell sinks ibn_cmp. hold comes from its own source so that the
* held case can be set without a supply ramp.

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
* Comparator and load
* ----------------------------------------------------------------------------
* inp sits vdiff above inn. data drives one inv_1 input and 20 fF.

Vcm    inn  0   0.5
Vdiff  inp  inn dc 0 ac 1

* The slicer inputs sit 10 mV apart on the high side, at the level of the
* detector's slice nodes, so the output is the wake stage's alone.
Vslm   slice_src_main 0 0.16
Vslh   slice_src_half 0 0.15
Rslm   slice_src_main slice_main 10k
Rslh   slice_src_half slice_half 10k
Xcmp   vdd 0 inp inn slice_main slice_half hold ibn_cmp out comparator
XLn    outb out 0   0   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XLp    outb out vdd vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cout   out  0 20f
Coutb  outb 0 2f

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
* A coarse sweep finds the trip point, a fine one around it gives the gain
* to stage2, and an AC run at the balance point gives the first pole.

.control
set num_threads=1
op
let vsupply = v(vdd)
let vhalf = 0.5*vsupply
set vsupply = "$&vsupply"
set vhalf = "$&vhalf"
set index = 0

foreach cm 0.3 0.5 0.8
  let next = $index + 1
  set index = "$&next"
  alter vcm dc = $cm
  alter vdiff dc = 0
  dc vdiff -5m 5m 10u
  meas dc trip when v(out)=$vhalf
  let low = trip - 200u
  let high = trip + 200u
  let trip_mv = trip*1e3
  set trip_$index = "$&trip_mv"
  dc vdiff $&low $&high 1u
  let slope = abs(deriv(v(xcmp.stage2)))
  let gain_db = 20*log10(vecmax(slope))
  set gain_$index = "$&gain_db"
  meas dc balance when v(xcmp.stage2)=$vhalf
  alter vdiff dc = $&balance
  ac dec 20 10 10meg
  let stage1_gain = abs(v(xcmp.stage1))
  let stage1_dc = stage1_gain[0]
  let corner_gain = stage1_dc/sqrt(2)
  meas ac pole1 when stage1_gain=$&corner_gain fall=1
  let pole1_khz = pole1*1e-3
  set pole_$index = "$&pole1_khz"
  let own_gain = abs(v(xcmp.stage1)/(v(xcmp.inp_f) - v(xcmp.inn_f)))
  let own_dc = own_gain[0]
  let own_corner = own_dc/sqrt(2)
  meas ac pole_own when own_gain=$&own_corner fall=1
  let filter_gain = abs(v(xcmp.inp_f) - v(xcmp.inn_f))
  meas ac pole_filter when filter_gain=0.7071 fall=1
  let own_khz = pole_own*1e-3
  let filter_khz = pole_filter*1e-3
  set own_$index = "$&own_khz"
  set filter_$index = "$&filter_khz"
  echo "cm $cm V: stage1 gain $&stage1_dc"
end

let trip_mv_0v3 = $trip_1
let trip_mv_0v5 = $trip_2
let trip_mv_0v8 = $trip_3
let gain_db_0v3 = $gain_1
let gain_db_0v5 = $gain_2
let gain_db_0v8 = $gain_3
let pole1_khz_0v5 = $pole_2
let stage_pole_khz = $own_2
let filter_pole_khz = $filter_2
let trip_mv = trip_mv_0v5
let gains = vector(3)
let gains[0] = gain_db_0v3
let gains[1] = gain_db_0v5
let gains[2] = gain_db_0v8
let gain_db = vecmin(gains)
print trip_mv_0v3 trip_mv_0v5 trip_mv_0v8 gain_db_0v3 gain_db_0v5 gain_db_0v8 pole1_khz_0v5
print trip_mv gain_db stage_pole_khz filter_pole_khz

* held output
alter vcm dc = 0.5
alter vdiff dc = 10m
alter vhold dc = $vsupply
tran 1u 100u
meas tran out_held max v(out) from=50u to=100u
let held_low = out_held lt 0.1*$vsupply
print held_low
.endc

.end
