bias_dc  mirror tree currents against supply
* ============================================================================
* bias_dc.sp  bias line currents, vmid and hold from a DC start
* ============================================================================

.include ../cells/bias.spice

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
* The cell and its loads have separate supplies so that the cell's own
* current, reference included, is read from vddcell alone.

Vcell  vddcell 0 {vdd}
Vload  vddload 0 {vdd}
Iref   vddcell iref 20n
Rref   vddcell iref 1G

Xbias  vddcell 0 iref hold vmid ibn_amp ibn_aux ibp_det ibp_dac ibn_cmp hold_amp bias

* ----------------------------------------------------------------------------
* Line loads
* ----------------------------------------------------------------------------
* Each sink line ends in a PMOS diode to the supply and each source line in
* an NMOS diode to ground, like the blocks' own mirror inputs.

Vmamp  loadamp ibn_amp 0
XLamp  loadamp loadamp vddload vddload sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vmaux  loadaux ibn_aux 0
XLaux  loadaux loadaux vddload vddload sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vmcmp  loadcmp ibn_cmp 0
XLcmp  loadcmp loadcmp vddload vddload sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vmdet  ibp_det loaddet 0
XLdet  loaddet loaddet 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vmdac  ibp_dac loaddac 0
XLdac  loaddac loaddac 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hold drives the detector clamps and the comparator buffer
Chold  hold 0 50f

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
* The first run is at the corner's supply. Three more at 1.62, 1.80 and
* 1.98 V give the spread of each line.

.control
set num_threads=1
save i(vmamp) i(vmaux) i(vmcmp) i(vmdet) i(vmdac) i(vcell) v(vmid) v(hold) v(ibn_amp) v(ibp_det) v(iref)

tran 2u 400u
meas tran iamp avg i(vmamp) from=200u to=400u
meas tran iaux avg i(vmaux) from=200u to=400u
meas tran icmp avg i(vmcmp) from=200u to=400u
meas tran idet avg i(vmdet) from=200u to=400u
meas tran idac avg i(vmdac) from=200u to=400u
meas tran icell avg i(vcell) from=200u to=400u
meas tran vmid_v avg v(vmid) from=200u to=400u
meas tran hold_v avg v(hold) from=200u to=400u
meas tran vamp avg v(ibn_amp) from=200u to=400u
meas tran vdet avg v(ibp_det) from=200u to=400u
let i_amp_na = iamp*1e9
let i_aux_na = iaux*1e9
let i_cmp_na = icmp*1e9
let i_det_na = idet*1e9
let i_dac_na = idac*1e9
let bias_current_na = -icell*1e9
print i_amp_na i_aux_na i_cmp_na i_det_na i_dac_na bias_current_na vmid_v hold_v
echo "ibn_amp pin at $&vamp V, ibp_det pin at $&vdet V"

foreach supply 1.62 1.80 1.98
  alter vcell dc = $supply
  alter vload dc = $supply
  tran 2u 400u
  meas tran iamp avg i(vmamp) from=200u to=400u
  meas tran iaux avg i(vmaux) from=200u to=400u
  meas tran icmp avg i(vmcmp) from=200u to=400u
  meas tran idet avg i(vmdet) from=200u to=400u
  meas tran idac avg i(vmdac) from=200u to=400u
  meas tran icell avg i(vcell) from=200u to=400u
  meas tran viref avg v(iref) from=200u to=400u
  let iref_total = 20n + ($supply - viref)/1G
end

* line currents at each supply
let i_amp_na_1v62 = tran2.iamp*1e9
let i_aux_na_1v62 = tran2.iaux*1e9
let i_cmp_na_1v62 = tran2.icmp*1e9
let i_det_na_1v62 = tran2.idet*1e9
let i_dac_na_1v62 = tran2.idac*1e9
print i_amp_na_1v62 i_aux_na_1v62 i_cmp_na_1v62 i_det_na_1v62 i_dac_na_1v62
let i_amp_na_1v80 = tran3.iamp*1e9
let i_aux_na_1v80 = tran3.iaux*1e9
let i_cmp_na_1v80 = tran3.icmp*1e9
let i_det_na_1v80 = tran3.idet*1e9
let i_dac_na_1v80 = tran3.idac*1e9
print i_amp_na_1v80 i_aux_na_1v80 i_cmp_na_1v80 i_det_na_1v80 i_dac_na_1v80
let i_amp_na_1v98 = tran4.iamp*1e9
let i_aux_na_1v98 = tran4.iaux*1e9
let i_cmp_na_1v98 = tran4.icmp*1e9
let i_det_na_1v98 = tran4.idet*1e9
let i_dac_na_1v98 = tran4.idac*1e9
print i_amp_na_1v98 i_aux_na_1v98 i_cmp_na_1v98 i_det_na_1v98 i_dac_na_1v98

* spread of each line over tran2..tran4, the runs at 1.62, 1.80 and 1.98 V
let line = vector(3)
let spreads = vector(5)
let line[0] = tran2.iamp
let line[1] = tran3.iamp
let line[2] = tran4.iamp
let spreads[0] = 100*(vecmax(line) - vecmin(line))/line[1]
let line[0] = tran2.iaux
let line[1] = tran3.iaux
let line[2] = tran4.iaux
let spreads[1] = 100*(vecmax(line) - vecmin(line))/line[1]
let line[0] = tran2.icmp
let line[1] = tran3.icmp
let line[2] = tran4.icmp
let spreads[2] = 100*(vecmax(line) - vecmin(line))/line[1]
let line[0] = tran2.idet
let line[1] = tran3.idet
let line[2] = tran4.idet
let spreads[3] = 100*(vecmax(line) - vecmin(line))/line[1]
let line[0] = tran2.idac
let line[1] = tran3.idac
let line[2] = tran4.idac
let spreads[4] = 100*(vecmax(line) - vecmin(line))/line[1]
let spread_pct = vecmax(spreads)
print spreads
print spread_pct

* The bench reference itself moves by 0.36 nA through its 1 GOhm. The tree's
* own share is the spread of each line relative to that reference.
let ratio_low  = tran2.iamp/tran2.iref_total
let ratio_high = tran4.iamp/tran4.iref_total
let tree_amp = 100*(ratio_high - ratio_low)/ratio_low
let ratio_low  = tran2.idet/tran2.iref_total
let ratio_high = tran4.idet/tran4.iref_total
let tree_det = 100*(ratio_high - ratio_low)/ratio_low
let trees = vector(2)
let trees[0] = abs(tree_amp)
let trees[1] = abs(tree_det)
let tree_spread_pct = vecmax(trees)
print tree_spread_pct
.endc

.end
