det_dac  replica offset against trim code, and trim leakage
* ============================================================================
* det_dac.sp  replica offset, trim step and off-state leakage
* ============================================================================

.include ../cells/bias.spice
.include ../cells/detector.spice
.include ../cells/trim_dac.spice

* gmin is lowered so that the leakage figure holds device leakage only. At the
* default 1e-12 S every junction adds about 0.4 pA, as large as the figure.
.option gmin=1e-15

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
* The bias cell feeds ibp_det, ibp_dac, vmid and hold. Its sink lines end in
* PMOS diodes like the other blocks' inputs. Vmdet and Vmdac read the lines.

Vsup   vdd     0       {vdd}
Iref   vdd     iref    20n
Rref   vdd     iref    1G
Xbias  vdd 0 iref hold vmid ibn_amp ibn_aux bias_det bias_dac ibn_cmp hold_amp bias
XLamp  ibn_amp ibn_amp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLaux  ibn_aux ibn_aux vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLcmp  ibn_cmp ibn_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vmdet  bias_det ibp_det 0
Vmdac  bias_dac ibp_dac 0

* ----------------------------------------------------------------------------
* Detector and trim
* ----------------------------------------------------------------------------
* No carrier. Vsense is an ammeter between det_rep and the trim output.

Vin    in      0       0.5
Xdet   vdd 0 in vmid hold ibp_det det_main det_rep slice_main slice_half detector
Vsense det_rep dac_out 0
Xdac   vdd 0 trim4 trim3 trim2 trim1 trim0 ibp_dac dac_out trim_dac

Vt4    level4  0       0
Vt3    level3  0       0
Vt2    level2  0       0
Vt1    level1  0       0
Vt0    level0  0       0
Rt4    level4  trim4   1k
Rt3    level3  trim3   1k
Rt2    level2  trim2   1k
Rt1    level1  trim1   1k
Rt0    level0  trim0   1k

* ----------------------------------------------------------------------------
* Code sweep
* ----------------------------------------------------------------------------

.control
set num_threads=1
op
let vsupply = v(vdd)
set vsupply = "$&vsupply"
let gate_main = v(xdet.gate_main)
let gate_rep = v(xdet.gate_rep)
let line_det = i(vmdet)*1e9
let line_dac = i(vmdac)*1e9
echo "gates $&gate_main $&gate_rep V, vmid $&v(vmid) V, hold $&v(hold) V"
echo "ibp_det $&line_det nA, ibp_dac $&line_dac nA"
set previous = none
set step_min = 1e3
set step_max = -1e3

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let bit4 = floor($code/16)
  let bit3 = floor($code/8) - 2*floor($code/16)
  let bit2 = floor($code/4) - 2*floor($code/8)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit0 = $code - 2*floor($code/2)
  let level = bit4*$vsupply
  alter vt4 dc = $&level
  let level = bit3*$vsupply
  alter vt3 dc = $&level
  let level = bit2*$vsupply
  alter vt2 dc = $&level
  let level = bit1*$vsupply
  alter vt1 dc = $&level
  let level = bit0*$vsupply
  alter vt0 dc = $&level
  op
  let offset = (v(det_rep) - v(det_main))*1e3
  let dac_na = i(vsense)*1e9
  echo "code $code offset $&offset mV, trim current $&dac_na nA, det_main $&v(det_main) V"
  set offset = "$&offset"
  if $code = 0
    set offset0 = "$offset"
    let leak = i(vsense)*1e12
    set leak = "$&leak"
  else
    let step = $previous - $offset
    let step_min = min($step_min, step)
    let step_max = max($step_max, step)
    set step_min = "$&step_min"
    set step_max = "$&step_max"
  end
  if $code = 15
    set offset15 = "$offset"
  end
  set previous = "$offset"
end

let offset_code0_mv = $offset0
let offset_code15_mv = $offset15
let offset_code31_mv = $offset
let step_mv = (offset_code0_mv - offset_code31_mv)/31
let step_min_mv = $step_min
let step_max_mv = $step_max
let leak_pa = $leak
print offset_code0_mv offset_code15_mv offset_code31_mv step_mv step_min_mv step_max_mv leak_pa
.endc

.end
