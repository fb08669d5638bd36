* rouself power: idle supply power with no carrier
* ============================================================================
* power.sp  idle supply power and each block's share, reference included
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
* Macro: supply, reference, code 00000, quiet coil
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

* ----------------------------------------------------------------------------
* Split copy: the macro's blocks, each on its own supply ammeter
* ----------------------------------------------------------------------------
* The instances and wire loads below repeat cells/rouself.spice line for line
* with s_ in front of every net but the supplies; tests/test_netlists.py
* holds the two together.
vs_reference s_vdd_reference 0 {vdd}
vs_amp        s_vdd_amp        0 {vdd}
vs_detector   s_vdd_detector   0 {vdd}
vs_trim_dac   s_vdd_trim_dac   0 {vdd}
vs_comparator s_vdd_comparator 0 {vdd}
vs_bias       s_vdd_bias       0 {vdd}
vs_recovery   s_vdd_recovery   0 {vdd}
vs_load       s_vdd_load       0 {vdd}
is_iref   s_vdd_reference s_iref 20n
rs_iref   s_vdd_reference s_iref 1g
rs_trim4  s_trim4 0 1k
rs_trim3  s_trim3 0 1k
rs_trim2  s_trim2 0 1k
rs_trim1  s_trim1 0 1k
rs_trim0  s_trim0 0 1k
vs_emf    s_emf 0 0
xs_coil   s_emf s_lf_in 0 coil
xs_load   s_data s_vdd_load 0 data_load

* split:begin
xamp        s_vdd_amp 0 s_lf_in s_amp_out s_amp_out s_ibn_amp s_ibn_aux s_pull amp
xdetector   s_vdd_detector 0 s_amp_out s_vmid s_blank s_ibp_det s_det_main s_det_rep s_slice_main s_slice_half detector
xtrim_dac   s_vdd_trim_dac 0 s_trim4 s_trim3 s_trim2 s_trim1 s_trim0 s_ibp_dac s_det_rep trim_dac
xcomparator s_vdd_comparator 0 s_det_main s_det_rep s_slice_main s_slice_half s_blank s_ibn_cmp s_data comparator
xbias       s_vdd_bias 0 s_iref s_hold s_vmid s_ibn_amp s_ibn_aux s_ibp_det s_ibp_dac s_ibn_cmp s_hold_amp bias
xrecovery   s_vdd_recovery 0 s_det_main s_det_rep s_hold s_ibn_cmp s_blank s_pull recovery
cw_amp_out  s_amp_out  0 15f
cw_det_main s_det_main 0 8f
cw_det_rep  s_det_rep  0 10f
cw_vmid     s_vmid     0 20f
cw_hold     s_hold     0 5f
cw_hold_amp s_hold_amp 0 5f
cw_blank    s_blank    0 20f
cw_pull     s_pull     0 10f
cw_ibn_amp  s_ibn_amp  0 10f
cw_ibn_aux  s_ibn_aux  0 10f
cw_ibp_det  s_ibp_det  0 10f
cw_ibp_dac  s_ibp_dac  0 10f
cw_ibn_cmp  s_ibn_cmp  0 10f
* split:end

.control
set num_threads=1
save i(vsupply) v(vdd) v(data) v(s_data)
save i(vs_reference) i(vs_amp) i(vs_detector) i(vs_trim_dac) i(vs_comparator) i(vs_bias)
save i(vs_recovery) i(vs_load)
tran 1u 3m 0 2u
meas tran supply_a avg i(vsupply) from=1m to=3m
meas tran supply_v avg v(vdd) from=1m to=3m
let power_uw = -supply_a * supply_v * 1e6
echo "power_uw = $&power_uw"
meas tran data_max max v(data) from=1m to=3m

* block shares of the split copy
foreach block reference amp detector trim_dac comparator bias recovery load
  meas tran share_a avg i(vs_{$block}) from=1m to=3m
  let current_{$block}_na = -share_a * 1e9
  print current_{$block}_na
end
let split_power_uw = (current_reference_na + current_amp_na + current_detector_na + current_trim_dac_na + current_comparator_na + current_bias_na + current_recovery_na + current_load_na) * supply_v * 1e-3
echo "split_power_uw = $&split_power_uw"
.endc
.end
