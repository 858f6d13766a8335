# Error budget

The modulator's two main figures are its DC accuracy, which the specification holds to 1 %FS at typical and 2 %FS at every corner on the transistors, and its in-band noise, held to 30 uVrms of input-referred circuit noise at the slow corner and 85 C and to 74 dB SNDR at -6 dBFS in the model at the worst corner. Each table below splits one of them by cause. Full scale is the ±0.8 V differential reference, so 1 %FS is 8 mV at the input.

Every figure names its source: the model (model/, with the block parameters the model bench measured at that corner), the schematic, or the extracted int1 and ota1 (every bench that holds them simulates the extracted netlist). The runs are:

- CI: the clean-clone run of `.ci/run` on commit a0a62c4 (8 cores), which printed every row of signoff/lodsig.toml and signoff/crossed.toml.
- Reference loop: tests/loop_reference.py, the double-precision loop of the unit tests, run on the parameter files that the model bench wrote in that CI run at tt, slow, fast and ff, 1.62 V and 85 C, with the noise removed, 192 clocks from reset, as the DC test.
- Model SNDR: the model bench by `signoff sim` at each corner, and the attempts in the model SNDR attempts record.
- Mismatch: the offset bench in CI (30 samples at tt) and `make mismatch` on commit 9cd9088 (doc/mismatch.md).

## DC error

The DC test takes the sinc2-weighted mean of the last 128 of 192 bits after reset. Its weights sum to 4096, so the mean moves in steps of 2/4096, that is 0.0488 %FS, and each cause below is seen in those steps.

| Cause | Figure | Corner | Source | Run |
|---|---|---|---|---|
| Quantization: the loop's own bit pattern in 128 bits | 0.144 %FS at -0.5, 0.048 %FS at +0.4 | every corner alike | model, every block ideal | reference loop |
| Finite gain, each OTA's whole transfer | the error at -0.5 falls to 0.000 %FS, at +0.4 it stays 0.048 %FS | tt, slow, fast and ff, 1.62 V, 85 C alike | model | reference loop |
| Settling, slew and the summing-node parasitics, with the gain | 0.096 and 0.048 %FS at fast and at ff, 1.62 V, 85 C; 0.000 and 0.048 %FS at tt; 0.000 and 0.000 %FS at slow | fast, ff, 1.62 V, 85 C | model | reference loop |
| Everything the model leaves out: switch charge injection, clock feed-through, the comparator's kick-back and the drawn int1's coupling | gap between the transistor and model means, at most two steps (0.096 %FS at tt and fast, -0.5) | every locked corner, both levels | extracted int1 against the model without its noise source | CI on 33ac5d9, row model_agreement |
| Untrimmed ota1 offset, which enters like an input offset | 3 sigma -5.2 to +4.4 mV, that is -0.65 to +0.55 %FS | tt | extracted ota1, 30 samples | CI, offset bench |
| Untrimmed comparator offset, divided by the loop gain ahead of it | 3 sigma -11.0 to +11.5 mV at the comparator, under one step at the input | tt | schematic, 30 samples | CI, offset bench |
| All mismatch of the modulator together | at most 0.433 %FS over 8 seeds | slow, +0.4 | extracted int1 | make mismatch, 9cd9088 |
| Circuit noise during the 128 bits | about 25 uVrms in band, 0.003 %FS, far under one step | slow, 85 C | estimate | CI, noise bench |
| Transistors, every cause together | 0.000 %FS at tt, 0.048 %FS at slow and fast | locked corners | extracted int1 | CI, rows dc_error_typical and dc_error |

The DC error is therefore set by the quantization of a 192-bit test and by the untrimmed offset of ota1, which mismatch spreads over about 0.65 %FS at 3 sigma. The finite gain and settling of the OTAs move the mean by at most two steps. The model leaves out nothing that moves the transistor mean by more than two steps at any locked corner.

## In-band noise

The noise row counts the circuit noise, an estimate from .noise and sampled kT/C, because ngspice's devices are silent in transient. The model adds that estimate to its input, white and 1/f parts apart, and its SNDR holds the quantization noise and the block errors as well.

| Cause | Figure | Corner | Source | Run |
|---|---|---|---|---|
| kT/C of Cs1 | 14.4 uVrms | slow, 85 C | estimate, 4kT/(OSR·Cs1) | CI, noise bench |
| ota1 thermal noise sampled at the opening of p1a | 19.5 uVrms (noise factor 5.0) | slow, 85 C | estimate, extracted ota1 | CI, noise bench |
| ota1 flicker noise, 1 Hz to 20 kHz, weight 1 | 8.1 uVrms | slow, 85 C | estimate, extracted ota1 | CI, noise bench |
| Circuit noise in all, against 30 uVrms | 25.5 uVrms | slow, 85 C | estimate | CI, noise bench |
| Circuit noise at the model's worst crossing | 25.9 uVrms (white 24.3, flicker 8.9) | ff, 1.62 V, 85 C | estimate, the model bench's own noise run | CI, crossed model row |
| Quantization noise at -6 dBFS | 67 uVrms, from 72.49 dB SNDR as the lowest of five tones | every corner alike | model, every block ideal | reference loop, model SNDR attempts |
| Block errors (finite gain curves, settling, slew, offsets, parasitics) | within the ±0.6 dB that the tone phase alone moves a figure (73.39 dB without noise at ff, 1.62 V, 85 C, against 72.49 dB for the ideal loop) | ff, 1.62 V, 85 C | model | model SNDR attempts |
| Circuit noise in the model | about 1 dB (73.39 to 72.41 dB with the same parameters) | ff, 1.62 V, 85 C | model | model SNDR attempts |
| Model SNDR, lowest tone at -6 dBFS, against 74 dB | 72.43 dB at slow, 72.44 dB at ff, 1.62 V, 85 C | slow | model | CI, rows model_sndr and model_sndr_hot_low |

The circuit noise meets its row with 4.5 uVrms to spare, and about 90 % of its power is ota1's thermal noise and kT/C. The model's SNDR misses 74 dB mainly through the quantization noise of the second-order single-bit loop, which already leaves the ideal loop short, and the circuit noise adds about 1 dB at the worst crossing.
