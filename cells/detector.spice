* ============================================================================
* detector.spice  envelope detector with replica and half-peak hold
* ============================================================================

.subckt detector vdd vss in vmid hold ibp_det det_main det_rep slice_main slice_half

* ----------------------------------------------------------------------------
* Sink reference
* ----------------------------------------------------------------------------
* The diode is one copy of the sink unit, so every sink below is a whole
* number of the same 20 nA unit at the diode's own current per micron. A
* 5.7 nA diode of four units in series made the replica's current fall
* against the DAC's LSB from 27 to 70 C, and took 0.2 mV of margin at
* ff_1v98_70c.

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
*
* The replica runs at about 37 nA on the same 10 pF, whose kT/C enters the
* false-wake estimate. XMFR has half XMFM's W/L within XMFM's own model bin
* (w from 7 um, l from 8 to 20 um), so that det_rep less det_main drifts from
* 0 to 70 C as it would with a copy of XMFM. A 5.66 by 14.14 um follower
* added 0.9 mV to that drift. XMFR alone sits 1.3 mV higher at every corner,
* and the sinks are drawn 20 um long, whose lower threshold takes that out.
* Left in, it moved the trimmed code up by five, and the DAC's own drift
* then took the threshold at ff_1v98_70c from 1.3 to 0.67 mV.

XRLP  in lowpass vss sky130_fd_pr__res_xhigh_po_0p35 l=3400                                          $ 19.5 MOhm, odd, light load on amp_out
XCLP  vss lowpass vss vss sky130_fd_pr__pfet_01v8 w=19 l=20 ad=5.51 as=5.51 pd=38.58 ps=38.58       $ 2.7 pF, 3 kHz corner with XCCR

XCCR  lowpass gate_rep sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                                     $ matches XCCM
XRBR  gate_rep vmid vss sky130_fd_pr__res_xhigh_po_0p35 l=2000                                       $ matches XRBM
XMCR  gate_rep hold vmid vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ matches XMCM
XMFR  vdd gate_rep det_rep det_rep sky130_fd_pr__nfet_01v8 w=7 l=17.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ half XMFM's W/L, 122 um2
XMSR1 det_rep ibp_det vss vss sky130_fd_pr__nfet_01v8 w=15.5 l=20 ad=4.5 as=4.5 pd=31.58 ps=31.58  $ 2 x 18 nA, code 0 sits 7 mV high
XMSR2 det_rep ibp_det vss vss sky130_fd_pr__nfet_01v8 w=15.5 l=20 ad=4.5 as=4.5 pd=31.58 ps=31.58
XCHR  vss det_rep vss vss sky130_fd_pr__pfet_01v8 w=70 l=20 ad=20.3 as=20.3 pd=140.58 ps=140.58   $ matches XCHM

* ----------------------------------------------------------------------------
* Half branch
* ----------------------------------------------------------------------------
* The gate takes about 0.9 of main's gate amplitude, from a smaller coupling
* capacitor against the follower's own gate capacitance. The branch runs at
* half of main's current on half the hold, so its release matches main's.
* XMFH keeps XMFM's gate area for that ratio, and det_half sits within 0.4 mV
* of det_main at tt and 1.1 mV at ss_1v62_0c. The one-way stage below falls
* short of the peak by the end of a chip and loses more while the tank rings
* down, so the slicer trips near 0.6 of the envelope's peak.

XCCH  in gate_half sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5                                         $ 1.2 pF, 0.2 pF of load on amp_out
XRBH  gate_half vmid vss sky130_fd_pr__res_xhigh_po_0p35 l=2000                                      $ matches XRBM
XMCH  gate_half hold vmid vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ matches XMCM
XMFH  vdd gate_half det_half det_half sky130_fd_pr__nfet_01v8 w=5.7 l=14.14 ad=1.65 as=1.65 pd=11.98 ps=11.98 $ half XMFM's W/L, 80 um2
XMSH1 det_half ibp_det vss vss sky130_fd_pr__nfet_01v8 w=10 l=11 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ 2 x 20 nA, half of main
XMSH2 det_half ibp_det vss vss sky130_fd_pr__nfet_01v8 w=10 l=11 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCHH  vss det_half vss vss sky130_fd_pr__pfet_01v8 w=35 l=20 ad=10.2 as=10.2 pd=70.58 ps=70.58   $ 5 pF, main's release at half current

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
XMOF  vdd det_rep far vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ half XMOH, far stays put at half current
XMSF  far ibp_det vss vss sky130_fd_pr__nfet_01v8 w=6 l=11 ad=1.74 as=1.74 pd=12.58 ps=12.58        $ XMOF and the two one-way followers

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
