* ============================================================================
* detector.spice  envelope detector with matched replica
* ============================================================================

.subckt detector vdd vss in vmid hold ibp_det det_main det_rep

* ----------------------------------------------------------------------------
* Sink reference
* ----------------------------------------------------------------------------
* The diode is two copies of the main sink, because the model's current per
* micron moves by about ten percent between 10 and 20 um of width.

XMD1  ibp_det ibp_det vss vss sky130_fd_pr__nfet_01v8 w=10 l=11 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 20 nA diode, half
XMD2  ibp_det ibp_det vss vss sky130_fd_pr__nfet_01v8 w=10 l=11 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 20 nA diode, half

* ----------------------------------------------------------------------------
* Main branch
* ----------------------------------------------------------------------------
* Each follower sits in its own p-well over deep n-well with its bulk on its
* source. Body effect would otherwise take the detected rise down by n.

XCCM  in gate_main sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                                         $ 2 pF coupling
XRBM  gate_main vmid vss sky130_fd_pr__res_xhigh_po_0p35 l=2000                                      $ 11.4 MOhm, odd, 6 kHz corner
XMCM  gate_main hold vmid vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ start-up clamp
XMFM  vdd gate_main det_main det_main sky130_fd_pr__nfet_01v8 w=8 l=10 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ follower, 80 um2 for offset
XMSM  det_main ibp_det vss vss sky130_fd_pr__nfet_01v8 w=10 l=11 ad=2.9 as=2.9 pd=20.58 ps=20.58    $ 10 nA sink

* The hold capacitors are PMOS with the well at vss. A gate near 0.5 V then
* keeps the surface in accumulation, where an NMOS would sit in depletion.
XCHM  vss det_main vss vss sky130_fd_pr__pfet_01v8 w=70 l=20 ad=20.3 as=20.3 pd=140.58 ps=140.58  $ 10 pF hold

* ----------------------------------------------------------------------------
* Replica branch
* ----------------------------------------------------------------------------
* The low-pass keeps supply and bias steps on the replica gate while taking
* the carrier down about 40 times.

XRLP  in lowpass vss sky130_fd_pr__res_xhigh_po_0p35 l=3400                                          $ 19.5 MOhm, odd, light load on amp_out
XCLP  vss lowpass vss vss sky130_fd_pr__pfet_01v8 w=19 l=20 ad=5.51 as=5.51 pd=38.58 ps=38.58       $ 2.7 pF, 3 kHz corner with XCCR

XCCR  lowpass gate_rep sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                                     $ matches XCCM
XRBR  gate_rep vmid vss sky130_fd_pr__res_xhigh_po_0p35 l=2000                                       $ matches XRBM
XMCR  gate_rep hold vmid vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ matches XMCM
XMFR  vdd gate_rep det_rep det_rep sky130_fd_pr__nfet_01v8 w=8 l=10 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ matches XMFM
XMSR  det_rep ibp_det vss vss sky130_fd_pr__nfet_01v8 w=8.5 l=11 ad=2.47 as=2.47 pd=17.58 ps=17.58    $ 8.3 nA, code 0 sits 6.6 mV high
XCHR  vss det_rep vss vss sky130_fd_pr__pfet_01v8 w=70 l=20 ad=20.3 as=20.3 pd=140.58 ps=140.58   $ matches XCHM

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

cw_gate_main gate_main vss 4f
cw_gate_rep  gate_rep  vss 4f
cw_lowpass   lowpass   vss 6f

* The kit's p-well to deep n-well diode carries no current in this model set
* and stops the operating point, so each follower well is held as its
* junction capacitance to vdd (about 150 um2 and 50 um of edge).
cwell_main   det_main  vdd 35f
cwell_rep    det_rep   vdd 35f

.ends detector
