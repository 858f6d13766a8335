# Model SNDR, attempt 3: the noise

The specification's row model_sndr asks the real-number model for at least 74 dB SNDR at -6 dBFS at the worst corner. The row's figures before any attempt, and the reference loop that each loop change is run with, are in the record 'Model SNDR, attempt 1: the resonator'.

## The attempt

The noise. At ff, 1.62 V and 85 C the model carries 25.9 uVrms of input-referred noise in band (white 24.3, flicker 8.9 uVrms, from the noise deck's estimate at that corner). Any reduction of it, for example a larger Cs1 for less kT/C, is bounded by removing it altogether. The parameter file that `signoff sim signoff/crossed.toml model --corner ff_1v62_85c` wrote on the tree just before commit a0a62c4 (the same circuit and model, with its OTA offsets read on a loaded ramp, 2 to 6 uV higher) was run with and without its noise keys, by bench/model_run.py's measure():

| Model at ff, 1.62 V, 85 C | Lowest tone (dB) |
|---|---|
| with its noise | 72.41 (72.95, 72.99, 73.03, 72.41, 73.45) |
| without noise | 73.39 (73.39, 74.39, 73.41, 73.95, 73.43) |

The noise costs about 1 dB at this corner, and the model without any noise still falls 0.61 dB short of 74 dB, so no noise reduction can reach the row. The noise budget was left as it is.

## Conclusion

No attempt reaches 74 dB at any corner, and the best loop change falls short by 0.55 dB with ideal blocks and no noise. A second-order single-bit loop at OSR 64 with an optimised zero gives about 73 dB as the lowest of five tones at -6 dBFS, so the specification's row needs a third-order loop or a multi-bit quantizer, which the specification's architecture does not have. The lock names these three records in the row's out_of_reach key. The row is still measured and printed, and stays in signoff/pending with its best figure at the worst corner.
