* amp_ac  amplifier gain with the coil and the detector load
* ============================================================================
* amp_ac.sp  amplifier gain with the coil and detector load
* ============================================================================
.include ../cells/amp.spice
.include ../cells/detector.spice
.include ../cells/bias.spice
.include harness.spice

* ----------------------------------------------------------------------------
* Supply and reference
* ----------------------------------------------------------------------------
vsupply  vdd 0 {vdd}
iref_src vdd iref 20n
rref     vdd iref 1g
xbias    vdd 0 iref hold vmid ibn_amp ibn_aux ibp_det ibp_dac ibn_cmp hold_amp bias

* stand-ins for the DAC and comparator bias diodes
xdac_diode ibp_dac ibp_dac 0   0   sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmp_diode ibn_cmp ibn_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Coil
* ----------------------------------------------------------------------------
vemf   emf   0 dc 0 ac 1
xcoil  emf   lf_in 0 coil

* ----------------------------------------------------------------------------
* Amplifier and load
* ----------------------------------------------------------------------------
vsense   lf_in amp_in 0
xamp     vdd 0 amp_in amp_out amp_out ibn_amp ibn_aux hold_amp amp
xdet     vdd 0 amp_out vmid hold ibp_det det_main det_rep slice_main slice_half detector

.control
set num_threads=1
save v(lf_in) v(amp_out) v(xamp.ps) i(vsense)
ac dec 50 1k 10meg

let gain_lin = mag(v(amp_out) / v(lf_in))
let gain_vec = db(v(amp_out) / v(lf_in))
let ps_vec   = mag(v(xamp.ps) / v(amp_out))
let cin_vec  = imag(i(vsense) / v(lf_in)) / (2 * pi * frequency) * 1e12
meas ac gain_db  find gain_vec at=125k
meas ac ps_ratio find ps_vec   at=125k
meas ac cin_pf   find cin_vec  at=125k
meas ac gain_max max gain_vec
let gain_edge = gain_max - 3
meas ac bw_hz when gain_vec = gain_edge cross=last
let bw_khz = bw_hz / 1e3
echo "gain_db = $&gain_db"
echo "ps_ratio = $&ps_ratio"
echo "cin_pf = $&cin_pf"
echo "bw_khz = $&bw_khz"
.endc
.end
