# Model SNDR at the worst corner

The specification asks the real-number model for at least 74 dB SNDR at -6 dBFS at the worst corner, read as the lowest SNDR of tones at 1, 3, 7, 11 and 17 kHz, each 65536 clocks long after a 256-clock lead-in, with a Hann window and SNDR taken over 20 kHz. Each tone lies on the bin nearest its nominal frequency (1015.6, 3007.8, 6992.2, 10976.6 and 17031.3 Hz), because the Hann window's side lobes of a tone between bins reach the noise floor.

The model with the block parameters of each corner (model bench, extracted int1 and ota1, every other block schematic, clean-clone CI on commit a0a62c4) gave, before any attempt:

| Corner | Lowest tone (dB) | Tones at 1, 3, 7, 11, 17 kHz (dB) |
|---|---|---|
| tt | 72.67 | 73.37, 73.13, 73.61, 72.67, 73.02 |
| slow | 72.43 | 73.37, 72.43, 73.06, 73.07, 72.88 |
| fast | 72.45 | 73.17, 72.45, 72.93, 73.07, 72.53 |
| ff, 1.62 V, 85 C | 72.44 | 72.44, 73.01, 72.91, 72.82, 73.00 |

The loop itself sets this figure. The loop equations with every block ideal, run in double precision by the reference loop of the unit tests (tests/loop_reference.py), give 73.13, 72.49, 73.24, 72.76 and 74.71 dB at the five tones, the model gives each within 0.01 dB, and the model's bits match the reference's over the first 58141 clocks. The plan quotes 73.4 to 74.1 dB for the same equations. A tone's SNDR moved by about ±0.6 dB with its starting phase alone in runs of the reference loop made while the model was written (they are not kept as a test), so one set of five draws lands anywhere in a band about 1.2 dB wide, and the lowest of five is near its bottom. The block errors and the noise at the worst corner take the lowest tone only from 72.49 to 72.43 dB.

Each attempt below changes the loop and reruns the five tones with the reference loop (ideal blocks, no noise), so that only the loop's own change is seen.

## Attempt 1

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

## Attempt 2

The coefficient scaling and the effective quantizer gain. With a1·b1 = 2 and a1·a2·b2 = 1 the NTF is exactly (1 - z^-1)^2 with the resonator. Moving b1 or b2 (the adder's C1 or C2) moves the NTF poles away from the origin, which changes the out-of-band gain and the effective gain that the single-bit quantizer settles to. Everything else at the plan's values, g = 2.0e-3:

| Change | Tones at 1, 3, 7, 11, 17 kHz (dB) | Lowest (dB) |
|---|---|---|
| b1 = 3.0 | 68.56, 69.84, 70.23, 69.25, 69.44 | 68.56 |
| b1 = 3.5 | 72.38, 73.00, 73.07, 73.50, 72.89 | 72.38 |
| b1 = 4.5 | 73.49, 73.73, 74.62, 74.39, 73.45 | 73.45 |
| b1 = 5.0 | 73.53, 73.23, 73.91, 73.20, 73.88 | 73.20 |
| b2 = 4.0 | 73.65, 73.39, 73.02, 73.47, 73.69 | 73.02 |
| b2 = 6.0 | 72.54, 72.81, 72.70, 72.70, 72.33 | 72.33 |
| b1 = 4.5 and g = 2.5e-3 | 73.19, 73.42, 73.14, 73.33, 73.62 | 73.14 |

b1 = 4.5 is the best at 73.45 dB, 0.55 dB short of 74 with ideal blocks and no noise. Its mean over the five tones, 73.94 dB against 73.27 dB for the plan's b1 = 4, suggests a real gain of about 0.7 dB, which the block errors and the noise at the worst corner would take back. It was not adopted, because it does not reach the row and it changes the drawn adder.

## Attempt 3

The noise. At ff, 1.62 V and 85 C the model carries 25.9 uVrms of input-referred noise in band (white 24.3, flicker 8.9 uVrms, from the noise deck's estimate at that corner). Any reduction of it, for example a larger Cs1 for less kT/C, is bounded by removing it altogether. The parameter file that `signoff sim signoff/crossed.toml model --corner ff_1v62_85c` wrote on the tree just before commit a0a62c4 (the same circuit and model, with its OTA offsets read on a loaded ramp, 2 to 6 uV higher) was run with and without its noise keys, by bench/model_run.py's measure():

| Model at ff, 1.62 V, 85 C | Lowest tone (dB) |
|---|---|
| with its noise | 72.41 (72.95, 72.99, 73.03, 72.41, 73.45) |
| without noise | 73.39 (73.39, 74.39, 73.41, 73.95, 73.43) |

The noise costs about 1 dB at this corner, and the model without any noise still falls 0.61 dB short of 74 dB, so no noise reduction can reach the row. The noise budget was left as it is.

## Conclusion

No attempt reaches 74 dB at any corner, and the best loop change falls short by 0.55 dB with ideal blocks and no noise. A second-order single-bit loop at OSR 64 with an optimised zero gives about 73 dB as the lowest of five tones at -6 dBFS, so the specification's row needs a third-order loop or a multi-bit quantizer, which the specification's architecture does not have. The row stays in signoff/pending with its best figure at the worst corner.
