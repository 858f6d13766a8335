# Model SNDR, attempt 1: the resonator

The specification's row model_sndr asks the real-number model for at least 74 dB SNDR at -6 dBFS at the worst corner. This first record also holds the row's figures before any attempt; the other two attempts are in the records 'Model SNDR, attempt 2: the coefficients' and 'Model SNDR, attempt 3: the noise'.

## The row before any attempt

The row is read as the lowest SNDR of tones at 1, 3, 7, 11 and 17 kHz, each 65536 clocks long after a 256-clock lead-in, with a Hann window and SNDR taken over 20 kHz. Each tone lies on the bin nearest its nominal frequency (1015.6, 3007.8, 6992.2, 10976.6 and 17031.3 Hz), because the Hann window's side lobes of a tone between bins reach the noise floor.

The model with the block parameters of each corner (model bench, extracted int1 and ota1, every other block schematic, clean-clone CI on commit a0a62c4) gave, before any attempt:

| Corner | Lowest tone (dB) | Tones at 1, 3, 7, 11, 17 kHz (dB) |
|---|---|---|
| tt | 72.67 | 73.37, 73.13, 73.61, 72.67, 73.02 |
| slow | 72.43 | 73.37, 72.43, 73.06, 73.07, 72.88 |
| fast | 72.45 | 73.17, 72.45, 72.93, 73.07, 72.53 |
| ff, 1.62 V, 85 C | 72.44 | 72.44, 73.01, 72.91, 72.82, 73.00 |

The loop itself sets this figure. The loop equations with every block ideal, run in double precision by the reference loop of the unit tests (tests/loop_reference.py), give 73.13, 72.49, 73.24, 72.76 and 74.71 dB at the five tones, the model gives each within 0.01 dB, and the model's bits match the reference's over the first 58141 clocks. The plan quotes 73.4 to 74.1 dB for the same equations. A tone's SNDR moved by about ±0.6 dB with its starting phase alone in runs of the reference loop made while the model was written (they are not kept as a test), so one set of five draws lands anywhere in a band about 1.2 dB wide, and the lowest of five is near its bottom. The block errors and the noise at the worst corner take the lowest tone only from 72.49 to 72.43 dB.

Attempts 1 and 2 change the loop and rerun the five tones with the reference loop (ideal blocks, no noise), so that only the loop's own change is seen.

## The attempt

The resonator's value, which places the NTF zeros. The plan's g = 2.0e-3 puts them at fb/√3, the optimum for a flat quantization noise. g was swept with everything else at the plan's values:

| g | Tones at 1, 3, 7, 11, 17 kHz (dB) | Lowest (dB) |
|---|---|---|
| 0 | 70.24, 70.39, 70.03, 70.21, 69.77 | 69.77 |
| 1.0e-3 | 72.29, 72.95, 71.83, 71.98, 72.62 | 71.83 |
| 1.5e-3 | 73.07, 73.72, 74.05, 72.81, 73.53 | 72.81 |
| 2.0e-3 | 73.13, 72.49, 73.24, 72.76, 74.71 | 72.49 |
| 2.25e-3 | 73.04, 73.37, 73.52, 74.20, 73.43 | 73.04 |
| 2.5e-3 | 73.14, 73.68, 73.76, 74.13, 73.82 | 73.14 |
| 3.0e-3 | 72.54, 72.57, 71.95, 72.93, 72.61 | 71.95 |

The best value, 2.5e-3, gains 0.65 dB in the lowest tone, which is within the spread that the tone phase alone gives, and still leaves 0.86 dB to 74 dB before any block error or noise. Cg was not changed, because it is drawn in int1 as two units in series and the gain is not a real one.

