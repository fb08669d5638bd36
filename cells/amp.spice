* ============================================================================
* amp.spice  capacitive-feedback amplifier
* ============================================================================
* The OTA drain (out) and the feedback network's output plate (fb) are
* separate ports, joined in the macro, so that the loop-gain testbench can
* open the loop between them around the whole cell.
* The unit groups of the top source, its cascodes, the decoupling and Ci were
* typed out by scripts/amp_units.py; the rest is hand-written.

.subckt amp vdd vss in out fb ibn_amp ibn_aux
xcore    vdd vss x out ibn_amp ibn_aux gref nbias  amp_core
xnetwork vss in x fb gref nbias                    amp_network
.ends amp

* ============================================================================
* OTA and its bias
* ============================================================================

.subckt amp_core vdd vss x od ibn_amp ibn_aux gref nbias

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

* Replica of the pseudo-resistor: xrep sits at the level of x, and the PMOS
* below it runs at the current density that Rf is meant to have, so gref
* follows the PMOS threshold over the corners.
XMS0 xrep ibn_aux ms1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ four in series, about 6 nA
XMS1 ms1 ibn_aux ms2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS2 ms2 ibn_aux ms3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS3 ms3 ibn_aux vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNX0 xrep xrep mx1 vss       sky130_fd_pr__nfet_01v8 w=0.42 l=17 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ two in series copy the drop of XMN
XMNX1 mx1 xrep vss vss        sky130_fd_pr__nfet_01v8 w=0.42 l=8  ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRP0 gref gref xrep xrep     sky130_fd_pr__pfet_01v8 w=32   l=1  ad=9.28 as=9.28 pd=64.58 ps=64.58 $ with XMRP1, four times XMFA
XMRP1 gref gref xrep xrep     sky130_fd_pr__pfet_01v8 w=32   l=1  ad=9.28 as=9.28 pd=64.58 ps=64.58
XMK0 gref nbias mk1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=17 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ three in series, about 0.1 nA sink
XMK1 mk1 nbias mk2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=17 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMK2 mk2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=17 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Current-reuse inverter
* ----------------------------------------------------------------------------
XMN   od x vss vss          sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 100 um2, weak inversion
XMP   od pgate ps ps        sky130_fd_pr__pfet_01v8 w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ 100 um2, own well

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

.ends amp_core

* ============================================================================
* Feedback network
* ============================================================================

.subckt amp_network vss in x out gref nbias

* ----------------------------------------------------------------------------
* Ci, 32 units
* ----------------------------------------------------------------------------
XCI0  in x sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI1  in x sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI2  in x sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI3  in x sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI4  in x sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI5  in x sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI6  in x sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI7  in x sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI8  in x sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI9  in x sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI10 in x sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI11 in x sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI12 in x sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI13 in x sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI14 in x sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI15 in x sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI16 in x sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI17 in x sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI18 in x sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI19 in x sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI20 in x sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI21 in x sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI22 in x sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI23 in x sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI24 in x sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI25 in x sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI26 in x sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI27 in x sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI28 in x sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI29 in x sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI30 in x sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCI31 in x sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

* ----------------------------------------------------------------------------
* Cf, 2 units
* ----------------------------------------------------------------------------
XCF0  out x sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCF1  out x sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

* ----------------------------------------------------------------------------
* Rf, anti-series PMOS pair
* ----------------------------------------------------------------------------
* Wells and gates are referred to the middle node rfm. rfm must sit halfway
* between x and out at the carrier, else one device sees most of the swing and
* rectifies it, so it is balanced by equal MIMs to out and to vss (x is a
* virtual ground). The gate takes the same half swing from its own divider
* rather than from rfm, because a coupling capacitor on rfm stores common-mode
* charge during a burst and returns it through x afterwards. Its DC comes from
* the replica level gref through XMQR.
XMFA  x   rfg rfm rfm  sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ about 1.4 GOhm each at 27 C
XMFB  out rfg rfm rfm  sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XMFA

XCBA  out rfm sky130_fd_pr__cap_mim_m3_1 w=5 l=5                                         $ 50 fF balance, out side
XCBB  rfm vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5                                         $ 50 fF balance, ground side
XCRG  out rfg sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                       $ 200 fF gate divider, out side
XCRH  rfg vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                       $ 200 fF gate divider, ground side
XMQR  rfg nbias gref vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ DC path for rfg, 40 us

.ends amp_network
