.. ===========================================================================
.. design_review.rst  review findings and the runs that cover them
.. ===========================================================================

=============================
rouself design review record
=============================

1 Findings
==========

The plan was read against the specification before any circuit was drawn.
Each finding below was worked by hand or with a small numerical model. The table gives the failing case, its severity, the fix
that the design carries, and the run or test that covers it with its result at
the typical corner. Results name the run that made them (schematic, ngspice 45,
``signoff sim`` at ``tt_1v80_27c`` unless stated).

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 26 33

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - R1
     - A gate-biased PMOS from the follower gate to vmid moves the gate's DC
       by -UT ln I0(A/UT) under the carrier, so det_main falls and data sits
       high with no carrier.
     - high
     - Odd-symmetric bias elements on every AC-coupled node.
     - ``det_rect``: gate shift at 20 mV and 52 mV, rows
       detector_gate_shift_20mv and detector_gate_shift_52mv. Gate shift 0.006 mV at 20 mV and 0.040 mV at 52 mV at tt_1v80_27c: met.
   * - R2
     - A one-sided Rf drops amp_out's DC by about 23 mV under a 4 mV carrier
       and stretches data pulses after every off edge.
     - high
     - Odd-symmetric PMOS pseudo-resistor Rf.
     - ``amp_burst`` (row amp_burst_shift), and the ``chain`` bench's worst
       pulse-width error at 4, 10 and 20 mV. ``amp_burst`` 0.54 mV at tt_1v80_27c: met; 4.29 mV at ss_1v62_0c and 6.43 mV at ff_1v98_70c in the CI run of commit 32383c3: not met, pending. Worst pulse-width error 86 us at 4 mV and 191 us at 10 mV at tt_1v80_27c: not met, pending. The frame still decodes without error at 4 and 10 mV. These are the first cut's figures; section 3 gives the repair (R12, R18) and the widths now (R13, R14).
   * - R3
     - The 50:1 mirror carries the reference branch's noise into the
       amplifier, 69 to 94 uV rms at lf_in.
     - high
     - RC low-pass in the top source's gate line and a top source with a
       large overdrive.
     - ``amp_noise`` with the bias cell as transistors, row
       amp_noise_bias_share. Bias tree 2.5 uV of 27.7 uV in all at tt_1v80_27c: met.
   * - R4
     - The PMOS source node's decoupling and the input overlap put the gain
       at 125 kHz near 21.1 dB, under 21.0 dB hot.
     - high
     - Ci of 32 units, 600 kHz load, at least 40 pF of decoupling, overlap
       counted in Cf.
     - ``amp_ac`` at every corner, printing ps_ratio. Gain 21.99 dB at tt_1v80_27c and 21.73 dB at ff_1v98_70c; ps_ratio 0.006. Met on the schematic; the extracted figure comes with the layout.
   * - R5
     - At ss, 1.62 V and 0 C a shared-gate inverter leaves the top source
       17 to 80 mV, so the amplifier current follows the supply.
     - high
     - PMOS gate AC-coupled from X and DC-biased on its own.
     - ``amp_dc`` (rows amp_headroom and amp_supply_rejection). Headroom 552 mV at 1.62 V and a current spread of 1.81% at tt_1v80_27c: met.
   * - R6
     - With 2.5 mV of offset sigma a code held from 27 C leaves the window
       at 0 or 70 C.
     - high
     - Device areas for 1 mV of offset sigma, 2 pF coupling, 0.32 mV step.
     - Row threshold_mismatch, and a run with a 3-sigma offset on one
       comparator input. In the CI run of commit 32383c3, ten mismatch samples trimmed at 27 C gave 1.239 to 1.609 mV at 0 and 70 C; with +3 mV on the comparator input the code was 7 and the threshold 1.125 and 1.569 mV, with -3 mV the code was 25 and the threshold 1.216 and 1.529 mV: met. The 100-sample record of ``make mismatch`` on commit 0adfced (doc/mismatch.md): untrimmed offset sigma 0.65 mV and trip-point sigma 0.68 mV; after trim 0 of 100 samples outside 1.0 to 2.0 mV at 0, 27 and 70 C (1.068 to 1.661 mV): met. In the CI run of commit 0adfced, with the amplifier extracted, the part with -3 mV trims to code 26 and reads 0.94 mV at 70 C: not met, pending (design note 5.8).
   * - R7
     - amp_out's start-up step reaches the main gate 53 us before the
       replica's, so data toggles at power-up.
     - high
     - Matched clamps on both detector gates, released with the data buffer
       by a 10 to 20 ms timer.
     - ``startup`` with 10 us and 10 ms ramps (rows startup_quiet and
       startup_settle), ``bias_start`` (rows release_fast_ramp and
       release_slow_ramp). No toggle, settled in 22.6 ms, hold released at 15.5 ms and 12.4 ms at tt_1v80_27c: met.
   * - R8
     - Code 00000 asserted data with no carrier.
     - medium
     - Reversed DAC: 00000 is the least sensitive code.
     - ``startup`` holds 00000 through the ramp and for 60 ms, then code 15;
       ``det_dac`` prints the offset at codes 0, 15 and 31. Data stays low through both ramps at code 00000 and after the change to code 15 at tt_1v80_27c; det_rep sits 6.63, 1.54 and -3.29 mV from det_main at codes 0, 15 and 31: met.
   * - R9
     - A pin stuck high from the start read as quiet.
     - medium
     - A pin high at the start of its window counts as a toggle.
     - ``tests/test_manchester.py::test_toggles_count_a_pin_high_from_the_start``:
       passes.
   * - R10
     - The trim procedure could pass a part whose data is stuck.
     - medium
     - Quiet check after the search, and rejection at either end of the
       range.
     - ``tests/test_trim.py``, stuck-high and stuck-low probes: both
       rejected.
   * - R11
     - A 1 ms trial could pass while a steady carrier is later lost.
     - medium
     - R1 and R2, and a trial that needs data high over its whole second
       millisecond.
     - ``det_rect`` (det_main less det_rep at 1 ms and 20 ms) and the
       threshold bench's definition. det_main less det_rep moves 0.004 mV between 1 ms and 20 ms at 20 mV at tt_1v80_27c (row detector_drift): met.

2 Cases of the second review
============================

A second reading of the plan against the specification raised two cases.
Both held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 25 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - S1
     - At 10 mV det_main falls back through the trip level some 156 us after
       the carrier stops, so a decoder that samples chip middles reads the
       next low chip as high.
     - high
     - The decoder uses rising edges only: a bit is a 1 when a rising edge
       lies within half a chip of its middle. Falling edges are not used.
     - ``tests/test_manchester.py::test_decoder_reads_the_frame_with_late_falling_edges``
       (falling edges 160 us late: passes), and the ``chain`` bench at 10 and
       20 mV (rows chain_bit_errors_10mv and chain_bit_errors_20mv).
       At tt_1v80_27c the frame decodes without error at 4 and 10 mV; at 20 mV the high chips merge and 4 bits are wrong, a listed miss. 10 mV is the largest carrier stated as supported.
   * - S2
     - A part too sensitive at code 0 ended the search at 0 and was accepted
       with code 1, because code 0 itself was never tried.
     - high
     - When every bit was cleared, code 0 is tried with the 1.45 mV carrier
       and the part is rejected if data is high.
     - ``tests/test_trim.py::test_part_too_sensitive_at_code_zero_is_rejected``:
       passes.

3 Findings on the first cut and the revised plan
================================================

The first cut was read against its CI run, and the revised plan against the
specification, before the second step. Each finding below carries its fix and
the run that covers it. Figures are at tt_1v80_27c, ss_1v62_0c and
ff_1v98_70c in that order, from the CI run of commit 0182e62 (``signoff run
signoff/rouself.toml``, the amplifier extracted from its layout) unless a run
is named.

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 26 33

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - R12
     - Rf's gate came from a replica level that missed the pair's middle node
       by a corner-dependent amount, so the burst moved amp_out 0.54, 4.29
       and 6.43 mV.
     - high
     - The gate is set against rfm by a chain of the pair's own units, with
       an isolation device gated by rfm, and takes its carrier from rfm
       through 400 fF (design notes 2.8 to 2.13).
     - ``amp_burst`` (row amp_burst_shift): 0.263, 0.235 and 0.342 mV on the
       schematic of b53b943; 0.675, 0.602 and 0.310 mV on the extracted amplifier: met.
   * - R13
     - The 10 nA sink slews the 10 pF hold at 1 mV/us, so the 20 mV frame
       loses 4 bits.
     - high
     - Not fixed. Holds of 1, 1.2, 2.4, 3.5 and 5 pF, with and without an RC
       before the comparator, each lost another row (design notes 1.8 to
       1.11); the 10 pF holds stay.
     - ``chain`` (rows chain_bit_errors_20mv, _50mv and _100mv): 4 of 16,
       3 of 8 and 4 of 8 bits wrong at 20, 50 and 100 mV at every corner: not
       met, listed in signoff/pending
       with the attempts. The largest carrier that decodes at every corner is
       10 mV (chain_bit_errors_10mv: 0 at every corner).
   * - R14
     - The tank alone stretches a high pulse by tau ln(A/Vth - 1), 97 us at
       10 mV and 136 us at 20 mV, so two width rows are out of any
       detector's reach.
     - medium
     - The rows chain_width_10mv and chain_width_20mv stay listed with this
       analysis and the measured figure.
     - ``chain``: chain_width_10mv 183.1, 165.6 and 228.7 us, chain_width_20mv without a value, since high chips merge;
       chain_width_4mv 83.6, 65.9 and 100.1 us against 50 us: not met, listed with the
       attempts of R13.
   * - R15
     - res_xhigh_po is silent in .noise, so a noise figure at the comparator
       from .noise alone misses the gate resistors' 42 uV.
     - medium
     - The model adds the gate resistors' and hold nodes' kT/C by hand.
     - ``model`` (row model_threshold), CI run of commit 0adfced: the model
       adds kT/C of the coupling capacitors by hand, 64.1, 57.8 and 72.9 uV
       rms at the comparator's input, beside the hold capacitors' 28.1, 26.5
       and 30.6 uV, and tests/test_model.py checks that term against a known
       answer. The model's threshold is within 0.019, 0.003 and 0.003 mV of
       the transistors' against 0.25 mV: met.
   * - R16
     - A gate referred to the middle node carries about 18.5 pA, so x would
       take over 100 ms to reach its operating point at power-up.
     - high
     - XMGH pulls rfg to vss while the amplifier's hold is asserted.
     - ``startup`` (row startup_settle): 22.9, 24.8 and 21.7 ms against 50 ms: met.
   * - R17
     - A gate 0.512 V below a 0.544 V middle node leaves its sink in triode.
     - high
     - Pair units of l = 0.25 um, which need less source-gate voltage (design
       note 2.10).
     - ``amp_dc`` (rows amp_rf_sink_headroom and amp_rf_time_constant): sink
       Vds 272, 188 and 398 mV against 100 mV, Rf Cf 0.571, 0.599 and 0.318 ms within 0.2 to 1 ms:
       met.
   * - R18
     - Extraction adds the pair's n-well to vss on rfm and unbalances it.
     - high
     - T arms of 382 and 462 fF, large against the well's 48 fF, with the fb
       arm larger by 80 fF to offset it (design note 5.7).
     - ``amp_burst`` on the extracted amplifier: 1.59 mV at tt before the
       offset (d7cda0d), 0.675, 0.602 and 0.310 mV after: met. Gain on the extracted
       amplifier 21.84, 21.97 and 21.46 dB (row amp_gain).
   * - R19
     - Above about 33 mV the amplifier clips and the middle node, balanced
       to vss, pulls amp_out off for longer than three chips.
     - medium
     - The lower arm of the T goes to x; the chain bench adds frames at 50
       and 100 mV and a 100 mV, 2 ms burst followed 1 ms later by the 4 mV
       frame.
     - ``chain`` (row chain_bit_errors_overload): 0, 8 and 0 bits wrong. At
       ss_1v62_0c amp_out sits 196 mV below rest when the frame starts
       (86 and 80 mV at tt and ff): under the burst the pair charges rfm to
       the peak of amp_out, about 290 mV above x (the overload case run alone
       at ss), and rfm then discharges into x. Not
       met at ss, listed in signoff/pending with the two arm sizes tried. The
       frames at 50 and 100 mV fail through R13.
   * - R20
     - An RC before the comparator and the comparator's own pole each delay
       the release and spend the 4 mV width budget.
     - medium
     - The ripple is filtered once, by the hold and the comparator's pole;
       the RC is gone.
     - ``cmp_tran`` (row comparator_ripple): 0, 0 and 0 toggles: met.
       chain_width_4mv is not met (R13).

4 Findings on the dynamic-range plan
====================================

The second and third steps were read against the plan for range, and the
plan was revised before the detector, the comparator and the recovery were
changed. Each finding below carries its fix and the run that covers it.
Figures are at tt_1v80_27c, ss_1v62_0c and ff_1v98_70c in that order, from
the whole sign-off run of commit 6a52445 (``signoff run
signoff/rouself.toml``, the amplifier extracted, the other blocks from
their schematics) unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 26 33

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - R21
     - A half branch with only a slower sink attacks and releases alike and
       never holds the peak.
     - high
     - A half follower matched to main (80 nA, 10 pF) charges slice_half
       through a one-way stage, released by a 40 MOhm poly resistor on
       5 pF (200 us) to a node set from det_rep; slice_main is its twin
       from det_main; the slicer has a built-in offset of about 4 mV
       (design notes 1.12, 1.13, 1.16).
     - ``slicer`` (row slicer_delay): 50.2, 47.5 and 64.2 us: met; its
       fault, fault_slicer, is caught. ``chain``: chain_width_20mv 19.0,
       16.1 and 23.7 us: met; chain_width_10mv has no value at ff, where
       the 10 mV frame loses 5 bits (listed in signoff/pending).
   * - R22
     - A release device for large rises alone leaves the 4 mV pulses on
       the old lag.
     - high
     - Main and replica release by their sinks alone, 80 nA on 10 pF,
       with the DAC's LSB scaled alike (design note 1.15).
     - ``chain`` (row chain_width_4mv): 33.5, 16.7 and 45.5 us: met.
   * - R23
     - A faster release makes the wake stage chatter at the end of 4 mV
       pulses.
     - high
     - A 30 kHz RC on each wake input and the stage's own pole near 8 kHz,
       about 70 times down at 125 kHz (design notes 3.11, 3.12).
     - ``cmp_ramp`` (row comparator_ramp_toggles): 0, 0 and 0 extra
       toggles: met. comparator_ripple 0, 0 and 0; chain_bit_errors at
       4 mV 0, 0 and 0.
   * - R24
     - A reset of the amplifier after a strong field steps amp_out and
       wakes the host.
     - high
     - The recovery cell fires only after about 1 ms of clipping, and the
       detector clamps and the data gate stay held from the start of the
       tie until about 130 us after it (design notes 2.15, 3.14 to 3.16).
     - ``amp_recover`` (row amp_recover_quiet): 0, 0 and 0; blanking ends
       370, 433 and 284 us after the burst (row amp_recover_blanking, at
       most 500 us): met. ``chain_strong`` (row chain_quiet_after_burst):
       0, 0 and 1 rising edge; the miss at ff is listed in signoff/pending.
   * - R25
     - A passive bound on rfm cannot bring amp_out back within 20 mV in
       1 ms.
     - high
     - An active tie of x, rfm and fb while the recovery fires, rather
       than a pull of Rf's gate, which left 37.6 mV at ss (design notes
       2.14, 2.18).
     - ``amp_recover`` (row amp_recover_shift): 16.3, 19.2 and 9.2 mV:
       met. ``chain_strong`` (row chain_bit_errors_overload): 0, 0 and 0
       bits: met.
   * - R26
     - A trigger from any long carrier blanks a telegram after a weak
       carrier burst.
     - medium
     - The trigger also needs det_main about 110 mV over det_rep, which
       only a clipped amplifier gives.
     - ``chain_strong`` (row chain_bit_errors_weak_burst): 0, 0 and 0
       bits: met.

5 Findings on the dynamic-range landing and the correlator plan
===============================================================

The dynamic-range landing was read against its CI run in a fresh clone, and
the plan for the correlator and for duty-cycled listening against the
specification. R27 to R31 concern those later parts, none of which is built
yet, so each names the test planned for it and the parts stand in
signoff/pending under the keys correlator and duty_cycled_bias. R32 to R34
name the rows that cover them. Figures are at tt_1v80_27c, ss_1v62_0c and
ff_1v98_70c in that order, from the CI run of commit 82a6e31 (``.ci/run`` in a fresh clone with an
empty HOME) unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 26 33

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - R27
     - A burst rule of 2 ms finds no burst near the threshold, where the
       tank delays data's rise by up to 120 us.
     - high
     - A burst is 1.0 ms (33 clocks) of unbroken high data.
     - Planned: a chain case at each corner's trimmed threshold plus
       0.05 mV after a 2 ms burst, with wake asserted. Not built.
   * - R28
     - Any rise that the synchroniser catches re-aligns the chip phase, so
       a 12 us pulse in a low chip moves the sampling point.
     - high
     - A rise re-aligns only within 2 clocks of an expected chip boundary
       and only if data then stays high for 3 clocks.
     - Planned: the logic's self-checking bench, with such a pulse at every
       clock phase. Not built.
   * - R29
     - A top source switched off at its gate recovers at about 14 mV/ms, so
       duty-cycled listening never listens.
     - high
     - Bias lines stay settled and each branch is switched at its drain.
     - Planned: a turn-on bench after 7 ms off at every corner, which sets
       the blanking. Not built.
   * - R30
     - Clocking every register of the correlator takes about 75 nA and
       breaks the 3 uW stretch row.
     - medium
     - Only the synchroniser, the burst counter and the duty timer are
       clocked while listening, and the flow's power estimate is added to a
       total-power figure beside each power row.
     - Planned: that figure at tt_1v80_27c and at slow process and 70 C.
       The power bench now prints each block's current (datasheet section
       10). Not built.
   * - R31
     - CI has no room for a mixed-signal telegram run and four more
       extracted blocks.
     - medium
     - Each bench's runs and seconds are printed in the README, the
       correlator rides in the chain runs, and its timeout is left to the
       logic's own bench.
     - README section 2, the table generated by scripts/bench_times.py from
       the CI run of commit 82a6e31: 11,223 s of bench runs.
   * - R32
     - At ff the slicer opens again on its hold's decay, and the 10 mV frame
       loses bits.
     - high
     - Planned for the next design step: the slicer re-arms only on a new
       attack of det_main, or the hold stops above rest by more than the
       slicer's offset.
     - Rows chain_bit_errors_10mv and chain_width_10mv at every corner:
       0, 0 and 7 bits, and
       no width at ff, where the slicer still opens again: listed in
       signoff/pending.
   * - R33
     - Between clipped chips amp_out drifts back by about 100 mV and the
       replica follows 53 us late.
     - high
     - Planned for the next design step: keep the amplifier out of hard
       clipping or keep rfm from charging.
     - Rows chain_bit_errors_100mv and chain_bit_errors_300mv at every
       corner, and two rows planned in chain_strong (amp_out's drift
       through the 300 mV frame, and rises in the 1 ms after each strong
       frame's last chip): 0, 0 and 2 bits at
       100 mV and at 300 mV: listed in signoff/pending. The two new rows are
       not built yet.
   * - R34
     - At ff the false-wake margin is 0.69 mV against 108 uV of noise.
     - medium
     - Planned for the next design step: a threshold that does not fall
       with temperature at one code, or less noise bandwidth ahead of the
       wake stage, with each noise term filtered by its own response.
     - Row model_false_wakes: -18.2, -50.8 and -4.76 log10 per second: listed in
       signoff/pending.
   * - R35
     - CI took 42 minutes in a fresh clone, 17,900 s of bench runs.
     - medium
     - Trim reads and wake trials at 480 ns and the 16-bit frames at
       320 ns, with each step's tank gain measured (design note 4.9); wake
       trials stop at the first low point of their second millisecond
       (design note 4.10); det_rect at 160 ns (design note 4.11);
       amp_burst, startup and cmp_dc with shorter records or coarser steps
       where their figures stay within 5 %; the long benches' rows first
       (design note 4.12).
     - The CI run of commit 82a6e31 took 25.5 minutes (1531 s), against
       42.3 minutes for 9b3edd9, and its bench runs 11,223 s against
       17,900 s (README section 2): under the aim of 30 minutes, 0.5 minutes
       over the 25 that this finding sets.
   * - R36
     - The slicer and the faster release took the supply power to
       2.83 uW, over the 2.6 uW budget.
     - medium
     - The power bench prints each block's current from a split copy of
       the macro (row power_budget). Three attempts at lower currents in
       the bias lines, the half branch, the replica and the slicer reached
       2.54 to 2.59 uW but each missed rows that the first cut meets
       (design notes 1.18 to 1.21, 3.17 to 3.19), and the cells carry the
       first cut's currents.
     - Row power_budget: 2.826 uW at tt_1v80_27c, over 2.6: listed in
       signoff/pending with the three attempts. power_slow_hot 2.818 uW.
   * - R37
     - Documents took the noise rows as the density's integral and code
       steps on a running part as settled.
     - low
     - Datasheet sections 1, 2, 5.2, 6.2, 11 and 14, README section 1 and
       the trim module.
     - Documents only.
