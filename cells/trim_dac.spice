* ============================================================================
* trim_dac.spice  five-bit current trim of the replica follower
* ============================================================================

.subckt trim_dac vdd vss trim4 trim3 trim2 trim1 trim0 ibp_dac out

* ----------------------------------------------------------------------------
* Reference step-down
* ----------------------------------------------------------------------------
* The 20 nA is first cut to about 1 nA and turned twice, so that the unit
* diode and every branch stay 8 um wide or more, where the current per micron
* is nearly flat. A direct mirror from 20 nA would need a diode near 2 mm wide.

XMR1  ibp_dac   ibp_dac   vss vss sky130_fd_pr__nfet_01v8 w=80 l=10 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 20 nA diode, half
XMR2  ibp_dac   ibp_dac   vss vss sky130_fd_pr__nfet_01v8 w=80 l=10 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 20 nA diode, half
XMR3  turn      ibp_dac   vss vss sky130_fd_pr__nfet_01v8 w=8  l=10 ad=2.32 as=2.32 pd=16.58  ps=16.58  $ 1 nA
XMP1  turn      turn      vdd vdd sky130_fd_pr__pfet_01v8 w=8  l=10 ad=2.32 as=2.32 pd=16.58  ps=16.58
XMP2  unit_gate turn      vdd vdd sky130_fd_pr__pfet_01v8 w=8  l=10 ad=2.32 as=2.32 pd=16.58  ps=16.58
XMU   unit_gate unit_gate vss vss sky130_fd_pr__nfet_01v8 w=118 l=10 ad=34.2 as=34.2 pd=236.58 ps=236.58 $ sets the LSB per 8 um

* ----------------------------------------------------------------------------
* Branches
* ----------------------------------------------------------------------------
* Switches are long and narrow so that an open branch leaks well under a
* picoampere at ff and 70 C. The wide branches are drawn 1 to 2.4 percent
* short of binary, because the model's current per micron still rises from
* 8 to 64 um of width.
* Each switch sits below its current source, so the source's drain stays on
* det_rep whether the branch is on or off. A switch on the drain side let the
* tail node, resting at vss, take about 57 fC from det_rep at every code
* change, which toggled data behind a 3.5 pF replica hold.

XMB4A out   unit_gate foot4 vss sky130_fd_pr__nfet_01v8 w=62.5 l=10 ad=18.1 as=18.1 pd=125.58 ps=125.58 $ 16 LSB, two halves
XMB4B out   unit_gate foot4 vss sky130_fd_pr__nfet_01v8 w=62.5 l=10 ad=18.1 as=18.1 pd=125.58 ps=125.58
XMS4  foot4 trim4     vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

XMB3  out   unit_gate foot3 vss sky130_fd_pr__nfet_01v8 w=62.5 l=10 ad=18.1 as=18.1 pd=125.58 ps=125.58 $ 8 LSB
XMS3  foot3 trim3     vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

XMB2  out   unit_gate foot2 vss sky130_fd_pr__nfet_01v8 w=31.3 l=10 ad=9.1 as=9.1 pd=63.18 ps=63.18 $ 4 LSB
XMS2  foot2 trim2     vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

XMB1  out   unit_gate foot1 vss sky130_fd_pr__nfet_01v8 w=15.8 l=10 ad=4.58 as=4.58 pd=32.18 ps=32.18 $ 2 LSB
XMS1  foot1 trim1     vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

XMB0  out   unit_gate foot0 vss sky130_fd_pr__nfet_01v8 w=8  l=10 ad=2.32 as=2.32 pd=16.58  ps=16.58  $ 1 LSB, 80 um2
XMS0  foot0 trim0     vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

cw_turn      turn      vss 3f
cw_unit_gate unit_gate vss 8f
cw_foot4     foot4     vss 2f
cw_foot3     foot3     vss 2f
cw_foot2     foot2     vss 2f
cw_foot1     foot1     vss 2f
cw_foot0     foot0     vss 2f

.ends trim_dac
