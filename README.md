# lewsc

lewsc is a fully differential second-order switched-capacitor low-pass filter for the telemetry path
of a power-management chip, ahead of the chip's ADC. It is a Fleischer-Laker biquad with a 25 kHz
Butterworth corner at a 1 MHz clock and unity DC gain, built on IHP SG13G2 with sg13_lv transistors
and cap_cmim capacitors for a 1.14 to 1.26 V supply and -20 to 100 C. Telemetry is duty-cycled, so
the filter wakes from power-down in a few microseconds: for the first four clock cycles after enable
its bias lines, vcmi, the CMFB capacitors and both integrators are precharged to their operating
values, so the loops start settled instead of slewing from the rails. A test mode disconnects the
input, injects a known charge step from a unit capacitor charged to a tester reference, and routes
the output to an analog test pin. A second corner for charger telemetry, 100 kHz at the same clock,
is selected by the fsel pin: capacitor banks join K1, K4, K5 and K6, and the OTAs' currents rise by
5/3.

## Block diagram

```
             test_en  polarity  vref                        atest (10 pF)
                |        |       |                              ^
          +-----v--------v-------v------+                       |
inp/inn ->| lewsc_test: input mux,      |--> lewsc_biquad ------+--> outp/outn
          | charge injector, atest TG   |    OTA1 -> OTA2            (ADC, 2 pF/side)
          +-----------------------------+      ^        ^
clk ----> lewsc_clkgen: en and fsel sync, phases, delayed phases, complements, pre, bank lines
en -----> lewsc_bias: iref mirror, cascode lines, vcmi, power-down, precharge
iref ---> 
vocm ---> reference of the signal plates and the CMFB
n[7:0], rst_n, test_en, en -> lewsc_sequencer (SystemVerilog on dvdd) -> polarity
```

## Results

All figures below come from one CI run of `.ci/run` on a clean clone of commit 2741430 with an empty
HOME, on 2026-12-25 (`signoff run signoff/lewsc_ota.toml`: SIGNOFF PASS; `signoff run
signoff/lewsc.toml`: SIGNOFF OPEN, with every failed row in signoff/pending). The whole-filter rows
simulate lewsc_ota as extracted from its layout, with its wiring capacitance, and the other cells
(with the charger banks and their logic) from their schematic netlists with junction areas. The
worst value is the one of the three corners (tt, slow, fast) that lies nearest its limit, or the
corner that the row names. Model rows come from the charge model, whose parameters come from block
runs at the same corner on the same netlists. The fsel rows are the project's own (signoff/lewsc.toml).

| Row | Limit | Worst | Corner | Source | Status | Run |
|---|---|---|---|---|---|---|
| function_typical | -3.0 +- 0.5 dB at 25 kHz | -3.017 dB | tt | extracted OTA | met | CI, 2741430 |
| response_25k | -3.0 +- 0.5 dB at 25 kHz | -3.023 dB | fast | extracted OTA | met | CI, 2741430 |
| stopband_100k | at most -21 dB | -24.635 dB | slow | extracted OTA | met | CI, 2741430 |
| dc_gain | within 0.5% of unity | -0.216% | fast | extracted OTA | met | CI, 2741430 |
| dc_gain_sigma | at most 0.15% | no value: 1 of 20 samples stopped (timestep too small); 0.046% over the other 19 | tt, 20 samples | extracted OTA | open (signoff/pending) | CI, 2741430 |
| wake_time | at most 20 us | 6.998 us | every corner | extracted OTA | met | CI, 2741430 |
| active_power | at most 280 uW | 101.5 uW | tt | extracted OTA | met | CI, 2741430 |
| powerdown_current | at most 2 uA | 1.841 uA | fast | extracted OTA, routed sequencer on kit cells | met | CI, 2741430 |
| powerdown_fast_low_supply (own row) | at most 2 uA | 1.654 uA | fast at 1.14 V | extracted OTA, routed sequencer on kit cells | met | CI, 2741430 |
| test_step | within 2% | +0.152% | slow | extracted OTA | met | CI, 2741430 |
| stability_differential | at least 60 deg | 80.3 deg | slow | extracted OTA | met | CI, 2741430 |
| stability_common_mode | at least 45 deg | 91.7 deg | fast | extracted OTA | met | CI, 2741430 |
| noise_share | at least 60% | 81.5% | fast | extracted OTA | met | CI, 2741430 |
| noise_share_drawn (lewsc_ota) | at least 60% | 81.5% | fast | extracted OTA | met | CI, 2741430 |
| switch_resistance (stretch) | at most 20 kOhm | 9.10 kOhm | slow | schematic (lewsc_tgate alone) | met | CI, 2741430 |
| output_noise | at most 200 uV rms | 83.6 uV | fast | model, an estimate from .noise and kT/C | met | CI, 2741430 |
| model_agreement | within 0.2 dB | 0.0068 dB | slow | model against the extracted OTA in the filter | met | CI, 2741430 |
| thd (stretch) | at most -60 dBc | -98.9 dBc | fast | model | met | CI, 2741430 |
| logic_bench | no failures | 0 | once | Icarus, RTL | met | CI, 2741430 |
| logic_reset | no unknown output | 0 | once | Icarus, RTL | met | CI, 2741430 |
| logic_setup_slack | at least 0 ns | 8.894 ns | slow Liberty | routed sequencer, OpenSTA with SPEF | met | CI, 2741430 |
| logic_hold_slack | at least 0 ns | 0.126 ns | fast Liberty | routed sequencer, OpenSTA with SPEF | met | CI, 2741430 |
| logic_route | no violation | 0 | once | routed sequencer | met | CI, 2741430 |
| fsel_response_100k | -3.0 +- 0.5 dB at 100 kHz, fsel = 1 | -3.044 dB | fast | extracted OTA | met | CI, 2741430 |
| fsel_stopband_400k | at most -17 dB | -19.539 dB | tt | extracted OTA | met | CI, 2741430 |
| fsel_dc_gain | within 0.5% | -0.379% | fast | extracted OTA | met | CI, 2741430 |
| fsel_active_power | at most 280 uW | 160.0 uW | tt | extracted OTA | met | CI, 2741430 |
| fsel_mode_glitch | at most 1 mV | 9.71 mV (0.450 tt, 0.412 slow) | fast | extracted OTA | unmet (signoff/pending) | CI, 2741430 |
| fsel_tester_f0 | within 2% | -2.96% (-1.90 tt, -1.98 slow) | fast | extracted OTA, tester procedure | unmet (signoff/pending) | CI, 2741430 |
| fsel_tester_q | within 3% | +2.49% | fast | extracted OTA, tester procedure | met | CI, 2741430 |
| fsel_model_agreement | at most 0.2 dB | 0.0150 dB | fast | model against the extracted OTA in the filter | met | CI, 2741430 |
| fsel_output_noise | at most 200 uV rms, 100 Hz to 100 kHz | 88.2 uV | fast | model, an estimate from .noise and kT/C | met | CI, 2741430 |
| fsel_thd (stretch) | at most -60 dBc at 10 kHz | -83.8 dBc | fast | model, with slewing | met | CI, 2741430 |

With fsel = 0 the 25 kHz figures moved from those of the CI run of 4b8103e (before the banks) by at
most 0.001 dB in response_25k, 0.016% in dc_gain (-0.232% to -0.216% at fast) and 0.2% in
output_noise, against the bounds of 0.02 dB, 0.02% and 10%; the datasheet has both runs side by side.

lewsc_ota also passes DRC (no error), LVS (43 devices and 19 ports) and its layout fault in that
run, and layout/rules.py measures 13.950 um as the largest distance of an N+ area outside a well from a
substrate tie (LU.b, at most 20 um) and no wide-line spacing below its rule. The four planted faults
are caught: the layout fault by LVS, a phase slip in lewsc_biquad.spice by model_agreement
(6.77 to 7.10 dB at the three corners), a shortened resistor in lewsc_bias by noise_share
(52.2% at fast, two corners below 60%), and a 7-bit period counter in the sequencer by logic_bench
(9584 failures). signoff/pending lists four open items: fsel_mode_glitch and fsel_tester_f0 at
fast, dc_gain_sigma (one mismatch sample stops), and the CPU budget below.

The CI run took 4,115 s of wall time on 8 cores, with signoff on all eight, against 30 minutes.
Summed from its run folders by benches/cputime.py, its 76 ngspice runs took 27,879.3 s of analysis
time, and the longest took 1,732.6 s (teststep at fast), against the budget of 11,000 CPU-seconds of
simulation and tools and 600 s for one run: the budget is missed by far (ci:cpu_budget in
signoff/pending). The stage-2 netlist has about 451 transistors against about 308 before the banks,
and truncated decks run side by side with the old netlist's took 1.45 to 1.64 times as long
(doc/design_notes.rst). With eight runs side by side, and the model and fsel benches' block runs
beside their filter runs, each run took longer again: teststep at fast took 1,733 s against 571 s in
the CI run of 4b8103e (four cores, the old netlist), more than the netlist's factor alone. The
sequencer's flow took 122.0 s of user and 22.5 s of system CPU (119.8 s of wall time), and the whole
CI process used 25,697 s of user CPU. For its first 20 minutes the machine also ran the two runs of
`make modechange` and one own rerun of the fseltest record, which lengthened the analysis times of
that part of the run. A first clean-clone CI run of commit 934c9f2, the same design with
signoff/pending not yet listing dc_gain_sigma, gave the same figure in every row and ended in
SIGNOFF FAIL for that row, in 4,468 s of wall time with 29,687.6 s of analysis time in 76 runs, the
longest 1,767.6 s. Of the changes to shorten the check, the fsel deck doubles as the model's
transistor run at fsel = 1 and lewsc_clkgen was cut by 38 transistors; shorter test steps were run
and dropped (N = 16 missed test_step).

The analysis time of one deck varies with the load on the machine. In the CI run of commit 3cd9aef,
with eight runs side by side, teststep at fast took 618 s, over the 600 s limit, and the whole summed
7,989.5 s. The same deck took 473 s beside two other runs, so signoff then got four cores at most
(doc/design_notes.rst); it now takes every core. Earlier runs on this machine varied by up to about 35% for the same decks. A
clean-clone CI run of commit 2ffd38c failed once, because dcgain sample 7 stopped with 'timestep too
small' at a clock edge after Magic had written the extracted capacitors in another order. The
extraction step now sorts them, so every build writes the same netlist.

The figures of each corner, the model's parameters, the tester's readings, the OTA's noise shares,
the layout, the crossings, the mismatch runs and the main curves are in doc/datasheet.rst.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V analog supply and ground |
| dvdd | supply | sequencer supply, equal to vdd |
| inp, inn | in | differential input, common mode 0.6 V, 0.3 Vpp nominal, 0.6 Vpp maximum |
| outp, outn | out | differential output, common mode vocm, 2 pF per side (ADC) |
| vocm | in | 0.6 V output common-mode reference from the ADC |
| clk | in | 1 MHz clock; the rising edge begins phase 1 |
| en | in | 1 runs the filter, 0 powers it down (asynchronous) |
| iref | in | 5 uA sunk by the chip's reference; open in power-down, when the pin falls to vss |
| test_en | in | 1 disconnects the input and starts the charge-step test |
| n[7:0] | in | half period of the test step in clock cycles; 0 holds the polarity |
| rst_n | in | sequencer reset, active low |
| vref | in | test reference, 0.3 V |
| atest | out | outp through a transmission gate in test mode, 10 pF tester load |
| fsel | in | 0 selects the 25 kHz corner, 1 the 100 kHz corner for charger telemetry, both at 1 MHz. A change of fsel steps the OTAs' sink bias, so both outputs' common mode moves by some tenths of a volt for 6 to 8 clock periods (0.18 to 0.24 V at fast in an own run of the fsel deck, extracted OTA, with the bias step then at the start of phase 2; doc/design_notes.rst), and the differential output by up to 9.71 mV at fast (fsel_mode_glitch, at most 1 mV, unmet; CI run of 2741430). With a signal present the output then settles as the new setting's own response does (about 40 us to 1 mV for the 25 kHz corner) |

## Benches

Every bench is a plain ngspice deck in benches/, run by signoff at the corners of the locked limits
(tt: 1.2 V, 27 C; slow: ss, 1.14 V, -20 C, wcs passives; fast: ff, 1.26 V, 100 C, bcs passives).
The whole-filter decks share benches/fixture.inc: clock, signals and logic through 1 kOhm with 2 ns
edges, vocm and vref through 1 kOhm, iref from a kit NMOS mirror that stays on in power-down, 2 pF per
output and 10 pF on atest. Outputs are sampled 2 ns before each rising clock edge, at the end of
phase 2, as the ADC samples them, and benches/post.py turns each record into figures.

| Bench | What runs | Figures |
|---|---|---|
| response | wake, DC levels of +-0.15 V for 14 us each, then 0.3 Vpp tones at 25 kHz (14 us plus one period) and 100 kHz (14 us plus two periods); each level and tone is extrapolated to its steady state by a two-pole fit of its samples | dc_gain, gain_25k_db, stop_100k_db (both relative to the DC gain of the same run) |
| dcgain | shaped steps of +-0.3 V differential, 36 us each, whose remaining ringing is fitted with the filter's known poles; 20 mismatch samples at tt | gain_error_pct |
| wake | 10 us of power-down with clock and input running, then 30 us after en | wake_us, active_uw, powerdown_ua, pre_cycles, cm_error_mv, vcmi_v, feedthrough_db |
| teststep | test mode, sequencer in d_cosim with N = 40, three toggles; the step between the second and third half-periods, each extrapolated by a two-pole fit, and the tester procedure on the same two half-periods | step_error_pct, step_v, f0_khz, q, tester_step_v |
| fsel | command (benches/model.py fsel): the fsel deck (benches/fsel.sp, fsel = 1 from the precharge: DC levels of -0.3 and +0.3 V for 11 us each, a held +0.15 V with four fsel toggles, 1 to 0 on a rising clock edge, 0 to 1 mid phase 1, 1 to 0 mid phase 2 and 0 to 1 on a falling edge, then 0.3 Vpp tones at 100 kHz and 400 kHz) beside the model bench's block runs, and the charge model at fsel = 1 | gain_100k_db, stop_400k_db, gain_error_pct, active_uw, glitch_mv (and glitch1_mv to glitch4_mv, one a toggle), fsel_agreement_db, fsel_noise_uvrms, fsel_thd_dbc, the model's f0, Q, slewing and settling at fsel = 1 |
| fseltest | test mode with fsel = 1 from the precharge, sequencer in d_cosim with N = 16; the tester procedure on the second and third half-periods, two samples after each toggle left out | tester_f0_khz, tester_q, tester_step_v and their errors against the z-domain f0 and Q of the units drawn |
| stability | each OTA in its filter configuration in both phases, Tian probes, bench DC servos; OTA2 again with the atest gate and 10 pF of the test mode | pm_dm_deg, pm_cm_deg, pm_dm_test_deg, pm_cm_test_deg |
| otanoise | OTA .noise at 10 kHz with per-device shares, and its input-referred offset at the operating point | pair_share_pct, share_*_pct, gm_us, offset_mv |
| switch | DC sweep of lewsc_tgate over 0.42 to 0.78 V | ron_max_kohm |
| model | command (benches/model.py): block runs of the OTA (DC transfer, .noise, input capacitance), the loop of each OTA, lewsc_tgate and a unit capacitor, the charge model built from them, and a 68 us transistor run of the whole filter with a 25 kHz tone | noise_uvrms (an estimate from .noise and kT/C), thd_dbc, agreement_db, the model's f0, Q and DC gain, and its parameters |
| sequencer | command (benches/sequencer.py): the self-checking Icarus bench and the reset test of the RTL | failures, unknown_outputs |
| flow | command (benches/flow.py): OpenSTA on the routed sequencer with its SPEF at the slow and the fast Liberty, each alone, and the router's reports | setup_slack_ns, hold_slack_ns, violations |

The benches find the OTA's devices by their nets in the netlist that signoff writes into each run
folder (benches/roles.py), since the extraction renames them. Each deck ends with ngspice's analysis
time, which `benches/cputime.py` adds up over a run's folders.

wake takes each block's bias current as the sum of the drain currents of its devices that connect to
vdd, since ngspice's `.probe` reaches only top-level instances. The routed sequencer sits in the wake
bench as the kit's transistor-level cells on dvdd, held in reset with clk running, so its leakage
counts in powerdown_ua (about 1.28 uA of the 1.73 uA at fast). `make flow` builds it before
`signoff run` starts. The test-step bench keeps the sequencer in d_cosim, because ngspice stopped on
toggling kit flip-flops (doc/design_notes.rst).

Three faults are planted as patches on a copy (tests/faults/): tests/faults/lewsc_biquad_phase.patch
(one switch of lewsc_biquad on phi2d instead of phi1d), tests/faults/lewsc_bias_cascode.patch (a
bias resistor drawn a tenth as long) and tests/faults/lewsc_sequencer_logic.patch (a 7-bit period
counter), besides the layout fault of lewsc_ota.

The own benches clkgen (phase gaps, pre length, power-down lines), seqdemo (polarity period through
d_cosim) and tgate_length (threshold against length) are run by `make sweeps`, outside CI. Three more
targets stay outside CI as well. `make crossings` runs the short benches at the crossings of the
ranges in benches/crossings.toml, `make mismatch` runs wake, clkgen and otanoise over 20 mismatch
samples and prints their spread (benches/spread.py), and `make compare` runs the shortened
whole-filter benches against waits of 130 us (benches/compare.py). `make modechange` runs a 10 kHz
tone through a change of fsel from 1 to 0 and the same tone at fsel = 0, at tt, for the datasheet.

## Use

Two commands, from a clone:

```
make          # netlists from the xschem sources, then the response bench at the typical corner
make check    # the project's own tests, the layout and its rule script, the sequencer's flow,
              # then signoff run on signoff/lewsc_ota.toml and signoff/lewsc.toml, and the CPU summary
```

The sign-off is `signoff`, a tool this project needs and does not contain (`signoff help`). Its last
line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`, which CI prints. CI (`.ci/run`) installs what it uses and runs
`make check`; it fails on `SIGNOFF FAIL`.

The tools come with the machine: ngspice 45, xschem, Icarus Verilog 13 (d_cosim through ngspice's
ivlng, and the sequencer's benches), OpenROAD with the stock flow under `$FLOW_HOME` (ORFS, platform
ihp-sg13g2), Yosys, OpenSTA, Magic, netgen and KLayout, Python 3 with NumPy, the Python named by `$PYTHON_EXE` with KLayout's
module (layout/rules.py, layout/plot.py), and the IHP SG13G2 kit under `$PDK_ROOT`. The datasheet's plots
(`python3 doc/plots.py`, outside CI) also need matplotlib.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics: lewsc_ota, lewsc_tgate, lewsc_caps, lewsc_bias, lewsc_clkgen, lewsc_test |
| spice/ | the levels above: lewsc_biquad and the top level lewsc |
| rtl/ | lewsc_sequencer, SystemVerilog |
| model/ | the charge model of the biquad |
| tester/ | the tester procedure that turns a sampled atest record into step, f0 and Q |
| flow/ | the sequencer's OpenROAD flow script, constraints and the netlist writer |
| benches/ | ngspice decks, the bench fixture, the sequencer's d_cosim wrapper and Icarus benches, the model, sequencer and flow commands, the measurement code and the crossings configuration |
| layout/ | the Magic script of lewsc_ota, its extraction script, the rule script and the plot script |
| signoff/ | the configurations of the filter and of the drawn OTA, the locked limits and the list of open items |
| tests/ | tests of the model, the tester, the measurement, rule and flow code, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the datasheet with its plots and their script, the design review table and the design notes |
