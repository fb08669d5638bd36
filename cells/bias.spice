* ============================================================================
* bias.spice  reference mirror tree and start-up timer
* ============================================================================

.subckt bias vdd vss iref hold vmid ibn_amp ibn_aux ibp_det ibp_dac ibn_cmp hold_amp

* ----------------------------------------------------------------------------
* NMOS reference and sinks
* ----------------------------------------------------------------------------
* Every branch is a self-cascode with all gates on iref: a W/L = 1/80 stack
* at high overdrive under a wide cascode in weak inversion. The stack keeps
* the noise that the amplifier multiplies by 50 low, and the cascode holds
* the stack's drain near 0.2 V whatever the pin does.

* reference
XMR0  iref    iref nr0   vss sky130_fd_pr__nfet_01v8 w=10 l=2  ad=2.9  as=2.9  pd=20.58 ps=20.58 $ cascode
XMR1  nr0     iref nr1   vss sky130_fd_pr__nfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ 4 x 20 um, low 1/f
XMR2  nr1     iref nr2   vss sky130_fd_pr__nfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMR3  nr2     iref nr3   vss sky130_fd_pr__nfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMR4  nr3     iref vss   vss sky130_fd_pr__nfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58  ps=2.58

* ibn_amp
XMA0  ibn_amp iref na0   vss sky130_fd_pr__nfet_01v8 w=10 l=2  ad=2.9  as=2.9  pd=20.58 ps=20.58
XMA1  na0     iref na1   vss sky130_fd_pr__nfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMA2  na1     iref na2   vss sky130_fd_pr__nfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMA3  na2     iref na3   vss sky130_fd_pr__nfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMA4  na3     iref vss   vss sky130_fd_pr__nfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58  ps=2.58

* ibn_aux
XMX0  ibn_aux iref nx0   vss sky130_fd_pr__nfet_01v8 w=10 l=2  ad=2.9  as=2.9  pd=20.58 ps=20.58
XMX1  nx0     iref nx1   vss sky130_fd_pr__nfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMX2  nx1     iref nx2   vss sky130_fd_pr__nfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMX3  nx2     iref nx3   vss sky130_fd_pr__nfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMX4  nx3     iref vss   vss sky130_fd_pr__nfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58  ps=2.58

* ibn_cmp
XMC0  ibn_cmp iref nc0   vss sky130_fd_pr__nfet_01v8 w=10 l=2  ad=2.9  as=2.9  pd=20.58 ps=20.58
XMC1  nc0     iref nc1   vss sky130_fd_pr__nfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMC2  nc1     iref nc2   vss sky130_fd_pr__nfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMC3  nc2     iref nc3   vss sky130_fd_pr__nfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMC4  nc3     iref vss   vss sky130_fd_pr__nfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58  ps=2.58

* PMOS turn feed
XMT0  vpg     iref nt0   vss sky130_fd_pr__nfet_01v8 w=10 l=2  ad=2.9  as=2.9  pd=20.58 ps=20.58
XMT1  nt0     iref nt1   vss sky130_fd_pr__nfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMT2  nt1     iref nt2   vss sky130_fd_pr__nfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMT3  nt2     iref nt3   vss sky130_fd_pr__nfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMT4  nt3     iref vss   vss sky130_fd_pr__nfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* PMOS turn and sources
* ----------------------------------------------------------------------------
* Each cascode sits in its own well tied to its source. Body effect would
* otherwise take most of the 0.2 V left across the top device.

* diode
XMP0  np0     vpg  vdd   vdd sky130_fd_pr__pfet_01v8 w=4  l=16 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ top, 64 um2 for matching
XMP1  vpg     vpg  np0   np0 sky130_fd_pr__pfet_01v8 w=20 l=1  ad=5.8  as=5.8  pd=40.58 ps=40.58 $ cascode, weak inversion

* ibp_det
XMD0  nd0     vpg  vdd   vdd sky130_fd_pr__pfet_01v8 w=4  l=16 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMD1  ibp_det vpg  nd0   nd0 sky130_fd_pr__pfet_01v8 w=20 l=1  ad=5.8  as=5.8  pd=40.58 ps=40.58

* ibp_dac
XMK0  nk0     vpg  vdd   vdd sky130_fd_pr__pfet_01v8 w=4  l=16 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMK1  ibp_dac vpg  nk0   nk0 sky130_fd_pr__pfet_01v8 w=20 l=1  ad=5.8  as=5.8  pd=40.58 ps=40.58

* ----------------------------------------------------------------------------
* Mid-supply reference
* ----------------------------------------------------------------------------
* vmid is two NMOS gate-source drops at 20 nA rather than a divider of the
* supply. It then follows the detector followers' own drop, which keeps
* det_main near 0.5 V at every corner.

XMV0  nv0     vpg  vdd   vdd sky130_fd_pr__pfet_01v8 w=4  l=16 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMV1  vmid    vpg  nv0   nv0 sky130_fd_pr__pfet_01v8 w=20 l=1  ad=5.8  as=5.8  pd=40.58 ps=40.58
XMV2  vmid    vmid nv1   vss sky130_fd_pr__nfet_01v8 w=4  l=4  ad=1.16 as=1.16 pd=8.58  ps=8.58  $ upper drop
XMV3  nv1     nv1  vss   vss sky130_fd_pr__nfet_01v8 w=4  l=4  ad=1.16 as=1.16 pd=8.58  ps=8.58  $ lower drop
XMV4  vss     vmid vss   vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9  as=2.9  pd=20.58 ps=20.58 $ 0.8 pF decoupling

* ----------------------------------------------------------------------------
* Start-up timer
* ----------------------------------------------------------------------------
* tmr starts at 0 V only when the supply ramps up from zero. In a DC solution
* the charge source pulls tmr to vdd and nothing else holds it, so the
* released state is the only DC solution.

* charge source
* The narrow stack runs in strong inversion, so its current falls with
* temperature much as the trip voltage does, which keeps the release time
* flat from 0 to 70 C. An exact 1:20 copy of XMP0 released 25 % sooner at
* 70 C than at 0 C. Each unit is 16.5 um long because w = 0.42, l = 20 has no
* valid model at ss.
XMSS0  tmr     vpg  nq1   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 17 x 16.5 um, about 1 nA
XMSS1  nq1     vpg  nq2   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSS2  nq2     vpg  nq3   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSS3  nq3     vpg  nq4   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSS4  nq4     vpg  nq5   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSS5  nq5     vpg  nq6   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSS6  nq6     vpg  nq7   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSS7  nq7     vpg  nq8   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSS8  nq8     vpg  nq9   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSS9  nq9     vpg  nq10  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSS10 nq10    vpg  nq11  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSS11 nq11    vpg  nq12  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSS12 nq12    vpg  nq13  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSS13 nq13    vpg  nq14  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSS14 nq14    vpg  nq15  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSS15 nq15    vpg  nq16  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSS16 nq16    vpg  vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* capacitor
* PMOS with its well at vss, so it stays in accumulation and linear from 0 V.
XMS14 vss     tmr  vss   vss sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8  as=5.8  pd=40.58 ps=40.58 $ 5 x 400 um2, 17 pF
XMS15 vss     tmr  vss   vss sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8  as=5.8  pd=40.58 ps=40.58
XMS16 vss     tmr  vss   vss sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8  as=5.8  pd=40.58 ps=40.58
XMS17 vss     tmr  vss   vss sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8  as=5.8  pd=40.58 ps=40.58
XMS18 vss     tmr  vss   vss sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8  as=5.8  pd=40.58 ps=40.58

* trip stage
* tmr trips at two NMOS gate-source drops, so the release time does not
* follow the supply. The pull-up is starved from the tree and cut by x2 once
* the stage has tripped, so no current flows once released. XMS23 then dumps
* charge into tmr, which turns the slow ramp into a clean edge. The MIM keeps
* x1 high during a fast ramp, before the reference has arrived.
XMS19 x1      tmr  ndrop vss sky130_fd_pr__nfet_01v8 w=0.42 l=2  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ first drop
XMS20 ndrop   ndrop vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=2  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ second drop
XMS21 nstarve vpg  ns21  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ starve, two in series, about 10 nA
XMS21B ns21   vpg  vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS22 x1      x2   nstarve vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ cut once tripped
XCS1  vdd     x1   sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 20 fF
XMS23 tmr     x1   vdd   vdd sky130_fd_pr__pfet_01v8 w=2    l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration

* buffer
* Lengths above minimum: at 0.15 um the hold driver leaks 20 nA at ff, 70 C.
XMS24 x2      x1   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1   ad=0.12 as=0.12 pd=1.42 ps=1.42 $ limits shoot-through
XMS25 x2      x1   vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=1   ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS26 hold    x2   vdd   vdd sky130_fd_pr__pfet_01v8 w=1    l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS27 hold    x2   vss   vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* early release for the amplifier
* A second trip stage on tmr at one NMOS drop releases the amplifier's hold
* several milliseconds before hold falls, so that amp_out has settled when
* the detector clamps let go. Its pull-up is cut once tripped, as above.
XMS28 x3      tmr  vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=2  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one drop
XMS29 nstarve2 vpg ns29  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ starve, two in series, about 10 nA
XMS29B ns29   vpg  vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS30 x3      x4   nstarve2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ cut once tripped
XCS2  vdd     x3   sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 20 fF
XMS31 x4      x3   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1   ad=0.12 as=0.12 pd=1.42 ps=1.42 $ limits shoot-through
XMS32 x4      x3   vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=1   ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS33 hold_amp x4  vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives one gate
XMS34 hold_amp x4  vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

cw_iref    iref    vss 10f
cw_vpg     vpg     vss 8f
cw_nr0     nr0     vss 2f
cw_nr1     nr1     vss 2f
cw_nr2     nr2     vss 2f
cw_nr3     nr3     vss 2f
cw_na0     na0     vss 2f
cw_na1     na1     vss 2f
cw_na2     na2     vss 2f
cw_na3     na3     vss 2f
cw_nx0     nx0     vss 2f
cw_nx1     nx1     vss 2f
cw_nx2     nx2     vss 2f
cw_nx3     nx3     vss 2f
cw_nc0     nc0     vss 2f
cw_nc1     nc1     vss 2f
cw_nc2     nc2     vss 2f
cw_nc3     nc3     vss 2f
cw_nt0     nt0     vss 2f
cw_nt1     nt1     vss 2f
cw_nt2     nt2     vss 2f
cw_nt3     nt3     vss 2f
cw_np0     np0     vss 2f
cw_nd0     nd0     vss 2f
cw_nk0     nk0     vss 2f
cw_nv0     nv0     vss 2f
cw_nv1     nv1     vss 2f
cw_tmr     tmr     vss 6f
cw_nq1     nq1     vss 2f
cw_nq2     nq2     vss 2f
cw_nq3     nq3     vss 2f
cw_nq4     nq4     vss 2f
cw_nq5     nq5     vss 2f
cw_nq6     nq6     vss 2f
cw_nq7     nq7     vss 2f
cw_nq8     nq8     vss 2f
cw_nq9     nq9     vss 2f
cw_nq10    nq10    vss 2f
cw_nq11    nq11    vss 2f
cw_nq12    nq12    vss 2f
cw_nq13    nq13    vss 2f
cw_ndrop   ndrop   vss 2f
cw_nstarve nstarve vss 2f
cw_x1      x1      vss 3f
cw_x2      x2      vss 3f
cw_nstarve2 nstarve2 vss 2f
cw_x3      x3      vss 3f
cw_x4      x4      vss 3f

.ends bias
