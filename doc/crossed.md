# Crossed corners

The locked corners tie the process to the supply and the temperature: slow is ss at 1.62 V and -40 C with resistors and capacitors high, fast is ff at 1.98 V and 85 C with them low. The bias current of the constant-gm cell depends mainly on temperature (0.64 of typical at ss and -40 C, 0.97 at ss and 85 C, 1.56 at ff and 85 C), so the weak cases of some blocks fall between the locked corners. Six crossed corners are run as well.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_1v62_85c | ss | 1.62 V | 85 C | high |
| ff_1v98_m40c | ff | 1.98 V | -40 C | low |
| ff_1v62_85c | ff | 1.62 V | 85 C | low |
| tt_1v98_25c | tt | 1.98 V | 25 C | typical |
| ss_rc_low | ss | 1.62 V | -40 C | low |
| ff_rc_high | ff | 1.98 V | 85 C | high |

## Short benches

signoff/crossed.toml holds the rows of the short block benches at these corners, and CI runs it. The OTA loop, start-up and output-range rows run at all six corners. int1's settling and the summing-node common mode of INT2 and the adder need a transient of the clocked blocks with the clock generator, and at all six corners they took 3100 of the 14300 CPU seconds of the clean-clone CI run on commit f7cd445, which took 33 minutes on 8 cores. CI therefore runs int1's settling at its worst crossing, and the common mode at ff, 1.98 V and -40 C and at tt and 1.98 V, where INT2's common mode cost the first cut its DC accuracy, and at ff with the passives high, where the adder's figure is largest. All six corners of these rows run with `make crossed` (rows int1_settling_all, int2_cm_all and adder_cm_all of sweeps/crossed.toml). A row still short stands in signoff/pending with its figure.

int1 and ota1 are drawn, and every bench that holds them simulates their extracted netlist. The Netlist column says which rows do. The figures of the CI column were printed by `signoff run signoff/crossed.toml` in the clean-clone run of `.ci/run` on commit 81cbe20 (verdict SIGNOFF OPEN). The rows over all six crossings come from `make crossed` on the same circuit (its first step, `signoff sim sweeps/crossed.toml int1_step int2_cm modulator comparator clocks`). On the extracted int1 the worst crossing of int1's settling moved from tt, 1.98 V (0.0017 % on the schematic, CI on 3cb7bdd) to ff, 1.62 V and 85 C, so CI now runs it there. The common-mode bench holds no drawn block, and its figures equal those of the schematic run on 3cb7bdd.

| Row | Limit | Worst | Where | Range over the corners | Netlist | Status | Run |
|---|---|---|---|---|---|---|---|
| First-integrator OTA DC gain into its integrating load | at least 60 dB | 65.99 dB | ff_1v98_m40c | 65.99 to 67.61 dB | extracted | met | CI, 81cbe20 |
| First-integrator OTA unity-gain bandwidth into its integrating load | at least 8 MHz | 23.20 MHz | ff_rc_high | 23.20 to 41.40 MHz | extracted | met | CI, 81cbe20 |
| First-integrator OTA phase margin into its integrating load | at least 55 deg | 80.03 deg | ff_1v98_m40c | 80.03 to 84.16 deg | extracted | met | CI, 81cbe20 |
| First-integrator OTA phase margin with its hold-phase network | at least 55 deg | 67.96 deg | ff_1v98_m40c | 67.96 to 72.66 deg | extracted | met | CI, 81cbe20 |
| First-integrator OTA common-mode loop phase margin | at least 55 deg | 82.09 deg | ss_1v62_85c | 82.09 to 86.38 deg | extracted | met | CI, 81cbe20 |
| Second-integrator OTA phase margin, lower of both phases | at least 55 deg | 77.70 deg | ff_1v98_m40c | 77.70 to 81.57 deg | schematic | met | CI, 81cbe20 |
| Second-integrator OTA common-mode loop phase margin | at least 55 deg | 61.48 deg | ss_1v62_85c | 61.48 to 66.18 deg | schematic | met | CI, 81cbe20 |
| Adder OTA phase margin, lower of both phases | at least 55 deg | 77.74 deg | ff_1v62_85c | 77.74 to 78.46 deg | schematic | met | CI, 81cbe20 |
| Adder OTA common-mode loop phase margin | at least 55 deg | 67.90 deg | ss_rc_low | 67.90 to 71.20 deg | schematic | met | CI, 81cbe20 |
| Bias settling after vdd passes 1.62 V | at most 20 us | 3.47 us | tt_1v98_25c ramp=1e-05 | 0 to 3.47 us | extracted ota1 | met | CI, 81cbe20 |
| Bias branches stuck after the supply ramp | at most 0 | 0 | every crossing and ramp | 0 to 0 | extracted ota1 | met | CI, 81cbe20 |
| ota1 output swing a side before the incremental gain halves | at least 460 mV | 320.92 mV | ff_1v62_85c | 320.92 to 640.70 mV | extracted | missed, pending | CI, 81cbe20 |
| ota2 output range a side before the incremental gain halves | at least 460 mV | 455.18 mV | ff_1v62_85c | 455.18 to 720.41 mV | schematic | missed, pending | CI, 81cbe20 |
| ota_sum output range a side before the incremental gain halves | at least 460 mV | 456.03 mV | ff_1v62_85c | 456.03 to 719.64 mV | schematic | missed, pending | CI, 81cbe20 |
| int1 settling error at the end of p1 on the worst step, every crossing | at most 0.1 % | 0.0042 % | ff_1v62_85c | 0.00030 to 0.0042 % | extracted | met | make crossed, 81cbe20 |
| INT2 summing-node common mode from vcmi after reset, every crossing | at most 20 mV | 0.973 mV | ff_1v98_m40c | 0.067 to 0.973 mV | schematic | met | make crossed, 81cbe20 |
| Adder summing-node common mode from vcmi after reset, every crossing | at most 20 mV | 11.12 mV | ff_rc_high | 4.33 to 11.12 mV | schematic | met | make crossed, 81cbe20 |
| int1 settling error at the end of p1 on the worst step, CI's crossing | at most 0.1 % | 0.0042 % | ff_1v62_85c | 0.0042 to 0.0042 % | extracted | met | CI, ff802ca |
| INT2 summing-node common mode from vcmi after reset, ff_1v98_m40c, tt_1v98_25c and ff_rc_high | at most 20 mV | 0.973 mV | ff_1v98_m40c | 0.557 to 0.973 mV | schematic | met | CI, 81cbe20 |
| Adder summing-node common mode from vcmi after reset, ff_1v98_m40c, tt_1v98_25c and ff_rc_high | at most 20 mV | 11.12 mV | ff_rc_high | 7.95 to 11.12 mV | schematic | met | CI, 81cbe20 |

The CI run on 81cbe20 still ran int1's settling at tt, 1.98 V, where it read 0.0041 %. From commit ff802ca CI runs it at ff, 1.62 V and 85 C. signoff's own table for this kind-models configuration marks every row "on the schematic", also where the bench holds the extracted int1 or ota1.

ota1's range is short at both hot corners at 1.62 V. There the bias cell gives about the typical current or more, the sinks and top sources need larger saturation voltages, and 1.62 V leaves nothing for them. ota2 and ota_sum miss by 5 mV at ff, 1.62 V and 85 C, where the vcp diode does not follow the fast corner's 1.56 times current. These rows stand in signoff/pending with their figures. At -6 dBFS y1 needs about 0.36 V a side and y2 about 0.25 V, so ota1 at ff, 1.62 V and 85 C cannot carry a full-band -6 dBFS tone linearly, while the settled excursions of the DC runs below stay within its range.

## Comparator and clock generator

The design decks of the comparator (1 mV decisions, decision delay) and the clock generator (gap, advance, skew, logic) were run at every crossed corner from the schematic of the hand-written clock generator and SR latch, by `signoff sim sweeps/crossed.toml comparator clocks` (the comparator and clock steps of `make crossed`) on the circuit of commit d22e239. Every decision and every logic level was right, and the reset was asserted and released on the falling clock edge at each corner. Neither deck holds a drawn block, and `make crossed` on commit 81cbe20 gave the same figures.

| Corner | Wrong decisions | Decision delay (ns) | Non-overlap gap (ns) | Advance (ns) | Complement skew (ns) |
|---|---|---|---|---|---|
| ss_1v62_85c | 0 | 1.16 | 7.41 | 4.22 | 0.18 |
| ff_1v98_m40c | 0 | 0.60 | 3.08 | 1.76 | 0.21 |
| ff_1v62_85c | 0 | 0.88 | 4.30 | 2.38 | 0.18 |
| tt_1v98_25c | 0 | 0.65 | 3.76 | 2.09 | 0.15 |
| ss_rc_low | 0 | 1.50 | 7.42 | 4.49 | 0.45 |
| ff_rc_high | 0 | 0.57 | 3.99 | 2.28 | 0.13 |

The decision delay is about a third longer than with the kit's SR latch cells, whose netlists carry no junction capacitance. It stays well inside the gap and advance that come before p1 at every corner.

## Modulator

`make crossed` runs the whole modulator at the crossings where the first cut lost DC accuracy or range (ss at 1.62 V and 85 C, ff at 1.98 V and -40 C, tt at 1.98 V) at both DC levels. The figures on the extracted int1 are from its first step, `signoff sim sweeps/crossed.toml int1_step int2_cm modulator comparator clocks`, on the circuit of commit 81cbe20. The schematic figures beside them are from the same step on commit 3cb7bdd (hand-written clock generator and SR latch, modulator deck with device bypass), and the first cut's from the same crossings.

| Corner | Level | DC error, extracted (%FS) | DC error, schematic (%FS) | First cut (%FS) | Retime errors | Decision errors | y1 excursion (V) | y2 excursion (V) | y1 and y2, schematic (V) |
|---|---|---|---|---|---|---|---|---|---|
| ss_1v62_85c | -0.5 | 0.048 | 0.048 | 0.048 or less | 0 | 0 | 0.285 | 0.190 | 0.280, 0.183 |
| ss_1v62_85c | 0.4 | 0.048 | 0.048 | 0.048 or less | 0 | 0 | 0.313 | 0.194 | 0.323, 0.200 |
| ff_1v98_m40c | -0.5 | 0.048 | 0.048 | 2.55 | 0 | 0 | 0.208 | 0.123 | 0.264, 0.167 |
| ff_1v98_m40c | 0.4 | 0.000 | 0.000 | 4.23 | 0 | 0 | 0.321 | 0.187 | 0.310, 0.160 |
| tt_1v98_25c | -0.5 | 0.000 | 0.000 | not run | 0 | 0 | 0.328 | 0.212 | 0.220, 0.188 |
| tt_1v98_25c | 0.4 | 0.048 | 0.000 | 1.106 | 0 | 0 | 0.289 | 0.182 | 0.311, 0.183 |

Every run on the extracted int1 reads at most 0.05 %FS, against the specification's 2 %FS at every corner and the 1.4 %FS that leaves room for the 3-sigma ota1 offset, with no retime error and no decision against an input over 20 mV from the threshold. The DC error comes in steps of 0.048 %FS, and the two netlists differ by one step, at tt, 1.98 V and +0.4. The first cut's error at the cold and high-supply crossings came from INT2's summing-node common mode, which nothing restored (finding 23 of the design review). The settled outputs stay within 0.33 V of vcm, inside the range of every OTA at these corners.

## Maximum stable input and a -6 dBFS tone

sweeps/range.toml runs the modulator at the maximum stable input (±0.75 of full scale) and with a -6 dBFS tone at 17 kHz (modulator_tone, 0.5 of full scale), at the slow corner and at ss, 1.62 V and 85 C, the last two steps of `make crossed`. The figures are from `signoff sim sweeps/range.toml modulator --corner slow,ss_1v62_85c --at dc_level=-0.75,0.75` and `signoff sim sweeps/range.toml modulator_tone --corner slow,ss_1v62_85c --at tone_amplitude=0.5 --at tone_frequency=17e3` on the circuit of commit 81cbe20, with the extracted int1 and the hand-written clock generator and SR latch. The excursions are the settled values in the middle of p2, as in every modulator run.

| Corner | Input | DC error (%FS) | Retime errors | Decision errors | y1 excursion (V) | y2 excursion (V) | w excursion (V) |
|---|---|---|---|---|---|---|---|
| slow | -0.75 | 0.048 | 0 | 0 | 0.238 | 0.238 | 0.160 |
| slow | +0.75 | 0.048 | 0 | 0 | 0.263 | 0.266 | 0.174 |
| ss_1v62_85c | -0.75 | 0.048 | 0 | 0 | 0.271 | 0.301 | 0.194 |
| ss_1v62_85c | +0.75 | 0.096 | 0 | 0 | 0.263 | 0.289 | 0.187 |
| slow | -6 dBFS, 17 kHz | | 0 | 0 | 0.298 | 0.142 | 0.112 |
| ss_1v62_85c | -6 dBFS, 17 kHz | | 0 | 0 | 0.333 | 0.209 | 0.147 |

The earlier record of these runs, on commit 69cb0b4 with the schematic and the clock generator and SR latch built from kit cells, read at most 0.096 %FS and y2 up to 0.352 V a side at the maximum stable input, and y1 up to 0.310 V with the tone. Every row of sweeps/range.toml is met: the error at the maximum stable input is at most 0.1 %FS against 2 %FS, and y1 and y2 stay within 0.46 V of vcm, inside the 469 mV that ota2 and ota_sum hold at ss, 1.62 V and 85 C and inside the 394 mV that ota1 holds there. The tone was not run at ff, 1.62 V and 85 C, where ota1 holds only 321 mV a side, less than the 0.333 V that y1 reaches with the tone at ss, 1.62 V and 85 C. That crossed case stays open with ota1's range (signoff/pending).
