* ============================================================================
* harness.spice  coil model and data-pin load for testbenches
* ============================================================================

* ----------------------------------------------------------------------------
* Coil: 7.2 mH, Q = 20 at 125 kHz
* ----------------------------------------------------------------------------
* The tuning capacitor is 225 pF less the macro's input capacitance, taken
* from the amp_ac run at tt_1v80_27c with the amplifier extracted (cin_pf,
* 3.17 pF in the CI run of commit 7fe207d), so the tank resonates at
* 125 kHz with the macro attached.
.param c_macro = 3.17p
.subckt coil emf lf_in vss
rloss emf   tap   282.8
lcoil tap   lf_in 7.2m
ctune lf_in vss   {225p - c_macro}
.ends coil

* ----------------------------------------------------------------------------
* Host input on data: one sky130_fd_sc_hd__inv_1 gate and 20 fF of wire
* ----------------------------------------------------------------------------
.subckt data_load data vdd vss
xn out data vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.169 as=0.169 pd=1.82 ps=1.82
xp out data vdd vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.26  as=0.26  pd=2.52 ps=2.52
cwire data vss 20f
.ends data_load
