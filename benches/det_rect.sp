det_rect  detector gate bias and replica under a steady carrier
* ============================================================================
* det_rect.sp  gate DC shift and detector drift under a 20 ms carrier
* ============================================================================

.include ../cells/bias.spice
.include ../cells/detector.spice

* Drive amplitudes at in are divided by the coupling ratio found in the AC run,
* so that each main gate sees 5, 20 and 52 mV peak. A fourth detector takes
* 20 mV at in itself.
.param ratio = 1

* ----------------------------------------------------------------------------
* Detector on its own bias cell
* ----------------------------------------------------------------------------
* vmid carries each gate resistor's carrier current, so a detector needs a
* vmid of its own. The 20 and 52 mV detectors, which carry the limits, each
* have a bias cell. The 5 mV one and the one driven at in use stand-ins,
* because every bias cell adds about three minutes to the run.

.subckt detector_stage vdd in det_main det_rep
Iref   vdd     iref    20n
Rref   vdd     iref    1G
Xbias  vdd 0 iref hold vmid ibn_amp ibn_aux ibp_det ibp_dac ibn_cmp hold_amp bias
XLamp  ibn_amp ibn_amp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLaux  ibn_aux ibn_aux vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLcmp  ibn_cmp ibn_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLdac  ibp_dac ibp_dac 0   0   sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdet   vdd 0 in vmid hold ibp_det det_main det_rep slice_main slice_half detector
.ends detector_stage

.subckt detector_standin vdd in det_main det_rep
Iref   vdd     ibp_det 20n
Rref   vdd     ibp_det 1G
Vmid   vmid    0       {vdd/2}
Vhold  hold    0       0
Xdet   vdd 0 in vmid hold ibp_det det_main det_rep slice_main slice_half detector
.ends detector_standin

* ----------------------------------------------------------------------------
* Drives
* ----------------------------------------------------------------------------
* Each input stands in for amp_out at its 0.5 V operating point.

Vsup   vdd   0     {vdd}
V5     drive5    0  dc 0.5      sin(0.5 {0.005/ratio} 125k)
V20    drive20   0  dc 0.5 ac 1 sin(0.5 {0.020/ratio} 125k)
V52    drive52   0  dc 0.5      sin(0.5 {0.052/ratio} 125k)
Vin20  drivein20 0  dc 0.5      sin(0.5 0.020 125k)
X5     vdd drive5    main5    rep5    detector_standin
X20    vdd drive20   main20   rep20   detector_stage
X52    vdd drive52   main52   rep52   detector_stage
Xin20  vdd drivein20 mainin20 repin20 detector_standin

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------

.control
set num_threads=1
ac lin 1 125k 125k
let coupling = abs(v(x20.xdet.gate_main))
let replica_coupling = abs(v(x20.xdet.gate_rep))
echo "coupling to main gate $&coupling, to replica gate $&replica_coupling"
set coupling = "$&coupling"
alterparam ratio = $coupling
reset

save v(x5.xdet.gate_main) v(main5) v(rep5) v(x20.xdet.gate_main) v(main20) v(rep20)
save v(x52.xdet.gate_main) v(main52) v(rep52) v(xin20.xdet.gate_main) v(mainin20) v(repin20)
save v(x20.vmid)
* 160 ns: the drift between 1 and 20 ms is mostly integration error, 0.031 mV
* at 80 ns and 0.063 mV at 160 ns at tt_1v80_27c, so the coarser step reads
* it higher at every corner (design note 4.11).
tran 160n 20m 0 160n

foreach amplitude 5 20 52 in20
  let gate = v(x{$amplitude}.xdet.gate_main)
  let main = v(main{$amplitude})
  let difference = v(main{$amplitude}) - v(rep{$amplitude})
  meas tran gate_max max gate from=19m to=20m
  meas tran gate_min min gate from=19m to=20m
  meas tran gate_start find gate at=0
  meas tran gate_avg avg gate from=19m to=20m
  meas tran main_start find main at=0
  meas tran main_avg avg main from=19m to=20m
  meas tran diff_early avg difference from=0.992m to=1m
  meas tran diff_late avg difference from=19.992m to=20m
  let gate_amp_{$amplitude}_mv = (gate_max - gate_min)/2*1e3
  let gate_move_{$amplitude}_mv = (gate_avg - gate_start)*1e3
  let gate_shift_{$amplitude}_mv = abs(gate_move_{$amplitude}_mv)
  let det_shift_{$amplitude}_mv = (main_avg - main_start)*1e3
  let det_diff_1ms_{$amplitude}_mv = diff_early*1e3
  let det_diff_20ms_{$amplitude}_mv = diff_late*1e3
  let det_drift_{$amplitude}_mv = abs(diff_late - diff_early)*1e3
  print gate_amp_{$amplitude}_mv gate_move_{$amplitude}_mv gate_shift_{$amplitude}_mv det_shift_{$amplitude}_mv det_diff_1ms_{$amplitude}_mv det_diff_20ms_{$amplitude}_mv det_drift_{$amplitude}_mv
end

meas tran vmid_ripple pp v(x20.vmid) from=19m to=20m
let vmid_ripple_20_mv = vmid_ripple*1e3
print vmid_ripple_20_mv
let det_diff_1ms_mv = det_diff_1ms_20_mv
let det_diff_20ms_mv = det_diff_20ms_20_mv
print det_diff_1ms_mv det_diff_20ms_mv
.endc

.end
