* rouself power: idle supply power with no carrier
* ============================================================================
* power.sp  idle supply power, reference included
* ============================================================================
.include ../cells/rouself.spice
.include ../cells/amp.spice
.include ../cells/detector.spice
.include ../cells/trim_dac.spice
.include ../cells/comparator.spice
.include ../cells/bias.spice
.include ../cells/recovery.spice
.include harness.spice

* ----------------------------------------------------------------------------
* Supply, reference, code 00000, quiet coil
* ----------------------------------------------------------------------------
vsupply  vdd 0 {vdd}
iref_src vdd iref 20n
rref     vdd iref 1g
rtrim4   trim4 0 1k
rtrim3   trim3 0 1k
rtrim2   trim2 0 1k
rtrim1   trim1 0 1k
rtrim0   trim0 0 1k
vemf     emf 0 0
xcoil    emf lf_in 0 coil
xmacro   vdd 0 lf_in iref trim4 trim3 trim2 trim1 trim0 data rouself
xload    data vdd 0 data_load

.control
set num_threads=1
save i(vsupply) v(vdd) v(data)
tran 1u 3m 0 2u
meas tran supply_a avg i(vsupply) from=1m to=3m
meas tran supply_v avg v(vdd) from=1m to=3m
let power_uw = -supply_a * supply_v * 1e6
echo "power_uw = $&power_uw"
meas tran data_max max v(data) from=1m to=3m
.endc
.end
