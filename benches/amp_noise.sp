* amp_noise  input-referred noise of the amplifier with the coil as source
* ============================================================================
* amp_noise.sp  input-referred noise with the coil as source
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
* The coil is written out here, not taken as the harness subcircuit, so
* that its loss resistor's noise vector has a name that a let can read.
rloss  emf   tap   282.8
lcoil  tap   lf_in 7.2m
ctune  lf_in 0     {225p - c_macro}

* ----------------------------------------------------------------------------
* Amplifier and load
* ----------------------------------------------------------------------------
* The bias lines pass through 0 V sources so that their currents can be read
* for the copy below.
vsense   lf_in amp_in 0
vline_amp ibn_amp ibn_amp_in 0
vline_aux ibn_aux ibn_aux_in 0
xamp     vdd 0 amp_in amp_out amp_out ibn_amp_in ibn_aux_in hold_amp amp
xdet     vdd 0 amp_out vmid hold ibp_det det_main det_rep slice_main slice_half detector

* ----------------------------------------------------------------------------
* Copy with noiseless bias lines
* ----------------------------------------------------------------------------
* The copy has its own coil and bias cell, but its amplifier takes ibn_amp and
* ibn_aux from ideal current sources set to the currents of the first copy.
* Ideal sources make no noise, so the difference of the two outputs is the
* bias tree's share, with no device names needed.
xbias_q  vdd 0 iref_q hold_q vmid_q ibn_amp_q ibn_aux_q ibp_det_q ibp_dac_q ibn_cmp_q hold_amp_q bias
iref_q   vdd iref_q 20n
rref_q   vdd iref_q 1g
xdac_q   ibp_dac_q ibp_dac_q 0   0   sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmp_q   ibn_cmp_q ibn_cmp_q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_amp_q ibn_amp_q ibn_amp_q vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_aux_q ibn_aux_q ibn_aux_q vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

vemf_q   emf_q 0 dc 0 ac 1
rloss_q  emf_q tap_q 282.8
lcoil_q  tap_q lf_in_q 7.2m
ctune_q  lf_in_q 0 {225p - c_macro}
iline_amp ibn_amp_i 0 1u
iline_aux ibn_aux_i 0 20n
xamp_q   vdd 0 lf_in_q amp_out_q amp_out_q ibn_amp_i ibn_aux_i hold_amp_q amp
xdet_q   vdd 0 amp_out_q vmid_q hold_q ibp_det_q det_main_q det_rep_q slice_main_q slice_half_q detector

.control
set num_threads=1

* bias line currents of the first copy, copied to the ideal sources
op
let line_amp = -i(vline_amp)
let line_aux = -i(vline_aux)
let line_amp_na = line_amp * 1e9
echo "line_amp_na = $&line_amp_na"
alter iline_amp dc = $&line_amp
alter iline_aux dc = $&line_aux

* gain from lf_in at the carrier
ac lin 1 125k 125k
let gain_125k = mag(v(amp_out) / v(lf_in))
let gain_q_125k = mag(v(amp_out_q) / v(lf_in_q))

* output noise over the band
noise v(amp_out) vemf dec 50 10k 1meg 1
setplot noise2
let gain = ac1.gain_125k
let total_v2 = onoise_total^2
let noise_uv = onoise_total / gain * 1e6
let coil_uv = onoise_total_rloss / gain * 1e6
echo "noise_uv = $&noise_uv"
echo "coil_uv = $&coil_uv"

noise v(amp_out_q) vemf_q dec 50 10k 1meg 1
setplot noise4
let gain_q = ac1.gain_q_125k
let quiet_uv = onoise_total / gain_q * 1e6
let bias_v2 = noise2.total_v2 - onoise_total^2
let bias_share_uv = sqrt(abs(bias_v2)) / noise2.gain * 1e6
echo "quiet_uv = $&quiet_uv"
echo "bias_share_uv = $&bias_share_uv"
.endc
.end
