# lewsc

lewsc is a fully differential second-order switched-capacitor low-pass filter for the telemetry path
of a power-management chip, ahead of the chip's ADC. It is a Fleischer-Laker biquad with a 25 kHz
Butterworth corner at a 1 MHz clock and unity DC gain, built on IHP SG13G2 with sg13_lv transistors
and cap_cmim capacitors for a 1.14 to 1.26 V supply and -20 to 100 C. Telemetry is duty-cycled, so
the filter wakes from power-down in a few microseconds: for the first four clock cycles after enable
its bias lines, vcmi, the CMFB capacitors and both integrators are precharged to their operating
values, so the loops start settled instead of slewing from the rails. A test mode disconnects the
input, injects a known charge step from a unit capacitor charged to a tester reference, and routes
the output to an analog test pin.

## Block diagram

```
             test_en  polarity  vref                        atest (10 pF)
                |        |       |                              ^
          +-----v--------v-------v------+                       |
inp/inn ->| lewsc_test: input mux,      |--> lewsc_biquad ------+--> outp/outn
          | charge injector, atest TG   |    OTA1 -> OTA2            (ADC, 2 pF/side)
          +-----------------------------+      ^        ^
clk ----> lewsc_clkgen: en sync, phases, delayed phases, complements, pre
en -----> lewsc_bias: iref mirror, cascode lines, vcmi, power-down, precharge
iref ---> 
vocm ---> reference of the signal plates and the CMFB
n[7:0], rst_n, test_en, en -> lewsc_sequencer (SystemVerilog on dvdd) -> polarity
```

## Results

All figures below come from one CI run of `.ci/run` on a clean clone of commit a6acf11 with an empty
HOME, on 2026-12-24 (`signoff run signoff/lewsc_ota.toml`, SIGNOFF PASS, and `signoff run
signoff/lewsc.toml`, SIGNOFF OPEN). The whole-filter rows simulate lewsc_ota as extracted from its
layout, with its wiring capacitance, and the other cells from their schematic netlists with junction
areas. The worst value is the one of the three corners (tt, slow, fast) that lies nearest its limit,
or the corner that the row names.

| Row | Limit | Worst | Corner | Source | Status | Run |
|---|---|---|---|---|---|---|
| function_typical | -3.0 +- 0.5 dB at 25 kHz | -3.016 dB | tt | extracted OTA | met | CI, a6acf11 |
| response_25k | -3.0 +- 0.5 dB at 25 kHz | -3.022 dB | fast | extracted OTA | met | CI, a6acf11 |
| stopband_100k | at most -21 dB | -24.636 dB | slow | extracted OTA | met | CI, a6acf11 |
| dc_gain | within 0.5% of unity | -0.232% | fast | extracted OTA | met | CI, a6acf11 |
| dc_gain_sigma | at most 0.15% | 0.051% | tt, 20 samples | extracted OTA | met | CI, a6acf11 |
| wake_time | at most 20 us | 6.998 us | every corner | extracted OTA | met | CI, a6acf11 |
| active_power | at most 280 uW | 100.3 uW | tt | extracted OTA | met | CI, a6acf11 |
| powerdown_current | at most 2 uA | 0.451 uA | fast | extracted OTA | met for the analog part and the sequencer's output buffer; the sequencer's gates are not counted yet (signoff/pending) | CI, a6acf11 |
| powerdown_fast_low_supply (own row) | at most 2 uA | 0.413 uA | fast at 1.14 V | extracted OTA | met | CI, a6acf11 |
| test_step | within 2% | +0.120% | slow | extracted OTA | met | CI, a6acf11 |
| stability_differential | at least 60 deg | 80.2 deg | slow | extracted OTA | met | CI, a6acf11 |
| stability_common_mode | at least 45 deg | 91.7 deg | fast | extracted OTA | met | CI, a6acf11 |
| noise_share | at least 60% | 81.5% | fast | extracted OTA | met | CI, a6acf11 |
| noise_share_drawn (lewsc_ota) | at least 60% | 81.5% | fast | extracted OTA | met | CI, a6acf11 |
| switch_resistance (stretch) | at most 20 kOhm | 9.10 kOhm | slow | schematic (lewsc_tgate alone) | met | CI, a6acf11 |
| output_noise | at most 200 uV rms | none | | model | not built (signoff/pending) | none |
| model_agreement | within 0.2 dB | none | | model | not built (signoff/pending) | none |
| thd (stretch) | at most -60 dBc | none | | model | not built; a stretch row, printed by signoff as not measured | none |
| logic_bench | no failures | none | | logic | not built (signoff/pending) | none |
| logic_reset | no unknown output | none | | logic | not built (signoff/pending) | none |
| logic_setup_slack | at least 0 ns | none | | flow | not built (signoff/pending) | none |
| logic_hold_slack | at least 0 ns | none | | flow | not built (signoff/pending) | none |
| logic_route | no violation | none | | flow | not built (signoff/pending) | none |

lewsc_ota also passes DRC (no error), LVS (43 devices and 19 ports) and its layout fault in that
run, and layout/rules.py measures 13.950 um as the largest distance of an N+ area outside a well from a
substrate tie (LU.b, at most 20 um) and no wide-line spacing below its rule.

The CI run took 1113 s of wall time on 8 cores. Summed from its run folders by benches/cputime.py,
its 43 ngspice runs took 5955.0 s of analysis time, against a budget of 7,000 s, and the longest
run took 548.3 s (teststep at fast), against 600 s. The same CPU summary ends every CI run. The
analysis time of one deck varies between CI runs on this machine by up to about 35%. A dcgain run
with 40 us levels took about 145 s in the CI run of commit e1ab698 and 190 to 210 s in that of commit
f144090, which summed 7,151 s with a longest run of 591 s. The levels were then cut to 36 us
(dcgain) and 14 us (response), compared against 130 us waits in the datasheet. The clean-clone CI
run of commit 2ffd38c failed, because dcgain sample 7 stopped with 'timestep too small' at a clock
edge. Magic had written the extracted capacitors in another order, which changes the solver's steps.
The extraction step now sorts them, so every build writes the same netlist.
signoff starts the runs in the order of the limit rows, so the three teststep runs, the longest, started
485 s into the spec check of the run of commit cb01583, after the 23 dcgain runs. On 2 cores the simulation alone would
take about 47 minutes. The figures of each corner, the OTA's noise shares, the layout, the crossings,
the mismatch runs and the main curves are in doc/datasheet.rst.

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
| teststep | test mode, sequencer in d_cosim with N = 40, three toggles; the step between the second and third half-periods, each extrapolated by a two-pole fit | step_error_pct, step_v |
| stability | each OTA in its filter configuration in both phases, Tian probes, bench DC servos; OTA2 again with the atest gate and 10 pF of the test mode | pm_dm_deg, pm_cm_deg, pm_dm_test_deg, pm_cm_test_deg |
| otanoise | OTA .noise at 10 kHz with per-device shares, and its input-referred offset at the operating point | pair_share_pct, share_*_pct, gm_us, offset_mv |
| switch | DC sweep of lewsc_tgate over 0.42 to 0.78 V | ron_max_kohm |

The benches find the OTA's devices by their nets in the netlist that signoff writes into each run
folder (benches/roles.py), since the extraction renames them. Each deck ends with ngspice's analysis
time, which `benches/cputime.py` adds up over a run's folders.

wake takes each block's bias current as the sum of the drain currents of its devices that connect to
vdd, since ngspice's `.probe` reaches only top-level instances. The sequencer draws nothing from dvdd
in d_cosim, so powerdown_ua holds the analog part and the sequencer's output buffer only. Once the
sequencer's gate-level netlist exists, it must sit in the fast power-down run on kit cells on dvdd
with clk running, and its current must count in powerdown_ua (open in signoff/pending).

The own benches clkgen (phase gaps, pre length, power-down lines), seqdemo (polarity period through
d_cosim) and tgate_length (threshold against length) are run by `make sweeps`, outside CI. Three more
targets stay outside CI as well. `make crossings` runs the short benches at the crossings of the
ranges in benches/crossings.toml, `make mismatch` runs wake, clkgen and otanoise over 20 mismatch
samples and prints their spread (benches/spread.py), and `make compare` runs the shortened
whole-filter benches against waits of 130 us (benches/compare.py).

## Use

Two commands, from a clone:

```
make          # netlists from the xschem sources, then the response bench at the typical corner
make check    # the project's own tests, the layout and its rule script, then signoff run on
              # signoff/lewsc_ota.toml and signoff/lewsc.toml, and the CPU summary
```

The sign-off is `signoff`, a tool this project needs and does not contain (`signoff help`). Its last
line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`, which CI prints. CI (`.ci/run`) installs what it uses and runs
`make check`; it fails on `SIGNOFF FAIL`.

The tools come with the machine: ngspice 45, xschem, Icarus Verilog 13 (d_cosim through ngspice's
ivlng), Magic, netgen and KLayout, Python 3 with NumPy, the Python named by `$PYTHON_EXE` with KLayout's
module (layout/rules.py, layout/plot.py), and the IHP SG13G2 kit under `$PDK_ROOT`. The datasheet's plots
(`python3 doc/plots.py`, outside CI) also need matplotlib.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics: lewsc_ota, lewsc_tgate, lewsc_caps, lewsc_bias, lewsc_clkgen, lewsc_test |
| spice/ | the levels above: lewsc_biquad and the top level lewsc |
| rtl/ | lewsc_sequencer, SystemVerilog |
| benches/ | ngspice decks, the bench fixture, the sequencer's d_cosim wrapper, the measurement code and the crossings configuration |
| layout/ | the Magic script of lewsc_ota, its extraction script, the rule script and the plot script |
| signoff/ | the configurations of the filter and of the drawn OTA, the locked limits and the list of open items |
| tests/ | tests of the measurement and rule code, with their inputs in tests/cases/, and the layout fault in tests/faults/ |
| doc/ | the datasheet with its plots and their script, the design review table and the design notes |
