Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures are from the
schematic unless an entry says otherwise.

OTA and bias
------------

Precharge replicas missed their lines
   The 10x replicas that drive the bias lines during pre missed them by 20 to 37 mV at fast. Their
   switches sat in the PMOS sources, so the switch drop cut the mirrors' source-gate voltage. The
   switches now sit on the drain side, and every line ends pre within 3.3 mV of its settled value.

vcmi low, hidden by the bench mirror
   vcmi came out 10% low, which a 2 um long bench NMOS mirror hid by delivering 5.6 uA instead of
   5 uA through channel-length modulation. The bench mirror is now 10 um long (within 1% of 5 uA)
   and the vcmi resistor was resized.

Noise bench reading vcmi noise as input noise
   The first noise bench gave the pair 0.4% of the noise, because the input source was referenced to
   vcmi while the other input was grounded for AC, so vcmi's noise appeared as differential input.
   Both inputs are now tied to vcmi for AC.

False operating point of the common-mode servo
   At fast the bench's common-mode servo found a second operating point, with the CMFB gate at
   -10 V and the outputs near ground. The servo is now bounded to the rails.

Common-mode offset from a plain vbn diode
   A plain diode for vbn left an 11 mV output common-mode offset, because its drain-source voltage
   did not match the sinks'. The replica is now cascoded like the sinks, and the offset is under
   3 mV.

Wide single fingers
   Single fingers wider than about 20 um raise the threshold by 0.1 to 0.2 V in this model, so the
   input pair is drawn as 10 um fingers.

Clock generator
---------------

Delay element that got faster when made longer
   The first non-overlap delay had an always-on long NMOS in series with the switching device. Its
   channel charge shared with the delay node, so the node fell in 0.3 ns and a longer channel made
   it faster still. The long-channel device is now the switching transistor itself.

Gate tunnelling in power-down
   The first cut drew 0.37 uA in power-down at fast, partly through gate tunnelling of always-on
   resistor gates (17 nA each) and 4 um2 MOS capacitors (16 nA each). The resistor gates were
   removed and the capacitors shrunk to 1 um2.

Simulation time of the standard-cell clock generator
   The first clock generator was built from kit standard cells, six of them flip-flops, about 260
   transistors or half of the filter. In a transient of the whole filter it took 80% of the CPU
   time (122 s for 30 us, against 25 s with ideal phases), because ngspice evaluates every PSP
   device at every iteration and the cells' fast internal edges add iterations. It was redrawn
   with 110 transistors of its own (13-transistor static flip-flops, a counter whose clock stops
   once pre has ended, and the delay inside the line drivers), which runs the same deck in 46 s and
   draws 0.12 uA in power-down at fast instead of 0.32 uA.

Shared delay device in the redrawn phase starts
   A long PMOS shared at the top of both start gates dumped its channel charge into the start node,
   so a longer device gave a shorter gap. The long device now sits next to the output, gated by the
   feedback line.

Counter clock gate taken from a latch's inner node
   The gate ended the counter's clock pulse before the second synchroniser stage had switched, and
   pre came out 4.011 cycles long. The gate now takes the flip-flops' outputs.

Positive feedback on the start ramp
   Feedback added to sharpen the start ramp tripled the Newton iterations of the whole-filter run.
   It was removed.

Test block
----------

Polarity latch at its balance point in power-down
   At ff, 1.14 V and 100 C the wake bench drew 60 uA in power-down, all of it in the polarity latch
   of lewsc_test (a kit sg13g2_dlhq_1). phi1 is held low in power-down, so nothing ever wrote the
   latch, and the operating point left both of its inner nodes at mid-rail with both inverters
   conducting. The latch is now the kit's sg13g2_dlhrq_1 with its reset on test_en, so it holds 0
   whenever the test mode is off, the same value as the sequencer's polarity in reset.

Benches
-------

Block currents
   The plan takes the bias currents with ngspice's `.probe` on the instance terminals, but
   `.probe` reaches only top-level instances and the OTAs sit inside the biquad. The wake bench
   therefore sums the drain currents of the devices that connect each block to vdd.

Newton stalls at clock edges
   With ngspice's default current tolerance, no node shunts and a 100 ns step limit, about half of
   the tt mismatch samples of the dcgain bench stopped with 'timestep too small' at a rising clock
   edge (trouble at clk or vocm), and the slow response run failed its operating point. The failure
   stayed at the same edge when the clock moved by 0.3 ns, so it was the circuit's edge and not a
   pair of close breakpoints, and more Newton iterations per step or a minimum breakpoint spacing
   did not cure it. The whole-filter benches now run with 1 Tohm node shunts, a 10 pA current
   tolerance and a 50 ns step limit, which ran every failing sample tried (2, 7, 8, 14, 15). The
   shunts and the tolerance moved the DC gain of samples 5 and 6 by 0.003% and 0.005%. reltol =
   1e-3 instead of 1e-4 moved the DC gain of five samples by at most 0.011% and runs three times
   faster.


Stretch row in the pending list
   The pending list first held a row for thd, which no bench measures yet. thd is a stretch row, so
   signoff prints it as not measured and fails nothing under it, and it failed the run for the row
   itself ('nothing fails under the pending row'). The row was removed; thd stays in the results
   table as not built.

CI wall time
   The first clean-clone CI run took 2119 s against the 30-minute aim. signoff starts the runs in the
   order of the limit rows, so the three teststep runs, about 1000 s each at N = 100, started after
   the 23 dcgain runs and ran alone for the last 1100 s. N is now 70, the 70 us settling wait of
   the other benches, and a teststep run at tt takes 766 s alone. The step response rings with a
   9 us envelope, so 70 us leaves about 0.09 mV of a 150 mV step: step_error_pct at tt moved from
   +0.063% (N = 100) to -0.125% (N = 70), against a 2% limit. Shorter dcgain windows (5 samples
   instead of 10) were tried and dropped: they moved gain_error_pct at tt from -0.183% to -0.231%,
   the same ringing, for less than a minute of CI time.

Extrapolated levels that missed the waited ones
   The first short dcgain bench fitted each 20 us level on its own, from 2 us after the step, and
   gave -0.103% against -0.161% from levels that waited 130 us (tt, schematic). Two things spoil
   a short fit. The first samples after a 0.6 V step carry slewing and the OTAs' gain at large
   swings, which no linear two-pole model describes, and a window that ends while the ringing is
   still tens of millivolts amplifies the few microvolts of sample noise left by reltol = 1e-3.
   On the 130 us record, fits over the first 20 us of each level moved by 0.4 mV as the start
   moved from 1 to 8 us. Both levels now share one pair of fitted poles, the fit starts 6 us after
   each step, and each level lasts 40 us. On the same record, fits over 40 us started from 4 to
   8 us after the step stay within 0.007% of the waited gain.

Free fits that drifted over the mismatch samples
   With the extracted OTA, the 40 us fits of five mismatch samples differed from their 130 us
   levels by up to 0.012%, scattered in both directions, because 34 samples of a ring that is
   still some millivolts high leave the fitted poles loose. dcgain now splits each step so that the
   ringing of the known poles cancels (0.9452 of the step, 0.0337 after 28 periods, the rest after
   29) and fits the remaining tens of microvolts with those poles fixed. The first level needed its
   later parts one period earlier (27 and 28 periods), because the filter sees the end of pre one
   period ahead of an input step at the same edge: with the parts at 28 and 29 it still rang by
   1 mV, with 27 and 28 by tens of microvolts. Over the 20 samples the largest difference to the
   130 us levels is now 0.0013%.

Extraction written in another order on every build
   Magic numbers the extracted capacitors in another order on each run, so every build gave the
   solver another matrix order. A clean-clone CI run of commit 2ffd38c, whose circuit equals that of
   the passing run of commit cb01583, lost dcgain sample 7 to 'timestep too small' at a clock edge
   (41 us, node clk), the failure of the entry on Newton stalls above. The project's netlist step now
   sorts the capacitors by their nets, so every build writes the same netlist.

Simulation time that moved between CI runs
   The CI run of commit f144090 summed 7,151 s of analysis time, above the 7,000 s budget, with a
   teststep run of 591 s, while the same dcgain deck had taken about 145 s a run in an earlier CI
   run and 190 to 210 s in this one. The dcgain levels were cut from 40 to 36 us, which leaves the
   six samples after the last part of the step that the fit with known poles needs, and the
   response levels and tone waits from 20 to 14 us. Against the 130 us runs they stay within
   0.004% on any dcgain sample and 0.001 dB on the response, and the next CI run summed 5,597 s.

Finger-by-finger extraction
   Magic extracts each gate finger as its own device, 118 transistors for the OTA's 35, and a
   dcgain run at tt took 236 s of analysis time against 192 s on the schematic (23% more). The
   simulations now use the project's own extraction (layout/extract.tcl with Magic's
   `ext2spice merge conservative`), one instance per transistor with m equal to its finger count,
   which keeps all the wiring capacitance and passes the same LVS. The same run then took 129.8 s
   against 132.1 s on the schematic.

Test step taken across the wake transient
   The first one-step teststep took the step between the first two half-periods. atest is single
   ended, so it also carries the output common mode, which is still recovering from the wake
   during the first half-period and moves by tens of microvolts over tens of microseconds after
   every toggle. No two-pole fit describes that, and the short run gave +0.75% against +0.04% from
   130 us half-periods. The bench now takes the step between the second and third half-periods,
   where each level follows a toggle of the same kind and the common-mode disturbance cancels in
   the difference.

Test step too short to fit
   With N = 25, two runs of the same circuit at tt, whose extracted capacitors Magic had written in
   another order, gave step errors of -0.001% and -0.191%, although their sampled records agreed
   within microvolts. Each fit took 19 samples of a ring still tens of millivolts from its level, so
   the fit magnified the solver's microvolts into a third of a millivolt. With N = 40 two such
   runs gave +0.016% and +0.040%, against +0.006% from 130-cycle half-periods, for about 160 s
   more analysis time a run.

wake_us one clock period short
   The first wake_us was the last clock sample outside its band. The ADC first sees a settled
   output one sample later, so the figure was up to one period short. It is now the first sample
   from which every current and the sampled common mode stay inside their bands, which moved the
   tt figure from 5.998 to 6.998 us.

String comparison in the stability deck
   The test-mode branch of the stability deck was never taken, because it tested a string variable
   (`if $mode = test`), which ngspice's control language did not match. The loop now runs over a
   number (`foreach testmode 0 1`).

Devices renamed by the extraction
   wake summed the OTA currents of named devices (`@n.xdut.xbq.xota1.xmt...`) and otanoise grouped
   the noise by device name. Magic's extraction renames and splits every device, which would have
   voided both benches with the layout key. Both now find each device's role from its nets in the
   netlist that signoff writes into the run folder (benches/roles.py).

Test step over the 600 s limit under load
   In the CI run of commit 3cd9aef the teststep run at fast took 618 s of analysis time, with eight
   runs side by side, against 473 s beside two others. The record holds 47,000 time points, most in
   the first 20 ns after each clock edge, where the test logic and the injector switch. A shorter
   first half-period (n = 12, then 40) cut the points by 23% but moved the step by -0.019%, away from
   the 130-cycle reference (-0.032% against -0.013%), so it was dropped. A transient tolerance of
   trtol 10 or 14 changed neither the points nor the figures. signoff then got four cores at most; at stage 2 it takes every core (charger corner, below).

Layout
------

Mirrored tap corners
   The tap procedure assumed x1 < x2, so the mirrored calls drew contacts past the tap (NW.e, pSD.a,
   Cnt.c, Cnt.g2, M1.c1). It now orders the corners.

Tap strips over the ring
   The inner ptap strips overlapped the outer ring's contact strip and gave irregular contacts. The
   strips now stop at the ring's inner edge.

Small gate pads
   The generator's 0.28 x 0.29 um Metal2 pads on the 0.5 um cascode gates fail M2.d (0.144 um2
   minimum area). They are lengthened to 0.54 um.

TopMetal1 tab near the MIMs
   The cms tab between the two CSN units sat within 0.38 um of both MIMs (MIM.e). The two units
   moved apart to leave a 3.0 um gap.

N+ near the switch well
   The switch NMOS sat 0.6 um from the switch n-well (NBL.e, from the nBuLay that the deck derives
   from NWell). The NMOS row moved down to leave 1.0 um.

Port labels on cuts
   Magic moved labels placed on tap and via cuts onto the cut layers, where LVS did not see them as
   ports. They now sit on plain metal.

Wire loads of the schematic
   The schematic's cparasitic estimates failed LVS as ideal elements once the cell was drawn. They
   were removed, since the extraction carries the wiring. The extraction gives 53 fF on each fold
   node and 119 fF on the tail against the estimates of 10 and 20 fF, mostly coupling to the tail,
   vbn and the inputs.


Model
-----

Input capacitance read through the open loop
   The first model bench drove the OTA's inputs in antiphase with the outputs free and read 2.6 pF
   on each input at tt. The open loop puts the output at about 1,000 times the input, and the
   extraction's output-to-input coupling carried that swing back as a Miller current. In the filter
   the outputs hold while the inputs move, so the bench now shorts both outputs to ground for that
   AC run only (1 F, 1e-18 F at DC and in .noise). The reading fell to 1.14 pF, mostly the pair's
   gate capacitance.

Netlists that missed a changed child
   Every xschem netlist carries its children, lewsc_tgate above all, but make rebuilt a netlist only
   when its own schematic changed. A slip planted in lewsc_tgate.sch never reached the benches,
   because signoff's cell file takes the first definition of lewsc_tgate, which came from the stale
   lewsc_bias netlist. Each netlist now depends on every schematic.

Paths that ngspice lowered
   In a copy of the project under a folder with capital letters, otanoise failed with "no such
   device". ngspice lowers the case of a control line before it runs its backquoted command, so the
   path to benches/roles.py no longer existed. The project must be run from a lower-case path, as
   signoff's own copies are.

Charger corner
--------------

Bank gates as separate instances
   The first stage-2 biquad gave every bank plate its parallel lewsc_tgate instances as separate
   instances, 96 gates or 192 transistors. The response deck at tt took 393 s of analysis time
   against 255 s before the banks, with the same 18,600 time points, because ngspice spends about
   92% of a run evaluating devices (its matrix load time) and every PSP device costs the same at
   every iteration whether it switches or not. The parallel gates of one plate are now one
   lewsc_tgate with that many fingers (fingers = N draws N gates as one device pair each), 28
   instances in all, which ran the same deck in 311 s beside a 242 s run of the old netlist. xschem
   writes no parameter on a top-level .subckt line, so the Makefile adds the fingers default to every
   copy of lewsc_tgate's netlist. The drawn OTA still passes LVS with it.

Cost of an idle transistor
   With `rusage all`, the old netlist took 233 s at tt, the same netlist with 112 idle transistors
   added 281 s, and the banks with their 28 gates 283 s (6.6% more iterations than the old netlist,
   and 13% more load time an iteration). Every transistor in the filter is evaluated at every
   iteration, so each always-on stage of the fsel logic is paid for in every bench.

Stage-2 netlist over the CPU budget
   The first complete stage-2 netlist (banks, a first synchroniser with four flops and six gated
   lines, lewsc_bias with its fsel switches) had 489 transistors against 308 before, 59% more, where
   the plan had counted about a hundred. Truncated copies of the dcgain deck (14 us) and the teststep
   deck (20 us), run side by side with the old netlist's, took 1.45 and 1.64 times as long (62.9 s
   against 43.3 s and 227.7 s against 138.5 s of analysis time): 12% more iterations and 30 to 47%
   more load time an iteration. A whole teststep run at tt took 1,559 s of CPU beside eleven other
   runs. Two changes followed. lewsc_clkgen lost two flops and two gated lines (below), 38
   transistors. The fsel bench runs its own deck as the model's transistor run, so the separate
   35 us filter run at fsel = 1 went. A shorter test step was tried and
   dropped: with the stage-2 netlist at tt the 40-cycle form read step_error_pct -0.071% (1,559 s of
   CPU beside eleven runs) and a 24-cycle form +0.030% (820 s beside four), but in the CI run of a
   16-cycle form the step read +2.22% at tt, -1.23% at slow and +5.92% at fast (test_step, within 2%),
   which points to levels too far from settled for the two-pole extrapolation (not examined
   further), and each run still took 684 to 767 s beside seven others. teststep keeps N = 40 and
   runs above 600 s. The CPU summary of the CI run is in the README.

A second bank copy that was not needed
   The first synchroniser took fsel on the rising clock edge, again on the falling edge (fs), then
   twice more for the banks: fs_a on the fall of phi2d for the K1 and K4 banks and fs_b on the rise of
   phi2 for the K5 and K6 banks, so that the latter joined half a cycle later, on their reset phase.
   Since an idle bank's right plate is parked on vcmi and its left plates on vocm on phase 2, an idle
   bank already sits in the state that its reset phase leaves, and a K5 or K6 bank may join on the
   same phase 1 as the K1 and K4 banks. fsel is now taken on the falling clock edge (fsel1) and on the
   next fall of phi2d (fs, half a period later, which also switches lewsc_bias), and one pair of
   phase-1 lines serves all four banks. A version that took fsel1 on the rising edge left fsel1 only
   3.7 ns ahead of the fall of phi2d at slow (clkgen bench), hence the falling edge. The final
   generator ran in an own unloaded deck at tt (fs changes 1.3 to 1.6 ns after phi2d falls and
   about 10 ns before phi1 rises, no short pulse on any bank line but the phase 1 that en cuts); the
   clkgen bench of `make sweeps` was not run on it.

Idle banks parked on vcmi, not vocm
   The plan parked both plates of an idle bank on vocm. Its right plate then moves from vocm (0.6 V)
   to vcmi (0.35 V) when the bank joins and back when it leaves: 88 units a side at 0.25 V, about
   3.3 pC a side into vcmi and out of vocm at every change of fsel, on lines that the filter's own
   plates sample. The right plates park on vcmi instead (kpark, on phase 2 while the bank is idle),
   where their reset phase puts them, so joining and leaving move no charge. vcmi then charges the
   parked banks during pre at fsel = 0 as well, so the stiff precharge replica was sized for the
   banks' load at both settings (wake at the three corners with fsel = 0, and the fsel deck's start
   from the precharge at fsel = 1).

A bias step that the common-mode loops could not follow (open)
   lewsc_bias switches the OTAs' currents between 1 and 5/3 as a step at each change of fs. In the
   fsel deck at fast, the outputs' common mode fell from 0.600 V to 0.365 V on the first sample
   after each change from 1 to 0 and rose to 0.776 V after each change from 0 to 1, and the
   differential output moved by 16.2 mV (fsel_mode_glitch, at most 1 mV; 1.01 mV at tt). Each OTA's
   sinks are split between vbn and the common-mode loop's cmg, which settles near vbn; a change of
   fs moves vbn at once, while cmg, a node held by the sense capacitors, follows only through the
   refresh capacitors, a third of the way each period. Until it has, the outputs' common mode
   carries the whole change of vbn. A first fix fed the bias switches ramps of about 3 us from weak
   long-channel inverters into 1.2 pF: the half-open gate switches of the current compensation then
   sent vcmi and vbnc astray, the common mode fell to 0.05 V and the glitch read 138 mV at fast, so
   the step was kept. With fs moved into the gap before phase 1 (the bank copy above) the CI run
   read 9.71 mV at fast, 0.450 mV at tt and 0.412 mV at slow. The next fix is to reset each loop's sense node to vbn for one phase at a
   change of fs, which needs a pulse line from lewsc_clkgen and two gates; it is not built, and the
   row stays in signoff/pending.

The held level read on a ringing tail
   The first fsel deck stepped from -0.3 V to the held +0.15 V 18 us before the first toggle, and
   the glitch was taken against a level fitted over that hold. The 0.45 V step left a slow tail of
   about 0.6 mV that the two-pole fit did not describe, so a 0.8 mV departure at a toggle read
   1.03 mV. The deck now holds -0.3 V and then +0.3 V for the DC gain, so the held level follows
   +0.3 V and the filter moves by only 0.15 V into it.

A deck that printed no supply
   The fsel deck wrote `$&vdd` into its times file for the power figure, and ngspice stopped with
   "&vdd: no such variable" after the whole 105 us run, because a .param is not a vector until a
   .csparam copies it. The deck now has `.csparam vdd`.

The tester's load at the 100 kHz corner (open)
   At fsel = 1 the tester procedure read f0 1.9% low at tt and slow and 3.0% low at fast
   (fsel_tester_f0, within 2%), while the normal mode's response at 100 kHz stayed within 0.04 dB of
   the z-domain value. The fast test record of the CI run, rerun with 0.1 pF on atest instead of the
   tester's 10 pF, read f0 -0.27% and Q -0.18%: OTA2 charges the tester's load through the atest gate
   in every phase, which at the 100 kHz corner slows the sampled poles. A test-mode buffer, or more
   OTA2 current in test mode at fsel = 1, is the fix; neither is built, and the row stays in
   signoff/pending.

A mismatch sample that stops with the banks (open)
   In the first clean-clone CI run with the banks, dcgain's tt sample 8 stopped at 31 us with
   'timestep too small' at node clk, after the kit resistors' models warned that their voltages ran
   past vmax, so dc_gain_sigma had 19 values of 20 and failed as unmeasured. The same sample ran
   through on the netlist before the banks, whose mismatch draw covered another set of devices.
   The other 19 samples give a sigma of 0.046% (at most 0.15%). The row stands in signoff/pending; the solver
   settings were not changed for one sample, since they set every bench's accuracy and time.

The first clock generator of the banks
   A first cut with 144 added transistors kept the bank state in latches with weak keepers. In the
   whole filter at fsel = 0 one latch flipped itself about 52 us into the response run, a bank
   switched on, and gain_25k_db read -1.16 dB; with fsel high from the start the run stopped with
   "timestep too small" at clk on the first edge after en. The generator was redrawn from the
   static flop that en already uses, reset while en is low, and the fsel deck starts en 1.5 us into
   the run, away from a clock edge.

Sequencer
---------

Kit flip-flops that stop the solver
   On the routed netlist, ngspice's transistor models returned NaN as soon as the kit's flip-flops
   toggled, and the run stopped with "timestep too small". Three sg13g2_dfrbpq_1 alone repeat it in
   seconds. Tighter charge tolerance and a relaxed truncation error (chgtol 1e-16, trtol 1) carried a
   22 us run through but not a 40 us one. The gate-level sequencer therefore sits only where it is
   held in reset (the wake bench, for its supply current), and the test-step bench keeps it in
   d_cosim.

Sequencer leakage against its budget
   The plan gave the gated and reset sequencer 0.2 uA of the 2 uA power-down limit. The routed
   netlist has 93 cells and draws about 1.28 uA at fast (1.26 V, 100 C), nearly all of it leakage,
   so the power-down current at fast rose from 0.45 uA to 1.73 uA and the margin to 0.27 uA.
