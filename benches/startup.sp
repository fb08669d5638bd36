* rouself start-up: supply ramps of 10 us and 10 ms, no carrier
* ============================================================================
* startup.sp  power-up settling and a quiet data pin
* ============================================================================
.include ../cells/rouself.spice
.include ../cells/amp.spice
.include ../cells/detector.spice
.include ../cells/trim_dac.spice
.include ../cells/comparator.spice
.include ../cells/bias.spice
.include ../cells/recovery.spice
.include harness.spice

.param ramp = 10u

* ----------------------------------------------------------------------------
* Supply and reference ramp together; code 00000 until 60 ms, then 01111
* ----------------------------------------------------------------------------
* The DC values serve the operating point that the settling is judged
* against; the transient follows the PWL from 0 V.
vsupply  vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
iref_src vdd iref dc 20n pwl(0 0 {ramp} 20n)
rref     vdd iref 1g
rtrim4   trim4 0 1k
vcode    code 0 dc 0 pwl(0 0 60m 0 60.001m {vdd})
rtrim3   trim3 code 1k
rtrim2   trim2 code 1k
rtrim1   trim1 code 1k
rtrim0   trim0 code 1k
vemf     emf 0 0
xcoil    emf lf_in 0 coil
xmacro   vdd 0 lf_in iref trim4 trim3 trim2 trim1 trim0 data rouself
xload    data vdd 0 data_load

.control
set num_threads=1

op
wrdata startup_op.dat v(xmacro.amp_out) v(xmacro.det_main) v(xmacro.det_rep) v(vdd)
destroy all

save v(data) v(vdd) v(xmacro.amp_out) v(xmacro.det_main) v(xmacro.det_rep) v(xmacro.hold)
* The step may reach 10 us because no carrier runs here. The ramp's corners
* are breakpoints, which keep the steps fine around them.
tran 1u 70m 0 10u uic
wrdata startup_10us.dat v(data) v(vdd) v(xmacro.amp_out) v(xmacro.det_main) v(xmacro.det_rep) v(xmacro.hold)
destroy all

alterparam ramp = 10m
reset
save v(data) v(vdd) v(xmacro.amp_out) v(xmacro.det_main) v(xmacro.det_rep) v(xmacro.hold)
tran 1u 70m 0 10u uic
wrdata startup_10ms.dat v(data) v(vdd) v(xmacro.amp_out) v(xmacro.det_main) v(xmacro.det_rep) v(xmacro.hold)
.endc
.end
