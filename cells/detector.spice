* ============================================================================
* detector.spice  envelope detector with replica and half-peak hold
* ============================================================================

.subckt detector vdd vss in vmid hold ibp_det det_main det_rep slice_main slice_half

* ----------------------------------------------------------------------------
* Sink reference
* ----------------------------------------------------------------------------
* The diode is one copy of the sink unit, so every sink below is a whole
* number of the same 20 nA unit at the diode's own current per micron.

XMD1  ibp_det ibp_det vss vss sky130_fd_pr__nfet_01v8 w=10 l=11 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 20 nA diode, one sink unit

* ----------------------------------------------------------------------------
* Main branch
* ----------------------------------------------------------------------------
* Each follower sits in its own p-well over deep n-well with its bulk on its
* source. Body effect would otherwise take the detected rise down by n.
* The release is the sink's alone: 80 nA on 10 pF gives C n UT / I near 5 us
* (5.7 us at ff_1v98_70c, where 40 nA left the 4 mV pulses 57 us long).

XCCM  in gate_main sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                                         $ 2 pF coupling
XRBM  gate_main vmid vss sky130_fd_pr__res_xhigh_po_0p35 l=2000                                      $ 11.4 MOhm, odd, 6 kHz corner
XMCM  gate_main hold vmid vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ start-up clamp
XMFM  vdd gate_main det_main det_main sky130_fd_pr__nfet_01v8 w=8 l=10 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ follower, 80 um2 for offset
XMSM1 det_main ibp_det vss vss sky130_fd_pr__nfet_01v8 w=10 l=11 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ 4 x 20 nA sink
XMSM2 det_main ibp_det vss vss sky130_fd_pr__nfet_01v8 w=10 l=11 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMSM3 det_main ibp_det vss vss sky130_fd_pr__nfet_01v8 w=10 l=11 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMSM4 det_main ibp_det vss vss sky130_fd_pr__nfet_01v8 w=10 l=11 ad=2.9 as=2.9 pd=20.58 ps=20.58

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
XMSR1 det_rep ibp_det vss vss sky130_fd_pr__nfet_01v8 w=8.5 l=11 ad=2.47 as=2.47 pd=17.58 ps=17.58  $ 4 x 17 nA, code 0 sits 7 mV high
XMSR2 det_rep ibp_det vss vss sky130_fd_pr__nfet_01v8 w=8.5 l=11 ad=2.47 as=2.47 pd=17.58 ps=17.58
XMSR3 det_rep ibp_det vss vss sky130_fd_pr__nfet_01v8 w=8.5 l=11 ad=2.47 as=2.47 pd=17.58 ps=17.58
XMSR4 det_rep ibp_det vss vss sky130_fd_pr__nfet_01v8 w=8.5 l=11 ad=2.47 as=2.47 pd=17.58 ps=17.58
XCHR  vss det_rep vss vss sky130_fd_pr__pfet_01v8 w=70 l=20 ad=20.3 as=20.3 pd=140.58 ps=140.58   $ matches XCHM

* ----------------------------------------------------------------------------
* Half branch
* ----------------------------------------------------------------------------
* The gate takes about 0.9 of main's gate amplitude, from a smaller coupling
* capacitor against the follower's own gate capacitance. The one-way stage
* below falls short of the peak by the end of a chip and loses more while the
* tank rings down, so the slicer trips near 0.6 of the envelope's peak.

XCCH  in gate_half sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5                                         $ 1.2 pF, 0.2 pF of load on amp_out
XRBH  gate_half vmid vss sky130_fd_pr__res_xhigh_po_0p35 l=2000                                      $ matches XRBM
XMCH  gate_half hold vmid vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ matches XMCM
XMFH  vdd gate_half det_half det_half sky130_fd_pr__nfet_01v8 w=8 l=10 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMFM
XMSH1 det_half ibp_det vss vss sky130_fd_pr__nfet_01v8 w=10 l=11 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ matches XMSM
XMSH2 det_half ibp_det vss vss sky130_fd_pr__nfet_01v8 w=10 l=11 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMSH3 det_half ibp_det vss vss sky130_fd_pr__nfet_01v8 w=10 l=11 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMSH4 det_half ibp_det vss vss sky130_fd_pr__nfet_01v8 w=10 l=11 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCHH  vss det_half vss vss sky130_fd_pr__pfet_01v8 w=70 l=20 ad=20.3 as=20.3 pd=140.58 ps=140.58  $ matches XCHM

* ----------------------------------------------------------------------------
* Slicer level shift and peak hold
* ----------------------------------------------------------------------------
* One-way NMOS followers carry a few nA, so their outputs sit a gate-source
* drop below det_main and det_half. slice_main is a twin of the held side,
* loaded by a twin resistor, its wiring and the slicer's 0.2 pF input gate,
* so the two shifts match and slice_main releases with about 12 us.
*
* Both resistors end on far, which a copy of the one-way device at several
* times its current sets from det_rep, some tens of mV below the rest level
* of both outputs. The hold then decays towards rest roughly exponentially with R C
* near 200 us, and reaches rest in finite time. A far end at vss would slew
* the hold down at its rest level over R C and lose a 10 mV chip's peak
* within tens of microseconds. A far end closer to rest would slow the
* hold's attack, whose time constant is R C n UT over the resistor's voltage.
*
* Matched RC low-passes ahead of the one-way gates take the carrier ripple
* off both sides, because a filter on slice_main itself would make its
* release slew-limited by the resistor's current.

XRFM  det_main filter_main vss sky130_fd_pr__res_xhigh_po_0p35 l=450                                 $ 2.6 MOhm, ripple filter
XCFM  filter_main vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4                                      $ 1 pF, 60 kHz
XRFH  det_half filter_half vss sky130_fd_pr__res_xhigh_po_0p35 l=450                                 $ matches XRFM
XCFH  filter_half vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4                                      $ matches XCFM

XMOM  vdd filter_main slice_main vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twin of XMOH
XROM  slice_main far vss sky130_fd_pr__res_xhigh_po_0p35 l=7000                                      $ twin of XROH
XMOH  vdd filter_half slice_half vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one-way, 80 um2 for offset
XROH  slice_half far vss sky130_fd_pr__res_xhigh_po_0p35 l=7000                                      $ 40 MOhm, odd release
XCHS  vss slice_half vss vss sky130_fd_pr__pfet_01v8 w=35 l=20 ad=10.2 as=10.2 pd=70.58 ps=70.58   $ 5 pF, 200 us with XROH

* far end
XMOF  vdd det_rep far vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ matches XMOH
XMSF  far ibp_det vss vss sky130_fd_pr__nfet_01v8 w=10 l=11 ad=2.9 as=2.9 pd=20.58 ps=20.58         $ 20 nA sink

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

cw_gate_main   gate_main   vss 4f
cw_gate_rep    gate_rep    vss 4f
cw_gate_half   gate_half   vss 4f
cw_lowpass     lowpass     vss 6f
cw_filter_main filter_main vss 3f
cw_filter_half filter_half vss 3f
cw_slice_main  slice_main  vss 5f
cw_far         far         vss 5f

* The kit's p-well to deep n-well diode carries no current in this model set
* and stops the operating point, so each follower well is held as its
* junction capacitance to vdd (about 150 um2 and 50 um of edge).
cwell_main     det_main    vdd 35f
cwell_rep      det_rep     vdd 35f
cwell_half     det_half    vdd 35f

.ends detector
