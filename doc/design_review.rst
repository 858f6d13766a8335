Design review
=============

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
     - open: a transient of int1 on exactly that step at the slow corner is not built yet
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
     - The first integrator gets a configuration of kind analog once it is drawn, with DRC, LVS and the three OTA rows on the extracted netlist at every corner.
     - open: the int1 layout and its configuration are not built yet, and stand in the pending list
