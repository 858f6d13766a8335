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
«ROWS»

## Power

The constant-gm bias raises every current with the fast process and the heat, so the power follows the bias cell rather than the supply. The specification's row holds the typical corner to 400 uW. The power at every other corner is printed by a stretch row, which gates nothing.

| Corner | Supply | Temperature | Power (uW) | Run |
|---|---|---|---|---|
«POWER»

## Range

The loop keeps the signal out of the integrators, so their outputs carry the shaped quantization noise, 0.31 to 0.34 V a side on the extracted int1 at the DC levels of the tests. The OTAs hold their incremental gain to half its value over the ranges below, and beyond them a cascode leaves saturation and the gain collapses. The model carries each OTA's whole transfer, so its maximum stable input and its largest linear tone show where the range runs out. The maximum stable input is the largest DC level, either sign, at which the model's mean over 2048 bits stays within 1 %FS of the input. The largest linear tone is the largest 17 kHz tone whose SNDR is not under that of the -6 dBFS tone.

| Corner | ota1 range (mV a side) | ota2 and ota_sum range (mV a side) | Maximum stable input (of full scale) | Largest linear tone at 17 kHz (dBFS) |
|---|---|---|---|---|
«RANGE»

## Plots

The model's output spectrum at its worst tone (model bench at tt, 65536 clocks, Hann window):

![Model output spectrum](model_spectrum.png)

The DC error of the transistor modulator against the model's, at the same corner with the same block parameters:

![DC transfer](dc_transfer.png)

ota1, extracted, open loop into its integrating load at the slow corner (model bench):

![ota1 Bode plot](ota1_bode.png)

Bias start-up on a 10 us supply ramp at the slow corner (startup bench):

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
