# lodsig datasheet

lodsig is a second-order, single-bit, fully differential switched-capacitor delta-sigma modulator in SKY130 for a 20 kHz bridge-sensor channel. It samples at 2.56 MHz with an oversampling ratio of 64 and delivers a bitstream, retimed on the falling clock edge, that the sinc3 decimate-by-64 filter (rtl/sinc3_decimator.sv) turns into 20-bit words at 40 kHz. The loop is the low-distortion feed-forward form, with a direct-charge-transfer adder that sums in phase 2, so the integrators carry only shaped quantization noise. Full scale is the ±0.8 V differential reference, which comes from outside the IP together with the clock.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground |
| clk | input | 2.56 MHz clock, 50 % duty cycle, rail to rail. p1 follows the high phase |
| reset | input | active high. Held for at least 12 clocks after power-up; taken in and released on falling clock edges |
| inp, inn | input | differential input about 0.9 V, ±0.8 V differential full scale, sampled by 1.5 pF a side |
| refp, refn | input | reference, 1.3 V and 0.5 V, switched onto 1.5 pF a side every clock |
| dout | output | bit of each clock (1 for a positive decision), stable at every rising clock edge |

## Operating conditions

| Parameter | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| Supply | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 25 | 85 | C |
| Clock | | 2.56 | | MHz |
| Oversampling ratio | | 64 | | |
| Signal band | | | 20 | kHz |
| Input common mode | | 0.9 | | V |

## Characteristics

Every row of the specification with its limit, the figure at the worst corner where it was run, and its source. "Extracted" means that the bench holds the drawn and extracted int1 or ota1 and every other block as its schematic. Unless a row names another run, the figure was printed by `signoff run` in the clean-clone CI on commit a0a62c4. The corners are tt (1.8 V, 25 C), slow (ss, 1.62 V, -40 C, passives high) and fast (ff, 1.98 V, 85 C, passives low); the crossed corners are in the crossed-corners record.

| Row | Limit | Figure | Corner | Source |
|---|---|---|---|---|
| DC error at -0.5 and +0.4 of full scale, sinc2 mean of the last 128 of 192 bits, typical | at most 1 %FS | 0.000 %FS | tt | extracted int1 |
| The same DC error, every corner | at most 2 %FS | 0.048 %FS | slow, -0.5 | extracted int1 |
| Power without the bench reference and clock | at most 400 uW | 290.8 uW | tt | extracted int1 |
| ota1 DC gain into its integrating load | at least 60 dB | 63.73 dB | slow | extracted ota1 |
| ota1 unity-gain bandwidth into that load | at least 8 MHz | 21.97 MHz | slow | extracted ota1 |
| ota1 phase margin into that load | at least 55 deg | 80.6 deg | slow | extracted ota1 |
| ota1 phase margin with its hold-phase network | at least 55 deg | 68.7 deg | slow | extracted ota1 |
| ota1 common-mode loop phase margin | at least 55 deg | 79.7 deg | slow | extracted ota1 |
| ota2 phase margin, lower of both phases | at least 55 deg | 77.8 deg | fast | schematic |
| ota2 common-mode loop phase margin | at least 55 deg | 59.9 deg | slow | schematic |
| ota_sum phase margin, lower of both phases | at least 55 deg | 77.7 deg | fast | schematic |
| ota_sum common-mode loop phase margin | at least 55 deg | 66.6 deg | slow | schematic |
| Bias start-up, each of the 28 branches below within 2 % after vdd passes 1.62 V, ramps of 10 us to 1 ms | at most 20 us | 4.26 us | slow, 10 us ramp | schematic bias cell, extracted ota1 |
| Bias branches stuck after the ramp | 0 | 0 of 28 | every corner and ramp | schematic bias cell, extracted ota1 |
| Input-referred in-band noise over 20 kHz, an estimate from .noise and sampled kT/C | at most 30 uVrms | 25.5 uVrms | slow, 85 C | estimate, extracted ota1 |
| ota1 untrimmed offset, 30 fixed-seed samples | reported | mean -0.44 mV, 3 sigma -5.23 to +4.36 mV | tt | extracted ota1 |
| Comparator untrimmed offset, 30 fixed-seed samples | reported | 3 sigma -10.97 to +11.50 mV | tt | schematic |
| Model SNDR at -6 dBFS, lowest of tones at 1, 3, 7, 11 and 17 kHz | at least 74 dB | 72.43 dB (72.67 at tt, 72.45 at fast, 72.44 at ff, 1.62 V, 85 C) | slow | model, missed |
| Model against transistors, DC mean | at most 1 %FS | 0.096 %FS (CI on 33ac5d9) | tt and fast, -0.5 | model and extracted int1 |
| Model peak SNDR, -3 dBFS at 3 kHz (stretch) | 78 dB | 73.65 dB | tt | model, missed |
| Decimator testbench failures around the model's bitstream | 0 | 0 | | RTL, Icarus |
| Decimator unknown outputs after reset | 0 | 0 | | RTL, Icarus |
| Decimator routing violations, stock OpenROAD flow | 0 | 0 | | routed sky130hd |
| Decimator setup and hold slack at the slow corner, 5 % derate | at least 0 ns | 299.10 and 0.745 ns | ss, 100 C, 1.60 V | routed sky130hd |
| Decimator setup and hold slack at the fast corner, 5 % derate | at least 0 ns | 308.86 and 0.209 ns | ff, -40 C, 1.95 V | routed sky130hd |

The two bias start-up rows count the 28 branches that set the core current or bias a stage, which the startup bench reads: the bias cell's two core branches, its two cascode bias legs and its four outputs; in each OTA the bias diode, the vcn, vbn, vcp and vbp bias legs and the tail; in the comparator the bias diode and the preamplifier tail. The bias cell's start-up pull-up, two pfet_01v8 of w=0.5 l=20 in series into the nbias-gated sink, biases no stage and is not counted: its standing current, sized to stay under 0.5 uA, follows vdd by design, so on a slow ramp it reaches its final value only when the supply does.

## Power

The constant-gm bias raises every current with the fast process and the heat, so the power follows the bias cell more than the supply. Each figure is the supply power of the whole modulator at +0.4 of full scale, without the bench reference and clock, on the extracted int1. The circuit has not changed since commit 9cd9088. The specification's row holds the typical corner to 400 uW. The power at every other corner is printed by a stretch row, which gates nothing.

| Corner | Supply | Temperature | Power (uW) | Run |
|---|---|---|---|---|
| tt | 1.8 V | 25 C | 290.8 | CI on a0a62c4, row power |
| slow (ss, passives high) | 1.62 V | -40 C | 171.6 | CI on a0a62c4, row power_every_corner |
| fast (ff, passives low) | 1.98 V | 85 C | 492.1 | CI on a0a62c4, row power_every_corner |
| ss_1v62_85c (passives high) | 1.62 V | 85 C | 248.0 | `make crossed` on 9cd9088 |
| ff_1v98_m40c (passives low) | 1.98 V | -40 C | 327.7 | `make crossed` on 9cd9088 |
| ff_1v62_85c (passives low) | 1.62 V | 85 C | 388.7 | `signoff sim sweeps/crossed.toml modulator` on bf68034 |
| tt_1v98_25c | 1.98 V | 25 C | 326.1 | `make crossed` on 9cd9088 |
| ss_rc_low (passives low) | 1.62 V | -40 C | 262.4 | `signoff sim sweeps/crossed.toml modulator`, circuit of bf68034 with the modulator bench of 33ac5d9 |
| ff_rc_high (passives high) | 1.98 V | 85 C | 313.2 | `signoff sim sweeps/crossed.toml modulator` on bf68034 |

## Range

The loop keeps the signal out of the integrators, so their outputs carry the shaped quantization noise, 0.31 to 0.34 V a side on the extracted int1 at the DC levels of the tests. The OTAs hold their incremental gain to half its value over the ranges below, and beyond them a cascode leaves saturation and the gain collapses. The model carries each OTA's whole transfer, so its maximum stable input and its largest linear tone show where the range runs out. The maximum stable input is the largest DC level, either sign, up to which the model's mean over the second 2048 of 4096 bits stays within 1 %FS of the input, in steps of 0.05 of full scale up to 1.0. The largest linear tone is the largest 17 kHz tone, in 1 dB steps from -6 dBFS, up to which the model's SNDR stays within 1 dB of that of the -6 dBFS tone, because a tone's figure moves about 0.6 dB with its phase alone. The range runs leave the circuit noise out, because it barely moves overload and the noise deck does not settle at two crossings. The figures come from `make range` (bench/model_range.py) on the circuit and benches of commit bf68034, with the OTA ranges read by the same runs from the transfer that the model uses.

| Corner | ota1 range (mV a side) | ota_sum range (mV a side) | Maximum stable input (of full scale) | Largest linear tone at 17 kHz (dBFS) |
|---|---|---|---|---|
| tt (1.8 V, 25 C) | 510.3 | 602.0 | 0.95 | -2 |
| slow (ss, 1.62 V, -40 C) | 516.3 | 561.2 | 0.95 | -2 |
| fast (ff, 1.98 V, 85 C) | 486.8 | 629.5 | 0.95 | -2 |
| ss_1v62_85c (ss, 1.62 V, 85 C) | 393.1 | 472.0 | 0.95 | -2 |
| ff_1v98_m40c (ff, 1.98 V, -40 C) | 640.2 | 741.6 | 0.95 | -2 |
| ff_1v62_85c (ff, 1.62 V, 85 C) | 320.4 | 457.3 | 0.95 | -2 |
| tt_1v98_25c (tt, 1.98 V, 25 C) | 596.1 | 687.6 | 0.95 | -2 |
| ss_rc_low (ss, 1.62 V, -40 C, passives low) | 475.5 | 538.4 | 0.95 | -2 |
| ff_rc_high (ff, 1.98 V, 85 C, passives high) | 559.8 | 669.9 | 0.95 | -2 |

At every corner and crossing the model's mean at 1.0 of full scale was 1.47 to 1.76 %FS off, and its SNDR at -1 dBFS fell to 70.4 to 71.6 dB, against 73.9 to 75.3 dB at -2 dBFS. The model with every block ideal, run the same way through bench/model_run.py without a parameter file, gave the same limits (1.17 %FS off at 1.0 of full scale, 0.86 at 0.95, and 73.48, 74.59 and 71.69 dB at -6, -2 and -1 dBFS), so the loop, and not the OTAs' range, sets both, even at ff, 1.62 V and 85 C, where ota1 holds only 320 mV a side. ota2's range is within 1.6 mV of ota_sum's at every corner. The transistor modulator was run at ±0.75 of full scale and with a -6 dBFS tone at 17 kHz at the slow corner and at ss, 1.62 V and 85 C (crossed-corners record), with at most 0.1 %FS of error and y1 within 0.35 V of vcm, and at no higher level.

## Plots

The model's output spectrum at the lowest tone of its worst corner (model bench at slow, CI on a0a62c4, 65536 clocks, Hann window). The tone lies on the bin nearest 3 kHz:

![Model output spectrum](model_spectrum.png)

The DC error of the transistor modulator at its two CI levels against the model's over a sweep of levels, both at tt with the block parameters of the same modulator run and without the model's noise source (CI on 33ac5d9). Both move in steps of 0.048 %FS, the grain of a 128-bit sinc2 mean:

![DC transfer](dc_transfer.png)

ota1, extracted, open loop into its integrating load at the slow corner (model bench, CI on a0a62c4). The load is lumped, so the figures differ a little from the ota1_loop bench's:

![ota1 Bode plot](ota1_bode.png)

Bias start-up on a 10 us supply ramp at the slow corner, the ramp with the longest settling (startup bench, CI on a0a62c4):

![Bias start-up](startup.png)

The drawn int1:

![int1 layout](int1_layout.png)

The plots are made by doc/plots.py from the run folders of a sign-off run (`make plots RUNS=build/signoff`, which needs matplotlib), and doc/int1_layout.png by `make picture`.

## Decimator

| Port | Direction | Width | Description |
|---|---|---|---|
| clk | input | 1 | 2.56 MHz, rising edge |
| rst | input | 1 | synchronous, active high |
| bit_in | input | 1 | modulator bit, 1 for +1 |
| word | output | 20, signed | sinc3 of the last 190 bits, updated every 64 clocks |
| valid | output | 1 | high for one clock after each new word |

word/2^18 is the input as a fraction of full scale: all ones give +262144, all zeros -262144, and one LSB is 3.05 uV at the input. The newest bit in a word is the one sampled three clock edges before its strobe, and the first three words after reset still hold the zeros from before it. The filter has three 20-bit integrators at the clock rate and three 20-bit combs at 40 kHz, whose wrap-around arithmetic is exact because every word fits in 20 bits.

## Model

The real-number model (model/, SystemVerilog, run by Icarus Verilog) takes its block parameters from short simulations of the same corner: each OTA's whole static transfer, bandwidth into its load, slew rate and offset, the capacitor values of int1 as extracted and of int2 and the adder as drawn, and the input-referred noise estimate. bench/model_run.py runs it. `python3 bench/model_run.py PARAMS` prints the SNDR of the five tones' lowest and of the peak tone for a parameter file that the model bench wrote.
