Design review
=============

The plan was reviewed before any circuit was drawn, from the requirements and the plan alone, by
working concrete cases through it (headroom, range, stability and start-up at the worst corner, the
logic's sequences, the CPU time of the longest run). Only faults shown with a failing case were kept.
The plan was then fixed, and no limit was eased. A second reading of the plan added case 12, and a
review of the layout, model and logic plan added cases 13 to 17, and a third review, of the charger
corner (fsel), added cases 18 to 23. Rows R1 to R3 are repairs from the review of the first cut, and
R4 and R5 findings made while building the charger corner, R6 a fault of its documents. The
fifth column names the bench that covers each case and the figure it prints. The status gives what
the CI run of commit cb01583 showed with the extracted OTA, unless it names another run, and
`signoff/pending` lists every case that is still open.

.. list-table::
   :header-rows: 1
   :widths: 3 30 10 23 18 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - Injector plates that swing between vref and a supply-derived common mode (vdd/2) inject
       Cu·(vdd/2 − vref), 135 mV at slow and 165 mV at fast instead of 150 mV, so the test step
       moves by ±10% against a 2% limit.
     - blocks test_step
     - The plates swing between vref and vss, in opposite phases on the two sides, with the sides
       swapped by polarity, so the injected charge is Cu·vref at every supply.
     - teststep at slow and fast (`step_error_pct`)
     - held: step_error_pct +0.151% at slow, -0.035% at fast
   * - 2
     - With K4 = K5 = 0.16 and K6 = 0.226 the first integrator swings 1.41 times the output, which
       leaves its outputs 60 mV outside the saturated range at slow for 0.6 Vpp.
     - blocks the 0.6 Vpp range and THD
     - Dynamic-range scaling: K1 = K4 = 4/36 and K5 = K6 = 6/27, so OTA1 peaks at 1.02 times the
       input.
     - dcgain with ±0.3 V differential steps at every corner (`gain_error_pct`); THD from the model
       once it exists
     - held: gain_error_pct -0.122% at slow, -0.142% at tt, -0.230% at fast; THD not built
   * - 3
     - A common mode taken from vdd/2 gives 0.57 V at slow and 0.63 V at fast against the required
       0.6 V, and loads the input capacitors with 36 fC of common-mode charge a cycle.
     - blocks the stated output common mode
     - The vocm pin (0.6 V from the ADC) is the reference of the signal plates and of the CMFB.
     - wake at every corner (`cm_error_mv`)
     - held: cm_error_mv from -5.86 (slow) to +2.56 (fast)
   * - 4
     - A supply header on the clock generator lets the complement lines sag in power-down, so the
       PMOS halves of the switches conduct and tie the input, the outputs and vref together. The
       pre counter loses its state and may give no precharge at all.
     - costs margin, can block wake_time
     - Ungated end stages forced by en hold every phase low and every complement high. The en
       synchroniser and the pre counter sit on ungated vdd and are held in reset while en is low.
     - wake at every corner (`pre_cycles`, `feedthrough_db`)
     - held: pre_cycles 4 and feedthrough_db -163.5 dB or lower at every corner
   * - 5
     - The response bench had no DC reference and no amplitude, so a 0.5% DC gain error shifts its
       figure by 0.043 dB unseen.
     - costs margin
     - The deck measures the DC gain at 0.3 Vpp in the same run and gives both tones relative to it.
     - response (`dc_gain`, `gain_25k_db`, `stop_100k_db`)
     - held: dc_gain 0.99752 to 0.99845 in the response runs
   * - 6
     - At slow, 1.14 V and −20 C a minimum-length switch at mid-rail has both halves below
       threshold. Its resistance is high and changes strongly with the signal.
     - blocks dc_gain, response and test_step at slow
     - Long-channel transmission gates, with L chosen from a threshold-against-length sweep at slow
       and cold.
     - switch at slow (`ron_max_kohm`), dcgain at slow
     - held: ron_max_kohm 9.10 at slow, gain_error_pct -0.122% at slow
   * - 7
     - A reference divider reconnected at enable, with a few microamperes into about 24 pF, has a
       time constant of 1.8 to 5 us, so a 4-cycle precharge writes a 60 to 260 mV reference error
       into the capacitors and the output common mode takes up to 21 us to settle.
     - costs margin, can block wake_time
     - vocm comes from its pin. vcmi gets a stiff path during pre, which lasts at least five time
       constants of the vcmi network.
     - wake at every corner (`vcmi_v`, `cm_error_mv`, `wake_us`)
     - held: vcmi_v 0.320 to 0.375 V, wake_us 6.998 at every corner
   * - 8
     - In power-down the bench keeps pulling 5 uA from iref, which either flows from vdd or drives the
       pin out of range. The sequencer keeps clocking on dvdd where no bench sees it.
     - blocks powerdown_current
     - The bench reference is a kit NMOS mirror that stops when the path opens, and the pin tolerates
       vss. The sequencer is held in reset with its clock gated by en and test_en. powerdown_ua sums
       vdd and dvdd.
     - wake at fast (`powerdown_ua`)
     - held for vdd: powerdown_ua 0.451 at fast, and the sequencer's gates are case 12
   * - 9
     - At fast, a 440 uS pair with 90 uW leaves NMOS sinks and PMOS sources that give the pair only 54
       to 60% of the noise at 10 kHz.
     - blocks noise_share
     - Cascode branch current about 0.3 of the pair current, long degenerated sinks, and the pair
       length chosen from per-device .noise at fast and slow.
     - otanoise at every corner (`pair_share_pct`)
     - held: pair_share_pct 81.5% (fast) to 86.4% (slow)
   * - 10
     - The settling budget took a feedback factor of 0.7 and sized gm from the 13.5 pF test-mode load.
       With the pair's input capacitance the factor is about 0.6, and atest sits behind its gate, so
       the sizing load is 4.4 pF in normal mode.
     - costs margin
     - gm from the normal-mode load: at least 170 uS, 260 uS with margin.
     - stability and dcgain at every corner (`pm_dm_deg`, `pm_cm_deg`, `gain_error_pct`)
     - held: pm_dm_deg 80.2 or more, pm_cm_deg 91.7 or more
   * - 11
     - The CI estimate counted 220 transistors and left out the planted faults, which gives 90 to 150
       CPU-minutes instead of the planned figure.
     - costs margin on the 30-minute aim
     - Settling waits cut to 70 us, faults aimed at short rows, the first response run timed and the
       bench lengths set from it.
     - CI wall time recorded with each run in the README
     - held: 2461 s of CI wall time on 8 cores, with signoff on 4 (CI run of commit 4b8103e)
   * - 12
     - The power-down row sums vdd and dvdd, but no bench loads dvdd with the sequencer's
       transistors: it is SystemVerilog, and in d_cosim it draws nothing. A routed sequencer that
       leaks 0.5 uA, or has clock pins that synthesis left ungated, would pass a 1.8 uA analog part
       while the chip draws 2.3 uA.
     - can block powerdown_current
     - In the fast power-down run, the flow's gate-level sequencer netlist, on the kit's
       transistor-level cells, sits on dvdd with clk running, and its current is added to
       powerdown_ua.
     - wake at every corner with the routed sequencer (build/flow/lewsc_sequencer.spice)
     - held: powerdown_ua 1.727 uA at fast and 1.558 uA at fast and 1.14 V with the routed sequencer,
       which takes about 1.28 uA of it (CI run of commit 4b8103e)
   * - 13
     - Once the OTA's layout key is set, the filter decks simulate the extraction, whose devices are
       renamed. wake read the OTA currents by device name, so wake_time, active_power and
       powerdown_current would be voided at every corner, and otanoise's per-device shares with them.
     - blocks three rows
     - wake and otanoise find each device's role from its nets in the netlist that signoff writes
       into the run folder (benches/roles.py), tested on small netlists written for it.
     - wake and otanoise on the extraction at every corner
     - held: wake and otanoise ran on the extracted OTA at tt, slow and fast, with wake_us 6.998 us and pair_share_pct 81.5% or more
   * - 14
     - The routed sequencer must sit in the fast power-down run, but a flow that runs only as a
       bench inside `signoff run` has not written its netlist when wake starts beside it, so the
       include fails and powerdown_current is voided.
     - blocks powerdown_current
     - `make flow` routes the sequencer and writes its SPICE netlist of kit cells into build/flow
       before `signoff run` starts (`make check` runs it first). The flow bench times and counts
       what that build made.
     - wake at every corner with the gate-level sequencer, and the flow bench
     - held: `make flow` built the netlist before signoff started, wake ran with it at every corner,
       and the flow bench read 8.894 ns setup, 0.126 ns hold and no violation (CI run of commit 4b8103e)
   * - 15
     - The 70 us waits leave about -1.4e-4 of each step, a -0.02% bias in the long dcgain bench, so a
       shorter bench that extrapolates the true final value would differ from it by twice the 0.01%
       tolerance.
     - blocks the bench-shortening check
     - Compare once, outside CI, against waits of 130 us (`make compare`).
     - dcgain at tt and over the 20 samples, short against long
     - held: short minus long -0.0010% at tt, +0.0002% on the mean of the 20 samples (make compare, commit cb01583)
   * - 16
     - A level at 0 V input is not settled after the precharge, because the OTA1 offset charges K1,
       K4 and Cu each cycle (about 9/4 Vos1 at the output, sigma about 0.55 mV), so a slope from 0 V
       to +0.3 V has about 0.18% sigma against the 0.15% row.
     - blocks dc_gain_sigma (a false miss)
     - The gain is always taken between two settled levels of opposite sign, so the offset cancels,
       and the short bench is compared over the 20 samples as well as at tt.
     - dcgain's 20 samples, short against long
     - held: sigma 0.0506% short against 0.0510% long (make compare, commit cb01583)
   * - 17
     - The model takes gain, settling, noise and switch resistance from block runs of the same
       cells, so a slip in those cells is followed by the model and agreement_db stays near 0 dB. A
       slip in the drawn OTA's schematic never reaches the simulations, and pushing the noise past
       200 uV would need the OTA's noise up six times, which also stops it settling. The model
       bench's rerun at three corners costs 750 to 900 CPU-seconds.
     - blocks the model fault, costs CI budget
     - The model fault is a switch of lewsc_biquad.spice on the wrong phase, which the charge
       equations do not look at, and its rerun is counted in the CI budget.
     - the model fault at every corner (fault-circuit-model), the CPU summary
     - held: the phase slip in tests/faults/lewsc_biquad_phase.patch read agreement_db 6.77 to 7.17 dB
       at tt, slow and fast against 0.0030 to 0.0068 dB without it, and the whole CI run summed
       7,980.6 s of ngspice analysis time in 64 runs, the longest 571.3 s, and 73 s of CPU in the flow (CI run of commit 4b8103e)
   * - 18
     - At fsel = 1 the banks are reset to vocm every cycle, so each phase moves the charge of the
       whole output level: at +-0.3 V differential OTA2 moves 1.2 pC on phi1 (OTA1 0.9 pC) from its
       4 uA output branch, 300 ns of slewing in a 470 ns phase, for about +0.8% of DC gain at fast.
     - blocks fsel_dc_gain and fsel_thd
     - fs raises the output-branch and sink currents of both OTAs by 5/3 through lewsc_bias (the
       iref master split in two, the lines that must not move held by their own switched legs), and
       fsel = 0 keeps the currents as measured; the model's settling takes each OTA's slew limit.
     - fsel (`gain_error_pct`, `fsel_thd_dbc`, `fsel_slew_ns`) at every corner; the 25 kHz rows
       before and after
     - held: fsel_dc_gain -0.101%, -0.113% and -0.379% at tt, slow and fast (within 0.5%), fsel_thd -83.8 dBc or better, slewing 143 to 199 ns at +-0.3 V in the model; the 25 kHz figures moved by at most 0.001 dB and 0.016% (CI run of 2741430)
   * - 19
     - A 33-unit bank behind one lewsc_tgate at 9.1 kOhm (slow) has Ron·Cs = 45 ns, 90 ns for its
       two gates in series, about 3 time constants a phase: +1% DC gain at slow and f0 1 to 1.5% low.
     - blocks fsel_dc_gain, costs fsel_tester_f0
     - Every bank plate keeps Ron·Cs within 12 ns at slow: its lewsc_tgate takes 2 fingers for an
       11-unit left plate, 4 for a 33-unit one, 3 for rf1 (22 units) and 8 for rf2 (66 units).
     - fsel (`gain_error_pct`, `gain_100k_db`) at slow, fseltest (`tester_f0_error_pct`), the
       model's `fsel_switch_rc_ns`
     - held: fsel_dc_gain -0.113% and fsel_response_100k -3.028 dB at slow; fsel_tester_f0 -1.98% at slow but -2.96% at fast, open in signoff/pending: the tester's 10 pF on atest is the cause (f0 -0.27% with 0.1 pF, own rerun of the fast record), not the banks' settling (CI run of 2741430)
   * - 20
     - The banks add always-on stages (synchroniser, gated lines and their end stages) of 6 to 10 nA
       each at fast, 100 C, against the power-down goal of 0.5 uA.
     - blocks the power-down goal
     - The bank logic was cut to two flops and four gated lines (56 transistors in lewsc_clkgen),
       each built as the present stages are (static flops with long-channel keepers, reset while en
       is low); the goal itself belongs to the gated sequencer.
     - wake at fast (`powerdown_ua`), clkgen (`powerdown_fsel_ua`)
     - powerdown_ua 1.841 uA at fast against 1.727 uA before the banks (0.114 uA more, the 2 uA row held); the 0.5 uA goal belongs to the gated sequencer, not built here (CI run of 2741430)
   * - 21
     - About a hundred more transistors in every whole-filter run take teststep at fast over 600 s,
       and fsel levels in the dcgain runs add about 1,000 CPU-seconds, for about 10,700 before tools.
     - breaks the 600 s run and the CPU budget
     - The fsel rows have decks of their own at three corners (fsel, fseltest), starting at fsel = 1
       from the precharge; fsel stays out of dcgain and the 25 kHz test step; the fsel deck doubles as the model's
       transistor run at fsel = 1; lewsc_clkgen was cut by 38 transistors. The netlist grew by 143
       transistors, not a hundred. Shorter test steps (N = 24 and 16) were run against the 40-cycle
       form and dropped: N = 16 missed test_step at every corner.
     - the CPU summary of the clean-clone CI run
     - open: the CI run of 2741430 summed 27,879.3 s of analysis time in 76 runs, the longest 1,732.6 s, in 4,115 s of wall time (ci:cpu_budget in signoff/pending)
   * - 22
     - A mode change cannot settle in a promised 20 us: with a 10 kHz tone the two settings' states
       differ by 56 mV, which the 25 kHz poles take about 37 us to bring within 1 mV.
     - blocks the pin's promise
     - The pin promises settling as the new setting's own response; fsel_mode_glitch holds the
       differential glitch at +0.15 V to 1 mV, both ways, at a clock edge and mid-phase,
       and the datasheet shows the tone case.
     - fsel (`glitch_mv`, `glitch1_mv` to `glitch4_mv`) at every corner; `make modechange`
     - open at fast: fsel_mode_glitch 0.450 mV at tt and 0.412 mV at slow, 9.71 mV at fast (R5; signoff/pending); the tone case settles within 1 mV of a fsel = 0 run 28 us after the change (make modechange, tt, the datasheet's plot)
   * - 23
     - Idle banks parked on vcmi add 26 pF to the 25 pF that vcmi charges during pre, so pre covers
       2.4 instead of 5 time constants and wake grows from 7 to about 11 us.
     - costs wake margin
     - Left plates park on vocm; right plates park on vcmi (kpark), where their reset phase puts
       them, so that joining and leaving move no charge (R4); the stiff precharge replica of vcmi is
       sized for the banks' load (1.5 times the resistor's current at fs = 1), and each bank joins on
       phase 1 from its reset state.
     - wake at every corner with fsel = 0 (`wake_us`, `vcmi_v`), the fsel deck's start from the
       precharge at fsel = 1
     - held: wake_us 6.998 us at every corner with fsel = 0, vcmi 0.349, 0.373 and 0.321 V at tt, slow and fast; the fsel deck's levels from the precharge read fsel_dc_gain within 0.38% (CI run of 2741430)
   * - R1
     - CI spent about 12,500 CPU-seconds in simulation (dcgain 23 runs of about 320 s, teststep up to
       1,000 s a run), which is about 105 minutes on a 2-core machine against CI's 120.
     - blocks CI on a smaller machine
     - dcgain splits each step so that the poles' ringing cancels and fits the remainder with the
       known poles, response fits its levels and tones, teststep measures one step with N = 40, and
       the OTA's own extraction merges its fingers into one device per transistor.
     - the CPU summary of each CI run (benches/cputime.py), and `make compare` for the accuracy
     - held: 7,980.6 s of ngspice analysis time in 64 runs, the longest 571.3 s, and 73 s of CPU in the flow (CI run of commit 4b8103e)
   * - R2
     - wake_us took the last clock sample outside its band, so it read up to one period short of
       the first sample that the ADC sees settled.
     - costs margin on wake_time
     - wake_us is the first sample from which every current and the sampled common mode stay inside
       their bands.
     - wake (`wake_us`), tests/test_post.py
     - held: wake_us 6.998 us at every corner and crossing
   * - R3
     - Stability was shown in normal mode only, while in test mode outp also carries the atest gate
       and 10 pF.
     - can hide a test-mode ringing
     - The stability bench runs OTA2 again with the atest gate and 10 pF in both phases.
     - stability (`pm_dm_test_deg`, `pm_cm_test_deg`)
     - held: pm_dm_test_deg 90.2 deg or more, pm_cm_test_deg 98.3 deg or more
   * - R4
     - Both plates of an idle bank parked on vocm, as planned, would move its right plate between
       vocm (0.6 V) and vcmi (0.35 V) at each change of fsel: 88 units a side, about 3.3 pC a side
       into vcmi and out of vocm, on lines that the filter's own plates sample.
     - costs fsel_mode_glitch
     - Right plates park on vcmi on phase 2 (kpark), the state their reset leaves; the precharge
       replica carries the parked banks' load at both settings (case 23).
     - fsel (`glitch_mv`), wake at every corner
     - held: fsel_mode_glitch 0.450 mV at tt and 0.412 mV at slow (fast: R5); wake as case 23 (CI run of 2741430)
   * - R5
     - A change of fs steps vbn, and each OTA's common-mode loop takes 6 to 8 periods to move cmg after
       it, so the outputs' common mode first carries the whole step (0.24 V at fast).
     - blocks fsel_mode_glitch at fast
     - Not fixed: a 3 us ramp of the bias switches made it worse (138 mV at fast); resetting each
       loop's sense node to vbn for one phase at a change of fs is the next fix.
     - fsel (`glitch_mv`) at fast
     - open: 9.71 mV at fast (CI run of 2741430); 16.2 mV with the step at the start of phase 2 and 138 mV with the ramp, both in own runs of the fsel deck at fast
   * - R6
     - The fsel pin rows promised no glitch; both outputs' common mode steps by tenths of a volt (R5).
     - misleads users
     - The rows state the step and the unmet glitch.
     - both pin rows
     - held: rows rewritten; step open (R5)
