* ============================================================================
* recovery.spice  amplifier hold and blanking after a strong carrier
* ============================================================================

.subckt recovery vdd vss det_main det_rep hold ibn_cmp blank pull

* ----------------------------------------------------------------------------
* Clip detector
* ----------------------------------------------------------------------------
* The det_main side of the pair is 8 units wide and its mirror copies twice
* into kout, so kout rises only once det_main is n UT ln 16 above det_rep,
* about 120 mV. A carrier at the threshold lifts det_main about 10 mV, and
* a clipped amplifier some 200 mV or more.
XMKT  ktail ibn_cmp vdd   vdd   sky130_fd_pr__pfet_01v8 w=1    l=16  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.4 nA, the cell's only idle current
XMKA0 ka    det_main ktail ktail sky130_fd_pr__pfet_01v8 w=1  l=2   ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 units against 1
XMKA1 ka    det_main ktail ktail sky130_fd_pr__pfet_01v8 w=1  l=2   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKA2 ka    det_main ktail ktail sky130_fd_pr__pfet_01v8 w=1  l=2   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKA3 ka    det_main ktail ktail sky130_fd_pr__pfet_01v8 w=1  l=2   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKA4 ka    det_main ktail ktail sky130_fd_pr__pfet_01v8 w=1  l=2   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKA5 ka    det_main ktail ktail sky130_fd_pr__pfet_01v8 w=1  l=2   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKA6 ka    det_main ktail ktail sky130_fd_pr__pfet_01v8 w=1  l=2   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKA7 ka    det_main ktail ktail sky130_fd_pr__pfet_01v8 w=1  l=2   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKB  kout  det_rep  ktail ktail sky130_fd_pr__pfet_01v8 w=1  l=2   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKL  ka    ka    vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=4   ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror, 1 to 2
XMKO0 kout  ka    vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=4   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKO1 kout  ka    vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=4   ad=0.29 as=0.29 pd=2.58 ps=2.58

* kout swings only up to the tail, so a starved stage restores the rail
XMKS  kb    kout  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=1   ad=0.12 as=0.12 pd=1.42 ps=1.42
XMKP  kb    ibn_cmp vdd   vdd   sky130_fd_pr__pfet_01v8 w=1    l=8   ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4.8 nA, flows only while clipped
XMKI0 clip  kb    vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMKI1 clip  kb    vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Duration timer
* ----------------------------------------------------------------------------
* ta ramps while the amplifier clips and is cleared as soon as it does not.
* It trips at det_rep, near 0.5 V at every corner, about 1.1 ms into a
* clipped carrier: past a Manchester high run with the detector's release,
* short of the 2 ms burst.
XMAW  as0   kb    vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch on the supply side, so no charge dumps into ta
XMAS0 as1   ibn_cmp as0 vdd   sky130_fd_pr__pfet_01v8 w=1    l=16  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four in series, about 0.77 nA
XMAS1 as2   ibn_cmp as1 vdd   sky130_fd_pr__pfet_01v8 w=1    l=16  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAS2 as3   ibn_cmp as2 vdd   sky130_fd_pr__pfet_01v8 w=1    l=16  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAS3 ta    ibn_cmp as3 vdd   sky130_fd_pr__pfet_01v8 w=1    l=16  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAR  ta    kb    vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=1   ad=0.12 as=0.12 pd=1.42 ps=1.42
XCA   vss   ta    vss   vss   sky130_fd_pr__pfet_01v8 w=17   l=16  ad=4.93 as=4.93 pd=34.58 ps=34.58 $ about 1.9 pF, well at vss

* trip against det_rep, biased only while clipped
XMTW  tt1   kb    vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMTT  ttail ibn_cmp tt1 vdd   sky130_fd_pr__pfet_01v8 w=1    l=8   ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4.8 nA
XMTA  tm    ta    ttail ttail sky130_fd_pr__pfet_01v8 w=1    l=2   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTB  tout  det_rep ttail ttail sky130_fd_pr__pfet_01v8 w=1  l=2   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTL  tm    tm    vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=4   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTO  tout  tm    vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=4   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTR  tout  kb    vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=1   ad=0.12 as=0.12 pd=1.42 ps=1.42
XMTS  tsb   tout  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=1   ad=0.12 as=0.12 pd=1.42 ps=1.42
XMTP  tsb   ibn_cmp vdd   vdd   sky130_fd_pr__pfet_01v8 w=1    l=8   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTI0 tset  tsb   vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMTI1 tset  tsb   vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Arm and fire latches
* ----------------------------------------------------------------------------
* armb = NOR(tset, arm), arm = NOR(hold, bdone, armb). hold clears the latch
* whatever state it powers up in.
XMLA0 la1   tset  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLA1 armb  arm   la1   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLA2 armb  tset  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLA3 armb  arm   vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLB0 lb1   hold  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLB1 lb2   bdone lb1   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLB2 arm   armb  lb2   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLB3 arm   hold  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLB4 arm   bdone vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLB5 arm   armb  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* go = arm and not clip, at the carrier's end
XMFN0 fn1   armb  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMFN1 go    clip  fn1   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMFN2 go    armb  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMFN3 go    clip  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* The pull steps amp_out, and at ss the clamps let det_main jump back above
* the clip level, which ended the first cut's pull early. fire is therefore
* latched from go until the blanking ends.
* fireb = NOR(go, fire), fire = NOR(hold, bdone, fireb)
XMFA0 fa1   go    vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMFA1 fireb fire  fa1   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMFA2 fireb go    vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMFA3 fireb fire  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMFB0 fb1   hold  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMFB1 fb2   bdone fb1   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMFB2 fire  fireb fb2   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMFB3 fire  hold  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMFB4 fire  bdone vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMFB5 fire  fireb vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Pull timer
* ----------------------------------------------------------------------------
* The pull lasts about 170 us, because the tank still rings for some 250 us
* after a 100 mV carrier and the amplifier's hold keeps whatever carrier is on
* rfm when it opens. amp_out steps when the pull starts, and the replica's
* low-pass follows within the pull.
XMPW  ps1   fireb vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPS  tp    ibn_cmp ps1 vdd   sky130_fd_pr__pfet_01v8 w=1    l=16  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.4 nA
XMPR  tp    fireb vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=1   ad=0.12 as=0.12 pd=1.42 ps=1.42
XCP   vss   tp    vss   vss   sky130_fd_pr__pfet_01v8 w=12   l=12  ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 1 pF, about 170 us to one NMOS drop

* one-drop trip, starved
XMPN  pdb   tp    vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=2   ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPU  pdb   ibn_cmp vdd   vdd   sky130_fd_pr__pfet_01v8 w=1    l=8   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPI0 pdone pdb   vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPI1 pdone pdb   vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pulse = fire and not pdone
XMPG0 pg1   fireb vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPG1 pulse pdone pg1   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPG2 pulse fireb vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPG3 pulse pdone vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Blanking timer
* ----------------------------------------------------------------------------
* tb ramps from the pull's end and trips at det_rep about 130 us later, so
* that the small step of the hold's release has reached the replica before
* the detector clamps let go.
XMBW  bs0   pdb   vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBS0 bs1   ibn_cmp bs0 vdd   sky130_fd_pr__pfet_01v8 w=1    l=16  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series, about 1.4 nA
XMBS1 tb    ibn_cmp bs1 vdd   sky130_fd_pr__pfet_01v8 w=1    l=16  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBR  tb    pdb   vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=1   ad=0.12 as=0.12 pd=1.42 ps=1.42
XCB   vss   tb    vss   vss   sky130_fd_pr__pfet_01v8 w=7    l=7   ad=2.03 as=2.03 pd=14.58 ps=14.58 $ about 0.35 pF

* trip against det_rep, biased only after the pull
XMQW  qt1   pdb   vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMQT  qtail ibn_cmp qt1 vdd   sky130_fd_pr__pfet_01v8 w=1    l=8   ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4.8 nA
XMQA  qm    tb    qtail qtail sky130_fd_pr__pfet_01v8 w=1    l=2   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQB  qout  det_rep qtail qtail sky130_fd_pr__pfet_01v8 w=1  l=2   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQL  qm    qm    vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=4   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQO  qout  qm    vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=4   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQR  qout  pdb   vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=1   ad=0.12 as=0.12 pd=1.42 ps=1.42
XMQS  bdb   qout  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=1   ad=0.12 as=0.12 pd=1.42 ps=1.42
XMQP  bdb   ibn_cmp vdd   vdd   sky130_fd_pr__pfet_01v8 w=1    l=8   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQI0 bdone bdb   vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMQI1 bdone bdb   vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------
* start-up tail
* The amplifier stays tied until hold falls, because its top source comes up
* only some 8 ms after the supply at ff_1v98_70c, and a release at the
* bias cell's early trip sent amp_out to the rail while the clamps were
* about to let go. hd then holds the blanking about 300 us past hold, so that
* the step of the ties' release reaches the replica first. The trip's
* pull-up is cut once it has tripped.
XMHR  hd     hold  vss  vss   sky130_fd_pr__nfet_01v8 w=0.42 l=1   ad=0.12 as=0.12 pd=1.42 ps=1.42
XMHW  hs1    hold  vdd  vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch on the supply side
XMHS  hd     ibn_cmp hs1 vdd  sky130_fd_pr__pfet_01v8 w=1    l=16  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.4 nA
XCH   vss    hd    vss  vss   sky130_fd_pr__pfet_01v8 w=17   l=16  ad=4.93 as=4.93 pd=34.58 ps=34.58 $ about 1.9 pF, about 300 us to one NMOS drop
XMHN  hdb    hd    vss  vss   sky130_fd_pr__nfet_01v8 w=0.42 l=2   ad=0.12 as=0.12 pd=1.42 ps=1.42
XMHU  hu1    ibn_cmp vdd vdd  sky130_fd_pr__pfet_01v8 w=1    l=8   ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4.8 nA until tripped
XMHC  hdb    hdone hu1  vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ cut once tripped

* hdone = NOR(hdb, hold)
XMHD0 hd1    hdb   vdd  vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMHD1 hdone  hold  hd1  vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMHD2 hdone  hdb   vss  vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMHD3 hdone  hold  vss  vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* blank = hold or hdb or fire
XMOB0 ob1    hold  vdd  vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMOB6 ob2    hdb   ob1  vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMOB1 blankb fire  ob2  vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMOB2 blankb hold  vss  vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMOB7 blankb hdb   vss  vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMOB3 blankb fire  vss  vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMOB4 blank  blankb vdd vdd   sky130_fd_pr__pfet_01v8 w=1    l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives four clamp and gate inputs
XMOB5 blank  blankb vss vss   sky130_fd_pr__nfet_01v8 w=0.5  l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* pull = hold or pulse
XMOP0 op1    hold  vdd  vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMOP1 pullb  pulse op1  vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMOP2 pullb  hold  vss  vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMOP3 pullb  pulse vss  vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMOP4 pull   pullb vdd  vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives one gate
XMOP5 pull   pullb vss  vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

cw_ktail  ktail  vss 3f
cw_ka     ka     vss 3f
cw_kout   kout   vss 3f
cw_kb     kb     vss 4f
cw_clip   clip   vss 3f
cw_as0    as0    vss 2f
cw_as1    as1    vss 2f
cw_as2    as2    vss 2f
cw_as3    as3    vss 2f
cw_ta     ta     vss 4f
cw_tt1    tt1    vss 2f
cw_ttail  ttail  vss 2f
cw_tm     tm     vss 2f
cw_tout   tout   vss 2f
cw_tsb    tsb    vss 2f
cw_tset   tset   vss 2f
cw_la1    la1    vss 1f
cw_armb   armb   vss 3f
cw_lb1    lb1    vss 1f
cw_lb2    lb2    vss 1f
cw_arm    arm    vss 3f
cw_fn1    fn1    vss 1f
cw_go     go     vss 2f
cw_fa1    fa1    vss 1f
cw_fb1    fb1    vss 1f
cw_fb2    fb2    vss 1f
cw_fire   fire   vss 3f
cw_fireb  fireb  vss 3f
cw_ps1    ps1    vss 2f
cw_tp     tp     vss 3f
cw_pdb    pdb    vss 3f
cw_pdone  pdone  vss 2f
cw_pg1    pg1    vss 1f
cw_pulse  pulse  vss 2f
cw_bs0    bs0    vss 2f
cw_bs1    bs1    vss 2f
cw_tb     tb     vss 3f
cw_qt1    qt1    vss 2f
cw_qtail  qtail  vss 2f
cw_qm     qm     vss 2f
cw_qout   qout   vss 2f
cw_bdb    bdb    vss 2f
cw_bdone  bdone  vss 2f
cw_ob1    ob1    vss 1f
cw_blankb blankb vss 2f
cw_op1    op1    vss 1f
cw_hs1    hs1    vss 1f
cw_hd     hd     vss 3f
cw_hdb    hdb    vss 2f
cw_hu1    hu1    vss 1f
cw_hd1    hd1    vss 1f
cw_hdone  hdone  vss 2f
cw_ob2    ob2    vss 1f
cw_pullb  pullb  vss 2f

.ends recovery
