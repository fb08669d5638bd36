* ============================================================================
* rouself.spice  wake-up receiver macro, top level
* ============================================================================
* The leaf cells are not included here, so a testbench includes them beside
* this file and sign-off can swap each for its extracted view.

.subckt rouself vdd vss lf_in iref trim4 trim3 trim2 trim1 trim0 data

* ----------------------------------------------------------------------------
* Signal chain
* ----------------------------------------------------------------------------
xamp        vdd vss lf_in amp_out amp_out ibn_amp ibn_aux pull       amp
xdetector   vdd vss amp_out vmid blank ibp_det det_main det_rep slice_main slice_half detector
xtrim_dac   vdd vss trim4 trim3 trim2 trim1 trim0 ibp_dac det_rep    trim_dac
xcomparator vdd vss det_main det_rep slice_main slice_half blank ibn_cmp data comparator

* ----------------------------------------------------------------------------
* Bias, start-up and recovery
* ----------------------------------------------------------------------------
* The bias cell's early release, hold_amp, is not used here: the recovery
* cell ties the amplifier until hold itself falls.
xbias       vdd vss iref hold vmid ibn_amp ibn_aux ibp_det ibp_dac ibn_cmp hold_amp bias
xrecovery   vdd vss det_main det_rep hold ibn_cmp blank pull recovery

* ----------------------------------------------------------------------------
* Estimated wire loads between blocks
* ----------------------------------------------------------------------------
cw_amp_out  amp_out  vss 15f
cw_det_main det_main vss 8f
cw_det_rep  det_rep  vss 10f
cw_vmid     vmid     vss 20f
cw_hold     hold     vss 5f
cw_hold_amp hold_amp vss 5f
cw_blank    blank    vss 20f
cw_pull     pull     vss 10f
cw_ibn_amp  ibn_amp  vss 10f
cw_ibn_aux  ibn_aux  vss 10f
cw_ibp_det  ibp_det  vss 10f
cw_ibp_dac  ibp_dac  vss 10f
cw_ibn_cmp  ibn_cmp  vss 10f

.ends rouself
