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
XMU   unit_gate unit_gate vss vss sky130_fd_pr__nfet_01v8 w=15.4 l=10 ad=4.47 as=4.47 pd=31.38 ps=31.38 $ sets the LSB per 8 um, 0.52 nA

* The switches' edges couple into unit_gate through the branches' gates, and
* at ff_1v98_70c the step from 00000 to 01111 kicked det_rep 1.5 mV past its
* final level, over the margin, so the gate line carries about 20 pF more.
XCU0  vss unit_gate vss vss sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gate-line decoupling, six units, well at vss
XCU1  vss unit_gate vss vss sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCU2  vss unit_gate vss vss sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCU3  vss unit_gate vss vss sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCU4  vss unit_gate vss vss sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCU5  vss unit_gate vss vss sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ----------------------------------------------------------------------------
* Branches
* ----------------------------------------------------------------------------
* Switches are narrow and 2 um long, so that an open branch leaks a few
* picoamperes at ff and 70 C against an LSB of 0.5 nA, with little charge.
* The wide branches are drawn 1 to 2.4 percent short of binary, because the model's current per micron still rises from
* 8 to 64 um of width.

XMS4  out   trim4     tail4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB4A tail4 unit_gate vss   vss sky130_fd_pr__nfet_01v8 w=62.5 l=10 ad=18.1 as=18.1 pd=125.58 ps=125.58 $ 16 LSB, two halves
XMB4B tail4 unit_gate vss   vss sky130_fd_pr__nfet_01v8 w=62.5 l=10 ad=18.1 as=18.1 pd=125.58 ps=125.58

XMS3  out   trim3     tail3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB3  tail3 unit_gate vss   vss sky130_fd_pr__nfet_01v8 w=62.5 l=10 ad=18.1 as=18.1 pd=125.58 ps=125.58 $ 8 LSB

XMS2  out   trim2     tail2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB2  tail2 unit_gate vss   vss sky130_fd_pr__nfet_01v8 w=31.3 l=10 ad=9.1 as=9.1 pd=63.18 ps=63.18 $ 4 LSB

XMS1  out   trim1     tail1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB1  tail1 unit_gate vss   vss sky130_fd_pr__nfet_01v8 w=15.8 l=10 ad=4.58 as=4.58 pd=32.18 ps=32.18 $ 2 LSB

XMS0  out   trim0     tail0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB0  tail0 unit_gate vss   vss sky130_fd_pr__nfet_01v8 w=8  l=10 ad=2.32 as=2.32 pd=16.58  ps=16.58  $ 1 LSB, 80 um2

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

cw_turn      turn      vss 3f
cw_unit_gate unit_gate vss 8f
cw_tail4     tail4     vss 2f
cw_tail3     tail3     vss 2f
cw_tail2     tail2     vss 2f
cw_tail1     tail1     vss 2f
cw_tail0     tail0     vss 2f

.ends trim_dac
