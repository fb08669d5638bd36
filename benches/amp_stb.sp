* amp_stb  loop gain of the amplifier by Tian's probe
* ============================================================================
* amp_stb.sp  loop gain of the amplifier by Tian's probe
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
vemf   emf   0 dc 0
xcoil  emf   lf_in 0 coil

* ----------------------------------------------------------------------------
* Amplifier, opened between the OTA drain and amp_out
* ----------------------------------------------------------------------------
xamp     vdd 0 lf_in od amp_out ibn_amp ibn_aux hold_amp amp
xdet     vdd 0 amp_out vmid hold ibp_det det_main det_rep slice_main slice_half detector

vprobe   od amp_out dc 0 ac 1
iprobe   0  od      dc 0 ac 0

.control
set num_threads=1
save v(od) i(vprobe)
ac dec 50 1k 100meg
let v_vi = v(od)
let i_vi = i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 50 1k 100meg
let v_ii = v(od)
let i_ii = i(vprobe)

* Tian's return ratio, positive at low frequency for negative feedback
let loop = -1/(1-1/(2*(ac1.i_vi*v_ii-ac1.v_vi*i_ii)+ac1.v_vi+i_ii))
let loop_mag = mag(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf_hz when loop_mag=1 fall=last
meas ac phase_deg find loop_deg at=ugf_hz
meas ac loop_125k find loop_mag at=125k
let pm_deg = 180 + phase_deg
let ugf_khz = ugf_hz / 1e3
let loop_125k_db = 20*log10(loop_125k)
echo "pm_deg = $&pm_deg"
echo "ugf_khz = $&ugf_khz"
echo "loop_125k_db = $&loop_125k_db"
.endc
.end
