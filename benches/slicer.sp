slicer  end of a strong chip through detector, DAC and comparator
* ============================================================================
* slicer.sp  delay from the end of a chip to the fall of data
* ============================================================================

.include ../cells/bias.spice
.include ../cells/detector.spice
.include ../cells/trim_dac.spice
.include ../cells/comparator.spice

* Carrier peak at lf_in, and the amplifier's gain that takes it to amp_out
.param lf_peak = 20m
.param gain    = 12.4

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
* The bias cell feeds every line. hold comes from its own source, so the
* clamps are released from the start without the 10 ms timer.

Vsup   vdd     0       {vdd}
Iref   vdd     iref    20n
Rref   vdd     iref    1G
Xbias  vdd 0 iref hold_bias vmid ibn_amp ibn_aux ibp_det ibp_dac ibn_cmp hold_amp bias
XLamp  ibn_amp ibn_amp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLaux  ibn_aux ibn_aux vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vhold  hold_src 0 0
Rhold  hold_src hold 10k

* ----------------------------------------------------------------------------
* Drive
* ----------------------------------------------------------------------------
* A series tank of the coil's L, C and Q stands in for the amplifier, so that
* amp_out rings up and down with the coil's 51 us and sees a source of about
* 110 kOhm at resonance. Its peak is Q times the EMF. The carrier runs for 31
* whole periods from 40 us; the second source cancels the first from 288 us.

Vrest  rest    0       0.5
Von    emf_on  rest    sin(0 {lf_peak*gain/20} 125k 40u 0 0)
Voff   emf     emf_on  sin(0 {-lf_peak*gain/20} 125k 288u 0 0)
Rloss  emf     tap     282.8
Lcoil  tap     amp_out 7.2m
Ctune  amp_out rest    225p

* ----------------------------------------------------------------------------
* Detector, trim and comparator
* ----------------------------------------------------------------------------
* Code 15, about the middle of the range, through 1 kOhm per line.

Xdet   vdd 0 amp_out vmid hold ibp_det det_main det_rep slice_main slice_half detector
Xdac   vdd 0 trim4 trim3 trim2 trim1 trim0 ibp_dac det_rep trim_dac
Vt4    trim4_src 0 0
Vt3    trim3_src 0 {vdd}
Vt2    trim2_src 0 {vdd}
Vt1    trim1_src 0 {vdd}
Vt0    trim0_src 0 {vdd}
Rt4    trim4_src trim4 1k
Rt3    trim3_src trim3 1k
Rt2    trim2_src trim2 1k
Rt1    trim1_src trim1 1k
Rt0    trim0_src trim0 1k

Xcmp   vdd 0 det_main det_rep slice_main slice_half hold ibn_cmp data comparator
XLn    datab data 0   0   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XLp    datab data vdd vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cdata  data  0 20f
Cdatab datab 0 2f

cw_det_main det_main 0 8f
cw_det_rep  det_rep  0 10f

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
* Each delay runs from the carrier's end at 288 us to the last fall of data,
* and pulses counts rises of data, which must be one. delay_us is the longer
* of the 10 and 20 mV delays. At 4 mV the wake stage ends the pulse.

.control
set num_threads=1
set worst = 0
foreach peak 4 10 20
  destroy all
  alterparam lf_peak = {$peak}m
  reset
  save v(data) v(vdd) v(slice_main) v(slice_half) v(det_main) v(det_rep)
  tran 80n 600u 0 80n
  meas tran vsupply find v(vdd) at=1u
  let vhalf = 0.5*vsupply
  meas tran t_rise when v(data)=$&vhalf rise=1
  meas tran t_fall when v(data)=$&vhalf fall=last
  meas tran held_mv find v(slice_half) at=288u
  meas tran rest_mv find v(slice_half) at=39u
  meas tran main_peak max v(det_main) from=40u to=288u
  meas tran main_rest find v(det_main) at=39u
  let high = v(data) gt vhalf
  let count = length(high)
  let rises = high[1,count-1] gt high[0,count-2]
  let pulses_{$peak}mv = mean(rises)*(count-1) + high[0]
  let delay_{$peak}mv_us = (t_fall - 288u)*1e6
  let width_error_{$peak}mv_us = (t_fall - t_rise - 248u)*1e6
  let held_rise_{$peak}mv = (held_mv - rest_mv)*1e3
  let main_rise_{$peak}mv = (main_peak - main_rest)*1e3
  print pulses_{$peak}mv delay_{$peak}mv_us width_error_{$peak}mv_us held_rise_{$peak}mv main_rise_{$peak}mv
  if $peak > 4
    let delay = delay_{$peak}mv_us
    let worst = (delay gt $worst)*delay + (delay le $worst)*$worst
    set worst = "$&worst"
  end
end
let delay_us = $worst
print delay_us
.endc

.end
