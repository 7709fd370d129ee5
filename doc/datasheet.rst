lewsc datasheet
===============

lewsc is a fully differential second-order switched-capacitor low-pass filter with a 25 kHz
Butterworth corner at a 1 MHz clock and unity DC gain, for the telemetry path of a power-management
chip on IHP SG13G2. Two PMOS-input folded-cascode OTAs with switched-capacitor common-mode feedback
form a Fleischer-Laker biquad. The filter wakes from power-down in 7 us because its bias lines, vcmi,
the CMFB capacitors and both integrators are precharged during the first four clock cycles after
enable. A test mode injects a known charge step and routes the output to the atest pin.

Unless a section names another run, every figure on this page comes from the CI run of commit
a6acf11 on a clean clone with an empty HOME (`signoff run signoff/lewsc.toml`, SIGNOFF OPEN). That
run simulates lewsc_ota as extracted from its layout (with wiring capacitance) and the other cells
from their schematic netlists with junction areas. The Python model does not exist yet, so the model
figures (output noise, THD and the model's agreement with the transistors) are missing. The pins are
listed in the README.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd, dvdd
     - Temperature
     - Passives
   * - tt
     - tt
     - 1.2 V
     - 27 C
     - typical
   * - slow
     - ss
     - 1.14 V
     - -20 C
     - wcs
   * - fast
     - ff
     - 1.26 V
     - 100 C
     - bcs

The bench clock is 1 MHz with 2 ns edges through 1 kOhm, and vocm is 0.6 V through 1 kOhm. The
reference current is 5 uA, sunk by a kit NMOS mirror. Each output carries 2 pF and atest 10 pF.

Performance
-----------

.. list-table:: Extracted OTA, CI run of commit a6acf11
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Bench
   * - Response at 25 kHz, relative to DC (dB)
     - -3.016
     - -3.012
     - -3.022
     - response
   * - Response at 100 kHz, relative to DC (dB)
     - -24.640
     - -24.636
     - -24.643
     - response
   * - DC gain at 0.3 Vpp
     - 0.99829
     - 0.99856
     - 0.99754
     - response
   * - DC gain error, +-0.3 V steps (%)
     - -0.142
     - -0.124
     - -0.232
     - dcgain
   * - Wake time (us)
     - 6.998
     - 6.998
     - 6.998
     - wake
   * - Precharge length (clock cycles)
     - 4
     - 4
     - 4
     - wake
   * - Active power (uW)
     - 100.3
     - 93.0
     - 108.7
     - wake
   * - Power-down current, vdd and dvdd (uA)
     - 0.013
     - 0.001
     - 0.451
     - wake
   * - Output common mode minus vocm (mV)
     - -1.71
     - -5.87
     - +2.57
     - wake
   * - vcmi (V)
     - 0.349
     - 0.375
     - 0.320
     - wake
   * - Power-down feedthrough, input to output (dB)
     - -169.5
     - -163.5
     - -169.5
     - wake
   * - Test step at atest (mV)
     - 149.99
     - 150.18
     - 149.93
     - teststep
   * - Test step error (%)
     - -0.006
     - +0.120
     - -0.047
     - teststep
   * - Differential phase margin, worst OTA and phase (deg)
     - 80.5
     - 80.2
     - 80.8
     - stability
   * - CMFB phase margin, worst OTA and phase (deg)
     - 91.9
     - 92.6
     - 91.7
     - stability
   * - OTA2 in test mode, differential phase margin, worse phase (deg)
     - 93.3
     - 90.2
     - 92.6
     - stability
   * - OTA2 in test mode, CMFB phase margin, worse phase (deg)
     - 99.8
     - 104.7
     - 98.3
     - stability
   * - OTA gm (uS)
     - 320
     - 363
     - 268
     - otanoise
   * - OTA input-referred noise at 10 kHz (nV/rtHz)
     - 30.4
     - 27.6
     - 34.7
     - otanoise
   * - Transmission gate Ron, worst over 0.42 to 0.78 V (kOhm)
     -
     - 9.10
     -
     - switch

Over 20 mismatch samples of MOS and CMIM at tt, the DC gain error runs from -0.245% to
-0.061%, with a sigma of 0.051% (dc_gain_sigma, at most 0.15%). In test mode, outp also
carries the atest transmission gate and 10 pF, and the stability bench runs OTA2 again in that
configuration in both phases. At the fast corner and 1.14 V (the row powerdown_fast_low_supply, a
crossing that once failed) the power-down current is 0.413 uA.

Power-down current at fast is the analog part and the sequencer's output buffer. The sequencer's own
gates are not in it yet, because they exist only as SystemVerilog in d_cosim, which draws no supply
current.

The whole-filter benches extrapolate their levels instead of waiting for them (see "Shortened
benches against long waits" below). In this run the benches of signoff/lewsc.toml took
5952 s of ngspice analysis time in 40 runs, the longest 548 s (teststep at
fast).

Own benches
-----------

These benches hold no locked row and run outside CI by ``make sweeps``. The figures below are from
that run on the sources of commit c40beb9, on the schematic, on 2026-12-24.

.. list-table:: Clock generator (clkgen bench)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Non-overlap between the phases (ns)
     - 10.02
     - 11.31
     - 10.39
   * - Overlap (ns)
     - 0
     - 0
     - 0
   * - Delayed-phase skew (ns)
     - 2.82
     - 2.82
     - 3.31
   * - pre length (clock cycles)
     - 4.000
     - 4.000
     - 4.000
   * - Phase lines high in power-down
     - 0
     - 0
     - 0
   * - Running power (uW)
     - 2.28
     - 1.93
     - 3.59
   * - Power-down current (uA)
     - 0.005
     - 0.001
     - 0.118

The transmission gates use L = 0.5 um, picked from the tgate_length bench at slow (1.14 V, -20 C).
Lengths beyond it buy little threshold, and shorter ones raise it quickly:

.. list-table:: Threshold against length at slow (tgate_length bench)
   :header-rows: 1

   * - L (um)
     - 0.13
     - 0.2
     - 0.3
     - 0.5
     - 1
     - 2
     - 4
   * - NMOS threshold (V)
     - 0.540
     - 0.457
     - 0.401
     - 0.354
     - 0.313
     - 0.285
     - 0.264
   * - PMOS threshold (V)
     - 0.556
     - 0.501
     - 0.473
     - 0.452
     - 0.437
     - 0.430
     - 0.426

The seqdemo bench runs the sequencer through d_cosim with N = 3 at tt. Polarity sits at 0 V in reset
and toggles every 3 clock cycles, with a spread of 4.3e-5 cycles between the toggles.

OTA noise
---------

Each device's share of the OTA's input-referred noise power at 10 kHz, from `.noise` on one extracted
OTA with its bias network in the otanoise bench. Devices of a pair are summed. The CMFB switches, the
bias network and the reference mirror together hold less than 0.001%.

.. list-table:: Extracted OTA, CI run of commit a6acf11
   :header-rows: 1

   * - Device
     - Role
     - tt (%)
     - slow (%)
     - fast (%)
   * - M1, M2
     - input pair, 160u/1u
     - 84.43
     - 86.43
     - 81.46
   * - MP1, MP2
     - PMOS cascode branch sources
     - 7.56
     - 7.02
     - 8.58
   * - MS1A, MS1B, MS2A, MS2B
     - NMOS sinks, 16u/4u
     - 5.29
     - 4.21
     - 6.76
   * - R1, R2
     - sink degeneration, 5 kOhm
     - 2.59
     - 2.24
     - 2.98
   * - MNC1, MNC2
     - NMOS cascodes
     - 0.12
     - 0.09
     - 0.22
   * - MPC1, MPC2
     - PMOS cascodes
     - 0.003
     - 0.003
     - 0.004
   * - MT
     - tail source
     - below 1e-8
     - below 1e-8
     - below 1e-8

The tail's share is nil because its noise is common mode at the pair.

Layout of the OTA
-----------------

.. figure:: lewsc_ota_layout.png

   lewsc_ota drawn in Magic (layout/lewsc_ota.tcl), 77.26 um x 101.36 um.

lewsc_ota with its CMFB is drawn in Magic by a script that places the kit's device generators and
wires them by coordinates. It takes 7,831 um2. The input pair sits in its own n-well, tied to tail,
as two rows of 16 fingers each (ABBA ABBA over BAAB BAAB) with a shorted dummy finger at each end of
each row, so each device's centroid falls on the middle of the array. The NMOS sinks are eight
two-finger islands cross-coupled over two rows, the PMOS sources MP1 and MP2 are interdigitated ABBA
with dummies, and the cascodes are mirrored about the cell's axis. The two degeneration resistors sit
side by side in one guard ring. The six CMFB capacitors are one row of equal 10 um x 10 um units
(CRN, CSP, CSN, CSN, CSP, CRP), symmetric about the middle, and the eleven switches form two mirrored
blocks. A substrate ring on vss surrounds the cell, and every N+ area outside a well lies within
13.95 um of a substrate tie (LU.b allows 20 um), as layout/rules.py measures on the GDS.

signoff/lewsc_ota.toml signs the drawn cell off alone. In the CI run of commit a6acf11 it passed
DRC with no error, LVS with 43 devices and 19 ports matched, and the noise row on the extracted
netlist at the three corners (pair share 84.43% at tt, 86.43% at slow, 81.46% at fast). A planted
layout fault, one unit of the pair's upper row wired to the other device, is caught by LVS.

Magic extracts every gate finger as a device of its own, 118 transistors against the schematic's 35
(plus two resistors and six capacitors). With them the whole filter ran 23% slower than on the
schematic. The simulations therefore use the project's own extraction (layout/extract.tcl), in which
Magic merges the parallel fingers of each transistor into one instance with m equal to the finger
count and drops the shorted dummies. It keeps all of the extracted wiring, 539.5 fF in 260
capacitors, the same as signoff's own extraction, and it passes the same LVS. A dcgain run at tt then
took 129.8 s of analysis time against 132.1 s on the schematic, both started together. The
extraction's wiring exceeds the estimates that the schematic carried before the layout existed: 53 fF
on each fold node (10 fF estimated), 119 fF on the tail (20 fF), 32 to 35 fF on the outputs (15 fF)
and 24 fF on cms (10 fF), mostly coupling to the tail, vbn and the inputs.

The extraction against the schematic at tt, from the CI run of commit a6acf11 and one run of the
same benches with ``--schematic`` on the sources of commit f2558be (with the lewsc_test latch reset
in both). The schematic carries no wiring since the layout exists. The schematic dcgain run stopped
at 39 us with 'timestep too small' at a clock edge, so it has no figure.

.. list-table:: Extracted OTA against its schematic, tt
   :header-rows: 1

   * - Figure
     - Extracted
     - Schematic
   * - Response at 25 kHz (dB)
     - -3.0161
     - -3.0147
   * - Response at 100 kHz (dB)
     - -24.640
     - -24.636
   * - DC gain at 0.3 Vpp
     - 0.99829
     - 0.99828
   * - Wake time (us)
     - 6.998
     - 6.998
   * - Active power (uW)
     - 100.26
     - 100.13
   * - Output common mode minus vocm (mV)
     - -1.71
     - -0.89
   * - Differential phase margin (deg)
     - 80.5
     - 82.3
   * - CMFB phase margin (deg)
     - 91.9
     - 91.3
   * - OTA2 in test mode, differential phase margin (deg)
     - 93.3
     - 95.1
   * - Pair share of the OTA noise (%)
     - 84.43
     - 84.43
   * - Analysis time, response (s)
     - 202
     - 217

The wiring takes about 2 degrees of differential phase margin. Both response runs shared the machine
with seven other runs, which makes their times comparable with each other but not with a quiet
machine.

Corners beyond the three
------------------------

``make crossings`` runs each block's shortest bench once at the crossings of the ranges that the
three corners leave out (benches/crossings.toml, outside CI), with the extracted OTA. The figures
below are from that run on the sources of commit f2558be. The first run of these corners found two
failures in power-down, both from the test block's polarity latch, which nothing wrote in power-
down: 60 uA at ff, 1.14 V, 100 C, and an operating point that did not converge at ss, 1.14 V, -20 C
with bcs passives. The latch now resets outside the test mode (design notes), and the first of the
two is kept in CI as the row powerdown_fast_low_supply (wake at the fast corner at 1.14 V).

.. list-table:: Crossings (make crossings; ss and ff rows at 1.14 V unless noted)
   :header-rows: 1

   * - Figure
     - ss, 100 C, wcs
     - ff, 100 C, bcs
     - ff, 1.26 V, -20 C, bcs
     - ss, -20 C, bcs
     - ff, 1.26 V, 100 C, wcs
     - sf, -20 C, wcs
     - fs, -20 C, wcs
   * - Wake time (us)
     - 6.998
     - 6.998
     - 6.998
     - 6.998
     - 6.998
     -
     -
   * - Active power (uW)
     - 93.6
     - 96.7
     - 107.6
     - 93.0
     - 108.8
     -
     -
   * - Power-down current (uA)
     - 0.043
     - 0.413
     - 0.024
     - 0.002
     - 0.449
     -
     -
   * - Output common mode minus vocm (mV)
     - -2.97
     - +2.44
     - +2.35
     - -4.39
     - +3.28
     -
     -
   * - Power-down feedthrough (dB)
     - -160.0
     - -169.5
     - -160.0
     - -97.2
     - -169.5
     -
     -
   * - Differential phase margin, normal mode (deg)
     - 81.2
     - 81.3
     - 81.0
     - 81.0
     - 81.2
     -
     -
   * - CMFB phase margin, normal mode (deg)
     - 92.0
     - 91.7
     - 91.6
     - 92.2
     - 91.4
     -
     -
   * - OTA2 differential phase margin, test mode (deg)
     - 93.7
     - 94.0
     - 93.0
     - 91.3
     - 93.2
     -
     -
   * - OTA2 CMFB phase margin, test mode (deg)
     - 102.2
     - 99.2
     - 98.1
     - 105.2
     - 98.3
     -
     -
   * - Pair share of the OTA noise at 10 kHz (%)
     - 83.04
     - 81.33
     - 85.26
     - 85.41
     - 82.68
     -
     -
   * - Switch Ron, worst over 0.42 to 0.78 V (kOhm)
     - 7.76
     - 4.39
     - 3.23
     - 9.10
     - 3.66
     - 5.89
     - 5.69
   * - Non-overlap of the phases (ns)
     - 15.57
     - 11.60
     - 7.08
     - 11.07
     - 10.75
     - 9.68
     - 9.49
   * - pre length (clock cycles)
     - 4.000
     - 4.000
     - 4.000
     - 4.000
     - 4.000
     - 4.000
     - 4.000

Every row holds at every crossing, and no phase overlaps. The wake run at ss, -20 C with bcs passives
was repeated after the failure of the first run to print its power-down current in nanoamperes
(as_printed), with the same figures. Its feedthrough of -97 dB (a few microvolts at the output for
0.3 Vpp at the input) stands apart from the other corners, and we have not traced it further.

Mismatch
--------

``make mismatch`` runs wake, clkgen and otanoise over 20 fixed-seed samples of MOS and CMIM mismatch
at tt, with the extracted OTA, on the sources of commit f2558be (benches/spread.py prints the
table). The offset is the OTA's input-referred offset at its operating point in the otanoise bench.

.. list-table:: Mismatch at tt, 20 samples (make mismatch)
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Min
     - Max
     - Spread
   * - pre length, clkgen (clock cycles)
     - 4.0000
     - 0.0001
     - 3.9998
     - 4.0002
     - 0.0003
   * - pre length, whole filter (clock cycles)
     - 4
     - 0
     - 4
     - 4
     - 0
   * - Non-overlap (ns)
     - 9.91
     - 0.15
     - 9.67
     - 10.19
     - 0.52
   * - Output common mode minus vocm (mV)
     - -1.86
     - 2.15
     - -6.48
     - +2.73
     - 9.20
   * - Wake time (us)
     - 6.998
     - 0
     - 6.998
     - 6.998
     - 0
   * - OTA input-referred offset (mV)
     - -0.07
     - 0.35
     - -0.63
     - +0.59
     - 1.22

The DC gain error over the same kind of samples is a CI row (dc_gain_sigma), given with the
performance table.

Shortened benches against long waits
------------------------------------

The whole-filter benches are short because they extrapolate instead of waiting. dcgain splits each
step in three parts (0.9452 of it, then 0.0337 after 28 clock periods and the rest after 29), which
cancels the ringing of the filter's sampled poles (0.8990 ± 0.0998j, half a ring period being 28.4
periods), and fits the few tens of microvolts that remain after the last part with those known
poles. response and teststep fit a two-pole linear prediction, y[n] = a1·y[n-1] + a2·y[n-2] + b, to
each level from 6 us after its step, with the poles shared by the levels of one run, and take b/(1 -
a1 - a2) as the settled value. teststep takes its one step between the second and third
half-periods, because atest is single-ended and the first half-period still carries the common mode
of the wake.

``make compare`` runs each shortened bench against the same bench with waits of 130 us (a residual
of about 5e-7 of a step), at tt with the extracted OTA, and dcgain also over its 20 mismatch samples.
The long runs print the plain last samples as the waited reading. The long runs were made on the
sources of commit ca4bc7a, whose decks differ from the present ones only in the length of the
shortened waits, and their dcgain records were read with the present measurement code, which fits
with the known poles. The short dcgain and response runs were made on the sources of commit cb01583.

.. list-table:: Short against long (make compare, tt)
   :header-rows: 1

   * - Figure
     - Short
     - Waited 130 us
     - Difference
     - Allowed
   * - DC gain error (%)
     - -0.14180
     - -0.14076
     - -0.00104
     - 0.01
   * - DC gain error, mean of 20 samples (%)
     - -0.13492
     - -0.13509
     - +0.00017
     - 0.01
   * - DC gain error, sigma of 20 samples (%)
     - 0.05058
     - 0.05097
     - -0.00040
     - 0.01
   * - Response at 25 kHz (dB)
     - -3.01611
     - -3.01707
     - +0.00096
     - 0.01
   * - Response at 100 kHz (dB)
     - -24.63950
     - -24.64050
     - +0.00100
     - 0.01
   * - Test step error (%)
     - +0.01646
     - +0.00633
     - +0.01014
     - 0.1

The largest difference of a single dcgain sample is 0.0038% (sample 3). The teststep figure comes
from a run at N = 40 made with ``--at ncycles=40`` on the sources of commit f2558be, before 40
became the deck's default. A second such run, on an extraction whose capacitors Magic had written in another order,
gave +0.03972%, so two runs of the same circuit differ by about 0.02% in this figure.

Curves
------

.. figure:: response_tt.png

   The response bench at tt: the sampled differential output for the DC levels of +-0.15 V, then a
   0.3 Vpp tone at 25 kHz and at 100 kHz. Shaded windows are the ones that the figures use.

.. figure:: dcgain_tt.png

   The dcgain bench at tt: the shaped steps to +0.3 V and -0.3 V differential. The shaded windows
   hold the samples that the fit with the known poles uses.

.. figure:: wake_tt.png

   The wake bench at tt: supply current averaged over each clock period, and the output common mode
   against vocm (off the scale in power-down, where both outputs sit near vss).

.. figure:: teststep_tt.png

   The teststep bench at tt: atest sampled at the end of phase 2, with the polarity from the
   sequencer at N = 40.

The plots are made by ``python3 doc/plots.py`` from the records of the CI run in
build/signoff/lewsc/spec, and need matplotlib.
