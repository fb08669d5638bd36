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
xbias    vdd 0 iref hold vmid ibn_amp ibn_aux ibp_det ibp_dac ibn_cmp bias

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
vsense   lf_in amp_in 0
xamp     vdd 0 amp_in amp_out amp_out ibn_amp ibn_aux amp
xdet     vdd 0 amp_out vmid hold ibp_det det_main det_rep detector

.control
set num_threads=1

* gain from lf_in at the carrier
ac lin 1 125k 125k
let gain_125k = mag(v(amp_out) / v(lf_in))

* output noise over the band
noise v(amp_out) vemf dec 50 10k 1meg 1
setplot noise2
let gain = ac1.gain_125k
let noise_uv = onoise_total / gain * 1e6
echo "noise_uv = $&noise_uv"

* breakdown, input-referred; each device total is in V rms at amp_out
let pair_v2  = onoise_total.m.xamp.xcore.xmn.msky130_fd_pr__nfet_01v8^2
let pair_v2  = pair_v2 + onoise_total.m.xamp.xcore.xmp.msky130_fd_pr__pfet_01v8^2
let rf_v2    = onoise_total.m.xamp.xnetwork.xmfa.msky130_fd_pr__pfet_01v8^2
let rf_v2    = rf_v2 + onoise_total.m.xamp.xnetwork.xmfb.msky130_fd_pr__pfet_01v8^2
let rf_v2    = rf_v2 + onoise_total.m.xamp.xnetwork.xmqr.msky130_fd_pr__nfet_01v8^2
let pgate_v2 = onoise_total.m.xamp.xcore.xmqp0.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xamp.xcore.xmqp1.msky130_fd_pr__nfet_01v8^2
let pgate_v2 = pgate_v2 + onoise_total.m.xamp.xcore.xmqd.msky130_fd_pr__nfet_01v8^2
let coil_v2  = onoise_total_rloss^2
let top_v2   = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49
  let top_v2 = top_v2 + onoise_total.m.xamp.xcore.xmt{$k}.msky130_fd_pr__pfet_01v8^2
  let top_v2 = top_v2 + onoise_total.m.xamp.xcore.xmtc{$k}.msky130_fd_pr__pfet_01v8^2
end

* The bias share is what is left: the bias cell, the ibn_amp diode, the gate
* filter, the ibn_aux branches and the detector's input network, which is
* small. Counting the detector here keeps the figure on the safe side.
let bias_v2 = onoise_total^2 - pair_v2 - rf_v2 - pgate_v2 - coil_v2 - top_v2
let pair_uv       = sqrt(pair_v2)  / gain * 1e6
let rf_uv         = sqrt(rf_v2)    / gain * 1e6
let pgate_uv      = sqrt(pgate_v2) / gain * 1e6
let coil_uv       = sqrt(coil_v2)  / gain * 1e6
let top_source_uv = sqrt(top_v2)   / gain * 1e6
let bias_share_uv = sqrt(abs(bias_v2)) / gain * 1e6
echo "pair_uv = $&pair_uv"
echo "top_source_uv = $&top_source_uv"
echo "bias_share_uv = $&bias_share_uv"
echo "rf_uv = $&rf_uv"
echo "pgate_uv = $&pgate_uv"
echo "coil_uv = $&coil_uv"
.endc
.end
