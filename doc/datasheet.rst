.. ===========================================================================
.. datasheet.rst  rouself wake-up receiver macro datasheet
.. ===========================================================================

======================================
rouself 125 kHz wake-up receiver macro
======================================

1 Description
=============

rouself is a 125 kHz inductive wake-up receiver hard macro on SKY130 for 1.62
to 1.98 V and 0 to 70 C. A tuned coil outside the macro drives its single
input pin. A capacitive-feedback amplifier raises the carrier by about 22 dB,
and a subthreshold NMOS source-follower envelope detector turns the carrier's
amplitude into a rise of det_main. A wake stage compares det_main with an
unexcited replica, det_rep, whose level a 5-bit binary-weighted current DAC
sets, and a slicer stage compares it with a held fraction of its own peak,
so that a pulse ends when the envelope has fallen to about 0.6 of its peak
rather than to the fixed threshold. The data pin is high while both stages
are high, that is while a carrier above the trimmed threshold of 1.0 to
2.0 mV peak is present. After a long carrier that clipped the amplifier, a
recovery timer resets the amplifier's feedback network and holds data low
for under 0.5 ms. A mirror tree fed by a 20 nA reference sets every
current, so no block current follows the supply.

The amplifier is a current-reuse inverter OTA whose current comes from a
mirrored PMOS source above it. Ci and Cf are cap_mim_m3_1 units (A = Ci/Cf
near 15.4 with the devices' overlap in Cf), and Rf is an odd-symmetric PMOS
pseudo-resistor. The core is drawn by a klayout.db script with its Ci/Cf
array common-centroid, and every figure that holds the amplifier comes from
its extracted netlist. The other blocks (detector, trim DAC, comparator,
bias and recovery timer) are simulated from their schematics with
estimated wire loads.

The macro holds no logic. The host keeps the trim code, drives trim[4:0] as
static levels from power-up and holds them, and decodes the Manchester data
itself.

The block diagram below shows the signal path and the bias.

::

                            +---- Cf || Rf ----+
                            |                  |
    lf_in --+-- Ci ---------+--[ inverter OTA ]-+-- amp_out
            |                       ^                |
          coil                 pull |                +-- Cc --[ main follower ]----- det_main --+
       (outside)                    |                |                                        |
                                    |                +-- x0.9 --[ half follower ]--[ one-way hold ]
                                    |                |                                        |
                                    |                +-- low-pass -- Cc --[ replica ]-- det_rep
                                    |                                    ^                    |
                                    |                  trim[4:0] --[ 5-bit DAC ]              |
                                    |                                                         v
                                    |                                   [ wake stage ] [ slicer ]
                                    |                                           AND, not blank --> data
                                    |
                          [ recovery timer ] <-- det_main, det_rep; blank --> detector clamps

    iref (20 nA) -->[ mirror tree, start-up timer ]--> every block's current

2 Pins
======

The macro has the following pins.

============  ===========  =======================================================================================
Pin           Direction    Description
============  ===========  =======================================================================================
vdd           supply       1.62 to 1.98 V
vss           supply       ground and substrate
lf_in         analog in    coil, whose other end is vss
iref          analog in    20 nA reference current sunk by the macro
trim[4:0]     digital in   threshold code, vdd levels, driven from power-up and held; 00000 is the least sensitive
data          digital out  high while a carrier above threshold is present, low during start-up
============  ===========  =======================================================================================

3 Operating conditions
======================

All figures in this datasheet hold under the following conditions, which
the testbenches apply through benches/harness.spice.

=====================  ========================================================
Condition              Value
=====================  ========================================================
Supply                 1.62 to 1.98 V
Temperature            0 to 70 C
Coil                   7.2 mH, Q of 20 (282.8 Ohm series loss)
Tuning                 225 pF at lf_in, macro included (3.17 pF of it is the macro, section 12)
Reference              20 nA into iref
Data pin load          one minimum inverter and 20 fF of wire
Trim                   code found at 27 C and 1.8 V by the procedure of section 6.2
=====================  ========================================================

4 Electrical characteristics
============================

The table below holds the specification's rows from the CI run named in its
first line, with their minimum, typical and maximum over the corners
(temperatures, supplies and mismatch samples included). Every figure here
comes from transistor runs, with the amplifier's extracted layout and the
other blocks' schematics, except model_threshold, which is the difference
between the model (section 7) and the transistors. The README's results
table holds every row of the sign-off at each corner, with the project's
own rows for the design review.

.. results-table-begin

Generated by scripts/datasheet_plots.py from the CI run of commit 82a6e31 (.ci/run in a fresh clone with an empty HOME). Min and max are taken over every run of every corner that the row names, typical is the median of its runs at tt_1v80_27c, and the source says which netlist the runs simulated.

===========================  ============  =======  =====  =====  =====  ====  ====================================
Row                          Limit         Unit     Min    Typ    Max    Runs  Source
===========================  ============  =======  =====  =====  =====  ====  ====================================
power                        at most 5     uW       2.826  2.826  2.826  1     amp extracted, other cells schematic
power_slow_hot (stretch)     at most 3     uW       2.818  -      2.818  1     amp extracted, other cells schematic
amp_gain                     21 to 24.5    dB       21.48  21.79  21.98  5     amp extracted, other cells schematic
amp_phase_margin             at least 55   deg      99.18  100.2  102    3     amp extracted, other cells schematic
amp_noise                    at most 60    uV rms   23.85  26.25  29.92  3     amp extracted, other cells schematic
amp_noise_stretch (stretch)  at most 35    uV rms   23.85  26.25  29.92  3     amp extracted, other cells schematic
threshold                    1 to 2        mV peak  1.32   1.52   1.82   3     amp extracted, other cells schematic
threshold_mismatch           1 to 2        mV peak  1.41   1.615  1.75   20    amp extracted, other cells schematic
function_typical             at most 0     bits     0      0      0      1     amp extracted, other cells schematic
chain_bit_errors             at most 0     bits     0      0      0      3     amp extracted, other cells schematic
chain_quiet                  at most 0     toggles  0      0      0      3     amp extracted, other cells schematic
startup_settle               at most 50    ms       20.77  27.16  37.96  3     amp extracted, other cells schematic
model_threshold              at most 0.25  mV       0.034  0.054  0.063  3     amp extracted, other cells schematic
===========================  ============  =======  =====  =====  =====  ====  ====================================

.. results-table-end

The 16-bit test frame at 2 kbps and its 8-bit short form decode without
error from 4 mV to the largest carrier that section 9 states for every
corner; section 14 lists what is not met.

5 Amplifier
===========

5.1 Gain and phase
------------------

The response below is from the model bench's block run of the extracted
amplifier with the coil written out as its source, loaded by the detector.

.. image:: amp_response.png

5.2 Noise
---------

The input-referred noise is worked from three terms. The feedback element
gives kT/(A^2 Cf) in all, shaped by the Rf Cf corner so that only its tail
reaches the band. The input pair, both devices in weak inversion carrying
the current I, gives a density of 4qI/gm^2 scaled by ((Ci+Cf+Cg)/Ci)^2,
where gm is the sum of both devices' transconductance, flat up to the
closed-loop bandwidth that the load sets. The tuned coil adds its own
kT/C. The formula leaves out the top source, the load devices and the bias
tree, so it reads below .noise, which counts every device; section 7 gives
both at each corner.

.. image:: noise_density.png

The density is the .noise output at amp_out divided by the gain at each
frequency. The band of the noise rows, 10 kHz to 1 MHz, is shaded.

The rms figures of amp_noise and amp_noise_stretch divide the band's output
noise by the gain at 125 kHz, so they leave out the input-referred noise
above the amplifier's upper -3 dB frequency. Integrated from the density
above, the noise is higher and fails the stretch row's 35 uV at
tt_1v80_27c and ff_1v98_70c.

6 Detector, trim and threshold
==============================

6.1 Detector law
----------------

A subthreshold follower driven by a carrier of amplitude a at its gate
raises its source by V = n UT ln I0(a/(n UT)), where UT is kT/q and n the
slope factor. The gate sees amp_out through the coupling ratio of its MIM
capacitor against the gate's own capacitance and bias element. The model
fits n to four transient runs of the detector with the DAC, at 8, 14, 20
and 28 mV peak at its input, each rise taken as the mean of det_main less
det_rep over 0.9 to 1.2 ms, less the operating point's difference.

.. image:: detector_law.png

6.2 Trim procedure
------------------

The procedure is product code (rouself/trim.py), used alike by the
testbenches, by the model and by a production tester. At 27 C and 1.8 V a
steady 1.65 mV carrier is applied. For bit 4 down to bit 0 the bit is set,
the chain dwells 1 ms, and data is read as its majority level over the last
0.2 ms. Each read must start with the part settled at its code, as in the
testbenches, which solve the operating point at each code. On a running
part a code step kicks det_rep for longer than the 1 ms dwell, and a
search that stepped the code on a running part at tt_1v80_27c ended one
code less sensitive than the lowest code that wakes at 1.65 mV. The bit
stays set while data is low. The result is that code plus
one, the lowest code that wakes at 1.65 mV. The target sits near the
middle of the 1.0 to 2.0 mV window, so that a part with 3 mV of offset of
either sign on the comparator stays inside the window at 0 and 70 C with
its code held, since the DAC's correction grows with absolute temperature
while an offset does not. The carrier is then removed for
1 ms and the part is rejected if data is high. A search that ends at code
31 with data low is out of range and rejects the part too. The code is held
across supply and temperature.

6.3 Threshold
-------------

The threshold is the smallest steady carrier at lf_in (peak, after the tank
settles) at which data goes high within 1 ms and stays high for the next
1 ms, found to 0.01 mV. The rise that data needs is the margin, the
replica's offset at the held code plus the comparator's trip point. The
model's threshold is the carrier whose rise through the gain, the coupling
and the detector law meets that margin.

7 Error and noise model
=======================

The model (rouself/model.py) takes every parameter from block runs of the
amplifier, the comparator and the detector with the DAC at the corner,
through the same netlists as the sign-off (amplifier extracted). The model
bench runs the blocks at 27 C and 1.8 V for the trim and again at the
corner, passes the model through the product trim procedure, holds its
code, and then runs the transistor threshold of the whole receiver in the
same run. The row model_threshold holds the difference to 0.25 mV at each
corner.

The table below holds the model's figures at each corner.

.. model-table-begin

Generated by scripts/datasheet_plots.py from the CI run of commit 82a6e31 (.ci/run in a fresh clone with an empty HOME).

=======================================================  =======  ===========  ==========  ===========
Figure                                                   Unit     tt_1v80_27c  ss_1v62_0c  ff_1v98_70c
=======================================================  =======  ===========  ==========  ===========
Gain lf_in to amp_out at 125 kHz                         dB       21.79        21.98       21.48
Ci/Cf                                                    -        16.03        16.12       15.93
Upper -3 dB frequency                                    kHz      339          342         329
Rf Cf time constant                                      ms       0.54         0.56        0.40
Input pair, formula                                      uV rms   17.4         16.0        19.5
Rf, kT/(A^2 Cf) in band                                  uV rms   1.17         1.03        1.56
Coil, kT/C                                               uV rms   4.29         4.09        4.59
Formula total                                            uV rms   18.0         16.5        20.1
Amplifier .noise, 10 kHz to 1 MHz                        uV rms   26.3         23.9        30.0
Gate coupling at 125 kHz                                 -        0.842        0.855       0.828
det_main less det_rep per volt at 125 kHz                -        0.1899       0.2011      0.1758
Hold pole                                                kHz      28.18        29.40       26.54
Comparator first pole                                    kHz      7.35         7.81        6.35
Detector law n                                           -        1.983        2.032       1.938
Law fit, worst residual                                  %        1.9          2.9         2.0
Replica offset at code 15                                mV       1.884        2.156       1.649
Comparator trip point                                    mV       -0.103       0.275       -0.575
Mean trim step                                           mV       0.334        0.291       0.396
Worst step against the mean                              LSB      0.12         0.11        0.14
Code from the model's trim                               -        17           17          16
Model threshold                                          mV peak  1.466        1.757       1.286
Transistor threshold                                     mV peak  1.520        1.820       1.320
Difference                                               mV       0.054        0.063       0.034
Comparator input noise: amplifier                        uV rms   71.0         83.8        58.0
Comparator input noise: gate bias elements, kT/C         uV rms   64.1         57.8        72.9
Comparator input noise: hold capacitors, kT/C            uV rms   28.4         26.7        31.1
Comparator input noise: comparator                       uV rms   46.5         48.3        45.7
Noise at the comparator input, sigma_low                 uV rms   110.1        115.8       108.3
Envelope noise under 4 mV peak                           uV rms   26.4         28.3        22.8
Margin with no carrier                                   mV       1.117        1.843       0.693
Margin at 4 mV peak                                      mV       6.92         7.35        5.84
log10 bit-error rate at 4 mV (.noise-based estimate)     -        -24          -57         -10
log10 error rate of the 16-bit frame at 4 mV (estimate)  -        -23          -55         -9
log10 false wakes per second (.noise-based estimate)     -        -18          -51         -5
=======================================================  =======  ===========  ==========  ===========

.. model-table-end

7.1 Bit-error and false-wake rates
----------------------------------

The rates are .noise-based estimates: ngspice has no periodic noise
analysis and its devices are silent in transient. The noise at the
comparator's input with no carrier, sigma_low, adds in power four terms.

=======================  ===================================================
Term                     Source
=======================  ===================================================
Amplifier                .noise at amp_out through the detector's small-signal gain to det_main less det_rep, band-limited by the comparator's first stage
Gate bias elements       kT/C of each coupling capacitor, by hand, because the detector's bias elements are silent in .noise
Hold capacitors          kT/C of each hold capacitor, by hand
Comparator               its own .noise, referred to its input by the first stage's gain
=======================  ===================================================

Under the 4 mV frame the carrier's noise near 125 kHz also moves the
envelope through the detector's slope, I1/I0 of a/(n UT), inside the
bandwidth of the hold pole and the comparator's pole, which gives
sigma_high. A bit is lost when its high chip falls short of the margin or
its low chip trips, so the bit-error rate is

    BER = Q(m_high / sigma_high) + Q(m_low / sigma_low)

where m_low is the margin with no carrier and m_high the rise at 4 mV less
the margin. The 16-bit frame is lost when any bit is, with a probability of
1 - (1 - BER)^16. With no carrier, false wakes follow the level-crossing rate of
Gaussian noise (Rice),

    rate = f_rms exp(-m_low^2 / (2 sigma_low^2))

where f_rms is the noise's rms frequency, the geometric mean of the hold
and comparator poles. The rates are printed as log10 in the table above.

8 Offsets before and after trim
===============================

The offsets were sampled outside CI by ``make mismatch`` on commit 0adfced,
and doc/mismatch.md records that run, every figure below included. That
commit holds the design before the half branch, the 80 nA release, the
wake stage's input filter and the 1.65 mV trim target, with the procedure's
target at 1.45 mV, so the figures below describe that design and were not
run again on this one. Each of 100 mismatch samples
at tt and 1.8 V (seeds 1 to 100) is the whole receiver deck of the threshold
bench, so every device takes the same draw as in the sign-off's
threshold_mismatch row. The replica's offset is read at every code and the
comparator's trip point at code 15, each at 0, 27 and 70 C. The model
passes each sample through the product trim procedure at 27 C and gives
its threshold at the three temperatures with the code held.

Before trim, at 27 C and code 15, the figures spread as follows.

==============================  =====  =====  ======  ========  =======
Figure                          Mean   Sigma  Least   Greatest  Unit
==============================  =====  =====  ======  ========  =======
Replica offset                  1.480  0.650  -0.397  2.855     mV
Comparator trip point           0.041  0.676  -1.350  1.604     mV
Margin, offset plus trip        1.520  0.844  -0.455  3.315     mV
Threshold at code 15 (model)    1.465  0.504  0       2.287     mV peak
==============================  =====  =====  ======  ========  =======

After trim (codes 10 to 22, no sample rejected) the model's thresholds
spread as follows.

===========  =====  =====  =====  ========  =====================
Temperature  Mean   Sigma  Least  Greatest  Outside 1.0 to 2.0 mV
===========  =====  =====  =====  ========  =====================
0 C          1.352  0.069  1.178  1.480     0 of 100
27 C         1.361  0.049  1.258  1.449     0 of 100
70 C         1.377  0.112  1.068  1.661     0 of 100
===========  =====  =====  =====  ========  =====================

The spread at 70 C comes from the DAC's correction, which grows with
absolute temperature while a threshold-voltage offset does not, so parts
with large codes fall and parts with small codes rise.

.. image:: mismatch.png

The transistor thresholds of samples 1 to 10 at 0 and 70 C, from the same
make target, agree with the model's to 0.020 mV or better (median 0.011
mV), and every one of the ten trims to the same code in both.

9 Timing
========

9.1 Pulse width
---------------

The data pin follows the envelope through the tank, whose time constant is
2 L / R = 51 us, the detector's release (C n UT/I near 5 us with 80 nA on
10 pF), and the comparator. A pulse starts when the wake stage trips. At
4 mV the wake stage also ends it, when det_main falls back through the
trimmed margin. At 10 mV and above the slicer ends it first, when det_main
falls below the half branch's held level less the slicer's built-in offset
of about 3 mV, near 0.6 of the envelope's peak; above about 33 mV at lf_in
the amplifier clips and the pulse ends a further tau ln(A/33 mV) later. The
frame below
is the 4 mV test frame at tt_1v80_27c, written by ``make chain`` from the
cells of the CI run named in section 4, with the amplifier extracted: the
carrier at lf_in, det_main and det_rep, and the data pin, which reads
0100110100111011.

.. image:: chain.png

The table below gives, at each corner, the rows of the pulse width at 4, 10
and 20 mV peak, the slicer's delay from the end of a strong chip at
amp_out to the fall of data (slicer bench), and the bits lost in the test
frame from 4 to 300 mV peak and after a 2 ms, 4 mV burst followed by 0.5 ms
without carrier.

.. timing-table-begin

Generated by scripts/datasheet_plots.py from the CI run of commit 82a6e31 (.ci/run in a fresh clone with an empty HOME). Each cell is the worst value over that corner's runs (temperatures, supplies and mismatch samples); a dash is a corner that the row does not name, and 'none' a corner at which the run recorded no value (sign-off records none for a row that any of its runs left unmeasured).

===========================  =========  ====  ===========  ==========  ===========  ====================================
Row                          Limit      Unit  tt_1v80_27c  ss_1v62_0c  ff_1v98_70c  Netlist
===========================  =========  ====  ===========  ==========  ===========  ====================================
chain_width_4mv              -50 to 50  us    31.3         13          44.6         amp extracted, other cells schematic
chain_width_10mv             -50 to 50  us    none         none        none         none
chain_width_20mv             -50 to 50  us    18.9         16.2        23.7         amp extracted, other cells schematic
slicer_delay                 20 to 70   us    50.23        47.45       64.18        schematic
chain_bit_errors             at most 0  bits  0            0           0            amp extracted, other cells schematic
chain_bit_errors_10mv        at most 0  bits  0            0           7            amp extracted, other cells schematic
chain_bit_errors_20mv        at most 0  bits  0            0           0            amp extracted, other cells schematic
chain_bit_errors_50mv        at most 0  bits  0            0           0            amp extracted, other cells schematic
chain_bit_errors_100mv       at most 0  bits  0            0           2            amp extracted, other cells schematic
chain_bit_errors_300mv       at most 0  bits  0            0           2            amp extracted, other cells schematic
chain_bit_errors_weak_burst  at most 0  bits  0            0           0            amp extracted, other cells schematic
===========================  =========  ====  ===========  ==========  ===========  ====================================

.. timing-table-end

The width error at every carrier of the chain benches, short frames
included, is given below.

.. width-table-begin

Generated by scripts/datasheet_plots.py from the CI run of commit 82a6e31 (.ci/run in a fresh clone with an empty HOME). Each cell is the worst high-pulse width error of the frame at that carrier, as the chain benches print it; 'count differs' is a frame whose pulse count differs from the one sent, by merged or by split pulses.

================  ====  =============  ==========  =============
Carrier at lf_in  Unit  tt_1v80_27c    ss_1v62_0c  ff_1v98_70c
================  ====  =============  ==========  =============
4 mV peak         us    31.3           13.0        44.6
10 mV peak        us    23.7           17.0        count differs
20 mV peak        us    18.9           16.2        23.7
50 mV peak        us    30.5           27.0        35.3
100 mV peak       us    103.5          47.7        count differs
300 mV peak       us    count differs  62.9        count differs
================  ====  =============  ==========  =============

.. width-table-end

The largest supported carrier is the largest at which the frame decodes at
every corner; the README states it with the run that made it.

9.2 Recovery from strong fields
-------------------------------

Under a carrier that clips the amplifier, the Rf pair charges its middle
node towards the peak of amp_out, which would then leave amp_out off its
rest for over a millisecond. The recovery timer watches det_main against
det_rep: a rise of more than about 110 mV means a clipped amplifier, and
once that has lasted about 1 ms (longer than any Manchester run of 0.5 ms)
the timer arms. When the carrier ends it ties x, rfm and the feedback plate
together for about 110 to 190 us, and it holds the detector clamps on and
data low from the start of that pull until about 130 us after it, so the
replica's low-pass settles from the pull's step. The blanking ends within
the wake-up telegram's separation bit of 0.5 ms after a 100 mV burst. A
weak carrier burst never clips the amplifier and never fires the pull.
The table below gives the recovery rows at each corner.

.. recovery-table-begin

Generated by scripts/datasheet_plots.py from the CI run of commit 82a6e31 (.ci/run in a fresh clone with an empty HOME). Each cell is the worst value over that corner's runs (temperatures, supplies and mismatch samples); a dash is a corner that the row does not name, and 'none' a corner at which the run recorded no value (sign-off records none for a row that any of its runs left unmeasured).

=========================  ===========  ============  ===========  ==========  ===========  ====================================
Row                        Limit        Unit          tt_1v80_27c  ss_1v62_0c  ff_1v98_70c  Netlist
=========================  ===========  ============  ===========  ==========  ===========  ====================================
amp_recover_shift          at most 20   mV            16.33        19.19       9.182        amp extracted, other cells schematic
amp_recover_quiet          at most 0    toggles       0            0           0            amp extracted, other cells schematic
amp_recover_blanking       at most 500  us            370.4        433         283.6        amp extracted, other cells schematic
chain_bit_errors_overload  at most 0    bits          0            0           0            amp extracted, other cells schematic
chain_quiet_after_burst    at most 0    rising edges  0            0           1            amp extracted, other cells schematic
=========================  ===========  ============  ===========  ==========  ===========  ====================================

.. recovery-table-end

10 Power
========

The supply power is the mean of vdd's current times vdd over an idle
transient with no carrier, the 20 nA reference included. The table below
gives the rows. power_budget is the design's own budget of 2.6 uW, which
leaves room for the logic of the later releases, whose supply current no
transistor row sees.

.. power-table-begin

Generated by scripts/datasheet_plots.py from the CI run of commit 82a6e31 (.ci/run in a fresh clone with an empty HOME). Min and max are taken over every run of every corner that the row names, typical is the median of its runs at tt_1v80_27c, and the source says which netlist the runs simulated.

========================  ===========  ====  =====  =====  =====  ====  ====================================
Row                       Limit        Unit  Min    Typ    Max    Runs  Source
========================  ===========  ====  =====  =====  =====  ====  ====================================
power                     at most 5    uW    2.826  2.826  2.826  1     amp extracted, other cells schematic
power_budget              at most 2.6  uW    2.826  2.826  2.826  1     amp extracted, other cells schematic
power_slow_hot (stretch)  at most 3    uW    2.818  -      2.818  1     amp extracted, other cells schematic
========================  ===========  ====  =====  =====  =====  ====  ====================================

.. power-table-end

The table below gives each block's share of the supply current at the
typical corner and at the stretch row's condition. The amplifier's top
source sets the input-referred noise and takes about three quarters of the
total. The trim DAC draws its code's current from det_rep, which the
detector's column carries, so the DAC's own column is that of code 00000.

.. share-table-begin

Generated by scripts/datasheet_plots.py from the CI run of commit 82a6e31 (.ci/run in a fresh clone with an empty HOME). Each block's current is the mean over 1 to 3 ms of the idle transient in the power bench, where a copy of the macro puts each block on its own supply.

==================================  ====  ===========  =================
Block                               Unit  tt_1v80_27c  slow, 70 C, 1.8 V
==================================  ====  ===========  =================
Amplifier                           nA    1110.5       1109.9
Detector                            nA    257.0        253.9
Trim DAC, code 0                    nA    2.3          2.3
Comparator                          nA    91.8         91.1
Bias                                nA    84.6         84.5
Recovery                            nA    2.6          2.7
Reference source, 20 nA and 1 GOhm  nA    21.1         21.1
Host input on data                  nA    0.0          0.0
Total power, from vdd               uW    2.826        2.818
==================================  ====  ===========  =================

.. share-table-end

11 Start-up
===========

The start-up bench ramps vdd with no carrier and times the amplifier and
the detector to their operating points; the data pin must stay low
throughout, also when the code steps from 00000 to 01111 at 60 ms. A step
that sets bit 4 after the release can raise data once with no carrier, as
it did at ff_1v98_70c, so the host drives the code from power-up and holds
it. The start-up timer holds the detector clamps and the data gate for 10
to 20 ms, the recovery cell keeps the amplifier's feedback network tied
until then, and the blanking goes on about 300 us past the release.

.. startup-table-begin

Generated by scripts/datasheet_plots.py from the CI run of commit 82a6e31 (.ci/run in a fresh clone with an empty HOME). Min and max are taken over every run of every corner that the row names, typical is the median of its runs at tt_1v80_27c, and the source says which netlist the runs simulated.

==============  ==========  =======  =====  =====  =====  ====  ====================================
Row             Limit       Unit     Min    Typ    Max    Runs  Source
==============  ==========  =======  =====  =====  =====  ====  ====================================
startup_settle  at most 50  ms       20.77  27.16  37.96  3     amp extracted, other cells schematic
startup_quiet   at most 0   toggles  0      0      0      3     amp extracted, other cells schematic
==============  ==========  =======  =====  =====  =====  ====  ====================================

.. startup-table-end

12 Coil tuning
==============

The coil is tuned to 125 kHz with the macro attached, so the tuning
capacitor is 225 pF less the macro's input capacitance at lf_in. The
table below takes that capacitance from the model bench's AC run of the
extracted amplifier at each corner. The testbenches tune for the typical
figure, 3.17 pF (benches/harness.spice). A board tuned for it keeps its
resonance within 0.1 % of 125 kHz at the other corners, against the
tank's bandwidth of 125 kHz / Q, 5 %.

.. tuning-table-begin

Generated by scripts/datasheet_plots.py from the CI run of commit 82a6e31 (.ci/run in a fresh clone with an empty HOME).

=========================================  ====  ===========  ==========  ===========
Figure                                     Unit  tt_1v80_27c  ss_1v62_0c  ff_1v98_70c
=========================================  ====  ===========  ==========  ===========
Macro input capacitance at lf_in, 125 kHz  pF    3.02         3.42        2.63
Tuning capacitor, 225 pF less the macro    pF    221.98       221.58      222.37
=========================================  ====  ===========  ==========  ===========

.. tuning-table-end

13 Layout
=========

The amplifier core is drawn by layout/amp.py: a common-centroid Ci/Cf
array of 32 Ci units inside a ring of dummy units, the decoupling MOS
capacitor under the array, the input devices in guard rings, the top
source's units around their diode, and the Rf pair with its T network,
its gate chain and the two ties that the recovery timer closes (x to fb and
x to rfm) below the array. It is DRC and LVS clean in Magic and netgen
inside the sign-off. The other blocks are not drawn yet.

.. image:: amp_layout.png

14 Limitations
==============

The rows below are not met in this release. signoff/pending lists each with
its best figure and the attempts made, and the design notes named give the
causes. amp_noise_stretch is the exception, because the sign-off counts it
as met by its bench's convention (section 5.2), so it is not in
signoff/pending. Every other row of the sign-off is met at every corner.

=================================  ============================================================
Row                                Limitation
=================================  ============================================================
chain_bit_errors_10mv,             At ff_1v98_70c the slicer opens again some 40 us after it
chain_width_10mv                   has ended a 10 mV pulse, while the wake stage is still
                                   high, so short extra pulses follow (design note 1.16).
chain_bit_errors_100mv, _300mv     At ff_1v98_70c amp_out drifts between clipped chips and
                                   data rises early in a low chip (design note 2.17).
chain_quiet_after_burst            At ff_1v98_70c data rises once between a 100 mV burst and
                                   the 4 mV frame, which still decodes.
model_false_wakes                  At ff_1v98_70c the model's .noise-based estimate is 10^-4.8
                                   false wakes per second, against 10^-7.5.
power_budget                       At tt_1v80_27c the supply power is 2.826 uW, over the
                                   design's own budget of 2.6 uW (section 10, design notes
                                   1.18 to 1.21).
amp_noise_stretch (stretch)        Integrated from the density of section 5.2, the noise is
                                   over 35 uV rms at tt_1v80_27c and ff_1v98_70c. The row's
                                   figure divides by the gain at 125 kHz.
=================================  ============================================================

The largest carrier that decodes at every corner is 50 mV peak, with the
gap at 10 mV at ff_1v98_70c named above; at tt_1v80_27c and ss_1v62_0c the
frame decodes from 4 to 300 mV peak (section 9). The other blocks than the
amplifier are not drawn yet, so their figures come from schematics with
estimated wire loads.
