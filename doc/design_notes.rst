.. ===========================================================================
.. design_notes.rst  design failures met, with cause and fix
.. ===========================================================================

=====================
rouself design notes
=====================

Each entry is a failure that a bench showed during design, with its cause and
the fix that the design now carries. The bench and corner that showed it are
named.

1 Envelope detector and trim DAC
================================

1.1 Hold capacitor had no model
  The ``det_dac`` bench stopped with "could not find a valid modelname" for the
  hold capacitor's PMOS at l = 28 um. The continuous model set that sign-off
  loads ends at l = 20.2 um. The capacitor is now w = 70, l = 20.

1.2 Sink mirror ratio off by 10%
  The main sink carried 8.96 nA instead of 10 nA at tt_1v80_27c, because the
  current per micron of width moves by about 10% between 10 um and 20 um wide
  devices. The diode is now two copies of the sink, and the wide DAC branches
  are drawn 1 to 2.4% short of binary to cancel the same effect.

1.3 Stacked DAC units lost current at major carries
  Series-stacked unit devices gave 0.87 of the ideal current per stack level,
  a 0.25 LSB step error at the major carries. The DAC now steps its reference
  down to 1 nA through a 1:1 PMOS mirror and scales branch widths instead.

1.4 Averaging window gave a false gate shift
  A 2 ms ``det_rect`` run showed a gate shift growing with amplitude
  (-0.5 mV at 20 mV). The averaging window held 12.5 carrier periods, so part
  of a period was counted. Every window now holds whole periods.

1.5 Detected rise short of the plan
  With the follower's bulk at vss the rise at 20 mV peak at the input was
  1.45 mV against the planned 1.9 mV. The follower's bulk now sits on its
  source (an isolated p-well, which the layout must provide), which gives
  1.66 mV. The rest of the shortfall is the 0.86 coupling ratio of 2 pF into
  the follower's gate capacitance, and the trim centre is set on the measured
  rise.

1.6 Well diode broke the operating point
  The kit's p-well to deep n-well diode carries no current in this model set
  and made the operating point fail. The well junction is carried as a 35 fF
  capacitor to vdd per follower.

1.7 Gate resistors are silent in .noise
  ``res_xhigh_po`` makes no noise in ngspice's .noise (0.17 uV against 44 uV
  for an ideal 11.4 MOhm on 2 pF). Each detector gate really carries about
  42 uV rms, about 60 uV between det_main and det_rep. This is not a fault of
  the circuit, but every noise figure of the detector must add it by hand.

1.8 Ripple behind a 1 pF hold made the data pin chatter
  A 1 pF hold leaves 3 to 5 mV of carrier ripple on det_main, and the
  comparator's own pole passed about 7 mV peak-to-peak to its first stage, so
  data chattered at every edge (2 bit errors at 4 and 10 mV, ``chain`` at
  tt_1v80_27c). An identical RC on each comparator input filters the ripple;
  at 1.4 MOhm the pin still chattered at tt, and 2.9 MOhm with 1.2 pF stopped
  it.

1.9 Narrow hold capacitor had no model at ff
  A 7 um wide PMOS capacitor stopped at ff_1v98_70c with "Pclm is not
  positive". A scan of the model bins at every corner gave w = 8, l = 17.5 for
  the 1.2 pF hold and the filter capacitors.

1.10 Small replica hold kicked by the trim switches
  With a 1.2 pF replica hold the trim switches' charge sharing moved det_rep
  56 mV when the code changed, and data toggled in the ``startup`` bench at
  ss_1v62_0c. Holds of 3.5 and 5 pF on both branches, with the trim switches
  moved off the hold node, trimmed to code 26 instead of 25 and took
  threshold_offset_low to 0.96 and 0.94 mV (limit 1.0 mV). That row has
  little room at any hold: its threshold spreads 0.3 to 0.5 mV from 0 to
  70 C, and one code step is 0.32 mV. The 10 pF holds stay, and the release
  rows that they miss stay listed in signoff/pending with these attempts.

1.11 Small hold cut the detection gain
  With a 1.2 pF main hold threshold_offset_low fell from 1.20 mV to 0.59 mV
  at 70 C (``threshold_offset_low``, tt_1v80_27c). At 10 nA the follower's gm
  is about 0.3 uS, near the 0.9 uS admittance of 1.2 pF at 125 kHz, so
  det_main partly follows the carrier and the detected rise at threshold
  shrinks, and the trim's drift with temperature becomes a larger share of
  it. A 2.4 pF hold widened the 4 mV pulses at ff_1v98_70c to 79.6 us.

1.12 One-way hold fell short of the peak
  The first half branch took amp_out through a divider of 0.56 and held its
  peak behind a one-way NMOS follower whose resistor ended at vss. The
  slicer then tripped at only 0.27 of the envelope and ended pulses 90 to
  115 us late (``slicer``, tt_1v80_27c). The follower's attack has a time
  constant of R C n UT over the resistor's voltage, about 155 us, and its
  output rises only dV/(dV + n UT) of the detector's. A resistor to vss
  instead slews the hold down at its rest level over R C. The resistors now
  end on far, a node that a copy of the one-way device sets from det_rep
  some tens of millivolts below rest, and the half gate takes about 0.9 of
  main's amplitude, so that the losses put the trip near 0.6 of the peak.

1.13 Ripple filter on slice_main slewed its release
  A low-pass on slice_main itself made its release slew-limited by the
  resistor's few nA. The matched low-passes (2.6 MOhm, 1 pF) sit ahead of
  the one-way gates instead.

1.14 Half branch's coupling cost amplifier gain at ff
  The half gate's 1.2 pF coupling capacitor loads amp_out and took the
  extracted gain at ff_1v98_70c from 21.46 to 21.09 dB, 0.09 dB above the
  floor of amp_gain (``amp_ac``, ``signoff sim`` on the merge of the half
  branch and the recovery cell). A 0.8 pF coupling capacitor still cost
  0.38 dB and added 15 us to the slicer's delay. The Cf arms are now 4 %
  smaller (364 and 444 fF, still 80 fF apart), which gives 21.66, 21.85 and
  21.35 dB at tt_1v80_27c, ss_1v62_0c and ff_1v98_70c and 0.42, 0.39 and
  0.86 mV of amp_burst_shift (``signoff sim`` on commit 79d8a98).

1.15 4 mV pulses 57 us long at ff with 40 nA sinks
  With 40 nA on the 10 pF holds, C n UT/I was 11.4 us at ff_1v98_70c, and
  the 4 mV frame's worst width error read 56.5 us there (``chain``,
  ``signoff sim`` on commit 79d8a98), against 50 us, while tt and ss read
  29.8 and 25.6 us. The comparator at twice its current gave 59.4 us, and
  with three tail units and its 30 kHz input filter 55.1 us, so the
  comparator was not the limit. Holds of 5 pF gave 50.8 us and lost a bit
  of the 100 mV frame at ff. The sinks are now 80 nA a branch on 10 pF
  (C n UT/I about 5.7 us at ff), with the replica's and the far node's
  sinks and the DAC's LSB scaled alike, which gave 42.5 us at ff for
  0.23 uW more (2.83 uW at tt_1v80_27c and 2.82 uW at slow process, 70 C,
  ``power``).

1.16 Slicer's offset under three sigma
  With the slicer's built-in offset at about 3 mV, mismatch sample 5 of
  threshold_mismatch held the slicer low under a steady carrier at every
  code, so the trim ended at code 31 with data low and rejected the part
  (whole sign-off run of commit 6f328bd). 3 mV is under three sigma of the
  slicer pair, the one-way pair and the followers together. The offset is
  now about 4 mV (slice_main's device 11 % narrower): sample 5 trims to
  code 23 and reads 1.07 mV at 70 C, and the slicer's delay at ff_1v98_70c
  is 64.2 us (``signoff sim``). 5 mV gave 108 us there, since the one-way
  hold holds only about 0.3 of the envelope at ff.

1.17 Code step kicked the replica past the margin
  At ff_1v98_70c the start-up bench's step from code 00000 to 01111 at
  60 ms raised data for 130 us in both ramps (``startup``, 4 toggles), with
  the 40 nA and the 80 nA release alike. det_rep fell 1.5 mV past its final
  level and came back over some hundreds of microseconds, while the margin
  at that corner and code is about 0.6 mV. Shorter switches (l = 2 um
  instead of 8) did not change it. The switches' edges couple through the
  branches' gates into unit_gate, whose large gate capacitance settles
  slowly at the diode's nA, and the DAC's LSB is now four times the first
  cut's. unit_gate now carries six more MOS capacitor units (about 20 pF),
  and the bench reads 0 toggles at ff (``signoff sim``).

1.18 Narrow copies kept their current
  The first cut of the power work scaled each bias copy and receiving diode
  by its width. The model's narrow PMOS carry nearly the same current at
  1 um as at 2 um, so the 5 nA copies gave about 10 nA, and a 2 um
  comparator diode left the tails near 10 nA instead of 21 nA (power bench
  and operating-point listings at tt_1v80_27c). Each cut line was then made a
  stack of one unit in series, or a longer device, checked at every corner
  and temperature (commit 2bf1bd9).

1.19 Half-current replica out of the follower's model bin
  A replica follower of half XMFM's W/L at XMFM's area (5.66 by 14.14 um)
  added 0.9 mV to the drift of det_rep less det_main from 0 to 70 C,
  because it falls in another bin of the model. XMFR is w=7, l=17.5 in
  XMFM's own bin, which tracks within 0.02 mV, but it sat 1.3 mV higher, so
  the trim chose code 21 at ff_1v98_70c and the threshold read 0.67 mV
  there. Replica sinks drawn 20 um long took the 1.3 mV out and brought the
  code back to 17 (``signoff sim`` of threshold at ff, commit a796bef),
  before the cells went back to the first cut (design note 1.21).

1.20 Stacked detector diode took the margin at hot
  With the detector's and the DAC's lines at 5.7 nA, the detector's diode a
  stack of four units and the DAC's diodes narrowed, the threshold at
  ff_1v98_70c read 1.09 mV against 1.32 mV and chain_width_4mv 62.1 us
  against its 50 us limit (``signoff sim`` of threshold and chain at ff).
  ``det_dac`` at ff gave the cause: from 27 to 70 C the offset at code 15
  rose 0.035 mV against 0.127 mV in the first cut, so the margin at the
  trimmed code fell about 0.1 mV more by 70 C. A stack of four units at
  5.7 nA against single sinks at 20 nA changes their current ratio with
  temperature, and the DAC's LSB, fed from another line, does not follow
  it. The same run with the full-current replica moved it by 0.038 mV, so
  the replica was not the cause. With ibp_det and ibp_dac back at 20 nA and
  the first cut's diodes, the offset at code 15 rose 0.119 mV, and the
  macro drew 2.590 uW at tt_1v80_27c (commit 943812b).

1.21 Lower-current half branch and replica failed the whole run
  The whole sign-off of commit 943812b (``.ci/run`` in a fresh clone)
  missed five rows that the first cut meets: threshold_offset_low read
  0.98 mV at 70 C, sample 1 of threshold_mismatch did not wake at 0 C up
  to 10 mV, amp_recover_quiet counted 1 toggle at ff_1v98_70c,
  chain_bit_errors_300mv lost 1 bit at tt_1v80_27c and ss_1v62_0c, and the
  20 mV frame at ss_1v62_0c showed another pulse count. The changes left in
  that commit were the half branch at 40 nA on 5 pF, the replica at 36 nA
  with the DAC's LSB halved, the slicer's second stage at 9 nA and the
  lower vpg, vmid, ibn_cmp and far lines. The half branch and the slicer
  set the slicer's margin, and the replica and the DAC the threshold's
  drift, so those two pairs are the likely causes, but no run separated
  them. The cells went back to the first cut (commit 57b94bd), and
  power_budget stays listed in signoff/pending with these attempts.

2 Amplifier
===========

2.1 Long narrow devices had no model at ss
  The continuous model set stops at l = 20 um, and w = 0.42, l = 20 failed at
  ss_1v62_0c with "Pclm not positive". Every long device is now a stack of
  l = 17 units, and no device of w = 0.42, l = 20 is left in the amplifier.

2.2 Top-source mirror gave a quarter of its current
  A w = 1 diode feeding a w = 50 top source gave 272 nA instead of 1 uA,
  because narrow PMOS carry far more current per micron. The top source is
  now 50 units identical to the diode.

2.3 Single-device PMOS gate bias was noisy
  One fast NMOS holding the PMOS input gate near 0 V added 14 uV rms at the
  input (``amp_noise``, tt_1v80_27c). A weak series pair with a power-up clamp
  now holds the gate, for 5.3 uV.

2.4 Pseudo-resistor gate coupled from its middle node rectified
  Coupling the Rf gate from the middle node through a capacitor stored
  common-mode charge during a carrier burst and returned it through X
  afterwards, a 7 to 10 mV shift of amp_out in ``amp_burst``. The gate now takes
  half of the output swing from its own capacitive divider, with its DC from a
  replica that tracks the PMOS threshold. In the block runs that gave 0.3 mV
  at tt_1v80_27c but 3.6 mV at ss_1v62_0c and 4.6 mV at ff_1v98_70c. With the
  lighter detector low-pass (2.7) the CI run of commit 32383c3 gave 0.54,
  4.29 and 6.43 mV, so the row stays open (see the pending list). A
  diagnostic run with the gate held exactly 0.512 V below the middle node
  gave 0.52 mV, so the fix needs a gate that tracks the middle
  node at DC as well as at 125 kHz.

2.5 Supply rejection of the top source
  The top source alone let the amplifier current move 2.02% from 1.62 to
  1.98 V (``amp_dc``). Each unit now carries a self-cascode, for 1.8%.

2.6 Loop could not be opened around the cell
  ``amp_stb`` first opened the loop between two inner subcircuits, so the bench
  did not hold the amp cell and the phase-margin row was not credited. The
  OTA drain (out) and the feedback network's plate (fb) are now separate ports
  of the cell, joined in the macro, and Tian's probe sits between them.

2.7 Detector low-pass loaded amp_out
  The replica's 3.9 MOhm low-pass resistor loaded amp_out 2.7 times harder
  than the OTA's own output resistance, which held the closed-loop bandwidth
  near 450 kHz and the gain at 125 kHz at 21.44 dB (tt_1v80_27c) and 21.01 dB
  (ff_1v98_70c). The low-pass is now 19.5 MOhm with 2.7 pF, for the same 3 kHz
  corner, and the gain is 21.99 dB and 21.73 dB (``amp_ac``).

2.8 NMOS level shift did not track the pair
  The first gate referred to the middle node used an NMOS follower as its
  level shift. Its drop follows the NMOS threshold, not the PMOS pair's, so
  Rf Cf came out at 1.77, 0.45 and 0.07 ms at ss_1v62_0c, tt_1v80_27c and
  ff_1v98_70c (``amp_dc``). The level shift is now a chain of PMOS devices
  of the pair's own unit.

2.9 Gate swing from the pair's own capacitance
  With no divider of its own, the gate took its carrier swing from the pair's
  overlap and the burst moved amp_out 5.8 mV at tt_1v80_27c (``amp_burst``). A
  capacitive T network on the gate gave 4.5 mV, and an isolation device
  between the level-shift chain and the gate, which keeps the chain's
  capacitance off it, gave 1.64 mV.

2.10 Gate sink in triode at ss
  A pair and chain at l = 0.5 um tracked well (Rf Cf 0.51 to 0.57 ms) but left
  80 mV across the gate sink at ss_1v62_0c, under the 100 mV of the row
  amp_rf_sink_headroom. Units of l = 0.25 um need less source-gate voltage
  and leave 188 to 398 mV.

2.11 Chain of another size than the pair
  Chain devices of w = 2, l = 0.5 beside pair units of w = 8, l = 0.25 spread
  Rf Cf to 1.61, 0.31 and 0.016 ms (ss, tt, ff), because the two sizes' drops
  move apart over the corners. The chain is now built of pair units.

2.12 Isolation device off at ff
  An isolation NMOS gated by nbias was nearly off at ff_1v98_70c, and about
  1 pA of leakage pulled the gate 80 mV low. That version held the gate
  through the burst (0.19 mV at tt_1v80_27c) but the gate then recovered so
  slowly after hold that startup_settle reached 60 ms at ss_1v62_0c. The
  isolation device is now gated by the middle node.

2.13 Gate's T network made x carry the gate's swing
  With the gate's carrier taken from a T network on x and fb, the charge for
  the gate's swing passed through x, and the burst moved amp_out 1.95, 1.49
  and 1.41 mV at ss_1v62_0c, tt_1v80_27c and ff_1v98_70c (``amp_burst`` on
  b66e268, 80 ns step). Holding rfg an ideal 0.274 V below rfm gave 3.45 mV
  at tt, so the level shift was not the cause. Four units from rfm to rfg
  now give the gate its carrier and the T on x and fb carries Cf alone:
  0.26, 0.23 and 0.34 mV at tt, ss and ff on the schematic of b53b943
  (20 ns step).

2.14 Rf's gate pulled to vss left amp_out off after a burst
  A recovery pull of rfg to vss through XMGH, as at start-up, left amp_out
  14.9, 37.6 and 3.1 mV off rest 1 ms after a 100 mV burst at tt, ss and ff
  (``amp_recover``, extracted). Once released, rfg climbs back 0.2 to
  0.4 V and XCRM couples the climb onto rfm while the pair is already slow.
  A faster gate chain made ss worse (98.8 mV), because the climb then came
  at once. XMGH is gone: the hold now ties x, rfm and fb together through
  two small switches and leaves rfg to its chain.

2.15 Hold released while the tank still rang
  With the faster detector the pull started about 110 us after the burst
  and opened while lf_in still carried 1.6 mV, so the switches kept a
  sample of the carrier on rfm and amp_out sat 26.4 mV off at ss. The pull
  now lasts about 160 to 190 us, and the blanking goes on about 130 us
  after it so that the replica's low-pass settles from the pull's step.

2.16 Schematic amplifier stepped down at the pull
  On the schematic amplifier at ss_1v62_0c amp_out sat above rest under the
  burst, so the pull stepped it down, and the replica, behind a clamp that
  is weak at 1.62 V, was pulled about 40 mV low, so data rose for about
  250 us after the blanking. The extracted amplifier steps up, and its rows
  hold. No row covers the schematic case; the macro's rows are signed on
  the extracted amplifier.

2.17 Strong frames drift amp_out at ff
  Under clipped chips the pair charges rfm as under a burst, and between
  chips amp_out drifts back by tens of mV (96 to 117 mV after the first
  chip of the 300 mV frame). The replica follows the drift 53 us late, so
  det_main less det_rep rises into the wake stage's margin in the low
  chips. At tt and ss the slicer's held level keeps data low; at
  ff_1v98_70c data rose about 90 us early in a low chip of the 300 mV frame
  and one bit was wrong (``chain_strong``, commits 79d8a98 and 6f328bd). A
  replica low-pass at 6 kHz instead of 3 kHz still lost that bit. Not
  fixed; chain_bit_errors_300mv is listed in signoff/pending.

2.18 Amplifier released before its top source was up
  With the ties of design note 2.14 driven by the bias cell's early
  release, amp_out went to the rail at ff_1v98_70c when the ties opened at
  about 7 ms, because the top source's gate filter, a weak-inversion
  device that saturates, brings the source up only some 8 ms after the
  supply. amp_out was still 1.35 V when hold fell at 13.9 ms, and the
  clamps' release gave det_main 23 mV over det_rep (``startup``, whole
  sign-off run of commit 6f328bd). The recovery cell now ties the
  amplifier until hold itself falls and holds the blanking about 300 us
  past it, and the bias cell's early release is no longer used in the
  macro.

3 Bias and comparator
=====================

3.1 Timer released at 0.7 ms
  A single w = 1, l = 20 PMOS meant to give 1 nA gave 8.3 nA, because its
  reference device sat at only 0.2 V and narrow devices run strong
  (``bias_start``). The timer current now comes from a series stack of 14
  narrow PMOS.

3.2 Timer trip stage latched low
  The regenerative pull-down beat the pull-up and stayed latched with the
  timer node at 0 V, which could have released hold at power-up. A starved
  pull-up that the second stage cuts off once tripped removes the latch.

3.3 Timer capacitor and trip level followed the supply
  An NMOS capacitor is nearly absent below threshold, and a trip referred to
  vdd followed the supply. The capacitor is a PMOS in accumulation (well at
  vss) and the trip is two NMOS gate-source drops.

3.4 Slow release edge drew 6.4 uA
  The first node fell over about 300 us while the next inverter conducted. A
  feedback PMOS now charges the timer node once it trips, so the edge takes
  under 1 us and the extra current lasts about 3 us.

3.5 Hold driver leaked 20 nA at ff_1v98_70c
  A minimum-length hold driver leaked 20 nA with its gate off (``bias_dc``).
  It and the comparator's output NOR now use l = 0.5.

3.6 Timer release at 70 C
  An exact 1:20 copy of the PMOS diode released 25% sooner at 70 C than at
  0 C. The narrow stack's current falls with temperature as the trip voltage
  does, so the stack stays.

3.7 PMOS source lines mismatched by 5%
  The ibp lines' sigma was 1.03 nA on 21 nA with 2/8 top devices. 4/16 devices
  bring it to 2.6%.

3.8 Comparator trip offset and delay
  The trip offset was 0.27 mV with a 3 um second-stage NMOS, too weak at the
  load's gate voltage, so it is now 10 um. The fall delay was 29.9 us because
  a 45 dB first stage swung 0.3 V on 1.2 nA, and gain-limiting diodes bring it
  to 9.8 us (``cmp_tran``).

3.9 Comparator sweep at ss
  A +-20 mV sweep failed to converge at ss_1v62_0c, and at ss with 70 C an
  nfet of w = 0.42, l = 20 gave no operating point. The sweep is +-5 mV and
  those diodes are w = 1.

3.10 Timer stack had no model at ss
  The first whole sign-off run stopped every ``threshold`` run at ss_1v62_0c
  with "Pclm = -0.00102 is not positive": pfet_01v8 of w = 0.42, l = 20 has no
  valid model at ss at any temperature, and the block benches had not reached
  that size there. The timer's charge stack is now 17 units of l = 16.5 um
  (the same 280 um in all) and the starved pull-up two units of l = 10 um. A
  scan of every device size in cells/ at each corner and at 0, 27 and 70 C
  now finds no size without a model.

3.11 Wake stage's own pole short of 18 kHz
  The wake stage's first pole is set by XMG1's Miller capacitance, so its
  product with the gain is nearly fixed at about 20 MHz, and at 18 kHz the
  gain falls to about 60 dB at ss_1v62_0c with 0.8 V of common mode
  (``cmp_dc``). Shorter XMG1 devices lost gain or moved the trip point 1 to
  2 mV. XMG1 is now l = 0.5 um (7.6 kHz at tt_1v80_27c) and each input has
  a 30 kHz RC, which takes the ripple down about 70 times for about 26 us
  of lag.

3.12 Input filter at 13.6 kHz
  The first input RC sat at 13.6 kHz instead of 18, because the pair's gate
  capacitance (about 1.5 pF) was not counted. The resistor is now
  l = 207 um (1.2 MOhm).

3.13 First slicer ended pulses 90 us late
  The slicer's first stage drove an 80 um2 gate from a high-impedance node
  that swung rail to rail at about 2 mV/us, so data fell 90 us after the
  chip. Gain-limit diodes now hold slice1 near its trip, and a w = 4,
  l = 5 um second-stage device follows it. A w = 1, l = 1.25 um device
  moved the built-in offset to +1.9 to +4.9 mV across the corners.

3.14 Recovery timers five times short
  The recovery cell's w = 1, l = 4 um PMOS copies of ibn_cmp carried 11 nA
  rather than the 2.5 nA that their width implies, so the timers ran five
  times short and the idle current was 10.8 nA. The copies are now
  l = 16 um units, 2.38 nA within 1 % over the three corners.

3.15 Duration timer armed at once
  The timer comparator's enable switch sat below its current source, and
  its charge hit the tail at turn-on and coupled through the pair's well
  into the output, so the arm latch set the moment the carrier clipped (at
  0 ms at ss and ff). Every enable switch is now on the supply side.

3.16 Pull cut short at ss
  At ss the pull stepped amp_out up about 400 mV, which the clamp could not
  hold off gate_main, so det_main rose back over the clip level and ended
  the pull and the blanking after 16 us, and data rose once after the
  300 mV burst. The fire signal is now latched until the blanking ends.

3.17 Slicer's offset moved with its second stage
  Halving the slicer's second-stage source XMB6 alone moved the built-in
  offset from 4.4 to 7.7 mV, because XMK3 then trips at another slice1
  level. A two-device XMK3 restored the trip point but doubled its gate and
  slowed slice1, and slicer_delay read 96 to 107 us. XMB6 as two units in
  series (about 9 nA) with XMK3 at w=3.05, l=6.6 kept the trip point and
  the 20 um2 gate (slicer_delay 54.6, 52.8 and 65.7 us, commit 2bf1bd9).
  It went back with the cells (design note 1.21).

3.18 Timer released early with a slower vpg line
  With the vpg diode at 10 nA, startup_quiet read 2 toggles at ff_1v98_70c
  with the 10 us ramp, and hold fell after 55 us. XCS1 of 20 fF left x1 near
  0.7 of vdd during the ramp, so XMS23 charged tmr before the slower line
  brought vpg down. The result also changed with the simulator's step, so
  it was marginal before. XCS1 at 70 fF held x1 near 0.85 of vdd and tmr
  at 1 mV (commit 2bf1bd9). With the first cut's vpg line the cell keeps
  its 20 fF (design note 1.21).

3.19 Half follower in main's bin needed a larger coupling capacitor
  A half follower in XMFM's model bin (w=7, l=18) tracked det_main within
  0.26 mV but needed XCCH at 1.7 pF to keep the 0.9 gate ratio, which took
  0.15 dB from amp_gain and gave slicer_delay 83 us at ff_1v98_70c. XMFH at
  w=5.7, l=14.14 and XMFM's area sat within 1.1 mV of det_main at every
  corner (commit 2bf1bd9), until the cells went back (design note 1.21).

4 Testbenches
=============

4.1 Command benches ran several threads each
  The first whole sign-off run put eight threshold runs side by side, and each
  simulated a millisecond in about 80 s, four times slower than alone, so CI
  would have passed its time limit. The in-process ngspice session had not
  been given ``num_threads=1``. The session now sets it before loading the
  deck, the commands run unbuffered so that a stopped run leaves its log, and
  the command benches take 160 ns steps (50 points a carrier period). At
  tt_1v80_27c the threshold was 1.322 mV with 160 ns and 1.314 mV with 80 ns,
  with the same code (16), in 229 s against 408 s.

4.2 Burst bench's time step
  At an 80 ns step ``amp_burst`` did not resolve the rectification of the
  gigaohm pair: 1.49 mV at tt_1v80_27c against 0.76 mV at 20 ns and 0.72 mV
  at 10 ns on the same circuit. The bench runs at 20 ns.

4.3 Comparator bench one port short after the merges
  The amplifier's work added a hold_amp port to the bias cell, and the
  comparator's DC bench, merged from the detector's work, still placed the
  cell without it, so ``cmp_dc`` stopped with "Too few parameters for
  subcircuit type bias" (first ``make crossings`` run). The bench now places
  every port, and a scan of every bench's instances against the cells' port
  counts found no other.

4.4 Rows of the extracted amplifier labelled schematic
  In the receiver's configuration signoff labels every figure 'schematic' in
  its values file, also where the amplifier ran extracted. The results table
  now reads the netlist of each bench's run folders, whose header names the
  cells that Magic extracted.

4.5 Threshold runs crowded out the model bench
  The model bench repeats the transistor threshold at each corner, because
  benches share no results, and with the threshold rows' 23 runs of about
  260 s each CI would have passed 30 minutes. The wake test now pauses its
  2 ms transient at 1 ms and resumes only while data is high, so a quiet
  trial costs half a run, and the search steps on a 0.01 mV grid from
  1.45 mV with a first bracket of 0.08 mV. A pause on time alone became a
  timestep breakpoint and moved the steps near it; the pause clause now
  carries a leading condition that always holds, and a paused and resumed
  run gives the same points as one whole run (tests/test_benches.py). The
  threshold at tt_1v80_27c took 165 s against 260 s (``signoff sim``,
  four benches side by side) and read 1.36 mV, the grid point above the
  1.359 mV of the bisection.

4.6 Model benches took CI past 30 minutes
  The first whole CI run with the model (commit a599ea4) took 37 minutes,
  1783 s of them in the receiver's rows. The model's block deck swept the
  comparator with the amplifier in the same circuit, whose gigaohm Rf nodes
  slowed every DC point, so the sweep took 131 s at ss_1v62_0c and 27 C
  and 232 s at 0 C. A second bench ran all the blocks again for the DAC
  row and its planted fault, and at ss it ended the run 405 s after the
  rest. The comparator now runs in its own deck with the bias cell, at
  det_main's rest level from the amplifier's run (5 s at ss), and the DAC
  row is held by a short bench of the detector's offsets alone
  (``model_trim``, 11 s at ss).

4.7 Bias share read the bench's copies, not the bias
  amp_noise_bias_share read 3.55 uV at ff_1v98_70c on the extracted
  amplifier against 0.57 uV on the schematic. The per-device .noise
  breakdown at ff gives the bias tree 0.517 uV on the extracted amplifier
  and 0.555 uV on the schematic, so no bias noise enters through the
  layout. The row takes the square root of the difference of two
  amplifier copies' output noise, and with the extracted amplifier the
  copies' gains differed by 0.68 % (12.037 against 11.955), which alone
  makes 3.5 uV. The extracted netlist does couple the bias lines (fgate to
  ps 2.95 fF, ibn_amp to ps 3.29 fF, nbias to pgate, rfd, rfm and rfg 0.5
  to 1.8 fF), but with XMGH gone (design note 2.14) the copies agree again
  and the row reads 0.43 to 0.59 uV. Which coupling made the gains differ
  was not isolated.

4.8 Strong-frame bench without the recovery cell
  When the chain bench was split, the new ``chain_strong`` bench listed the
  leaf cells without the recovery cell, and every run stopped with "unknown
  subckt" for xrecovery. Every command bench now lists it.

4.9 Tank amplitude 2 % low at 320 ns steps
  The threshold bench's trials and the trim's reads were moved from 160 ns
  to 320 ns steps to halve their points, since the amplifier's
  rectification that needs fine steps grows with the square of the carrier
  and these runs sit near 1.5 mV. The carrier at lf_in then read 2.0 % under
  the AC run's tank gain (18.39 against 18.77 at tt_1v80_27c, 0.13 % at
  160 ns and 8.8 % at 480 ns), because trapezoidal steps warp the tank's
  resonance by about 0.5 % and the tank's Q of 20 turns that into
  amplitude. Each step's tank gain is now measured once a condition by a
  0.45 ms transient at that step, by a least-squares sine fit, because 25
  points a period can miss the peak by 0.8 %. With it the threshold at
  tt_1v80_27c read 1.52 mV against 1.50 mV at 160 ns, with the same code
  (17). With the first cut's cells, 400 and 480 ns gave the same 1.55 mV as
  320 ns at tt_1v80_27c, so the trim's reads and the wake trials now take
  480 ns and the frames 320 ns. The 16-bit frames moved as follows (320 ns against 160 ns, the
  whole sign-off run of 6a52445): width errors at 4 mV 31.3 against 33.5 us
  (tt) and 44.6 against 45.5 us (ff), at 20 mV 18.9 against 19.0 us and
  23.7 against 23.7 us, the same bit errors at 4, 20 and 0.4 mV, and at
  10 mV at ff 7 bits against 5, a row already listed. The strong frames
  were not moved: at ff the 320 ns run gave 0 rising edges after the
  100 mV burst where the 160 ns runs give 1, so the step decides that
  marginal case, and frames at 50 mV and above keep 160 ns (``signoff
  sim`` of chain and chain_strong on commit 6510e37 with the steps
  changed by hand).

4.10 Wake trials cut at their first half chattered near the threshold
  A search on the first half of each wake trial (data high at 1 ms), with
  one whole trial at the carrier it found, was tried to spare the second
  millisecond of every waking trial. Near the threshold data chatters on
  the carrier's ripple, with edges every 4 to 8 us, for hundreds of
  microseconds, so a trial at 1.49 mV was high at its pause and then fell.
  The first-half threshold came out 0.03 mV under the whole one, six more
  whole trials followed, and the run simulated 27.2 ms against 19.2 ms
  (tt_1v80_27c). Whole trials were kept, and the second millisecond now
  stops at its first low point, which gives the same answer at a lower
  cost when data chatters. The trim's 1 ms dwell was left as the product
  procedure has it, because on a tester a code step kicks det_rep (design
  note 1.17), which the bench, whose reads start from an operating point,
  does not see. The kick outlasts the dwell, so a tester's reads must also
  start from the part settled at its code (datasheet section 6.2).

4.11 Detector drift row reads integration error
  ``det_rect`` took 620 s a corner for its 20 ms at 80 ns. At 160 ns
  detector_drift read 0.063, 0.067 and 0.059 mV against 0.031, 0.033 and
  0.029 mV at 80 ns, and 0.130 mV at 320 ns at tt_1v80_27c, so the figure
  grows with the step and is mostly the trapezoidal rule's error on the
  rectified carrier rather than a drift of the circuit. The gate shifts
  grew by 10 to 20 % (0.0274 against 0.0227 mV at 20 mV, tt). The bench
  runs at 160 ns, where every figure still meets its row with a third of
  the drift limit to spare, and the coarser step read the drift higher at
  every corner. A measurement that resolves the circuit's own drift is not
  built yet.

4.12 Sign-off order follows the rows
  The long benches were listed first in signoff/rouself.toml so that their
  runs would start first, but the sign-off starts a bench at the first row
  that names it, the locked rows first. In the CI run of 943812b the
  strong-frame bench started 1098 s into the run and ended it. The own rows
  of chain_strong, the offset parts, det_rect and amp_burst now come first
  among the own rows.

4.13 Coarse trim reads rejected a mismatch sample
  With the trim's reads at 480 ns, sample 4 of threshold_mismatch was
  rejected at 0 and at 70 C ("data is high with no carrier at code 25"),
  in the CI run of commit 214b297, and at 320 ns the same in a ``signoff
  sim`` run. Its code 24 sits at the edge of waking with no carrier: at
  160 ns data rose there within the read's millisecond with and without the
  1.65 mV carrier, at 480 ns it stayed low with both, so the binary search
  kept bit 3 and went on upwards to code 25, where data is high with no
  carrier. Both reads are faithful to their steps, but the search then
  depends on a part at the edge of its range. The reads are back at 160 ns
  and the wake trials stay at 480 ns.

5 Layout
========

5.1 Latch-up spacing on long stacks
  Magic's DRC flagged the long series stacks, whose diffusion lay more than
  15 um from a tap. Each long strip now has a tap rail beside it. The rail
  then broke the 0.38 um psdm spacing to the body tap, which an implant
  filler between them closes.

5.2 Two n-wells too close
  The filter capacitor's n-well and the top-source column's were closer than
  the well spacing rule. One n-well now covers the whole PMOS row.

5.3 Via pad below minimum area
  A via-stack pad on met3 was under the layer's minimum area. The met3 and
  met4 pads are now 0.5 um wide.

5.4 Decoupling strip with a floating gate
  LVS found one decoupling strip whose gate was not on ps, because the ps
  line stopped one strip short. The line now runs the array's full length.

5.5 Gain at ff lost to the drawn Rf network
  With the Rf network drawn beside the array the extracted gain at
  ff_1v98_70c was 21.39 dB against 21.80 dB on the schematic. Removing the
  parasitics one group at a time showed no single group above 0.02 dB, and
  rerouting fb gained 0.01 dB. The redrawn, shorter Rf network reached
  21.78 dB.

5.6 T-network units in the array centre
  The four T-network units with x on top were first placed in the centre of
  the Ci array, where the capacitance of rfm and rfg to vss, ps and in moved
  amp_out 1.49 mV under the burst at tt_1v80_27c (extracted, ``amp_burst``).
  They now sit beside the Rf pair, which gave 0.73 mV for the circuit of
  that commit (gate coupled through its own T), at 0.15 dB of gain at
  ff_1v98_70c.

5.7 Pair's n-well unbalanced the middle node
  The drawing of the b53b943 circuit (d7cda0d) moved amp_out 1.59 mV under
  the burst at tt_1v80_27c (extracted, ``amp_burst``, 20 ns step), against
  0.26 mV on the schematic. Extraction put 48 fF from rfm to vss, mostly the
  pair's shared n-well, which the MOS model leaves out, so rfm sat below the
  midpoint of x and fb (the risk that the design review's R18 names). Ideal
  capacitors added from fb to rfm on the extracted netlist gave 1.01, 0.62,
  0.45 and 0.39 mV for 20, 40, 60 and 80 fF. The fb arm's units are now
  7.41 um (115 fF) and the x arm's 6.72 um (95 fF), 80 fF apart at nearly
  the same series value: 0.67, 0.60 and 0.31 mV at tt_1v80_27c, ss_1v62_0c
  and ff_1v98_70c (extracted, ``amp_burst`` through ``signoff sim`` on the
  commit that adds this note), with the extracted gain at ff_1v98_70c at
  21.46 dB (``signoff run`` of the amplifier's configuration, same commit).
  The rest is a tail after the burst, while rfm's DC, which rises about
  5 mV under the carrier, returns over about 1 ms. The schematic alone now
  reads 1.43 mV at tt_1v80_27c (run by hand with these sizes), since it
  lacks the well: the amplifier's rows are signed on the extracted netlist.

5.8 Drawn amplifier moved the offset part's trim code
  With the amplifier extracted, the part with -3 mV on a comparator input
  trimmed to code 26 instead of 25 and its threshold fell to 0.936 mV at
  70 C (``threshold_offset_low``, CI run of 0182e62), under the 1.0 mV of its
  row. A code step is 0.32 mV and this part's threshold moves 0.52 mV from 0
  to 70 C, because the DAC's correction grows with absolute temperature while
  the offset does not, so the row holds only where the part lands in the top
  part of its step at 27 C. The holds tried for the release (design note
  1.10) landed it the same way. Fixed by the trim target of 1.65 mV, which
  centres the threshold in the window: 1.70 mV at 0 C and 1.47 mV at 70 C
  (code 24, ``threshold_offset_low`` through ``signoff sim`` on commit
  fbf72af).

5.9 Overload charged the Rf pair's middle node
  Under a 100 mV burst the pair charges rfm to the peak of amp_out, about
  290 mV above x at ss_1v62_0c, since a pair whose gate follows rfm conducts
  exponentially when a terminal rises above rfm and saturates when it falls
  below. rfm then discharges into x, and amp_out sat 196 mV below rest when
  the 4 mV frame started 1 ms later, so no bit decoded
  (``chain_bit_errors_overload``, CI run of 0182e62; 86 and 80 mV at
  tt_1v80_27c and ff_1v98_70c, where the frame decoded). With equal T arms
  on the extracted amplifier the offset was 430 mV (overload case run alone
  at ss). Fixed by the recovery cell, which ties x, rfm and fb together
  for a short time after a long clipped carrier ends (design notes 2.14 and
  2.15).

5.10 Tuning capacitance from the schematic amplifier
  The coil's tuning capacitor took the macro's input capacitance as
  2.86 pF, a figure of the schematic amplifier, and amp_dc held 2.75 pF of
  its own. With the amplifier extracted, amp_ac reads 3.17 pF at
  tt_1v80_27c (2.78 at ff_1v98_70c, 3.59 at ss_1v62_0c; CI run of 7fe207d),
  so the tank sat 0.07 % above 125 kHz, well inside its 5 % bandwidth, and
  no row moved far enough to fail; the datasheet's tuning table showed the
  difference. benches/harness.spice now holds 3.17 pF and amp_dc takes it
  from there. In the CI run of 0adfced, with the fix, the same rows hold
  and the same rows miss as before it.

6 Error and noise model
=======================

6.1 Block runs at the header's temperature
  The model's block decks set ``option temp`` and then ran ``reset``, which
  restores the header's ``.temp``, so the runs meant for the trim at 27 C
  ran at the corner's temperature. At tt the two agree, which hid it. At
  ff_1v98_70c the model trimmed to code 16 where the transistors chose 15,
  and its threshold read 1.013 mV against 1.314 mV (the model's block runs
  alone, and the CI run of c92c831). Every ``reset`` in the decks is now followed by
  ``option temp``, and the model reads 1.323 mV against 1.320 mV at ff
  (``model`` through ``signoff sim`` on commit 1c7ae23 with this fix).

6.2 Comparator trip point at a fixed common mode
  The comparator's own run first held its inputs at 0.59 V. Its trip point
  moves with the common mode (-0.035 mV at tt, -0.29 mV at ff_1v98_70c,
  where det_main rests near 0.51 V), so the inputs now follow det_main of
  the detector that the same deck loads the amplifier with. In the whole
  receiver at ff_1v98_70c, code 16 and 70 C, the offset source in series
  with inp tripped data at 0.507 mV against the model's 0.517 mV margin.

6.3 Detector run at a guessed input level
  The detector's run first held its input at 0.55 V, while amp_out rests at
  0.529 V at ff_1v98_70c and 27 C and at 0.499 V at 70 C, and the follower's
  level, so the replica's offset, moves with it. The detector now takes
  amp_out's operating point from the amplifier's run, and the replica's
  offset at code 15 then agrees with the whole receiver's operating point to
  0.001 mV (1.291 mV at ff_1v98_70c and 27 C, both run by hand on the
  netlists of that corner).
