lewsc datasheet
===============

lewsc is a fully differential second-order switched-capacitor low-pass filter with a 25 kHz
Butterworth corner at a 1 MHz clock and unity DC gain, for the telemetry path of a power-management
chip on IHP SG13G2. Two PMOS-input folded-cascode OTAs with switched-capacitor common-mode feedback
form a Fleischer-Laker biquad. The filter wakes from power-down in 7 us because its bias lines, vcmi,
the CMFB capacitors and both integrators are precharged during the first four clock cycles after
enable. A test mode injects a known charge step and routes the output to the atest pin.

Unless a section names another run, every figure on this page comes from the CI run of commit
4b8103e on a clean clone with an empty HOME (`signoff run signoff/lewsc.toml`, SIGNOFF PASS), which
had no charger banks. The section on the charger corner gives the CI run of the filter with the
banks, and the 25 kHz figures of both runs side by side. That
run simulates lewsc_ota as extracted from its layout (with wiring capacitance) and the other cells
from their schematic netlists with junction areas. Figures marked as model come from the charge model
of the biquad, whose parameters come from block runs at the same corner in the same run.

Design
------

The input is sampled on phase 1 and the output is read by the ADC at the end of phase 2. Each half
circuit has two integrators. Integrator 1 (OTA1 with CA) takes its charge on phase 2 from the input
capacitor K1·CA, the feedback capacitor K4·CA and the test capacitor Cu, all of which sample on
phase 1. Integrator 2 (OTA2 with CB) takes its charge on phase 1 from K5·CB, which samples the
opposite output of OTA1, and from the damping capacitor K6·CB on its own output. K4 takes the
opposite output of OTA2, which gives the loop its sign, and outp follows inp. Signal-side plates
switch between the signal and vocm, virtual-ground plates between the OTA input and vcmi (0.35 V),
and the delayed phases open the virtual-ground switches first. Every switch is a long-channel
transmission gate, because a minimum-length gate at mid-rail sits below threshold at slow and cold.

.. list-table:: Capacitors, each a set of 10 um x 10 um cap_cmim units on each side
   :header-rows: 1

   * - Capacitor
     - Units
     - Ratio
   * - CA
     - 36
     -
   * - K1·CA, K4·CA
     - 4 each
     - K1 = K4 = 0.111
   * - CB
     - 27
     -
   * - K5·CB, K6·CB
     - 6 each
     - K5 = K6 = 0.222
   * - Cu (test)
     - 1
     -

With ideal amplifiers the sampled output obeys v1[n] = v1[n-1] + K1·x[n] − K4·v2[n] and
(1 + K6)·v2[n] = v2[n-1] + K5·v1[n-1]. That gives unity DC gain (K1/K4), −3.00 dB at 25 kHz and
−24.6 dB at 100 kHz, and poles at 0.8990 ± 0.1000j. Taken as s = fclk·ln(p), the poles are those
of a continuous two-pole response with f0 = 23.79 kHz and Q = 0.745. These are the f0 and Q that
the tester procedure reads from a test-pin record. The ratios are scaled so that OTA1 swings no more
than the output (1.02 times the input at its peak).

The OTAs are PMOS-input folded cascodes with their input common mode at vcmi, so the tail stays
saturated at slow, 1.14 V and −20 C. The CMFB of each OTA is switched-capacitor and refers the output
common mode to the vocm pin. lewsc_bias mirrors the 5 uA reference into the cascode bias lines and
vcmi. lewsc_clkgen makes the two non-overlapping phases, their delayed copies and complements, and
the wake pulse pre.

Pins and modes
--------------

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.14 to 1.26 V analog supply and ground
   * - dvdd
     - supply
     - sequencer supply, equal to vdd
   * - inp, inn
     - in
     - differential input, common mode 0.6 V, 0.3 Vpp nominal, 0.6 Vpp maximum
   * - outp, outn
     - out
     - differential output, common mode vocm, 2 pF per side (ADC)
   * - vocm
     - in
     - 0.6 V output common-mode reference from the ADC
   * - clk
     - in
     - 1 MHz clock. The rising edge begins phase 1
   * - en
     - in
     - 1 runs the filter, 0 powers it down (asynchronous)
   * - iref
     - in
     - 5 uA sunk by the chip's reference. The path opens in power-down and the pin falls to vss
   * - test_en
     - in
     - 1 disconnects the input and starts the charge-step test
   * - n[7:0]
     - in
     - half period of the test step in clock cycles. 0 holds the polarity
   * - rst_n
     - in
     - sequencer reset, active low
   * - vref
     - in
     - test reference, 0.3 V
   * - atest
     - out
     - outp through a transmission gate in test mode, 10 pF tester load
   * - fsel
     - in
     - 0 selects the 25 kHz corner, 1 the 100 kHz corner, both at 1 MHz. A change of fsel steps the
       OTAs' sink bias, so both outputs' common mode moves by some tenths of a volt for 6 to 8 clock
       periods (0.18 to 0.24 V at fast in an own run of the fsel deck, extracted OTA, with the bias
       step then at the start of phase 2; doc/design_notes.rst), and the differential output by up
       to 9.71 mV at fast (fsel_mode_glitch, at most 1 mV, unmet; CI run of 2741430). With a signal
       present the output then settles as the new setting's own response does (about 40 us to 1 mV
       after a change to the 25 kHz corner)

.. list-table::
   :header-rows: 1

   * - Mode
     - en
     - test_en
     - Operation
   * - Power-down
     - 0
     - x
     - Bias and OTAs are off and the iref path is open. Every phase line is held low and every
       complement high, so every switch is open. The sequencer is held in reset with its clock
       gated.
   * - Wake
     - 1
     - x
     - en is synchronised to clk, then pre lasts four clock cycles. During pre the bias lines and
       vcmi are driven to their operating values, the CMFB and integrating capacitors take their
       common-mode charges, and the outputs sit at vocm.
   * - Active
     - 1
     - 0
     - Normal filtering.
   * - Test
     - 1
     - 1
     - The input capacitors sample vocm and the unit capacitor pair injects ±Cu·vref each cycle,
       with its plates swinging between vref and vss in opposite phases on the two sides. The
       sequencer swaps the sides every N clock cycles, and atest carries outp.

fsel selects the corner in every mode (section Charger corner); in test mode at fsel = 1 the step
is 40 mV peak to peak. fsel is taken on the falling clock edge and acts on the next fall of phi2d.

A typical use is a burst of telemetry: en rises, the output is valid about 7 us later, and en falls
again after the ADC has its samples. In production the tester sets test_en and N, releases rst_n,
records atest once per clock, and runs the tester procedure described below.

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

.. list-table:: Extracted OTA, CI run of commit 4b8103e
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
     - 100.5
     - 93.1
     - 110.3
     - wake
   * - Power-down current, vdd and dvdd (uA)
     - 0.202
     - 0.147
     - 1.727
     - wake
   * - Output common mode minus vocm (mV)
     - -1.83
     - -5.70
     - +2.40
     - wake
   * - vcmi (V)
     - 0.349
     - 0.375
     - 0.320
     - wake
   * - Power-down feedthrough, input to output (dB)
     - -169.5
     - -154.1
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
   * - f0 from the tester procedure (kHz)
     - 23.784
     - 23.815
     - 23.753
     - teststep
   * - Q from the tester procedure
     - 0.7454
     - 0.7447
     - 0.7455
     - teststep
   * - Step from the tester procedure (mV)
     - 150.08
     - 150.26
     - 149.88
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
   * - Output noise, 100 Hz to 25 kHz, differential (uV rms, model estimate from .noise and kT/C)
     - 71.9
     - 64.8
     - 83.8
     - model
   * - THD at 0.6 Vpp and 2.5 kHz (dBc, model)
     - -118.7
     - -100.3
     - -98.9
     - model
   * - Model against transistors, gain at 25 kHz (dB)
     - 0.0065
     - 0.0068
     - 0.0030
     - model
   * - Sequencer bench failures, unknown outputs after reset
     - 0, 0
     -
     -
     - sequencer
   * - Sequencer setup and hold slack, worst of slow and fast Liberty (ns)
     - 8.894, 0.126
     -
     -
     - flow
   * - Sequencer routing and design-rule violations
     - 0
     -
     -
     - flow

Over 20 mismatch samples of MOS and CMIM at tt, the DC gain error runs from -0.245% to
-0.061%, with a sigma of 0.051% (dc_gain_sigma, at most 0.15%). In test mode, outp also
carries the atest transmission gate and 10 pF, and the stability bench runs OTA2 again in that
configuration in both phases. At the fast corner and 1.14 V (the row powerdown_fast_low_supply, a
crossing that once failed) the power-down current is 0.413 uA.

Power-down current includes the routed sequencer, as the kit's transistor-level cells on dvdd, held
in reset with clk running. At fast it takes about 1.28 uA of the 1.73 uA, nearly all leakage of its
93 cells. The model's figures and the tester's are explained in their own sections below.

In this run the benches and faults of signoff/lewsc.toml took 7,980.6 s of ngspice analysis time
in 64 runs, the longest 571.3 s (teststep at fast), and the flow 73 s of CPU. The README gives the
breakdown.

Charger corner (fsel)
---------------------

fsel = 1 selects a 100 kHz Butterworth corner at the same 1 MHz clock, for fast charger telemetry.
Banks of capacitor units in parallel with K1, K4, K5 and K6 raise their ratios; CA and CB stay as
they are, so no switch sits in series with an integrating capacitor. Each bank has its own
left-plate gates (signal on the gated phase-1 delayed line, vocm on phi2d) and right-plate gates
(vcmi on phase 1 or 2, the virtual ground on the other, and a park gate to vcmi), each plate with as
many lewsc_tgate fingers as keep Ron·Cs within 12 ns at slow. An idle bank keeps its left plates on
vocm and its right plate on vcmi, the state that its reset phase leaves, so it adds neither noise nor
load to the 25 kHz filter and joining or leaving moves no charge. lewsc_clkgen takes fsel on the
falling clock edge and again on the next fall of phi2d (fs), so all four banks join and leave in the
gap before phase 1. fs also raises both OTAs' output-branch and sink currents by 5/3 through
lewsc_bias, since at fsel = 1 each phase moves the charge of the whole output level.

.. list-table:: Ratios of the two settings (units per side; CA = 36, CB = 27)
   :header-rows: 1

   * - Quantity
     - fsel = 0
     - fsel = 1
     - Bank, units per side
   * - K1 = K4
     - 4/36
     - 15/36
     - 11 each
   * - K5 = K6
     - 6/27
     - 39/27
     - 33 each
   * - z-domain response
     - -3.00 dB at 25 kHz, -24.6 dB at 100 kHz
     - -3.01 dB at 100 kHz, -14.5 dB at 250 kHz, -19.5 dB at 400 kHz
     -
   * - poles, f0 and Q of s = fclk·ln(p)
     - 0.8990 ± 0.1000j, 23.79 kHz, 0.745
     - 0.5814 ± 0.2665j, 98.68 kHz, 0.694
     -
   * - test step, peak to peak
     - 150 mV
     - 40 mV
     -

The array holds 344 units instead of 168. The fsel = 1 ratios keep OTA1's swing at 1.02 times the
input (K5 = K6).

.. list-table:: fsel = 1, extracted OTA, CI run of commit 934c9f2 (rows of signoff/lewsc.toml and their limits)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Bench
   * - Response at 100 kHz, relative to DC (dB), at least -3.5, at most -2.5
     - -3.020
     - -3.028
     - -3.044
     - fsel
   * - Response at 400 kHz, relative to DC (dB), at most -17
     - -19.539
     - -19.565
     - -19.550
     - fsel
   * - DC gain error, -0.3 and +0.3 V levels (%), within 0.5
     - -0.101
     - -0.113
     - -0.379
     - fsel
   * - Active power (uW), at most 280 at tt
     - 160.0
     - 148.4
     - 172.7
     - fsel
   * - Mode glitch at a held +0.15 V (mV), at most 1
     - 0.450
     - 0.412
     - 9.710 (unmet)
     - fsel
   * - Tester f0 against 98.68 kHz (%), within 2
     - -1.903
     - -1.982
     - -2.964 (unmet)
     - fseltest
   * - Tester Q against 0.694 (%), within 3
     - +1.955
     - +1.521
     - +2.491
     - fseltest
   * - Tester step, 40 mV nominal (mV)
     - 40.19
     - 40.10
     - 40.19
     - fseltest
   * - Model against transistors at 100 kHz (dB), at most 0.2
     - 0.0133
     - 0.0063
     - 0.0150
     - fsel
   * - Output noise, 100 Hz to 100 kHz (uV rms, model), at most 200
     - 76.3
     - 69.2
     - 88.2
     - fsel
   * - THD at 0.6 Vpp and 10 kHz (dBc, model, stretch), at most -60
     - -99.8
     - -86.8
     - -83.8
     - fsel
   * - Model f0 and Q
     - 98.63 kHz, 0.692
     - 98.65 kHz, 0.693
     - 98.56 kHz, 0.691
     - fsel
   * - OTA output-branch source and sink limits at fsel = 1 (uA, block runs)
     - 6.53, 7.36
     - 6.42, 7.63
     - 6.59, 6.61
     - fsel
   * - Slewing at the start of a phase at +-0.3 V (ns, model)
     - 172
     - 199
     - 143
     - fsel
   * - Largest Ron·Cs of any switched plate at fsel = 1, with the gate's worst resistance over 0.3 to 0.9 V (ns, model)
     - 9.2
     - 18.5
     - 6.2
     - fsel

fsel_mode_glitch and fsel_tester_f0 are unmet at fast and stand in signoff/pending. The glitch
comes with the common-mode step that the fsel pin row gives (doc/design_notes.rst). The table's
glitch figures are the largest departures at the fsel deck's four toggles at a held +0.15 V (the
first 18 us into the held level, the others 5.5 to 8.25 us apart) and hold for those toggles only.
The tester reads f0 about 2% low at tt and slow and 3% low at fast, while the 100 kHz response of
the normal mode is within 0.04 dB of the z-domain value: the fast record rerun with 0.1 pF on atest
instead of the tester's 10 pF reads f0 -0.27% and Q -0.18%, so the tester's load on outp through the
atest gate slows the sampled poles at this corner.

.. list-table:: The 25 kHz corner (fsel = 0) before the banks (CI run of 4b8103e) and with them (CI run of 934c9f2), extracted OTA; the plan allows 0.02 dB, 0.02% and 10%
   :header-rows: 1

   * - Figure
     - tt before
     - tt with banks
     - slow before
     - slow with banks
     - fast before
     - fast with banks
   * - Response at 25 kHz, relative to DC (dB)
     - -3.016
     - -3.017
     - -3.012
     - -3.012
     - -3.022
     - -3.023
   * - Response at 100 kHz, relative to DC (dB)
     - -24.640
     - -24.640
     - -24.636
     - -24.635
     - -24.643
     - -24.643
   * - DC gain error, +-0.3 V steps (%)
     - -0.142
     - -0.145
     - -0.124
     - -0.123
     - -0.232
     - -0.216
   * - Output noise, 100 Hz to 25 kHz (uV rms, model)
     - 71.9
     - 71.8
     - 64.8
     - 64.7
     - 83.8
     - 83.6
   * - Test step error (%)
     - -0.006
     - -0.002
     - +0.120
     - +0.152
     - -0.047
     - -0.076
   * - Wake time (us)
     - 6.998
     - 6.998
     - 6.998
     - 6.998
     - 6.998
     - 6.998
   * - Active power (uW)
     - 100.5
     - 101.5
     - 93.1
     - 94.0
     - 110.3
     - 111.5
   * - Power-down current, vdd and dvdd (uA)
     - 0.202
     - 0.206
     - 0.147
     - 0.149
     - 1.727
     - 1.841

The banks' logic adds 0.114 uA of leakage at fast (100 C) in power-down, where its flops are reset
and its gated lines held low, against the 2 uA row.

.. figure:: fsel_response_tt.png

   Gain of the sampled output at both settings, tt: the charge model of each setting (lines) and the
   transistor readings of the response bench (fsel = 0) and the fsel bench (fsel = 1), extracted OTA,
   from the records of the CI run of 2741430.

.. figure:: modechange_tt.png

   A 0.3 Vpp, 10 kHz tone through a change of fsel from 1 to 0 (dots) against a run that stays at
   fsel = 0 (line), and their difference with the 1 mV band shaded: after the change the output
   settles as the 25 kHz filter's own response does, within 1 mV of the reference 28 us after the
   change (the plan's estimate was about 37 us). Transistors, extracted OTA, tt, the two runs of
   `make modechange` on commit 2741430.

Model
-----

model/lewsc_model.py is a phase-by-phase charge model of the biquad as built. Each half circuit
keeps the charge of its two virtual-ground nodes. On phase 1 OTA2 takes the charge of K5 and K6 and
K1, K4 and Cu sample on their right plates. On phase 2 OTA1 takes those charges and K5 and K6 are
emptied. Every capacitor is the sum of its units, and a mismatch run draws each unit with the kit's
CMIM sigma (1% over the square root of the area in um2, so 0.1% for one unit). Each OTA sets its
virtual-ground voltage from its output through its measured DC transfer, as a polynomial, and an
ideal CMFB holds the output common mode. A phase that ends unsettled leaves exp(−450 ns/τ) of its
step behind, and the charge that it did not move stays on the switched capacitors. The input is
sampled through the on-resistance of its switches. The OTA input capacitance and the biquad's wiring
estimates sit on the virtual grounds.

The model bench (benches/model.py, a command bench) takes its parameters from block runs at the
same corner, through the netlists that signoff writes, so the OTA is the extracted one:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
   * - OTA gain and its nonlinearity
     - DC sweep of the OTA's output through a DC servo, fifth-order fit of the input against the
       output over ±0.4 V differential (benches/model_blocks.sp)
   * - OTA noise density and flicker corner
     - .noise of the same OTA with its bias network, fitted as S(f) = Sw·(1 + fc/f) from 100 Hz to
       1 MHz
   * - OTA input capacitance, unit capacitor
     - AC at 100 kHz, the OTA's inputs in antiphase with its outputs held
   * - Settling time constant of each integrator
     - 1/(2π·fu), from the unity-gain frequency of each amplifier's loop in its integrating phase
       (the stability deck, run again in the model bench's folder)
   * - Switch on-resistance
     - DC sweep of lewsc_tgate from 0.2 to 1.0 V

The same bench runs the whole filter on transistors with a 0.3 Vpp tone at 25 kHz for 68 us
(benches/model_filter.sp) and fits the steady state of its sampled output as the response bench
does. agreement_db is the difference between the model's and the transistors' gain at 25 kHz, both
for the sampled output against the input amplitude.

The output noise is an estimate, because ngspice has no periodic noise analysis. Every switched
capacitor freezes kT·C of charge each time its switches open, which the model feeds into its
integrator as white charge noise. The OTA's white noise is sampled at the end of each phase after a
one-pole band of equivalent width 1/(4τ), so it folds into the band, and its flicker part lies in the
band as it is. The model carries each source to the output through its own transfer function and
integrates the differential output density from 100 Hz to 25 kHz. THD comes from a time-domain run
of the nonlinear model with a 0.6 Vpp tone at 2.5 kHz, over four whole periods after two.

.. list-table:: Model bench, CI run of commit 4b8103e (parameters from block runs on the extracted OTA)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - OTA DC gain (dB)
     - 63.4
     - 65.6
     - 59.4
   * - OTA input noise, white (nV/rtHz)
     - 13.4
     - 11.4
     - 16.7
   * - OTA flicker corner (kHz)
     - 41.1
     - 48.7
     - 32.9
   * - Settling time constant, integrator 1 and 2 (ns)
     - 9.5, 20.5
     - 7.5, 17.3
     - 11.2, 24.7
   * - Switch on-resistance, worst over 0.3 to 0.9 V (kOhm)
     - 4.96
     - 9.09
     - 3.66
   * - Unit capacitor (fF)
     - 151.6
     - 166.6
     - 136.6
   * - Virtual-ground capacitance per side (fF)
     - 1141
     - 1151
     - 1119
   * - Output noise, total (uV rms, estimate)
     - 71.9
     - 64.8
     - 83.8
   * - of which kT/C (uV rms)
     - 57.1
     - 50.0
     - 67.0
   * - of which the OTAs (uV rms)
     - 43.8
     - 41.3
     - 50.2
   * - THD at 0.6 Vpp, 2.5 kHz (dBc)
     - -118.7
     - -100.3
     - -98.9
   * - Gain at 25 kHz, model (dB)
     - -3.0245
     - -3.0182
     - -3.0405
   * - Gain at 25 kHz, transistors (dB)
     - -3.0310
     - -3.0250
     - -3.0436
   * - Agreement (dB)
     - 0.0065
     - 0.0068
     - 0.0030
   * - DC gain error, model (%)
     - -0.157
     - -0.121
     - -0.248
   * - DC gain error, transistors, dcgain bench (%)
     - -0.142
     - -0.124
     - -0.232
   * - DC gain sigma over 200 capacitor draws, model (%)
     - 0.049
     -
     -
   * - f0 and Q of the sampled poles, model
     - 23.784 kHz, 0.7437
     - 23.785 kHz, 0.7440
     - 23.782 kHz, 0.7431

The model's DC gain error follows the transistors' within 0.016% at every corner, although no DC
figure enters its parameters. Its capacitor-only sigma of the DC gain (0.049%) lies close to the
0.051% of the 20 transistor samples, which draw the MOS devices as well. The kT/C part is about 57 uV,
as the plan's budget estimated, and rises at fast through the smaller CMIM units (bcs) and the
higher temperature. The OTAs add about 44 uV, mostly their white noise folded into the band by the sampling at the end
of each phase. Their flicker noise adds about a tenth of that power. THD is
far below the stretch limit, because the OTAs' gain changes little over ±0.3 V and the switches'
lag is a few nanoseconds.

A planted phase slip (tests/faults/lewsc_biquad_phase.patch, the switch of K1's p-side input on phi2d
instead of phi1d) leaves the model unchanged and moves the transistors' gain at 25 kHz, and the model
bench's rerun reads agreement_db of 6.77 to 7.17 dB at tt, slow and fast.

Test mode and the tester procedure
----------------------------------

In test mode the injector adds ±Cu·vref to integrator 1 every cycle, and the sequencer swaps its
sign every N clock cycles, so outp settles to a level of ±(Cu/K4·CA)·vref about vocm and atest shows
a square wave of 2·(Cu/K4·CA)·vref = 150 mV peak to peak for vref = 0.3 V. Each half-period is the
sampled two-pole step response of the filter, so the same record gives f0 and Q.

tester/lewsc_tester.py turns a record of atest, sampled once per clock from a polarity toggle and
holding a whole number of half-periods of N samples, into the step amplitude, f0 and Q. For each
half-period it fits y[k] = level + Re(c·p^k), first by linear prediction and then by refining the
poles with the level and amplitudes refitted, and it skips the first samples after each toggle,
which carry the atest gate's RC and a common-mode kick. f0 and Q come from s = fclk·ln(p), and the
step is the difference between successive settled levels. The procedure stops with an error on a
record that is truncated, garbled, too short for the fit after the skip, or whose polarity does not
alternate. Its tests (tests/test_tester.py) use exact sampled biquad steps with f0 from 15 to 40 kHz,
Q from 0.5 to 1 and both signs, a swapped polarity and a truncated record.

    python3 tester/lewsc_tester.py RECORD --cycles 40 --clock-period 1e-6 --skip 6

A disturbance that is alike at every toggle pulls a rising and a falling half-period apart by 1 to
2% in f0 and Q, so f0 and Q are means over both and a record should hold as many of each.

.. list-table:: Tester procedure on the transistor record of the teststep bench (N = 40, skip 6)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Step (mV)
     - 150.08
     - 150.26
     - 149.88
   * - f0 (kHz)
     - 23.784
     - 23.815
     - 23.753
   * - Q
     - 0.7454
     - 0.7447
     - 0.7455
   * - f0 and Q of the model's poles
     - 23.784 kHz, 0.7437
     - 23.785 kHz, 0.7440
     - 23.782 kHz, 0.7431

The tester's f0 lies within 0.14% of the model's and its Q within 0.25%, which is the size of the
split between a rising and a falling half-period. The ideal phasing gives 23.787 kHz and 0.7448.

Test sequencer
--------------

rtl/lewsc_sequencer.sv runs only while rst_n, en and test_en are all set, and is held in reset
otherwise, with its clock stopped by a latch-based clock gate. Two clock edges after release, a
down-counter loaded from n starts counting rising clk edges. Polarity toggles when it expires and n
is loaded again, so a new n takes effect at the next toggle and n = 0 holds the polarity. The
toggle comes on the rising edge that begins phase 1, so the injector only sees a new sign while it
samples.

The sequencer bench (benches/sequencer.py) runs two Icarus benches. benches/sequencer_bench.sv
compares polarity at every clock edge and every input change with a cycle-level reference, over
28 values of n (0, 1, 2, 127, 128, 255 among them, six drawn with a fixed seed), 150 changes of n
while counting, every drop and rise of rst_n, en and test_en at six clock phases, 400 drops at random
phases and 100 overlapping drops of two inputs. It also fails on a polarity change that no rising edge or reset explains.
benches/sequencer_reset.sv starts with every input unknown, applies each reset path in turn and
fails on any unknown output in the 40 cycles after reset.

`make flow` runs the sequencer through the kit's stock OpenROAD flow (flow/config.mk, one short
script flow/run.sh) with the slow and fast Liberty corners and a 5% derate in flow/constraint.sdc,
and flow/netlist.py writes its routed netlist as kit cells (build/flow/lewsc_sequencer.spice). The
flow bench (benches/flow.py) times that netlist with the flow's parasitics in OpenSTA, one corner at
a time, and counts the router's violations. rst_n, en and test_en get a 10 ns bound instead of a
check against clk, since the start synchroniser keeps the counter in reset for two edges after
release, so the setup slack below is that bound. Clocked paths have about 499 ns of slack.

The wake bench places the routed sequencer, as the kit's transistor-level cells on dvdd, with clk
running and held in reset, so its leakage and its clock gate's current count in the power-down
current. The test-step bench keeps the sequencer in d_cosim, because ngspice returned NaN and stopped
with "timestep too small" once kit flip-flops toggled (doc/design_notes.rst).

.. list-table:: Sequencer, CI run of commit 4b8103e
   :header-rows: 1

   * - Figure
     - Value
   * - Cells after the flow (fill left out)
     - 93
   * - Setup slack, slow and fast Liberty with 5% derate (ns)
     - 8.894, 9.532
   * - Hold slack, slow and fast Liberty with 5% derate (ns)
     - 0.368, 0.126
   * - Routing, antenna and unrouted violations
     - 0, 0, 0
   * - Logic bench failures, reset test unknown outputs
     - 0, 0
   * - Flow run time
     - 63 s wall, 57.6 s user and 15.3 s system CPU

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

.. figure:: model_response_tt.png

   Gain of the sampled output at tt: the charge model (line), the model bench's transistor run at
   25 kHz (dot), and the response bench's DC, 25 kHz and 100 kHz readings (squares), all with the
   extracted OTA.

.. figure:: model_noise_tt.png

   Differential output noise density at tt from the model, an estimate from .noise and kT/C, with
   its kT/C and OTA parts. The shaded band (100 Hz to 25 kHz) is integrated for output_noise.

.. figure:: wake_tt.png

   The wake bench at tt: supply current of vdd and dvdd averaged over each clock period, and the
   output common mode against vocm (off the scale in power-down, where both outputs sit near vss).

.. figure:: teststep_tt.png

   The teststep bench at tt: atest sampled at the end of phase 2, the polarity from the sequencer at
   N = 40, and the tester procedure's two-pole fit of the two half-periods that it measures.

.. figure:: response_tt.png

   The response bench at tt: the sampled differential output for the DC levels of +-0.15 V, then a
   0.3 Vpp tone at 25 kHz and at 100 kHz. Shaded windows are the ones that the figures use.

.. figure:: dcgain_tt.png

   The dcgain bench at tt: the shaped steps to +0.3 V and -0.3 V differential. The shaded windows
   hold the samples that the fit with the known poles uses.

The layout plot is in the layout section above. The plots are made by ``python3 doc/plots.py`` from
the records of the CI run in build/signoff/lewsc/spec, and need matplotlib.
