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

int1 and ota1 are drawn, and every bench that holds them simulates their extracted netlist. The Netlist column says which rows do. The figures of the CI column were printed by `signoff run signoff/crossed.toml` in the clean-clone run of `.ci/run` under `taskset -c 0,1` on commit 9cd9088 (verdict SIGNOFF OPEN), the first with the two-tap clock generator. The rows without a clocked block gave exactly the figures of the run on commit 81cbe20. The rows over all six crossings come from `make crossed` on the circuit of commit 9cd9088 (its first step, `signoff sim sweeps/crossed.toml int1_step int2_cm modulator comparator clocks`). With the two-tap clock generator the worst crossings of int1's settling and of both common-mode figures are the ones CI runs.

| Row | Limit | Worst | Where | Range over the corners | Netlist | Status | Run |
|---|---|---|---|---|---|---|---|
| First-integrator OTA DC gain into its integrating load | at least 60 dB | 65.99 dB | ff_1v98_m40c | 65.99 to 67.61 dB | extracted | met | CI, 9cd9088 |
| First-integrator OTA unity-gain bandwidth into its integrating load | at least 8 MHz | 23.20 MHz | ff_rc_high | 23.20 to 41.40 MHz | extracted | met | CI, 9cd9088 |
| First-integrator OTA phase margin into its integrating load | at least 55 deg | 80.03 deg | ff_1v98_m40c | 80.03 to 84.16 deg | extracted | met | CI, 9cd9088 |
| First-integrator OTA phase margin with its hold-phase network | at least 55 deg | 67.96 deg | ff_1v98_m40c | 67.96 to 72.66 deg | extracted | met | CI, 9cd9088 |
| First-integrator OTA common-mode loop phase margin | at least 55 deg | 82.09 deg | ss_1v62_85c | 82.09 to 86.38 deg | extracted | met | CI, 9cd9088 |
| Second-integrator OTA phase margin, lower of both phases | at least 55 deg | 77.70 deg | ff_1v98_m40c | 77.70 to 81.57 deg | schematic | met | CI, 9cd9088 |
| Second-integrator OTA common-mode loop phase margin | at least 55 deg | 61.48 deg | ss_1v62_85c | 61.48 to 66.18 deg | schematic | met | CI, 9cd9088 |
| Adder OTA phase margin, lower of both phases | at least 55 deg | 77.74 deg | ff_1v62_85c | 77.74 to 78.46 deg | schematic | met | CI, 9cd9088 |
| Adder OTA common-mode loop phase margin | at least 55 deg | 67.90 deg | ss_rc_low | 67.90 to 71.20 deg | schematic | met | CI, 9cd9088 |
| Bias settling after vdd passes 1.62 V | at most 20 us | 3.47 us | tt_1v98_25c ramp=1e-05 | 0 to 3.47 us | extracted ota1 | met | CI, 9cd9088 |
| Bias branches stuck after the supply ramp | at most 0 | 0 | every crossing and ramp | 0 to 0 | extracted ota1 | met | CI, 9cd9088 |
| ota1 output swing a side before the incremental gain halves | at least 460 mV | 320.92 mV | ff_1v62_85c | 320.92 to 640.70 mV | extracted | missed, pending | CI, 9cd9088 |
| ota2 output range a side before the incremental gain halves | at least 460 mV | 455.18 mV | ff_1v62_85c | 455.18 to 720.41 mV | schematic | missed, pending | CI, 9cd9088 |
| ota_sum output range a side before the incremental gain halves | at least 460 mV | 456.03 mV | ff_1v62_85c | 456.03 to 719.64 mV | schematic | missed, pending | CI, 9cd9088 |
| int1 settling error at the end of p1 on the worst step, every crossing | at most 0.1 % | 0.0048 % | ff_1v62_85c | 0.00060 to 0.0048 % | extracted | met | make crossed, 9cd9088 |
| INT2 summing-node common mode from vcmi after reset, every crossing | at most 20 mV | 1.362 mV | ff_1v98_m40c | 0.059 to 1.362 mV | schematic | met | make crossed, 9cd9088 |
| Adder summing-node common mode from vcmi after reset, every crossing | at most 20 mV | 9.78 mV | ff_rc_high | 4.84 to 9.78 mV | schematic | met | make crossed, 9cd9088 |
| int1 settling error at the end of p1 on the worst step, CI's crossing | at most 0.1 % | 0.0048 % | ff_1v62_85c | 0.0048 to 0.0048 % | extracted | met | CI, 9cd9088 |
| INT2 summing-node common mode from vcmi after reset, ff_1v98_m40c, tt_1v98_25c and ff_rc_high | at most 20 mV | 1.362 mV | ff_1v98_m40c | 0.871 to 1.362 mV | schematic | met | CI, 9cd9088 |
| Adder summing-node common mode from vcmi after reset, ff_1v98_m40c, tt_1v98_25c and ff_rc_high | at most 20 mV | 9.78 mV | ff_rc_high | 7.74 to 9.78 mV | schematic | met | CI, 9cd9088 |
| Non-overlap gap, 200 fF on every line (project) | at least 2 ns | 2.915 ns | ff_1v98_m40c | 2.915 to 7.770 ns | schematic | met | CI, 9cd9088 |
| Advance of p1a and p2a (project) | at least 1 ns | 1.837 ns | ff_1v98_m40c | 1.837 to 4.767 ns | schematic | met | CI, 9cd9088 |
| Skew of a phase or DAC drive against its complement (project) | at most 0.5 ns | 0.323 ns | ss_1v62_85c | 0.116 to 0.323 ns | schematic | met | CI, 9cd9088 |
| Wrong DAC drive, dout and rst levels (project) | at most 0 | 0 | every crossing | 0 to 0 | schematic | met | CI, 9cd9088 |
| rst asserted and released on falling clock edges (project) | 1 | 1 | every crossing | 1 to 1 | schematic | met | CI, 9cd9088 |
| Comparator decision at 1 mV ahead of p1 rising (project) | at least 1 ns | 4.64 ns | ff_1v98_m40c | 4.64 to 15.18 ns | schematic | met | CI, 9cd9088 |

On the previous clock generator `make crossed` on commit 81cbe20 read int1's settling at most 0.0042 % (ff_1v62_85c), the INT2 common mode at most 0.973 mV (ff_1v98_m40c) and the adder's at most 11.12 mV (ff_rc_high), at the same crossings. signoff's own table for this kind-models configuration marks every row "on the schematic", also where the bench holds the extracted int1 or ota1.

ota1's range is short at both hot corners at 1.62 V. There the bias cell gives about the typical current or more, the sinks and top sources need larger saturation voltages, and 1.62 V leaves nothing for them. ota2 and ota_sum miss by 5 mV at ff, 1.62 V and 85 C, where the vcp diode does not follow the fast corner's 1.56 times current. These rows stand in signoff/pending with their figures. At -6 dBFS y1 needs about 0.36 V a side and y2 about 0.25 V, so ota1 at ff, 1.62 V and 85 C cannot carry a full-band -6 dBFS tone linearly, while the settled excursions of the DC runs below stay within its range.

## Comparator and clock generator

The clock generator's timing (clocks deck, 200 fF on every line) and the comparator's decisions at 1 mV are project rows of signoff/crossed.toml at every crossing, and the figures below were printed by `signoff run signoff/crossed.toml` in the CI run on commit 9cd9088 with the two-tap clock generator. Every decision and every logic level was right, and the reset was asserted and released within 2.1 ns after the falling clock edge at each crossing. The decision margin runs from the later of bit and bitb to p1 rising.

| Corner | Wrong decisions | Decision delay (ns) | Decision margin (ns) | Non-overlap gap (ns) | Advance (ns) | Complement skew (ns) | Previous gap, advance and skew (ns) |
|---|---|---|---|---|---|---|---|
| ss_1v62_85c | 0 | 0.90 | 15.18 | 7.77 | 4.77 | 0.32 | 7.41, 4.22, 0.18 |
| ff_1v98_m40c | 0 | 0.44 | 4.64 | 2.92 | 1.84 | 0.12 | 3.08, 1.76, 0.21 |
| ff_1v62_85c | 0 | 0.67 | 8.24 | 5.35 | 3.25 | 0.22 | 4.30, 2.38, 0.18 |
| tt_1v98_25c | 0 | 0.47 | 7.36 | 3.57 | 2.23 | 0.18 | 3.76, 2.09, 0.15 |
| ss_rc_low | 0 | 1.12 | 9.66 | 6.48 | 4.08 | 0.28 | 7.42, 4.49, 0.45 |
| ff_rc_high | 0 | 0.42 | 8.12 | 3.80 | 2.34 | 0.20 | 3.99, 2.28, 0.13 |

The previous figures are those of the clock generator with four MIM ramps, from `make crossed` on commit d22e239, measured with the old deck, whose gap left out p1a, p2a and the DAC drives and whose advance was taken against p1 and p2 alone. The decision delay is 0.1 to 0.4 ns shorter than with the previous clock generator, because p2ab now comes from one NAND driver.

## Modulator

`make crossed` runs the whole modulator at the crossings where the first cut lost DC accuracy or range (ss at 1.62 V and 85 C, ff at 1.98 V and -40 C, tt at 1.98 V) at both DC levels. The figures are from its first step, `signoff sim sweeps/crossed.toml int1_step int2_cm modulator comparator clocks`, on the extracted int1. The two-tap clock generator's are from commit 9cd9088, the previous clock generator's from the same step on commit 81cbe20, and the first cut's from the same crossings.

| Corner | Level | DC error (%FS) | Retime errors | Decision errors | y1 excursion (V) | y2 excursion (V) | Power (uW) | Previous DC error (%FS) | Previous y1 and y2 (V) | First cut (%FS) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_1v62_85c | -0.5 | 0.000 | 0 | 0 | 0.332 | 0.224 | 248.0 | 0.048 | 0.285, 0.190 | 0.048 or less |
| ss_1v62_85c | 0.4 | 0.048 | 0 | 0 | 0.245 | 0.113 | 248.0 | 0.048 | 0.313, 0.194 | 0.048 or less |
| ff_1v98_m40c | -0.5 | 0.000 | 0 | 0 | 0.334 | 0.231 | 327.4 | 0.048 | 0.208, 0.123 | 2.55 |
| ff_1v98_m40c | 0.4 | 0.048 | 0 | 0 | 0.325 | 0.190 | 327.7 | 0.000 | 0.321, 0.187 | 4.23 |
| tt_1v98_25c | -0.5 | 0.048 | 0 | 0 | 0.312 | 0.200 | 326.1 | 0.000 | 0.328, 0.212 | not run |
| tt_1v98_25c | 0.4 | 0.048 | 0 | 0 | 0.311 | 0.185 | 326.1 | 0.048 | 0.289, 0.182 | 1.106 |

Every run reads at most 0.05 %FS, against the specification's 2 %FS at every corner, with no retime error and no decision against an input over 20 mV from the threshold. The DC error comes in steps of 0.048 %FS, and the two clock generators differ by one step at four of the six runs. The settled excursions moved by up to 0.13 V (y1 at ff_1v98_m40c and -0.5). The excursion of a DC run is the largest of 128 samples of the shaped quantization noise, so it follows the exact bit pattern, which the two clock generators do not reproduce bit for bit. They stay within 0.34 V of vcm, inside the range of every OTA at these corners. The first cut's error at the cold and high-supply crossings came from INT2's summing-node common mode, which nothing restored (finding 23 of the design review).

## Maximum stable input and a -6 dBFS tone

sweeps/range.toml runs the modulator at the maximum stable input (±0.75 of full scale) and with a -6 dBFS tone at 17 kHz (modulator_tone, 0.5 of full scale), at the slow corner and at ss, 1.62 V and 85 C, the last two steps of `make crossed`. The figures are from `signoff sim sweeps/range.toml modulator --corner slow,ss_1v62_85c --at dc_level=-0.75,0.75` and `signoff sim sweeps/range.toml modulator_tone --corner slow,ss_1v62_85c --at tone_amplitude=0.5 --at tone_frequency=17e3` on the circuit of commit 9cd9088, with the extracted int1 and the two-tap clock generator. The previous clock generator's figures are from the same runs on commit 81cbe20. The excursions are the settled values in the middle of p2, as in every modulator run.

| Corner | Input | DC error (%FS) | Retime errors | Decision errors | y1 excursion (V) | y2 excursion (V) | w excursion (V) | Previous DC error (%FS), y1 and y2 (V) |
|---|---|---|---|---|---|---|---|---|
| slow | -0.75 | 0.096 | 0 | 0 | 0.263 | 0.268 | 0.175 | 0.048, 0.238, 0.238 |
| slow | +0.75 | 0.096 | 0 | 0 | 0.270 | 0.302 | 0.192 | 0.048, 0.263, 0.266 |
| ss_1v62_85c | -0.75 | 0.096 | 0 | 0 | 0.266 | 0.279 | 0.182 | 0.048, 0.271, 0.301 |
| ss_1v62_85c | +0.75 | 0.048 | 0 | 0 | 0.261 | 0.292 | 0.188 | 0.096, 0.263, 0.289 |
| slow | -6 dBFS, 17 kHz | | 0 | 0 | 0.341 | 0.208 | 0.145 | no DC error, 0.298, 0.142 |
| ss_1v62_85c | -6 dBFS, 17 kHz | | 0 | 0 | 0.318 | 0.173 | 0.129 | no DC error, 0.333, 0.209 |

Every row of sweeps/range.toml is met: the error at the maximum stable input is at most 0.1 %FS against 2 %FS, and y1 and y2 stay within 0.35 V of vcm, inside the 469 mV that ota2 and ota_sum hold at ss, 1.62 V and 85 C and inside the 394 mV that ota1 holds there. The tone was not run at ff, 1.62 V and 85 C, where ota1 holds only 321 mV a side, less than the 0.34 V that y1 reaches with the tone at the slow corner. That crossed case stays open with ota1's range (signoff/pending).

## Model

signoff/crossed.toml runs the model bench at ff, 1.62 V and 85 C, where ota1's range is shortest (project row model_sndr_hot_low, against the specification's 74 dB). In the CI run on commit a0a62c4 it read 72.44 dB as the lowest of the five -6 dBFS tones (72.44, 73.01, 72.91, 72.82 and 73.00 dB at 1, 3, 7, 11 and 17 kHz), with ota1's range at 320.4 mV a side and 25.9 uVrms of input-referred noise, and the row stands in signoff/pending with the model's other rows (the model SNDR attempts, doc/attempts/model_sndr/).

`make range` runs the model at every corner and crossing without its noise source, because the noise deck does not settle at ff, 1.98 V and -40 C nor at ss with the passives low and -40 C (design failures, model bench). The figures below are from `make range` on the circuit and benches of commit bf68034, with the range bench as committed in 33ac5d9. The OTA ranges are read from the transfer that the model uses, at the corner's own temperature.

| Corner | ota1 range (mV) | ota2 range (mV) | ota_sum range (mV) | Mean error at 0.95 and 1.0 of full scale (%FS) | SNDR at 17 kHz, -6, -2 and -1 dBFS (dB) |
|---|---|---|---|---|---|
| ss_1v62_85c | 393.1 | 471.7 | 472.0 | 0.566, 1.562 | 73.97, 74.83, 70.97 |
| ff_1v98_m40c | 640.2 | 740.4 | 741.6 | 0.469, 1.660 | 73.61, 74.69, 71.04 |
| ff_1v62_85c | 320.4 | 456.1 | 457.3 | 0.469, 1.562 | 73.73, 75.28, 70.90 |
| tt_1v98_25c | 596.1 | 687.3 | 687.6 | 0.469, 1.562 | 73.66, 74.22, 71.61 |
| ss_rc_low | 475.5 | 538.3 | 538.4 | 0.469, 1.465 | 73.26, 74.52, 70.37 |
| ff_rc_high | 559.8 | 669.2 | 669.9 | 0.566, 1.758 | 74.13, 73.91, 71.08 |

At every crossing the model stays stable to 0.95 of full scale and carries a 17 kHz tone linearly to -2 dBFS, the same limits as the model with every block ideal, so the loop and not the OTAs' range sets them, even where ota1 holds only 320 mV a side. The datasheet gives the same figures for the locked corners.
