* ============================================================================
* amp.spice  capacitive-feedback amplifier
* ============================================================================
* The OTA drain (out) and the feedback network's output plate (fb) are
* separate ports, joined in the macro, so that the loop-gain testbench can
* open the loop between them around the whole cell. The cell is flat, so that
* its internal nodes carry the same names in the extracted layout.
* The unit groups of the top source, its cascodes, the decoupling and Ci were
* typed out by scripts/amp_units.py; the rest is hand-written.

.subckt amp vdd vss in out fb ibn_amp ibn_aux hold

* ----------------------------------------------------------------------------
* Top source and gate filter
* ----------------------------------------------------------------------------
XMD   mdc ibn_amp vdd vdd     sky130_fd_pr__pfet_01v8 w=1    l=20 ad=0.29  as=0.29  pd=2.58   ps=2.58   $ 20 nA diode, one unit of XMT
XMDC  ibn_amp ibn_amp mdc vdd sky130_fd_pr__pfet_01v8 w=1    l=1  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ self-cascode, one unit of XMTC
XMR0  ibn_amp fbias mr1 vss   sky130_fd_pr__nfet_01v8 w=0.42 l=13 ad=0.12  as=0.12  pd=1.42   ps=1.42   $ filter resistor, two in series, about 80 MOhm
XMR1  mr1 fbias fgate vss     sky130_fd_pr__nfet_01v8 w=0.42 l=13 ad=0.12  as=0.12  pd=1.42   ps=1.42
XMCG  vdd fgate vdd vdd     sky130_fd_pr__pfet_01v8 w=20   l=20 ad=5.8   as=5.8   pd=40.58  ps=40.58  $ filter capacitor, 2 pF beside 5 pF of XMT, 300 Hz

* top source, 50 units of XMD, 1.0 uA
XMT0  mtc fgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT1  mtc fgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2  mtc fgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT3  mtc fgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT4  mtc fgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT5  mtc fgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT6  mtc fgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT7  mtc fgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT8  mtc fgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT9  mtc fgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT10 mtc fgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT11 mtc fgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT12 mtc fgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT13 mtc fgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT14 mtc fgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT15 mtc fgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT16 mtc fgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT17 mtc fgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT18 mtc fgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT19 mtc fgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT20 mtc fgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT21 mtc fgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT22 mtc fgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT23 mtc fgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT24 mtc fgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT25 mtc fgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT26 mtc fgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT27 mtc fgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT28 mtc fgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT29 mtc fgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT30 mtc fgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT31 mtc fgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT32 mtc fgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT33 mtc fgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT34 mtc fgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT35 mtc fgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT36 mtc fgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT37 mtc fgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT38 mtc fgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT39 mtc fgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT40 mtc fgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT41 mtc fgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT42 mtc fgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT43 mtc fgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT44 mtc fgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT45 mtc fgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT46 mtc fgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT47 mtc fgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT48 mtc fgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT49 mtc fgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* self-cascode units, so that the current does not follow the supply
XMTC0  ps fgate mtc vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTC1  ps fgate mtc vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTC2  ps fgate mtc vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTC3  ps fgate mtc vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTC4  ps fgate mtc vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTC5  ps fgate mtc vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTC6  ps fgate mtc vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTC7  ps fgate mtc vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTC8  ps fgate mtc vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTC9  ps fgate mtc vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTC10 ps fgate mtc vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTC11 ps fgate mtc vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTC12 ps fgate mtc vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTC13 ps fgate mtc vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTC14 ps fgate mtc vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTC15 ps fgate mtc vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTC16 ps fgate mtc vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTC17 ps fgate mtc vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTC18 ps fgate mtc vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTC19 ps fgate mtc vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTC20 ps fgate mtc vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTC21 ps fgate mtc vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTC22 ps fgate mtc vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTC23 ps fgate mtc vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTC24 ps fgate mtc vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTC25 ps fgate mtc vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTC26 ps fgate mtc vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTC27 ps fgate mtc vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTC28 ps fgate mtc vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTC29 ps fgate mtc vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTC30 ps fgate mtc vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTC31 ps fgate mtc vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTC32 ps fgate mtc vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTC33 ps fgate mtc vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTC34 ps fgate mtc vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTC35 ps fgate mtc vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTC36 ps fgate mtc vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTC37 ps fgate mtc vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTC38 ps fgate mtc vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTC39 ps fgate mtc vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTC40 ps fgate mtc vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTC41 ps fgate mtc vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTC42 ps fgate mtc vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTC43 ps fgate mtc vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTC44 ps fgate mtc vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTC45 ps fgate mtc vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTC46 ps fgate mtc vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTC47 ps fgate mtc vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTC48 ps fgate mtc vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTC49 ps fgate mtc vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The filter resistor is an NMOS in weak inversion whose gate sits one NMOS
* drop above the ibn_aux diode, which copies the drop of the ibn_amp diode.
XMB0 fbias ibn_aux mb1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ four in series, about 6 nA
XMB1 mb1 ibn_aux mb2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB2 mb2 ibn_aux mb3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB3 mb3 ibn_aux vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNB  fbias fbias ibn_aux vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level shift, reference for XMR

* ----------------------------------------------------------------------------
* Auxiliary bias
* ----------------------------------------------------------------------------
XMA   ibn_aux ibn_aux vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMD
XMC0 nbias ibn_aux mc1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ four in series, about 6 nA
XMC1 mc1 ibn_aux mc2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMC2 mc2 ibn_aux mc3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMC3 mc3 ibn_aux vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND  nbias nbias vss vss     sky130_fd_pr__nfet_01v8 w=2    l=2  ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate level for the high-value bias devices

* ----------------------------------------------------------------------------
* Current-reuse inverter
* ----------------------------------------------------------------------------
XMN   out x vss vss          sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 100 um2, weak inversion
XMP   out pgate ps ps        sky130_fd_pr__pfet_01v8 w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ 100 um2, own well

XCP   x pgate sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4                                         $ 2.5 pF coupling
XMQP0 pgate nbias mq1 vss   sky130_fd_pr__nfet_01v8 w=0.42 l=17 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ two in series hold pgate at 0 V, quiet
XMQP1 mq1 nbias vss vss     sky130_fd_pr__nfet_01v8 w=0.42 l=17 ad=0.12 as=0.12 pd=1.42 ps=1.42

* The clamp is off at 0 V and only pulls pgate back after the power-up step
* that x couples through XCP, which the weak XMQP would take tens of ms to undo.
XMQD  pgate pgate vss vss   sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ power-up clamp

* ps decoupling, 48 pF in strong inversion
XMDC0  vss ps vss vss sky130_fd_pr__nfet_01v8 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMDC1  vss ps vss vss sky130_fd_pr__nfet_01v8 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMDC2  vss ps vss vss sky130_fd_pr__nfet_01v8 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMDC3  vss ps vss vss sky130_fd_pr__nfet_01v8 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMDC4  vss ps vss vss sky130_fd_pr__nfet_01v8 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMDC5  vss ps vss vss sky130_fd_pr__nfet_01v8 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMDC6  vss ps vss vss sky130_fd_pr__nfet_01v8 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMDC7  vss ps vss vss sky130_fd_pr__nfet_01v8 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMDC8  vss ps vss vss sky130_fd_pr__nfet_01v8 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMDC9  vss ps vss vss sky130_fd_pr__nfet_01v8 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMDC10 vss ps vss vss sky130_fd_pr__nfet_01v8 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMDC11 vss ps vss vss sky130_fd_pr__nfet_01v8 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58

* ============================================================================
* Feedback network
* ============================================================================

* ----------------------------------------------------------------------------
* Ci, 32 units
* ----------------------------------------------------------------------------
XCI0  x in sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI1  x in sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI2  x in sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI3  x in sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI4  x in sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI5  x in sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI6  x in sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI7  x in sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI8  x in sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI9  x in sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI10 x in sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI11 x in sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI12 x in sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI13 x in sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI14 x in sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI15 x in sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI16 x in sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI17 x in sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI18 x in sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI19 x in sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI20 x in sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI21 x in sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI22 x in sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI23 x in sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI24 x in sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI25 x in sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI26 x in sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI27 x in sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI28 x in sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI29 x in sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI30 x in sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI31 x in sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

* ----------------------------------------------------------------------------
* Rf, anti-series PMOS pair
* ----------------------------------------------------------------------------
* Wells and gate are referred to the middle node rfm. rfm is held halfway
* between x and fb at the carrier by MIMs to both sides, so that
* neither device takes most of the swing, and the lower one goes to x rather
* than vss to keep that balance while the amplifier clips.
* Nine units each side, short so that the gate can sit well above vss.
XMFA0  x  rfg rfm rfm sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFA1  x  rfg rfm rfm sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFA2  x  rfg rfm rfm sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFA3  x  rfg rfm rfm sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFA4  x  rfg rfm rfm sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFA5  x  rfg rfm rfm sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFA6  x  rfg rfm rfm sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFA7  x  rfg rfm rfm sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFA8  x  rfg rfm rfm sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFB0  fb rfg rfm rfm sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFB1  fb rfg rfm rfm sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFB2  fb rfg rfm rfm sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFB3  fb rfg rfm rfm sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFB4  fb rfg rfm rfm sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFB5  fb rfg rfm rfm sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFB6  fb rfg rfm rfm sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFB7  fb rfg rfm rfm sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFB8  fb rfg rfm rfm sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Cf is one T network around the pair, four units on each arm from x and fb
* to rfm, about 200 fF from x to fb, so A0 near 16.6. The arms are 4 %
* below A0 = 16, because the half branch's load on amp_out costs 0.4 dB at
* ff_1v98_70c (design notes, Layout). rfm must sit halfway between
* x and fb at the carrier or the pair rectifies it. The pair's shared n-well
* puts about 48 fF from rfm to vss (extraction; the MOS model leaves the
* well out), so the fb arm is larger than the x arm: by 80 fF, the well and
* rfm's load through rfg, a figure set by sweeping the arms on the extracted
* netlist (design notes, Layout).
* The gate takes its swing from rfm alone, so that no charge for the gate's
* swing passes through x.
XCBB0 x   rfm sky130_fd_pr__cap_mim_m3_1 w=6.56 l=6.56 $ 91 fF each, x arm 364 fF
XCBB1 x   rfm sky130_fd_pr__cap_mim_m3_1 w=6.56 l=6.56
XCBB2 x   rfm sky130_fd_pr__cap_mim_m3_1 w=6.56 l=6.56
XCBB3 x   rfm sky130_fd_pr__cap_mim_m3_1 w=6.56 l=6.56
XCBA0 fb  rfm sky130_fd_pr__cap_mim_m3_1 w=7.26 l=7.26 $ 111 fF each, fb arm 444 fF, 80 fF above the x arm
XCBA1 fb  rfm sky130_fd_pr__cap_mim_m3_1 w=7.26 l=7.26
XCBA2 fb  rfm sky130_fd_pr__cap_mim_m3_1 w=7.26 l=7.26
XCBA3 fb  rfm sky130_fd_pr__cap_mim_m3_1 w=7.26 l=7.26
XCRM0 rfm rfg sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ 400 fF gate coupling, large against the chain and the pair's gates
XCRM1 rfm rfg sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCRM2 rfm rfg sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCRM3 rfm rfg sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

* The gate is set against rfm by pair units whose wells sit on their sources.
* XMGF follows rfm up one source-gate drop, and XMGM comes back down at 1/60
* of its current, which leaves rfr about 0.14 V above rfm. XMGR then drops to
* rfd at the sink's current, so the pair runs at a fixed fraction of XMGR's
* current density at every corner. Every device of the chain is the pair's
* own unit because another width or length has another subthreshold slope,
* and the gate then misses by a factor of 3 or more at ss and ff.
* XMGI keeps the chain's capacitance off rfg, whose swing comes from rfm
* through XCRM and must match rfm's closely.
XMGT0 rfs ibn_aux mg1 vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ four in series, about 6 nA
XMGT1 mg1 ibn_aux mg2 vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMGT2 mg2 ibn_aux mg3 vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMGT3 mg3 ibn_aux vdd vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMGF  vss rfm rfs rfs      sky130_fd_pr__pfet_01v8 w=8    l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ follower, one pair unit
XMGM  rfr rfr rfs rfs      sky130_fd_pr__pfet_01v8 w=8    l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMGF, at the sink's current
XMGR  rfd rfd rfr rfr      sky130_fd_pr__pfet_01v8 w=8    l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gate drop, one pair unit
XMGS0 rfd nbias mg4 vss    sky130_fd_pr__nfet_01v8 w=0.42 l=17 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ three in series, about 0.1 nA sink
XMGS1 mg4 nbias mg5 vss    sky130_fd_pr__nfet_01v8 w=0.42 l=17 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMGS2 mg5 nbias vss vss    sky130_fd_pr__nfet_01v8 w=0.42 l=17 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMGI  rfg rfm rfd vss      sky130_fd_pr__nfet_01v8 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ isolation, gate on rfm so that it conducts at every corner

* While hold is asserted x, rfm and fb are tied together, so that x and
* amp_out reach their operating point at once and rfm sheds the charge that a
* strong carrier pumps onto it. Rf's gate is left to its chain. A gate pulled
* to vss has to climb back by 0.2 to 0.4 V once released, and XCRM carries
* that climb onto rfm while the pair is already slow, which left amp_out
* 38 mV low 1 ms after a strong burst at ss_1v62_0c.
XMSF  fb hold x vss        sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum charge on release, leaks fA
XMSM  rfm hold x vss       sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends amp
