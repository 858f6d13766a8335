# Model SNDR, attempt 2: the coefficients

The specification's row model_sndr asks the real-number model for at least 74 dB SNDR at -6 dBFS at the worst corner. The row's figures before any attempt, and the reference loop that each loop change is run with, are in the record 'Model SNDR, attempt 1: the resonator'.

## The attempt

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

