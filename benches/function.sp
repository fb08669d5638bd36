* rouself function: 16-bit Manchester frame at 4 mV peak, code 15
* ============================================================================
* function.sp  whole receiver on the test frame
* ============================================================================
.include ../cells/rouself.spice
.include ../cells/amp.spice
.include ../cells/detector.spice
.include ../cells/trim_dac.spice
.include ../cells/comparator.spice
.include ../cells/bias.spice
.include ../cells/recovery.spice
.include harness.spice
.include pattern.spice

.param emf_amp = 0

* ----------------------------------------------------------------------------
* Supply, reference and code 01111
* ----------------------------------------------------------------------------
vsupply  vdd 0 {vdd}
iref_src vdd iref 20n
rref     vdd iref 1g
rtrim4   trim4 0 1k
rtrim3   trim3 vdd 1k
rtrim2   trim2 vdd 1k
rtrim1   trim1 vdd 1k
rtrim0   trim0 vdd 1k

* ----------------------------------------------------------------------------
* Keyed carrier through the coil
* ----------------------------------------------------------------------------
bemf   emf_b 0 v = {emf_amp} * v(env_pattern) * sin(2 * pi * 125e3 * time)
vac    emf emf_b dc 0 ac 1
xcoil  emf lf_in 0 coil

xmacro vdd 0 lf_in iref trim4 trim3 trim2 trim1 trim0 data rouself
xload  data vdd 0 data_load

.control
set num_threads=1

* EMF for 4 mV peak at lf_in once the tank has settled
ac lin 1 125k 125k
let emf_needed = 4m / mag(v(lf_in))
echo "emf_needed_v = $&emf_needed"
alterparam emf_amp = $&emf_needed
reset

save v(data) v(vdd)
tran 80n 10m 0 80n
wrdata function.dat v(data) v(vdd)
.endc
.end
