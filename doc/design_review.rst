Design review
=============

Review of the plan
------------------

The plan was reviewed before design work by reviewers who had taken no part in it and were given only the requirements and the plan. They worked concrete cases by hand, recomputed the budgets and reported faults only where they could show a failing case. The table keeps each finding, what the plan now does about it, and the bench or test that covers it. A finding whose cover is not built yet says so.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The OTA noise term was referred to the input through the integrator gain instead of the feedback factor, ten times too large. A noise factor of 2 then read 35 uV against the 30 uV limit on a circuit that meets it.
     - high
     - The OTA term is the summing-node noise at the opening of p1a, (4/3)(1+n)kT·β/(C_L·OSR)·(1 + Cp/Cs1)², with n taken from .noise of ota1. The budget is 21.6 uV.
     - noise bench (row noise) and the unit test of the estimate, which reduces to (4/3)(1+n)kT/(Cs1·OSR) without an external load
   * - 2
     - A 16 MHz bandwidth was an open-loop figure. Taken as the loop crossover it is 10 MHz at typical and 6.9 MHz at the slow corner, below the 8 MHz bar.
     - high
     - gain_db, ugb_mhz and pm_deg are the OTA's open-loop response into the p1 load. ota1 is sized for about 25 MHz open loop, so both readings clear 8 MHz at the slow corner.
     - ota1_loop (rows ota1_gain, ota1_ugb, ota1_pm), which also prints the loop crossover
   * - 3
     - For u = -0.4 V and a +0.8 V decision the feed-through first drives the INT1 output 0.4 V the wrong way, so it travels 0.7 V a side. Settling to 0.1 % took 192 to 210 ns at the slow corner against 190 ns available.
     - medium
     - Tail of 30 uA for 19 V/us, loop crossover of at least 11 MHz at the slow corner, switch resistance under 5 kohm in p1.
     - int1_step bench on exactly that step, with the bias cell, clock generator, int2 and the adder as load (project row int1_settling at every corner, at its worst crossed corner in CI and at every crossed corner with `make crossed`)
   * - 4
     - The plan took 70 dB as the limit of the loop. That holds only for NTF = (1 - z^-1)². A resonator g = 2.0e-3 moves the zeros to 11.5 kHz and gives 73.4 to 74.1 dB at -6 dBFS over five tones.
     - medium
     - The 6 fF resonator Cg is part of int1. The model row stays locked and is expected to stay unmet by about 1 dB.
     - open: the model bench (row model_sndr) is not built yet
   * - 5
     - No bench looked at stability in the hold phase. In p2, ota1 sees a feedback factor of 0.92 and a light load, so its crossover moves up 4.5 times and the margin fell to 38 to 46 degrees. ota2 and ota_sum behave alike.
     - medium
     - ota1 is held to 55 degrees in both phases, and ota2 and ota_sum report the lower margin of their two phases. The folding-node pole sits at 52 MHz or more.
     - ota1_loop (row ota1_hold_pm), ota2_loop and sum_loop (rows ota2_pm, sum_pm and the cm_pm rows)
   * - 6
     - The CMFB control node and the summing nodes touch only capacitors and switches, so .op leaves the OTA outputs at a rail and every small-signal figure comes from triode devices.
     - medium
     - Each AC and noise deck settles the clocked circuit in a transient, holds those nodes through about 1 Tohm and prints the output common mode.
     - every AC and noise deck, which prints no figure when the output common mode is more than 20 mV from vcm
   * - 7
     - About 330 devices and 450 time points a clock give roughly 10.5 CPU minutes for one modulator transient, and 12 of them on 8 cores take two waves of 21 minutes, leaving CI no slack.
     - medium
     - The modulator transient must stay under 7 CPU minutes, with deliberate step control and only the needed vectors saved.
     - modulator bench, whose CPU time at typical is recorded in the README
   * - 8
     - At the slow corner vdd settles at exactly 1.62 V, so behind any series resistance it never passes 1.62 V and the start-up measure finds no crossing.
     - medium
     - The start time is computed from the ramp as ramp × 1.62/vdd.
     - startup bench at every corner and ramp (rows startup_time, startup_stuck)
   * - 9
     - A vcm and vcmi divider draws vdd/R, so on a 1 ms ramp it needs 80 us at typical and 162 us at the fast corner to come within 2 %, which would fail the start-up row.
     - medium
     - The divider is its own cell, refgen, and is not a bias branch.
     - startup bench, whose deck lists the branches it measures
   * - 10
     - Reset was said to clear CH and the SR latch, but the adder and the comparator had no reset port.
     - low
     - Both blocks have a reset port.
     - modulator bench, which starts from reset
   * - 11
     - Shorting Ci1, Ci2 and CH during reset puts each OTA input at vcm, 90 mV above the range of the lvt pair at the slow corner, and pushes about 4.6 uA of charge into vcmi.
     - low
     - Reset shorts the two outputs together and the two input nodes together.
     - modulator bench
   * - 12
     - When the NAND SR latch flips during p1, bit and bitb are both high for a gate delay and refp is joined to refn through Cs1. An asynchronous reset release can cause it on the first clock.
     - low
     - The DAC drives are p1·bit·¬bitb and p1·bitb·¬bit, and reset is taken in and released on falling edges of clk.
     - modulator bench
   * - 13
     - A 1 ms ramp to 1.98 V is at 1.66 V, not 1.69 V, 20 us after it passes 1.62 V.
     - low
     - Mirrors are sized to hold 2 % from 1.66 V to 1.98 V.
     - startup bench
   * - 14
     - The first-integrator OTA rows are judged in a configuration of kind models, which simulates the schematic. If wiring at the folding nodes took the phase margin from 58 to 52 degrees after extraction, the row would still pass, and a layout with DRC errors or an LVS mismatch would pass every row.
     - high
     - int1 and ota1 are drawn, and signoff/int1.toml, a configuration of kind analog, runs DRC, LVS and extraction on both, the four ota1 rows (gain, bandwidth, phase margin and hold-phase margin) on the extracted ota1 at every corner, and int1's settling on the extracted int1. Every other configuration simulates int1 and ota1 extracted as well. A planted layout fault (one Ci1 unit mapped to the other side) must fail its LVS.
     - signoff/int1.toml in CI: on the extracted ota1 the hold-phase margin reads 68.7 degrees at slow against 68.0 on the schematic, the gain 63.73 dB and the bandwidth 21.97 MHz against 22.51, and the fault is caught by LVS

Review of the first cut
-----------------------

The first transistor cut was read as a designer would read it, its benches were rerun singly at the corners where a fault would show, and a clean-clone CI run was made. Each finding below is a repair with its own test or run. The figures are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The noise bench referred ota1's flicker noise through the static gain of int1, which weights it by (Ci1 + Cs1 + Cp)/Cs1 = 3.2, while the clocked integrator weights a slow error at ota1's input by about 1. It also counted the in-band white noise twice. The first cut read 61.1 uVrms, and 31.1 uVrms with the estimate corrected.
     - high
     - The flicker term is the part of ota1's own input-referred spectrum above its white floor, integrated from 1 Hz to 20 kHz at a weight of 1.
     - int1_weight bench, a clocked int1 with 1 mV in series with one ota1 input against 1 mV at the int1 input (project row flicker_weight, 1.017 at tt), and the unit tests of the estimate
   * - 16
     - ota1's white noise factor was 6.5, because its NMOS sinks (gm 343 uS against 207 uS for each input device) gave 75 % of the white and 87 % of the flicker noise.
     - high
     - Attempt 1 of the noise record: nfet_01v8_lvt sinks at w = 80 um and l = 4 um with the CMFB replica following, and a 46 uA tail. The estimate reads 25.5 uVrms at the slow corner and 85 C (kT/C 14.4, thermal 19.5 with n = 5.0, flicker 8.1).
     - noise bench (row noise)
   * - 17
     - The loop benches biased each OTA from a fixed 10 uA or 2.5 uA source at every corner, while the bias cell gives 0.64 of that at the slow corner and 1.56 at the fast one. With the real slow current ota1 read a 9.45 MHz loop crossover against the 11 MHz that settling needs.
     - high
     - Every block bench takes its currents from the bias cell, one cell for each instance where two loops must not couple.
     - ota1_loop, ota2_loop, sum_loop, noise, offset, comparator, int1_step, swing and int2_cm benches
   * - 18
     - INT1 left 0.53 % of the step unsettled at the end of p1 at the slow corner (1.05 % on the worst step), and y1 dipped to 0.196 V.
     - high
     - ota1 is sized for 0.65 of the typical bias current: a 46 uA tail (30 uA at the slow corner), 16 uA top sources, a 13.2 MHz loop crossover at the slow corner. The int1 switches measured under 5 kohm in p1.
     - int1_step bench (project row int1_settling, 0.0081 % at the slow corner)
   * - 19
     - At ss and 85 C ota1 held only -0.42/+0.36 V a side and ota2 and ota_sum 0.34 V, while y1 reaches 0.36 V a side for a -6 dBFS tone at 17 kHz and ota2 clipped above 0.85 of full scale.
     - medium
     - Wider cascodes and lower source-drain drops in all three OTAs. The loop coefficients are unchanged. The maximum stable input is 0.75 of full scale, where y2 reaches 0.42 V a side in the ideal loop.
     - ota1_swing and swing benches (project rows ota1_swing, ota2_swing, sum_swing), the modulator's y1_swing and y2_swing rows, and the sweeps at the maximum stable input and a -6 dBFS tone (make crossed). ota1 reads 393 mV at ss, 1.62 V and 85 C and 321 mV at ff, 1.62 V and 85 C, and ota2 455 mV at ff, 1.62 V and 85 C, all pending.
   * - 20
     - INT2's summing-node common mode was set by nothing. Reset only shorted the two nodes and Cs2's bottom plates were shorted to each other in p1, so at the slow corner the node sat 0.63 V below vcmi ten clocks after reset.
     - medium
     - Cs2's bottom plates go to vcm in p1, and reset holds the summing nodes of int1, INT2 and the adder at vcmi.
     - int2_cm bench (project rows int2_cm and adder_cm) and the modulator bench, which prints the summing-node common mode of both integrators
   * - 21
     - The start-up bench loaded the bias cell with diodes, so the mirror branches inside the OTAs and the comparator were never measured. Loaded with the real blocks, their l = 1 um mirrors moved 3.3 to 4.2 % between 1.66 V and 1.98 V, and startup_time read 79.9 us at the fast corner on the 1 ms ramp.
     - low
     - The bench loads the bias cell with the OTAs and the comparator and measures 28 branches. The OTA mirrors and tails and the comparator's bias pair are three times longer.
     - startup bench (rows startup_time and startup_stuck) at every corner and ramp, and at the crossed corners
   * - 22
     - CI had no time margin. A clean-clone CI passed in 29 minutes with each modulator transient near 28 CPU minutes, and in another run every transient timed out.
     - high
     - The modulator transient saves only the vectors its figures need and runs gear at reltol 1e-4 and trtol 7 with a 20 ns step limit, the loosest step control that kept every comparator decision right (trapezoidal integration, reltol 1e-3, trtol 30 and 70 and device bypass were tried and failed, doc/failures.md); row decision_errors guards it. With the hand-written clock generator and SR latch (finding 25) and device bypass a transient costs 22 to 24 CPU minutes in CI. The short benches were made leaner, the ota1_swing DC sweep, which the simulator's HSPICE mode solved point by point from a fresh operating point, became a transient ramp, and the crossed int1 and common-mode transients run in CI at their worst crossings only, with every crossing in `make crossed`. The clean-clone CI on commit ee54ce4 took 29 minutes on 8 cores and 91 minutes restricted to two cores. With int1 drawn and simulated extracted the clean-clone CI on commit 81cbe20 took 46 minutes on 8 cores (41 on commit ff802ca), its transients 31 to 35 CPU minutes each, and this finding is open again (pending row ci-time).
     - CI wall time and one transient's CPU time, recorded in the README
   * - 23
     - The DC error grew with the supply and the cold: ff at 1.98 V and -40 C read 4.23 and 2.55 %FS, and tt at 1.98 V read 1.106 %FS at +0.4.
     - high
     - The cause was INT2's undefined summing-node common mode (finding 20). It starts furthest from vcmi at a high supply and is restored only by junction leakage, which is smallest in the cold, so ota2 ran far from its input level through most of the measured window. With the common mode held every clock the crossed runs read at most 0.1 %FS (ff at 1.98 V and -40 C: 0.096 at +0.4 and 0.000 at -0.5). At a reltol of 1e-3 single decisions still flipped through a numerical fault in the kit cells' latches, which the modulator bench now counts.
     - modulator at ff, 1.98 V, -40 C and tt, 1.98 V (make crossed), and the modulator's retime_errors row
   * - 24
     - The resonator capacitor was drawn at w = l = 1.58 um, below the 2.00 um side that the kit's MIM generator draws, so LVS would fail on its size.
     - high
     - Cg is two units of w = l = 2.3 um (about 12 fF each) in series on each side, so g stays 2.0e-3. The NTF zeros stay at 11.5 kHz (11.2 to 11.9 kHz over the capacitor corners, by hand from z = 1 ± j·sqrt(g·a2)).
     - LVS of the drawn int1 in signoff/int1.toml, which matches the four 2.3 um units
   * - 25
     - The clock generator and the comparator's SR latch were built from sky130_fd_sc_hd cells, 264 transistors of the modulator's 503, and their netlists carry no junction areas. One modulator transient took 38 CPU minutes at typical in the clean-clone CI run on commit 8ad6a42.
     - high
     - Both are hand-written gates on the kit's devices with junction areas, in the same topology: MIM-loaded inverters set the advance and the gap, the DAC drives decode bit and bitb, and the reset synchroniser and the dout flop are static flops with clocked feedback. The clock generator has 160 transistors. Two 40-clock copies of the modulator deck at typical (schematic, run by hand outside signoff, side by side) took 248 CPU seconds with the new gates and 315 with the cells, with the same number of time points.
     - clocks and comparator design decks at the locked and the crossed corners (gap at least 3.08 ns, advance at least 1.76 ns, no logic or decision error), and the modulator's rows retime_errors and decision_errors

Review of the drawn first integrator
------------------------------------

The drawn and extracted int1 was read as a designer would read it (the layout picture, the extracted netlists pair by pair and the run folders), a clean-clone CI was run on 8 cores and under ``taskset -c 0,1``, and the modulator deck was profiled. Each finding below is a repair with its own test or run. The findings on the real-number model and the power at every corner are not built yet and are listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - CI no longer fit a two-core machine. The clean-clone CI of commit 4d99aa1 took 37.6 minutes on 8 cores and 124.3 minutes under ``taskset -c 0,1``, over CI's limit of 120 minutes, with 14170 ngspice CPU seconds, before the model, the decimator and the flow are added.
     - high
     - A run-time budget: one modulator transient 16 CPU minutes at typical and 18 at any corner, every other run 55 CPU minutes together, the whole CI 75 minutes on two CPUs before the model and logic and 95 with them, and 25 minutes on 8 cores. The clock generator was rebuilt for simulation cost (finding 27).
     - the clean-clone CI on 8 cores and under ``taskset -c 0,1``, and the run-time table of the README. The clean-clone CI of commit eee8eb7 passed under ``taskset -c 0,1`` in 84.7 minutes, over the 75 that the budget sets before the model and logic, with the modulator transients at 11.6 to 19.5 CPU minutes, and on 8 cores in 38.2 minutes, after three recorded attempts. With the model and logic, the clean-clone CI of commit 33ac5d9 passed under ``taskset -c 0,1`` in 56.1 minutes (5971 CPU seconds counted, 1.78 times the wall time), with the modulator transients at 8.4 to 10.0 CPU minutes, and on 8 cores in 21.9 minutes, later on the same day, so every item of the budget was met in those runs. The CPU time of the same transient differed about twice between the two runs.
   * - 27
     - The clock generator cost three quarters of every clocked transient. A 35-clock copy of the modulator deck at typical took 286 CPU seconds (17746 accepted and 7194 rejected time points, 97570 iterations) with the 160-transistor clock generator and 69 with ideal phase sources in a profiling run. Four MIM-loaded ramps and about ten separate edges a clock forced the short steps.
     - high
     - One delay line with two taps serves both clock edges: c1 trails the clock by the advance and c2 trails c1 by the gap, each an inverter charging a MIM capacitor and a restoring inverter. Every phase line and DAC drive is one NAND or NOR from the taps, so each clock edge has three switching instants and p1 rises with p1a on c2. p1ab, which no block used, is gone. 132 transistors and two MIM capacitors. Ideal sources stand nowhere in the clock generator or the benches.
     - clocks deck at every locked and crossed corner as project rows clock_gap, clock_advance, clock_skew, clock_logic and reset_edges, the comparator's decision margin to p1 (row decision_margin), a planted fault that decodes p1a from the advance tap (caught by clock_gap), the profile pair in the run-time attempts record (iterations 97564 against 76914), and the modulator's CPU in the run-time table
   * - 28
     - The extracted int1 is not mirror-symmetric. Cs1's bottom plate bp couples 29.4 fF to y1n while bn couples 8.5 fF to y1p, sumn couples 19.2 fF to tp while sump couples 9.0 fF to tn, and ota1's sp and sn carry 69.6 and 64.7 fF. Unequal cross-couplings turn reference and common-mode steps into differential error, which a chopped first integrator would not cancel.
     - low
     - When int1 is next drawn, the p and n halves are routed as mirror images and the extracted pair capacitances are tabled in the layout section. No change now.
     - no run covers it yet. It waits for the next layout of int1.
   * - 29
     - The plan said that ngspice runs side by side slow each other about three times. They do not: the modulator transient took about 1620 CPU seconds with only its two runs going and 1575 to 1800 among 24 runs on 8 cores.
     - low
     - The README and the notes no longer say so, and every CPU time is read for each run from the process list.
     - the run-time table of the README, whose CPU seconds are read from the process list every 5 s. On the machine of this revision the 35-clock profile copy of the modulator deck with the previous clock generator took 155 s alone and 159 s with two other copies going, but 417 CPU seconds with about 25 runs on the 8 cores, so the table's figures come from runs with nothing else on the machine.

Review of the revised run-time plan
-----------------------------------

The revised plan and its work orders were given to one more reviewer who had no part in them, and each finding was checked against the measured figures.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - A 12 CPU-minute transient was out of reach. Ideal phases give 1.97 s a clock, the clock generator added 6.2 s a clock, and most of its devices are needed for its functions, so halving its extra steps gives about 18 minutes.
     - high
     - The budget is set from the bottom up (finding 26), and the first redesign was profiled before the rest was fixed.
     - the profile pair and the attempts in the run-time attempts record, and the run-time table
   * - 31
     - The two-core ceiling had no margin and the stand-in was not shown to hold: an earlier run under ``taskset -c 0,1`` reported fewer wall seconds than its counted CPU time allows on two cores.
     - high
     - 95 minutes on two CPUs, which is 120 with a quarter to spare, and the run's total CPU time must be at most twice its wall time.
     - the two-CPU runs in the README with their wall time and total CPU time: 84.7 minutes (5079 s) and 9984 CPU seconds, 1.97 times the wall time, on eee8eb7, and 56.1 minutes (3364 s) and at least 5971 CPU seconds, 1.78 times the wall time, on 33ac5d9 with the model and logic
   * - 32
     - "No slow capacitor-loaded ramps" and "few switching nodes" conflict at ff, 1.98 V and -40 C, where 3 ns of gap and advance take about 120 fast gate delays or a few slow nodes.
     - high
     - The profile is the measure. The clock generator keeps two slow nodes, each shared by both clock edges. Keepers that snapped the ramps to the rail once the tap had switched changed the iteration count of a 14-clock copy by +1 %, and taking each complement tap from a ramp of its own cost 7 % more iterations and skewed the phases by up to 4.2 ns, so neither was kept (design failures, clock generator).
     - clocks deck rows at every locked and crossed corner, and the profile
   * - 33
     - "A tenth of its margin" let a cheaper bench move its figure three times, and the modulator could loosen its step control while error_pct moved ten grains.
     - medium
     - A cheaper bench gives its old figure within a tenth of that figure at every corner where it runs, and the modulator keeps error_pct within one 0.048 %FS step, its swings within 5 mV, and no decision or retime error.
     - before-and-after runs at every locked and crossed corner, in the run-time attempts record: the clocks and comparator decks with a 5 ns step limit moved their timing figures by at most 0.006 ns and the decision delay and margin by at most 0.05 ns, and were kept. Device bypass moved int1_step from 0.00240 to 0.00431 % at fast and was not kept. The modulator deck's step control is unchanged.

Review of the drawn first integrator: the model and the first command
---------------------------------------------------------------------

The same review of the drawn first integrator found these faults in the plan of the model, the README's first command and the power figure. Each is a repair with its own test or run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 34
     - A model whose OTAs have one constant gain cannot show where the integrators run out of range. y1 carries 0.31 to 0.34 V a side of shaped quantization noise on the extracted int1, while ota1's incremental gain halves at 394 mV a side at ss, 1.62 V and 85 C and at 321 mV at ff, 1.62 V and 85 C, and collapses beyond. A gentle curve moved the loop's worst tone by less than 0.5 dB, so the collapse decides.
     - medium
     - Each OTA of the model carries its whole static transfer, measured at the model's corner by a 20 ms input ramp out past the collapse on both sides, and each integrator step solves its summing-node charge with it, so the summing-node error of a step is the integral of dv/A(v) over the step.
     - the model bench at every locked corner and at ff, 1.62 V and 85 C (ota1's range there 320 mV a side, model SNDR 72.44 dB, CI on a0a62c4), and the unit tests below
   * - 35
     - The model row ran at the three locked corners only, while ota1's range is shortest at ff, 1.62 V and 85 C, inside the operating conditions.
     - medium
     - The model bench also runs at that crossing, against the specification's 74 dB, as a project row.
     - row model_sndr_hot_low of signoff/crossed.toml, in CI (72.44 dB on a0a62c4, pending with the model's other rows)
   * - 36
     - The README's first command failed: ``make modulator`` ran 28 minutes, printed every figure and ended in an error, because the modulator bench printed no gap_pct before the model existed.
     - low
     - The modulator bench runs the model beside the transistors and prints gap_pct. The README gives the command's time and what it prints.
     - ``make modulator`` on a clean clone of commit 33ac5d9 with an empty HOME: exit 0 after 11.5 minutes on two cores (1362 CPU seconds for both levels), every row it touches met, gap_pct printed at both levels
   * - 37
     - The first repair of the model named the range, not the curve, and its test (a range cut to a quarter loses 3 dB) is passed by any clip.
     - high
     - The model integrates each OTA's whole measured transfer on both sides. The unit tests hold one INT1 step against a typed-in transfer with unequal sides, in both orders, within 5 % of the hand result, and the loop with a typed-in transfer against an independent double-precision loop with the same table within 0.5 dB.
     - tests/test_model.py (tests test_int1_large_positive_then_large_negative_step, test_int1_large_negative_then_large_positive_step and test_loop_with_an_int1_gain_curve_matches_the_reference, the last at 67.24 to 67.95 dB, equal to the reference's)
   * - 38
     - The specification's headline holds the whole modulator under 400 uW, and its row only the typical corner. The constant-gm bias raises every current 1.56 times at the fast corner, where the modulator drew 499 uW, and nothing printed it.
     - medium
     - A stretch row prints the power at every corner against 400 uW, and the datasheet gives the power at every corner and crossing beside the typical row. A flatter bias for the blocks that need no constant gm is work beyond the specification.
     - row power_every_corner of signoff/lodsig.toml (492.1 uW at fast and 171.6 uW at slow, CI on a0a62c4), and the datasheet's power table
