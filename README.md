# rouself

rouself is a 125 kHz inductive wake-up receiver hard macro for SKY130 at 1.62 to
1.98 V and 0 to 70 C. A tuned coil drives its single input pin. A
capacitive-feedback amplifier raises the carrier by about 22.7 dB, a subthreshold
source-follower envelope detector turns the carrier's amplitude into a small DC
rise, and a two-stage comparator compares that rise with an unexcited replica
whose level a 5-bit current DAC sets. The data pin is high while a carrier above
the trimmed threshold of 1.0 to 2.0 mV peak is present. A mirror tree fed by a
20 nA reference sets every current, so no block current follows the supply.

```
 coil                            amp                      detector                    comparator
 EMF--Rs--L--+-- lf_in --Ci--+--[OTA]--+-- amp_out --Cc-- main follower -- det_main --+
             |               +---Cf----+     |                                       +--[>>]-- data
           C_tune            +---Rf----+     +--lowpass--Cc-- replica -- det_rep ----+
             |                                                  ^
            vss                                  trim[4:0] -- trim_dac
 iref -- bias (mirror tree, start-up timer) -- every block
```

## 1 Results

The table below holds every row of the sign-off configuration: the locked
rows of the specification first, then the project's own rows for the design
review. All figures are from ngspice on the schematic (first-cut transistors
with estimated wire loads); nothing is drawn or extracted yet, and the error
and noise model is not built. Rows that are not met stand in signoff/pending
with their reasons and best figures.

The test frame decodes without error at 4 mV and 10 mV peak at every corner.
At 20 mV the detector's slow decay merges high chips and 4 bits are wrong, so
10 mV peak is the largest carrier stated as supported in this release.

![4 mV frame at tt_1v80_27c](doc/chain.png)

The plot was written by `make chain` at tt_1v80_27c on the schematic, from
the same cells as the CI run named below: the carrier at lf_in, the two
detector outputs, and the data pin, which reads 0100110100111011.

<!-- results:begin -->
<!-- results:end -->

## 2 Commands

| Command | What it does |
|---|---|
| `make test` | The test command that CI runs: the unit tests, then `signoff run` on each configuration in signoff/, then the pending list. |
| `make chain` | The whole receiver on transistors at tt_1v80_27c: trim search, then the 16-bit test frame at 4, 0.4, 10 and 20 mV peak, printing the decoded bits and writing doc/chain.png. |

`make sim BENCH=amp_ac CORNER=ss_1v62_0c` runs one bench at one corner while
designing. CI runs `.ci/run`, which installs the Python packages in a virtual
environment and then runs `make test`.

A whole CI run took 22 minutes on 8 cores (the run named in section 1). The
longest single runs of that run are listed below, from the run folders' file
times.

| Bench | Runs | Longest run |
|---|---|---|
| chain | 3 | 423 s |
| det_rect | 3 | 387 s |
| threshold | 23 | 258 s |
| threshold_offset_high, threshold_offset_low | 2 each | 245 s |
| function | 1 | 169 s |
| cmp_dc | 3 | 79 s |
| amp_burst | 3 | 65 s |
| startup | 3 | 42 s |
| every other bench | 3 or fewer | 13 s or less |

## 3 Tools

| Tool | Use |
|---|---|
| signoff | The project's sign-off command, installed on the machine. It runs every bench at every corner and holds each figure to its limit. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is listed in signoff/pending. |
| ngspice 45 and libngspice | Circuit simulation. The command benches drive libngspice in-process, so that a trim search and its measurement share one mismatch draw. |
| SKY130 (sky130A under $PDK_ROOT) | Device models: nfet_01v8, pfet_01v8, cap_mim_m3_1. |
| Python 3 with numpy, scipy, pytest and matplotlib | Trim procedure, frame measurements, command benches and tests (requirements.txt). |

## 4 Layout of the repository

| Path | Contents |
|---|---|
| cells/ | One hand-written SPICE subcircuit a block, and rouself.spice, the macro. |
| benches/ | ngspice testbench decks, the coil and data-pin load (harness.spice), and the generated frame envelope (pattern.spice). |
| rouself/ | Trim procedure, Manchester frames and decoder, libngspice session, command benches. |
| signoff/ | The sign-off configuration, the locked limits and the pending list. |
| tests/ | Unit tests; tests/cases/ holds the test frame. |
| doc/ | Design review record and design notes. |
