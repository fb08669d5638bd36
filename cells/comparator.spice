* ============================================================================
* comparator.spice  wake and slicer stages with a gated output
* ============================================================================

.subckt comparator vdd vss inp inn slice_main slice_half hold ibn_cmp out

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
XMB5  slice_tail ibn_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ slicer tail, about 14 nA
XMB6  slice2  ibn_cmp vdd  vdd  sky130_fd_pr__pfet_01v8 w=4    l=4   ad=1.16 as=1.16 pd=8.58   ps=8.58   $ slicer second stage, about 14 nA

* ----------------------------------------------------------------------------
* Input filter
* ----------------------------------------------------------------------------
* One real pole near 30 kHz on each input, with the pair's 1.5 pF of gate
* capacitance counted. With the stage's own pole near 8 kHz it takes the
* carrier ripple on det_main down about 70 times. The stage's own pole is
* set by XMG1's Miller capacitance, and at 18 kHz it would leave under 60 dB
* of gain at ss, 0.8 V common mode.

XRFP  inp     inp_f   vss  sky130_fd_pr__res_xhigh_po_0p35 l=207                   $ 1.2 MOhm
XCFP  inp_f   vss     sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7                    $ 3 pF
XRFN  inn     inn_f   vss  sky130_fd_pr__res_xhigh_po_0p35 l=207                   $ matches XRFP
XCFN  inn_f   vss     sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7                    $ matches XCFP

* ----------------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------------
* The pair's wells are tied to the tail to keep body effect out of the
* headroom at 0.8 V common mode.

XMI1  mirror  inp_f   tail tail sky130_fd_pr__pfet_01v8 w=100  l=2   ad=29   as=29   pd=200.58 ps=200.58 $ 200 um2 for offset
XMI2  stage1  inn_f   tail tail sky130_fd_pr__pfet_01v8 w=100  l=2   ad=29   as=29   pd=200.58 ps=200.58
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
* its offset is divided by the first stage's gain. At l = 0.5 it passes the
* same current per micron as at l = 1, and its smaller gate lifts the first
* pole from 6.4 to 7.6 kHz.

XMG1  stage2  stage1  vss  vss  sky130_fd_pr__nfet_01v8 w=10   l=0.5 ad=2.9  as=2.9  pd=20.58  ps=20.58

* ----------------------------------------------------------------------------
* Slicer
* ----------------------------------------------------------------------------
* The slice_main device is drawn 11 % narrower, which builds in about 4 mV:
* the stage stays high while slice_main is above slice_half less that offset.
* With 3 mV a mismatch sample of threshold_mismatch held the slicer low under
* every code, since 3 mV is under three sigma of the slicer pair, the one-way
* pair and the followers together.
* A diode on each side holds slice1 within tens of millivolts of its trip,
* and with XMK3's gate it makes the pole at slice1 that filters the ripple
* left after the detector's own low-passes.

XMJ1  slice_mirror slice_main slice_tail slice_tail sky130_fd_pr__pfet_01v8 w=23.2 l=4 ad=6.73 as=6.73 pd=46.98 ps=46.98 $ 93 um2, 4 mV short
XMJ2  slice1  slice_half slice_tail slice_tail sky130_fd_pr__pfet_01v8 w=26.2 l=4 ad=7.6 as=7.6 pd=53.0 ps=53.0
XMK1  slice_mirror slice_mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK2  slice1  slice_mirror vss  vss  sky130_fd_pr__nfet_01v8 w=4    l=10  ad=1.16 as=1.16 pd=8.58   ps=8.58
XMK4  slice_mirror slice_mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMK5
XMK5  slice1  slice1  vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=20  ad=0.29 as=0.29 pd=2.58   ps=2.58   $ gain limit, 1/8 of XMK2
XMK3  slice2  slice1  vss  vss  sky130_fd_pr__nfet_01v8 w=4    l=5   ad=1.16 as=1.16 pd=8.58   ps=8.58   $ twice XMK2's W/L

* ----------------------------------------------------------------------------
* Output gate
* ----------------------------------------------------------------------------
* A NOR of stage2, slice2 and hold, so data is high only while both stages
* are high and hold is low. Each stage rests at a rail once decided, so the
* gate draws no static current.

XMO1  norp1   stage2  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.5 ad=0.58 as=0.58 pd=4.58   ps=4.58   $ 0.5 um, low leakage hot
XMO2  norp2   slice2  norp1 vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.5 ad=0.58 as=0.58 pd=4.58   ps=4.58
XMO3  out     hold    norp2 vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.5 ad=0.58 as=0.58 pd=4.58   ps=4.58
XMO4  out     stage2  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.5 ad=0.15 as=0.15 pd=1.58   ps=1.58
XMO5  out     slice2  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.5 ad=0.15 as=0.15 pd=1.58   ps=1.58
XMO6  out     hold    vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.5 ad=0.15 as=0.15 pd=1.58   ps=1.58

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

cw_tail    tail    vss 4f
cw_mirror  mirror  vss 3f
cw_stage1  stage1  vss 3f
cw_stage2  stage2  vss 3f
cw_norp1   norp1   vss 2f
cw_norp2   norp2   vss 2f
cw_inp_f   inp_f   vss 3f
cw_inn_f   inn_f   vss 3f
cw_slice_tail   slice_tail   vss 4f
cw_slice_mirror slice_mirror vss 3f
cw_slice1  slice1  vss 3f
cw_slice2  slice2  vss 3f

.ends comparator
