* ============================================================================
* comparator.spice  two-stage open-loop comparator with held output
* ============================================================================

.subckt comparator vdd vss inp inn hold ibn_cmp out

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* ibn_cmp is sunk by the bias cell. The tail and the second-stage source are
* each two repeated copies of the diode, so that every copy draws its own
* mismatch.

XMB0  ibn_cmp ibn_cmp vdd  vdd  sky130_fd_pr__pfet_01v8 w=8    l=4   ad=2.32 as=2.32 pd=16.58  ps=16.58  $ 20 nA diode
XMB1  tail    ibn_cmp vdd  vdd  sky130_fd_pr__pfet_01v8 w=8    l=4   ad=2.32 as=2.32 pd=16.58  ps=16.58  $ tail, 2 x 20 nA
XMB2  tail    ibn_cmp vdd  vdd  sky130_fd_pr__pfet_01v8 w=8    l=4   ad=2.32 as=2.32 pd=16.58  ps=16.58
XMB3  stage2  ibn_cmp vdd  vdd  sky130_fd_pr__pfet_01v8 w=8    l=4   ad=2.32 as=2.32 pd=16.58  ps=16.58  $ second stage, 2 x 20 nA
XMB4  stage2  ibn_cmp vdd  vdd  sky130_fd_pr__pfet_01v8 w=8    l=4   ad=2.32 as=2.32 pd=16.58  ps=16.58

* ----------------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------------
* The pair's wells are tied to the tail to keep body effect out of the
* headroom at 0.8 V common mode.

XMI1  mirror  inp     tail tail sky130_fd_pr__pfet_01v8 w=100  l=2   ad=29   as=29   pd=200.58 ps=200.58 $ 200 um2 for offset
XMI2  stage1  inn     tail tail sky130_fd_pr__pfet_01v8 w=100  l=2   ad=29   as=29   pd=200.58 ps=200.58
XML1  mirror  mirror  vss  vss  sky130_fd_pr__nfet_01v8 w=15   l=10  ad=4.35 as=4.35 pd=30.58  ps=30.58  $ 150 um2 for offset
XML2  stage1  mirror  vss  vss  sky130_fd_pr__nfet_01v8 w=15   l=10  ad=4.35 as=4.35 pd=30.58  ps=30.58

* gain limit
* Two small diodes on each side carry about 7 % of the branch current. They
* set the first stage's gain near 25 dB and compress its swing, which keeps the
* 2 mV delay short while the stage still filters the carrier ripple. Note
* that nfet_01v8 at w=0.42, l=20 fails to converge at ss, 70 C.
XMD1  mirror  mirror  vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=20  ad=0.29 as=0.29 pd=2.58   ps=2.58   $ matches XMD3
XMD2  mirror  mirror  vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=20  ad=0.29 as=0.29 pd=2.58   ps=2.58
XMD3  stage1  stage1  vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=20  ad=0.29 as=0.29 pd=2.58   ps=2.58   $ 1/30 of XML2 each
XMD4  stage1  stage1  vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=20  ad=0.29 as=0.29 pd=2.58   ps=2.58

* ----------------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------------
* XMG1 sinks 40 nA at the load's gate voltage, which puts the trip point at
* zero. Its short channel keeps the gate and Miller load on stage1 small, and
* its offset is divided by the first stage's gain.

XMG1  stage2  stage1  vss  vss  sky130_fd_pr__nfet_01v8 w=10   l=1   ad=2.9  as=2.9  pd=20.58  ps=20.58

* ----------------------------------------------------------------------------
* Output buffer
* ----------------------------------------------------------------------------
* A NOR of stage2 and hold. stage2 rests at a rail once decided, so the gate
* draws no static current.

XMO1  norp    stage2  vdd  vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.5 ad=0.58 as=0.58 pd=4.58   ps=4.58   $ 0.5 um, low leakage hot
XMO2  out     hold    norp vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.5 ad=0.58 as=0.58 pd=4.58   ps=4.58
XMO3  out     stage2  vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.5 ad=0.15 as=0.15 pd=1.58   ps=1.58
XMO4  out     hold    vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.5 ad=0.15 as=0.15 pd=1.58   ps=1.58

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

cw_tail    tail    vss 4f
cw_mirror  mirror  vss 3f
cw_stage1  stage1  vss 3f
cw_stage2  stage2  vss 3f
cw_norp    norp    vss 2f

.ends comparator
