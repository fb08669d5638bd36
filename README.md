# rouself

rouself is a 125 kHz inductive wake-up receiver hard macro for SKY130 at 1.62 to
1.98 V and 0 to 70 C. A tuned coil drives its single input pin. A
capacitive-feedback amplifier raises the carrier by about 22 dB, and a
subthreshold source-follower envelope detector turns the carrier's amplitude
into a DC rise. A wake stage compares that rise with an unexcited replica whose
level a 5-bit current DAC sets, and a slicer stage compares it with a held
fraction of its own peak, so that a pulse ends near 0.6 of the envelope's peak
rather than at the fixed threshold. The data pin is high while both stages are
high, that is while a carrier above the trimmed threshold of 1.0 to 2.0 mV
peak is present. After a long carrier that clipped the amplifier, a recovery
timer ties the amplifier's feedback network for a short time and holds data
low for under 0.5 ms. A mirror tree fed by a 20 nA reference sets every
current, so no block current follows the supply.

```
 coil                            amp                      detector                         comparator
 EMF--Rs--L--+-- lf_in --Ci--+--[OTA]--+-- amp_out --Cc-- main follower ------- det_main --+--[wake]---+
             |               +---Cf----+     |                                            |           AND-- data
           C_tune            +---Rf----+     +--x0.9-- half follower, one-way hold ------+--[slicer]-+
             |                   ^           +--lowpass--Cc-- replica --------- det_rep --+
            vss             tie  |                                ^
                   recovery timer (det_main, det_rep) -- blank    trim[4:0] -- trim_dac
 iref -- bias (mirror tree, start-up timer) -- every block
```

## 1 Results

The table below holds every row of the sign-off configuration: the locked
rows of the specification first, then the project's own rows for the design
review. All figures are from ngspice. The amplifier is simulated from its
layout, extracted by Magic inside `signoff`, in every bench that holds it;
the other blocks are simulated from their schematics (first-cut transistors
with estimated wire loads). The last column names which; it is read off
the netlists in the run folders, because in this configuration signoff's
values file and messages call every row 'schematic', also where the
amplifier ran extracted. Rows that are not met stand in signoff/pending
with their reasons and best figures. The noise rows divide the band's output
noise by the gain at 125 kHz, so the sign-off counts amp_noise_stretch as
met, although integrated from the input-referred density it fails its 35 uV
at tt_1v80_27c and ff_1v98_70c (datasheet section 5.2).

The error and noise model (rouself/model.py) takes its parameters from block
runs of the amplifier, the comparator and the detector with the DAC at each
corner, runs the product trim procedure against itself, and predicts the
trimmed threshold; the model bench runs the transistor threshold beside it
for the row model_threshold. doc/datasheet.rst gives the model's figures,
its .noise-based bit-error and false-wake estimates, and the offsets before
and after trim from `make mismatch` (recorded in doc/mismatch.md).

In the CI run named in the table below, the test frame decodes without
error at 4, 10, 20, 50, 100 and 300 mV peak at tt_1v80_27c and ss_1v62_0c,
and a 100 mV burst of 2 ms leaves the 4 mV frame that follows it 1 ms later
intact at every corner (chain_bit_errors_overload). At ff_1v98_70c the frames
at 4, 20 and 50 mV decode, while the 10, 100 and 300 mV frames lose bits
(chain_bit_errors_10mv, _100mv and _300mv, listed in signoff/pending with
their causes). The largest carrier that decodes at every corner is 50 mV
peak, with a gap at 10 mV at ff_1v98_70c, where the slicer opens again after
a pulse (design note 1.16); 300 mV decodes at tt_1v80_27c and ss_1v62_0c
only. The datasheet gives the widths at every carrier (section 9).

The supply power is 2.826 uW at tt_1v80_27c, under the specification's
5 uW and over the design's own budget of 2.6 uW (power_budget, listed in
signoff/pending). The power bench prints each block's current (datasheet
section 10). Three attempts at lower currents reached 2.54 to 2.59 uW, and
each missed rows that this design meets (design notes 1.18 to 1.21), so the
cells carry the currents of the dynamic-range design.

`make crossings` was not run on this design. doc/crossings.md is the record
of its last run, on commit 9905fc0, before the dynamic-range work, and its
figures describe that design only.

![4 mV frame at tt_1v80_27c](doc/chain.png)

The plot was written by `make chain` at tt_1v80_27c on commit ad5e18e, in
the clone where the CI run named below had run, with an empty HOME and the
amplifier extracted: the carrier at lf_in, the two detector outputs, and the
data pin, which reads 0100110100111011. In that run the frames at 10, 20, 50,
100 and 300 mV and the overload and weak-burst cases decoded without error
as well, and the two benches took 376 and 534 s of CPU side by side (about
9 minutes of wall clock).

<!-- results:begin -->
Generated by scripts/results_table.py from the CI run of commit 82a6e31 (.ci/run in a fresh clone with an empty HOME). Each cell is the worst value over that corner's runs (temperatures, supplies and mismatch samples); a dash is a corner that the row does not name, and 'none' a corner at which the run recorded no value (sign-off records none for a row that any of its runs left unmeasured).

| Row | Limit | Unit | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c | Netlist |
|---|---|---|---|---|---|---|
| power | at most 5 | uW | 2.826 | - | - | amp extracted, other cells schematic |
| power_slow_hot (stretch) | at most 3 | uW | - | 2.818 | - | amp extracted, other cells schematic |
| amp_gain | 21 to 24.5 | dB | 21.79 | 21.98 | 21.48 | amp extracted, other cells schematic |
| amp_phase_margin | at least 55 | deg | 100.2 | 99.18 | 102 | amp extracted, other cells schematic |
| amp_noise | at most 60 | uV rms | 26.25 | 23.85 | 29.92 | amp extracted, other cells schematic |
| amp_noise_stretch (stretch) | at most 35 | uV rms | 26.25 | 23.85 | 29.92 | amp extracted, other cells schematic |
| threshold | 1 to 2 | mV peak | 1.52 | 1.82 | 1.32 | amp extracted, other cells schematic |
| threshold_mismatch | 1 to 2 | mV peak | 1.75 | - | - | amp extracted, other cells schematic |
| function_typical | at most 0 | bits | 0 | - | - | amp extracted, other cells schematic |
| chain_bit_errors | at most 0 | bits | 0 | 0 | 0 | amp extracted, other cells schematic |
| chain_quiet | at most 0 | toggles | 0 | 0 | 0 | amp extracted, other cells schematic |
| startup_settle | at most 50 | ms | 27.16 | 20.77 | 37.96 | amp extracted, other cells schematic |
| startup_quiet | at most 0 | toggles | 0 | 0 | 0 | amp extracted, other cells schematic |
| model_threshold | at most 0.25 | mV | 0.054 | 0.063 | 0.034 | amp extracted, other cells schematic |
| chain_bit_errors_50mv | at most 0 | bits | 0 | 0 | 0 | amp extracted, other cells schematic |
| chain_bit_errors_100mv | at most 0 | bits | 0 | 0 | 2 | amp extracted, other cells schematic |
| chain_bit_errors_300mv | at most 0 | bits | 0 | 0 | 2 | amp extracted, other cells schematic |
| chain_bit_errors_overload | at most 0 | bits | 0 | 0 | 0 | amp extracted, other cells schematic |
| chain_quiet_after_burst | at most 0 | rising edges | 0 | 0 | 1 | amp extracted, other cells schematic |
| chain_bit_errors_weak_burst | at most 0 | bits | 0 | 0 | 0 | amp extracted, other cells schematic |
| threshold_offset_high | 1 to 2 | mV peak | 1.78 | - | - | amp extracted, other cells schematic |
| threshold_offset_low | 1 to 2 | mV peak | 1.81 | - | - | amp extracted, other cells schematic |
| detector_gate_shift_20mv | at most 0.14 | mV | 0.0243 | 0.019 | 0.0305 | schematic |
| detector_gate_shift_52mv | at most 0.9 | mV | 0.165 | 0.129 | 0.2059 | schematic |
| detector_drift | at most 0.1 | mV | 0.06302 | 0.06594 | 0.05911 | schematic |
| amp_burst_shift | at most 1 | mV | 0.5201 | 0.5133 | 0.4031 | amp extracted, other cells schematic |
| power_budget | at most 2.6 | uW | 2.826 | - | - | amp extracted, other cells schematic |
| amp_headroom | at least 150 | mV | 551.9 | 495.9 | 635.6 | amp extracted, other cells schematic |
| amp_supply_rejection | at most 2 | % | 1.813 | 1.801 | 1.823 | amp extracted, other cells schematic |
| amp_rf_sink_headroom | at least 100 | mV | 272.9 | 189.3 | 399.4 | amp extracted, other cells schematic |
| amp_rf_time_constant | 0.2 to 1 | ms | 0.5669 | 0.5749 | 0.4264 | amp extracted, other cells schematic |
| amp_noise_bias_share | at most 4 | uV rms | 0.4749 | 0.5886 | 0.4316 | amp extracted, other cells schematic |
| dac_code0_least_sensitive | at least 0 | mV | 7.193 | 6.761 | 7.967 | schematic |
| bias_supply_rejection | at most 2 | % | 1.716 | 1.722 | 1.709 | schematic |
| release_fast_ramp | 10 to 20 | ms | 15.47 | 13.83 | 13.87 | schematic |
| release_slow_ramp | 10 to 20 | ms | 12.4 | 11.33 | 10.86 | schematic |
| comparator_gain | at least 60 | dB | 68.19 | 63.94 | 69.37 | schematic |
| comparator_ripple | at most 0 | toggles | 0 | 0 | 0 | schematic |
| comparator_ramp_toggles | at most 0 | toggles | 0 | 0 | 0 | schematic |
| slicer_delay | 20 to 70 | us | 50.23 | 47.45 | 64.18 | schematic |
| chain_bit_errors_10mv | at most 0 | bits | 0 | 0 | 7 | amp extracted, other cells schematic |
| chain_bit_errors_20mv | at most 0 | bits | 0 | 0 | 0 | amp extracted, other cells schematic |
| chain_width_4mv | -50 to 50 | us | 31.3 | 13 | 44.6 | amp extracted, other cells schematic |
| chain_width_10mv | -50 to 50 | us | none | none | none | none |
| chain_width_20mv | -50 to 50 | us | 18.9 | 16.2 | 23.7 | amp extracted, other cells schematic |
| amp_recover_shift | at most 20 | mV | 16.33 | 19.19 | 9.182 | amp extracted, other cells schematic |
| amp_recover_quiet | at most 0 | toggles | 0 | 0 | 0 | amp extracted, other cells schematic |
| amp_recover_blanking | at most 500 | us | 370.4 | 433 | 283.6 | amp extracted, other cells schematic |
| model_trim_dnl | at most 0.5 | LSB | 0.1192 | 0.1108 | 0.1428 | amp extracted, other cells schematic |
| model_false_wakes | at most -7.5 | log10 per s | -18.19 | -50.82 | -4.764 | amp extracted, other cells schematic |
<!-- results:end -->

## 2 Commands

Two commands, run in a clone, set the project up on a fresh machine and check
it. The machine must already carry signoff with ngspice 45, the SKY130 kit
under $PDK_ROOT and Python 3.

```
make chain
.ci/run
```

`make chain` builds a virtual environment in .venv from requirements.txt,
draws the amplifier's layout, and then runs the main job, which takes about
9 minutes. `.ci/run` installs the system packages that are missing (make,
python3-venv, ca-certificates) and runs `make test`, the test command of CI.
Both work with an empty HOME. The make targets are listed in the table below.

| Command | What it does |
|---|---|
| `make test` | The test command that CI runs: the unit tests, then `make layout`, then `signoff run` on each configuration in signoff/ (rouself.toml, the receiver's rows; amp.toml, the drawn amplifier's DRC, LVS, extraction and gain), then the pending list. |
| `make chain` | The whole receiver on transistors at tt_1v80_27c, as the two benches chain and chain_strong side by side, each with its own trim search. chain runs the 16-bit test frame at 4, 0.4, 10 and 20 mV peak; chain_strong runs short frames at 50, 100 and 300 mV, the overload case and the weak-burst case. The target prints the codes, the decoded bits and the width errors, and writes doc/chain.png. |
| `make venv` | Builds the virtual environment in .venv from requirements.txt; every other target that runs Python calls it first. |
| `make layout` | Draws the amplifier with layout/amp.py (klayout.db, run with $PYTHON_EXE, else the environment's python3) into build/layout/amp.gds. |
| `make layout-png` | Draws doc/amp_layout.png from that GDS with layout/plot.py. |
| `make crossings` | Outside CI: the block benches at three crossings of the ranges (crossings/crossings.toml, generated by scripts/crossings_config.py), recorded in doc/crossings.md by scripts/crossings_record.py, failures included. `JOBS=8` sets the parallel runs. |
| `make mismatch` | Outside CI: 100 mismatch samples of the replica's offset at every code and of the comparator's trip point at 0, 27 and 70 C (mismatch/mismatch.toml), the nominal blocks at those temperatures, and the ten transistor samples of threshold_mismatch; scripts/mismatch_record.py then passes every sample through the model and the trim procedure and writes doc/mismatch.md and doc/mismatch.png. It takes about an hour on 8 cores. |
| `make datasheet RUN=...` | Redraws the datasheet's curves (doc/amp_response.png, doc/noise_density.png, doc/detector_law.png) and fills its tables (electrical characteristics, model, timing, width against carrier, recovery, power, start-up, coil tuning) from the sign-off run in build/signoff/rouself, with scripts/datasheet_plots.py; RUN names that run. |

`make sim BENCH=amp_ac CORNER=ss_1v62_0c` runs one bench at one corner while
designing. `python3 scripts/bench_times.py build/signoff/rouself/spec "run name"`
writes the table of each bench's runs and seconds below from a sign-off run.

The CI run of commit 82a6e31 (`.ci/run` in a fresh clone beside shared/,
with an empty HOME) took 25.5 minutes (1531 s) on 8 cores, against the aim
of 25 minutes, and ended with SIGNOFF PASS for amp.toml and SIGNOFF OPEN for
rouself.toml, every failing row being in signoff/pending. The receiver's
rows took 1460 s of it and its planted faults 46 s. The table below gives
each bench's runs and seconds from that run.

<!-- times:begin -->
Generated by scripts/bench_times.py from the CI run of commit 82a6e31 (.ci/run in a fresh clone with an empty HOME). Each run's seconds are the span of its run folder's file times; every run is one thread, and the sign-off starts no more runs than there are cores, so they are its CPU time. The runs took 11,223 s in all.

| Bench | Runs | Seconds, all runs | Longest run (s) |
|---|---|---|---|
| threshold | 23 | 4,097 | 216 |
| chain_strong | 3 | 1,588 | 532 |
| chain | 3 | 1,128 | 377 |
| det_rect | 3 | 945 | 316 |
| model | 3 | 748 | 280 |
| amp_burst | 3 | 677 | 228 |
| amp_recover | 3 | 428 | 144 |
| threshold_offset_low | 2 | 400 | 230 |
| threshold_offset_high | 2 | 378 | 201 |
| function | 1 | 274 | 274 |
| startup | 3 | 216 | 128 |
| cmp_dc | 3 | 112 | 41 |
| slicer | 3 | 68 | 23 |
| model_trim | 3 | 40 | 16 |
| bias_start | 3 | 34 | 12 |
| power | 2 | 22 | 11 |
| amp_dc | 3 | 16 | 6 |
| cmp_tran | 3 | 16 | 5 |
| cmp_ramp | 3 | 14 | 5 |
| amp_noise | 3 | 12 | 5 |
| det_dac | 3 | 3 | 1 |
| amp_stb | 3 | 3 | 1 |
| amp_ac | 3 | 2 | 1 |
| bias_dc | 3 | 2 | 1 |
<!-- times:end -->

Before this, the CI run of commit 9b3edd9 in a fresh clone took 42.3
minutes, and its bench runs 17,900 s under the same load: threshold 7,155 s
(23 runs), chain and chain_strong 3,838 s (6 runs), det_rect 1,872 s, the two
offset parts 1,365 s, model 1,164 s, amp_burst 911 s, and every other bench
about 1,595 s together, which that run did not record bench by bench. The
long benches' rows come first among the own rows of signoff/rouself.toml,
because the sign-off starts a bench at the first row that names it.

## 3 Tools

| Tool | Use |
|---|---|
| signoff | The project's sign-off command, installed on the machine. It runs every bench at every corner and holds each figure to its limit; for the amplifier it also runs DRC (the kit's KLayout deck and Magic), extraction (Magic) and LVS (netgen). Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is listed in signoff/pending. |
| ngspice 45 and libngspice | Circuit simulation. The command benches drive libngspice in-process, so that a trim search and its measurement share one mismatch draw. |
| SKY130 (sky130A under $PDK_ROOT) | Device models: nfet_01v8, pfet_01v8, cap_mim_m3_1; layers and rules for the layout. |
| KLayout's Python module (klayout.db) | The amplifier's layout script and its plot; $PYTHON_EXE has it, and requirements.txt installs it for CI. |
| Python 3 with numpy, scipy, pytest and matplotlib | Trim procedure, frame measurements, command benches and tests (requirements.txt). |

## 4 Layout

The amplifier is drawn by layout/amp.py: the Ci/Cf array as a common-centroid
core of 32 Ci units with dummies inside a ring of dummy units, every top plate
on x; the decoupling MOS capacitor under the array; the inverter's input
devices in guard rings; the top source's 50 units around their diode; and the
Rf pair with its T network and gate chain below the array. The layout passes
DRC and LVS in `signoff run signoff/amp.toml`, and every row that holds the
amplifier simulates its extracted netlist.

![amplifier layout](doc/amp_layout.png)

The plot is drawn by `make layout-png` from the GDS that `make layout`
writes.

## 5 Layout of the repository

| Path | Contents |
|---|---|
| cells/ | One hand-written SPICE subcircuit a block, and rouself.spice, the macro. |
| benches/ | ngspice testbench decks, the coil and data-pin load (harness.spice), and the generated frame envelope (pattern.spice). |
| rouself/ | Trim procedure, Manchester frames and decoder, libngspice session, command benches, the error and noise model and its block runs. |
| layout/ | The amplifier's layout script and its plot script. |
| signoff/ | The sign-off configurations, the locked limits and the pending list. |
| crossings/ | The crossings configuration, outside CI. |
| mismatch/ | The configuration of the offset benches, outside CI. |
| scripts/ | Generators of the README's results and bench-time tables, the crossings configuration and record, the offset record, the datasheet's curves and tables, and the amplifier's unit table. |
| tests/ | Unit tests; tests/cases/ holds the test frame; tests/faults/ the planted faults. |
| doc/ | Datasheet, design review record, design notes, the crossings and offset records, and the plots. |
