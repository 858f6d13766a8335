# lodsig

lodsig is a second-order, single-bit, fully differential switched-capacitor delta-sigma modulator in SKY130. It digitises the 20 kHz bridge-sensor channel of an industrial sensor chip after the programmable-gain amplifier, at a 2.56 MHz clock with an oversampling ratio of 64, from a 1.62 to 1.98 V supply over -40 to 85 C. Full scale is the ±0.8 V differential reference, which comes from outside the IP together with the clock.

The loop is the low-distortion feed-forward form. Its sum is formed by a direct-charge-transfer adder that samples the input and both integrator outputs at the end of phase 1 and sums them in phase 2, so the adder's half-cycle delay sits in the signal feed-forward path and the loop needs no compensation branch. The integrators carry only shaped quantization noise, and the adder's OTA works at a feedback factor close to one.

```
                      Cu, sampled in p1
     +-------------------------------------------------------+
     |                                                       v
 inp/inn --> INT1 --y1--+--> INT2 --y2--+-- C2 ---------> DCT ADDER --w--> COMPARATOR --bit--+
               ^  ^     +---------------|-- C1 -------->  sums in p2       evaluates when     |
               |  +---- Cg (resonator) -+                                  p2a falls          |
               +------------ DAC: Cs1 bottom plates to refp or refn in p1 <--------------------+
 clk --> CLOCKGEN --> p1 p1a p2 p2a, DAC drives, reset, dout = bit retimed on the falling edge
 BIAS --> block currents              REFGEN --> vcm = vdd/2, vcmi = 0.222 vdd
```

The coefficients are a1 = 1/2 (Cs1/Ci1 = 1.5 pF/3 pF), a2 = 2/5 (80 fF/200 fF), b1 = 4 and b2 = 5 (C1 : C2 : Cu = 200 : 250 : 50 fF), and a resonator g = 2.0e-3 (Cg = 6 fF) that moves the NTF zeros to 11.5 kHz.

## Results

Every figure below comes from the schematic (no block is drawn yet) and was printed by `signoff run signoff/lodsig.toml` through `.ci/run` on a clean clone of this tree on 2026-12-19 (verdict SIGNOFF OPEN, 9 minutes on 8 cores). The worst corner is given where a row holds at several. Model, agreement, decimator and flow rows have no bench yet.

| Row | Limit | Figure | Where | Bench | Status |
|---|---|---|---|---|---|
| DC error, typical (sinc2 mean of the last 128 of 192 bits) | at most 1 %FS | 0.048 %FS (-0.5), 0.000 %FS (+0.4) | tt | modulator | met |
| DC error, every corner | at most 2 %FS | 1.73 %FS | slow, +0.4 | modulator | met |
| Power without the bench reference and clock | at most 400 uW | 243.9 uW | tt | modulator | met |
| ota1 DC gain into its integrating load | at least 60 dB | 69.86 dB | fast | ota1_loop | met |
| ota1 unity-gain bandwidth into that load | at least 8 MHz | 23.06 MHz | tt | ota1_loop | met |
| ota1 phase margin into that load | at least 55 deg | 86.7 deg | slow | ota1_loop | met |
| ota1 phase margin, hold-phase network | at least 55 deg | 78.1 deg | fast | ota1_loop | met |
| ota1 common-mode loop phase margin | at least 55 deg | 72.9 deg | slow | ota1_loop | met |
| ota2 phase margin, lower phase | at least 55 deg | 84.6 deg | fast | ota2_loop | met |
| ota2 common-mode phase margin | at least 55 deg | 66.2 deg | slow | ota2_loop | met |
| ota_sum phase margin, lower phase | at least 55 deg | 81.6 deg | slow | sum_loop | met |
| ota_sum common-mode phase margin | at least 55 deg | 72.7 deg | slow | sum_loop | met |
| Bias start-up, settling after vdd passes 1.62 V | at most 20 us | 2.17 us | fast, 10 us ramp | startup | met |
| Bias branches stuck after the ramp | 0 | 0 | every corner and ramp | startup | met |
| Input-referred noise over 20 kHz, estimate | at most 30 uVrms | 61.1 uVrms | slow, 85 C | noise | unmet, pending |
| ota1 untrimmed offset, 30 samples | reported | sigma 1.52 mV, 3 sigma -4.2 to +4.9 mV | tt | offset | reported |
| Comparator untrimmed offset, 30 samples | reported | sigma 4.17 mV, 3 sigma -12.3 to +12.7 mV | tt | offset | reported |
| Model SNDR at -6 dBFS, worst corner | at least 74 dB | no bench yet | | model | pending |
| Model against transistors, DC mean | at most 1 %FS | no bench yet | | agreement | pending |
| Model peak SNDR at -3 dBFS (stretch) | 78 dB | no bench yet | | model | printed only |
| Decimator bench failures and unknown outputs after reset | 0 | no bench yet | | decimator | pending |
| Decimator flow: violations and slack at slow and fast | 0 violations, slack at least 0 | no flow yet | | flow | pending |

The noise estimate is dominated by the flicker noise of ota1 (55 uVrms of the 61.1), mostly from its NMOS current sinks, and ota1's white noise factor is 6.5 against the 2.3 of the noise budget. The other terms are 14.4 uVrms of sampled kT/C and 21.7 uVrms of sampled OTA thermal noise.

Three more figures come from single benches run by `signoff sim signoff/lodsig.toml BENCH --corner CORNER` on the same tree. At the slow corner the bias currents are 0.65 of their typical value and at the fast corner 1.56 of it (startup bench), which is the spread of a constant-gm reference, and ota1's tail current and slew rate follow it. The modulator draws 142 uW at the slow corner and 413 uW at the fast corner (modulator bench), where the power row is not held.

One modulator transient (196 clocks, 495 transistors of which 238 are in the clock generator's standard cells, gear integration with a 1 ns maximum step) took 8.7 CPU minutes at the typical corner, one thread each, two runs side by side. That is above the budget of 7 CPU minutes that the design review set for it.

## Set-up

The project needs these tools on the machine: `signoff`, the sign-off command that judges every row of the specification (its last line is the verdict, and only `SIGNOFF PASS` is signed off), ngspice, the SKY130 PDK under `PDK_ROOT` with its standard cells, Python 3 and pytest. `.ci/run` installs pytest and make where they are missing.

Run the modulator at the typical corner (both DC levels, about 4 CPU minutes each):

    make modulator

Pass the tests (unit tests of the project's measurements, `signoff run` on every configuration under `signoff/`, then the pending list):

    make test

`make bench BENCH=ota1_loop CORNER=slow` runs any other bench at one corner while designing.

## Blocks

Each block is one hand-written SPICE subcircuit in `circuit/`, on the kit's devices, with the reason for each size beside the device.

| Block | Ports | Function |
|---|---|---|
| lodsig | vdd vss clk reset inp inn refp refn dout | Top level with estimated wire loads |
| bias | vdd vss ib_ota1 ib_ota2 ib_sum ib_cmp | Constant-gm beta multiplier (res_high_po), static start-up, cascoded mirror outputs |
| refgen | vdd vss vcm vcmi | res_high_po divider with 7.2 pF of MIM decoupling on each output |
| int1 | see the file | ota1, Cs1 and Ci1 from 250 fF cap_mim_m3_1 units, resonator Cg, bottom-plate, DAC and reset switches |
| int2 | see the file | ota2, Cs2 and Ci2 from 40 fF units |
| adder | see the file | Direct-charge-transfer adder around ota_sum, 50 fF units |
| ota1, ota2, ota_sum | vdd vss inp inn outp outn p1 p1b p2 p2b vcm ibias | PMOS-input folded cascode with switched-capacitor CMFB |
| comparator | vdd vss wp wn p2a p2ab rst ibias bit bitb | lvt preamplifier, StrongARM latch, NAND SR latch |
| clockgen | see the file | Non-overlapping phases, advanced phases, DAC drives, reset synchroniser and dout flop from sky130_fd_sc_hd cells |
| sw_tg, sw_n | a b en (enb) | Transmission gate and NMOS switch leaf cells |

## Benches

The benches are plain ngspice decks in `bench/`, run by `signoff` at the typical, slow (ss, 1.62 V, -40 C) and fast (ff, 1.98 V, 85 C) corners.

| Bench | What it runs | Figures |
|---|---|---|
| modulator | The whole lodsig, reset for two clocks, then 192 clocks at a DC input | error_pct (sinc2-weighted mean of the last 128 bits against the level), power_uw |
| ota1_loop, ota2_loop, sum_loop | Each OTA in its p1 and p2 networks, settled in a transient and then held; the shared measurement is bench/loop_measure.ctl | gain_db, ugb_mhz, pm_deg, hold_pm_deg, cm_pm_deg |
| startup | bias with its loads on supply ramps of 10 us, 100 us and 1 ms | settle_us, stuck_branches |
| noise | int1 in its integrating state and ota1 alone, .noise, plus sampled kT/C | input_uvrms, an estimate |
| offset | ota1 nulled by a servo and the comparator on a slow ramp, 30 fixed-seed mismatch samples | ota1_mv, comparator_mv |
| comparator, clocks | Design decks for the comparator and the clock generator | decision delay, non-overlap gap, advance, skew |

Every run's log is under `build/signoff/`. `signoff run` notes that the noise and offset benches reached their first operating point only through ngspice's transient fallback. That point only starts the settling transient of each deck, in which the CMFB and summing nodes have no DC path yet, and every later operating point of the noise bench converged by gmin stepping.

The noise figure is an estimate: ngspice has no periodic noise analysis and its devices are silent in transient, so the input-referred noise is the sum of the sampled kT/C of Cs1, the OTA's thermal noise sampled at the opening of p1a, with its noise factor read from .noise of ota1, and the flicker noise from .noise of int1 in its integrating state from 1 Hz to 20 kHz.

## Open items

`signoff/pending` lists every row that is not met yet and every part of the specification that is not built yet, and CI prints it. The design review of the plan and its cover are in `doc/design_review.rst`, and the failures met while designing are in `doc/failures.md`.
