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

The coefficients are a1 = 1/2 (Cs1/Ci1 = 1.5 pF/3 pF), a2 = 2/5 (80 fF/200 fF), b1 = 4 and b2 = 5 (C1 : C2 : Cu = 200 : 250 : 50 fF), and a resonator g = 2.0e-3 that moves the NTF zeros to 11.5 kHz. Cg is two 12 fF MIM units in series on each side, because the kit's MIM generator draws no side under 2 um.

The maximum stable input is 0.75 of full scale (DC, either sign). There the loop equations of the plan, run in double precision over 65536 clocks, put y2 at 0.42 V a side and y1 at 0.32 V a side, inside the ±0.46 V that the OTAs are sized for. At 0.8 of full scale y2 reaches 0.50 V a side. With the extracted int1 the modulator at ±0.75 of full scale reads at most 0.096 %FS at the slow corner and at ss, 1.62 V and 85 C, with y1 at most 0.27 V and y2 at most 0.30 V a side, and a -6 dBFS tone at 17 kHz takes y1 to 0.33 V and y2 to 0.21 V a side (sweeps/range.toml, `make crossed`; doc/crossed.md gives the runs). The model, which carries each OTA's whole transfer, stays stable to 0.95 of full scale and carries a 17 kHz tone linearly to -2 dBFS at every corner and crossing (`make range`, the datasheet's range table). Reset must be held for at least 12 clocks after power-up, because each OTA's common-mode feedback needs about 8 clocks to settle and INT2 keeps any output common-mode error left on Ci2 when reset is released.

## Views

| View | Files | Status |
|---|---|---|
| Schematic | circuit/*.spice, one block a file | complete, every block as transistors on the kit's devices |
| Benches | bench/*.sp and bench/*.ctl (ngspice decks), bench/*.py (command benches and measurements), bench/model_ota.cir (the model bench's OTA deck) | complete for every row of the specification |
| Sign-off configuration | signoff/lodsig.toml (locked rows), signoff/int1.toml (the drawn int1 and ota1), signoff/crossed.toml (crossed corners), signoff/common/blocks.toml (cells and benches) | run by CI |
| Sweeps | sweeps/*.toml, `make crossed`, `make mismatch`, `make range` | run outside CI, recorded in doc/crossed.md, doc/mismatch.md and the datasheet |
| Layout of int1 | layout/ota1.tcl, layout/int1.tcl (Magic Tcl on the kit's device generators), `make layout` into build/layout/ | ota1 and int1 drawn, DRC clean and LVS matched (signoff/int1.toml) |
| Extracted netlist | made by `signoff` from the layout on every run (capacitance only), under build/signoff/*/netlists/ | int1 and ota1 simulate extracted in every configuration, and every other block as its schematic |
| Layout picture | doc/int1_layout.png, made by `make picture` (layout/picture.py) | current |
| Real-number model | model/*.sv, one block a file; bench/model_run.py runs it, bench/model.py and bench/model_blocks.py feed it | built, run in CI at the three locked corners and at ff, 1.62 V and 85 C, and beside the transistors in every modulator run |
| Decimator RTL | rtl/sinc3_decimator.sv, with bench/decimator_tb.sv and bench/decimator_reset_tb.sv (Icarus) | built, run in CI |
| Decimator flow | flow/run.sh, flow/config.mk, flow/constraint.sdc, flow/timing.tcl (OpenROAD-flow-scripts, sky130hd) | routed and timed in CI |
| Datasheet and error budget | doc/datasheet.md, doc/error_budget.md, plots by doc/plots.py (`make plots`) | current |

## Results

int1 and ota1 are drawn, and every bench that holds them simulates their extracted netlist (capacitance only), in every configuration. The Netlist column says which. "extracted" means that int1 or ota1 in the bench is the extracted layout and the blocks around them are schematics; "schematic" means that the bench holds neither. Unless the row says otherwise each figure was printed by `signoff run` through `.ci/run` on a clean clone of commit a0a62c4 on 8 cores, with an empty HOME and the lock beside it, on 2026-12-21, and the clean-clone CI of commit bf68034 under `taskset -c 0,1` printed exactly the same figures. So did the clean-clone CI runs of commit 33ac5d9 on 8 cores and under `taskset -c 0,1`, except the model's agreement with the transistors, because its modulator bench runs the model without its noise source (the row gives its figure). Every transistor row gave exactly the figure of the clean-clone CI on commit eee8eb7, whose circuit is the same, and the rows without a clocked block exactly those of the CI on commit 81cbe20, with the previous clock generator. signoff's own tables for signoff/lodsig.toml and signoff/crossed.toml (configurations of kind models) mark every figure "on the schematic", also where the run folder's netlist holds the extracted int1 or ota1. The worst corner is given where a row holds at several. Rows of the project's own are marked so, and every row still short stands in signoff/pending with its figure.

| Row | Limit | Figure | Where | Bench | Netlist | Status |
|---|---|---|---|---|---|---|
| DC error, typical (sinc2 mean of the last 128 of 192 bits) | at most 1 %FS | 0.000 %FS at -0.5 and at +0.4 | tt | modulator | extracted | met |
| DC error, every corner | at most 2 %FS | 0.048 %FS (0.048 and 0.000 at slow and at fast, 0.000 at tt) | slow, fast at -0.5 | modulator | extracted | met |
| Power without the bench reference and clock | at most 400 uW | 290.8 uW (298.1 uW with the previous clock generator, CI on 81cbe20) | tt | modulator | extracted | met |
| ota1 DC gain into its integrating load | at least 60 dB | 63.73 dB (schematic 63.74) | slow | ota1_loop | extracted | met, in signoff/lodsig.toml and signoff/int1.toml |
| ota1 unity-gain bandwidth into that load | at least 8 MHz | 21.97 MHz (schematic 22.51) | slow | ota1_loop | extracted | met, in both |
| ota1 phase margin into that load | at least 55 deg | 80.6 deg (schematic 80.5) | slow | ota1_loop | extracted | met, in both |
| ota1 phase margin, hold-phase network | at least 55 deg | 68.7 deg (schematic 68.0) | slow | ota1_loop | extracted | met, in both |
| ota1 common-mode loop phase margin | at least 55 deg | 79.7 deg (schematic 79.0) | slow | ota1_loop | extracted | met |
| ota2 phase margin, lower phase | at least 55 deg | 77.8 deg | fast | ota2_loop | schematic | met |
| ota2 common-mode phase margin | at least 55 deg | 59.9 deg | slow | ota2_loop | schematic | met |
| ota_sum phase margin, lower phase | at least 55 deg | 77.7 deg | fast | sum_loop | schematic | met |
| ota_sum common-mode phase margin | at least 55 deg | 66.6 deg | slow | sum_loop | schematic | met |
| Bias start-up, each of the 28 branches below within 2 % after vdd passes 1.62 V | at most 20 us | 4.26 us | slow, 10 us ramp | startup | extracted ota1 | met |
| Bias branches stuck after the ramp (28 branches) | 0 | 0 | every corner and ramp | startup | extracted ota1 | met |
| Input-referred noise over 20 kHz, estimate | at most 30 uVrms | 25.5 uVrms (kT/C 14.4, thermal 19.5 with n = 5.0, flicker 8.1) | slow, 85 C | noise | extracted ota1 | met |
| ota1 untrimmed offset, 30 samples | reported | mean -0.44 mV, sigma 1.60 mV, 3 sigma -5.2 to +4.4 mV | tt | offset | extracted ota1 | reported |
| Comparator untrimmed offset, 30 samples | reported | mean 0.26 mV, sigma 3.75 mV, 3 sigma -11.0 to +11.5 mV | tt | offset | schematic comparator | reported |
| Model SNDR at -6 dBFS, lowest of five tones, worst corner | at least 74 dB | 72.43 dB (72.67 at tt, 72.45 at fast) | slow | model | model, blocks extracted and schematic | unmet, out of reach in the lock after three recorded attempts, pending |
| Model against transistors, DC mean | at most 1 %FS | 0.096 %FS (two steps of the sinc2 mean, CI on 33ac5d9) | tt and fast at -0.5 | modulator | model and extracted int1 | met |
| Model peak SNDR at -3 dBFS, 3 kHz (stretch) | 78 dB | 73.65 dB | tt | model | model | printed only |
| Decimator testbench failures and unknown outputs after reset | 0 | 0 and 0 | | decimator | RTL | met |
| Decimator flow: violations, and setup and hold slack at slow and fast with a 5 % derate | 0 violations, slack at least 0 | 0 violations, 299.10 and 0.745 ns at slow, 308.86 and 0.209 ns at fast | | flow | routed sky130hd | met |
| Power at every corner (project, stretch) | 400 uW | 492.1 uW (171.6 at slow, 290.8 at tt) | fast | modulator | extracted | printed only, over at fast |
| Model SNDR at ff, 1.62 V and 85 C (project, signoff/crossed.toml) | at least 74 dB | 72.44 dB | ff_1v62_85c | model | model | unmet, pending |
| int1 DRC and LVS (signoff/int1.toml) | no error, matched | clean in the kit's KLayout deck and Magic's rules, matched | | drc, lvs | layout | met |
| int1 settling on the worst step (project) | at most 0.1 % | 0.0088 % (0.0068 % with the previous clock generator) | slow | int1_step, signoff/int1.toml | extracted | met |
| Flicker weight of a slow ota1 input error (project) | 0.8 to 1.25 | 1.011 | tt | int1_weight | extracted ota1 | met |
| ota1 output range a side (project) | at least 460 mV | 393.7 mV (516.8 mV at -40 C) | slow, 85 C | ota1_swing | extracted | unmet, pending |
| ota2 and ota_sum output range a side (project) | at least 460 mV | 469.6 and 469.0 mV | slow, 85 C | swing | schematic | met |
| INT2 and adder summing-node common mode after reset (project) | at most 20 mV | 1.21 and 11.6 mV | fast | int2_cm | schematic | met |
| Clock non-overlap gap and advance, 200 fF a line (project) | at least 2 and 1 ns | 3.01 and 1.89 ns | fast | clocks | schematic | met |
| Clock complement skew (project) | at most 0.5 ns | 0.26 ns | slow | clocks | schematic | met |
| Clock logic levels and reset on falling edges (project) | 0 errors, on the edge | 0, on the edge | every corner | clocks | schematic | met |
| Comparator decision ahead of p1 (project) | at least 1 ns | 6.46 ns | fast | comparator | schematic | met |
| Retime errors of dout and decisions against inputs over 20 mV (project) | 0 | 0 and 0 | every corner, both levels | modulator | extracted | met |
| Settled y1 and y2 excursion from vcm (project) | at most 0.46 V | 0.31 and 0.17 V | fast | modulator | extracted | met |

The 28 branches of the two bias start-up rows are those that set the core current or bias a stage, named under the Characteristics table of the datasheet; the bias cell's start-up pull-up biases no stage, follows vdd by design and is not counted.

The comparator's offset samples differ from those of the earlier schematic runs (mean 1.16 mV, sigma 4.85 mV), although the comparator is unchanged. The offset bench draws the mismatch of ota1 and the comparator in one run, and the extracted ota1 has more devices than its schematic, which presumably gives the comparator's devices other draws. This was not checked further.

The offset figures come from the binary-search offset bench, which reads the comparator's trip point to 16 uV. The earlier ramp bench read it 0.1 to 1.1 mV high, by `signoff sim` runs of both benches on the same eight samples of the schematic (doc/failures.md).

At the six crossed corners of signoff/crossed.toml (same CI run) every OTA gain, bandwidth and phase-margin row, the start-up rows and the clock generator's and comparator's rows hold, ota1's on the extracted ota1. On the extracted int1 and the two-tap clock generator, `make crossed` on the circuit of commit 9cd9088 read int1's settling at most 0.0048 % (ff, 1.62 V and 85 C, CI's crossing for that row), the summing-node common mode at most 1.36 and 9.8 mV, and the whole modulator at three crossings at most 0.05 %FS with no retime or decision error. ota1's output range is short at the two hot corners at 1.62 V (321 mV a side at ff, 394 mV at ss, against 460 mV, extracted), and ota2's and ota_sum's by 5 mV at ff, 1.62 V and 85 C. doc/crossed.md holds the crossed figures with those of the previous clock generator beside them, and doc/mismatch.md the eight-seed mismatch record of the modulator at slow and +0.4 (at most 0.44 %FS, `make mismatch` on 9cd9088, extracted int1).

## Run time

The modulator bench runs gear integration at reltol 1e-4 with the default trtol of 7, a 20 ns step limit and device bypass. Every looser step control that was tried let a latch flip or made wrong comparator decisions (doc/failures.md, Modulator bench), and the bench counts both (rows decision_errors and retime_errors). Most of its time points fall in three bursts after each clock edge, one for each switching instant of the clock generator, about 430 a clock.

CPU seconds of each run in the clean-clone CI of commit 33ac5d9 under `taskset -c 0,1` (empty HOME, 2026-12-21), read from the process list every 5 s, so runs shorter than 5 s may be missing or read low. The Python processes of the unit tests do not show in it, because their command lines do not name the clone. `make modulator` ran on two other cores during the first 12 minutes of it, and nothing else ran on the machine:

| Configuration | Bench | Runs seen | CPU seconds each | CPU seconds in all |
|---|---|---|---|---|
| lodsig | modulator, transients | 6 | 501 to 600 | 3287 |
| lodsig | modulator, the model's block decks beside them | 10 | 1 to 3 | 12 |
| lodsig | offset | 30 | 10 to 27 | 506 |
| int1 | int1_step | 3 | 99 to 109 | 315 |
| crossed | int2_cm | 3 | 84 to 98 | 270 |
| lodsig | flow (OpenROAD steps; its own record gives 312 s for the whole flow) | 9 | 1 to 138 | 252 |
| lodsig | int2_cm | 3 | 75 to 85 | 238 |
| lodsig | model, Icarus tone runs | 16 | 6 to 12 | 144 |
| crossed | ota1_loop | 6 | 16 to 29 | 115 |
| crossed | int1_step | 1 | 97 | 97 |
| crossed | swing | 6 | 9 to 12 | 65 |
| int1 | ota1_loop | 3 | 17 to 29 | 64 |
| crossed | ota2_loop | 6 | 8 to 16 | 64 |
| crossed | sum_loop | 6 | 9 to 15 | 62 |
|  | faults (patched copies) | 15 | 1 to 12 | 62 |
| lodsig | swing | 6 | 6 to 11 | 54 |
| lodsig | ota1_loop | 3 | 12 to 21 | 46 |
| crossed | model, Icarus tone runs | 5 | 8 to 9 | 43 |
| lodsig | int1_weight | 1 | 43 | 43 |
| crossed | comparator | 6 | 5 to 8 | 38 |
| crossed | startup | 12 | 2 to 4 | 36 |
|  | Magic (layout, LVS, extraction) | 10 | 1 to 8 | 22 |
| lodsig | sum_loop, ota2_loop, comparator | 9 | 5 to 8 | 56 |
|  | unit tests, Icarus runs | 11 | 1 to 3 | 19 |
| crossed | clocks | 6 | 2 to 4 | 17 |
| lodsig, crossed | model, block decks | 12 | 1 to 5 | 14 |
|  | KLayout DRC | 1 | 13 | 13 |
| lodsig | startup, clocks, noise | 10 | 1 to 3 | 15 |
| | all | | | 5971 |

The plan's budget and the figures of the two clean-clone CI runs of commit 33ac5d9:

| Item | Budget | Figure | Status |
|---|---|---|---|
| One modulator transient at tt | 16 CPU minutes | 9.4 and 10.0 minutes (565 and 600 s) | met |
| One modulator transient at slow and fast | 18 CPU minutes | 9.1 at slow, 8.4 and 8.8 at fast | met |
| Every other run of the CI before the model and logic | 55 CPU minutes | 37 minutes (about 2200 s) | met |
| Model bench, one corner | 4 CPU minutes | about 1 minute (43 to 50 s of Icarus and a few seconds of decks) | met |
| Model run beside the transistors | 2 CPU minutes a run | a few seconds | met |
| Decimator bench and reset test | 1 CPU minute | about 1 s | met |
| Flow script | 8 CPU minutes | 5.2 minutes (312 s by its own record) | met |
| Whole CI on two CPUs | 95 minutes with the model and logic | 86.3 minutes (5179 s, rc 0) on commit b28abde, with 10231 CPU seconds counted by `/usr/bin/time` over the whole run, 1.98 times the wall time, so the confinement held; 56.1 minutes on commit 33ac5d9 | met |
| Whole CI on 8 cores | 30 minutes | 24.6 minutes (1474 s, rc 0) on commit b28abde; 21.9 minutes (1313 s) on commit 33ac5d9 | met |

The b28abde figures come from clean-clone runs on 2026-12-22 with ../shared beside the clone, an empty HOME and CI=true, one after the other with nothing else on the machine; their circuits and model are those of 33ac5d9, and their benches differ only by the removal of an unused fallback from the model bench (commit 2233928). Both printed the same figures, as did the two runs of 33ac5d9. The two-CPU run of b28abde took 1.54 times as long as that of 33ac5d9, which leaves 8.7 minutes to the budget; its CPU time was counted in all by `/usr/bin/time`, not from the process list, so it is not comparable with the 5971 CPU seconds above, which are a lower bound. The clean-clone CI of commit bf68034, whose modulator bench still ran the model with its noise, took 51.8 minutes under `taskset -c 0,1` (5492 CPU seconds counted), and that of commit a0a62c4 took 24.4 minutes on 8 cores.

The same circuit ran much slower in the clean-clone CI of commit eee8eb7 earlier on the same day: 84.7 minutes under `taskset -c 0,1`, with the modulator transients at 695 to 1171 CPU seconds against 501 to 600 here, and 38.2 minutes on 8 cores. CPU time on a machine of this kind depends on what shares the host. On this machine a 35-clock copy of the modulator deck took about the same CPU time alone as with two other copies going, but 2.4 to 2.6 times as much with about 25 runs on the 8 cores, so every figure here comes from runs with nothing else on the machine. Scaled by the CPU time of the model and logic benches here, a CI as slow as the one on eee8eb7 would need about 91 minutes with the model and logic, an estimate that no run has checked. The attempts at the budget before the model and logic are in doc/attempts/run_time.md.

## Set-up

The project needs these tools on the machine: `signoff`, the sign-off command that judges every row of the specification (its last line is the verdict, and only `SIGNOFF PASS` is signed off), ngspice, Magic with the SKY130 PDK under `PDK_ROOT` (which draws the layout, and which `signoff` uses with Netgen and KLayout for DRC, LVS and extraction), Icarus Verilog for the model and the decimator, Yosys and OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME` for the decimator's flow, Python 3 with NumPy, and pytest. `.ci/run` installs pytest, NumPy and make where they are missing and stops if another tool is not there. `make picture` also needs the klayout Python module of `PYTHON_EXE`, and `make plots` needs matplotlib.

Run the modulator at the typical corner:

    make modulator

It draws the layout, runs both DC levels side by side, each on the extracted int1 and then the model beside it, and ends with the table of the rows it touched and the line "Not a sign-off". On a clean clone of commit 33ac5d9 with an empty HOME it took 11.5 minutes of wall time and 1362 CPU seconds for both levels on two cores (`taskset -c 4,5 /usr/bin/time make modulator`, exit 0), so start it in the background.

Pass the tests (unit tests of the project's measurements and the model, `signoff run` on every configuration under `signoff/`, then the pending list):

    make test

`make bench BENCH=ota1_loop CORNER=slow` runs any other bench at one corner while designing, and `make model CORNER=slow`, `make decimator` and `make flow` run the model bench, the decimator's benches and the flow alone. `make crossed` runs int1's settling and the summing-node common mode at every crossed corner, the comparator and clock generator decks there, and the modulator at three crossings, at the maximum stable input and with a -6 dBFS tone, `make mismatch` runs the modulator at the slow corner for 8 fixed mismatch seeds, and `make range` runs the model's overload at every corner and crossing; all three write under build/sweeps/.

## Blocks

Each block is one hand-written SPICE subcircuit in `circuit/`, on the kit's devices, with the reason for each size beside the device.

| Block | Ports | Function |
|---|---|---|
| lodsig | vdd vss clk reset inp inn refp refn dout | Top level with estimated wire loads |
| bias | vdd vss ib_ota1 ib_ota2 ib_sum ib_cmp | Constant-gm beta multiplier (res_high_po), static start-up, cascoded mirror outputs |
| refgen | vdd vss vcm vcmi | res_high_po divider with 7.2 pF of MIM decoupling on each output |
| int1 | see the file | ota1, Cs1 and Ci1 from 250 fF cap_mim_m3_1 units, resonator Cg, bottom-plate, DAC and reset switches |
| int2 | see the file | ota2, Cs2 and Ci2 from 40 fF units, Cs2's bottom plates to vcm in p1 |
| adder | see the file | Direct-charge-transfer adder around ota_sum, 50 fF units |
| ota1, ota2, ota_sum | vdd vss inp inn outp outn p1 p1b p2 p2b vcm ibias | PMOS-input folded cascode with switched-capacitor CMFB |
| comparator | vdd vss wp wn p2a p2ab rst ibias bit bitb | lvt preamplifier, StrongARM latch, NAND SR latch of hand-written gates |
| clockgen | vdd vss clk reset bit bitb p1 p1b p1a p2 p2b p2a p2ab dacp dacpb dacn dacnb rst rstb dout | One delay line with two taps, decoded into the phases and the DAC drives by one gate each, reset synchroniser and dout flop, as hand-written gates and static flops with clocked feedback |
| sw_tg, sw_n | a b en (enb) | Transmission gate and NMOS switch leaf cells |

Reset shorts each OTA's outputs together and its summing nodes together, and holds the summing nodes at vcmi.

### Sizing at the slow corner

Drain current, gm/Id and saturation voltage of the main devices at the slow corner (ss, 1.62 V, -40 C), from `signoff sim signoff/lodsig.toml oppoint --corner slow --schematic` on the schematic. The deck probes devices by name, so it needs the schematic of ota1, whose extracted devices are numbered. The deck is a static point with the phases held in p1 and each CMFB control node at its replica level, so it stands for the settled clocked circuit.

ota1

| Device | Role | Type | W/L (um) | Id (uA) | gm/Id (1/V) | Vdsat (mV) |
|---|---|---|---|---|---|---|
| xtail | tail | pfet_01v8_lvt | 111/3 | 29.68 | 11.9 | 135 |
| xinp | input pair | pfet_01v8_lvt | 100/1 | 14.84 | 17.9 | 65 |
| xtp | top source | pfet_01v8_lvt | 180/3 | 10.39 | 17.3 | 76 |
| xcpp | PMOS cascode | pfet_01v8_lvt | 150/1.5 | 10.39 | 19.4 | 60 |
| xcnp | NMOS cascode | nfet_01v8 | 30/1 | 11.98 | 23.7 | 57 |
| xsp | sink | nfet_01v8_lvt | 80/4 | 26.82 | 18.1 | 82 |

ota2

| Device | Role | Type | W/L (um) | Id (uA) | gm/Id (1/V) | Vdsat (mV) |
|---|---|---|---|---|---|---|
| xtail | tail | pfet_01v8_lvt | 11/3 | 2.81 | 12.0 | 133 |
| xinp | input pair | pfet_01v8_lvt | 14/0.8 | 1.41 | 18.5 | 50 |
| xtp | top source | pfet_01v8_lvt | 60/3 | 1.73 | 19.3 | 59 |
| xcpp | PMOS cascode | pfet_01v8_lvt | 60/1.5 | 1.73 | 20.5 | 47 |
| xcnp | NMOS cascode | nfet_01v8 | 9/1.5 | 1.92 | 25.2 | 52 |
| xsp | sink | nfet_01v8 | 20/2 | 3.33 | 25.2 | 53 |

ota_sum

| Device | Role | Type | W/L (um) | Id (uA) | gm/Id (1/V) | Vdsat (mV) |
|---|---|---|---|---|---|---|
| xtail | tail | pfet_01v8_lvt | 8.75/3 | 2.23 | 12.0 | 133 |
| xinp | input pair | pfet_01v8_lvt | 14/0.8 | 1.11 | 18.7 | 47 |
| xtp | top source | pfet_01v8_lvt | 48/3 | 1.70 | 18.7 | 64 |
| xcpp | PMOS cascode | pfet_01v8_lvt | 60/1.5 | 1.70 | 20.5 | 47 |
| xcnp | NMOS cascode | nfet_01v8 | 9/1.5 | 1.95 | 25.1 | 52 |
| xsp | sink | nfet_01v8 | 20/2 | 3.06 | 25.5 | 52 |

comparator

| Device | Role | Type | W/L (um) | Id (uA) | gm/Id (1/V) | Vdsat (mV) |
|---|---|---|---|---|---|---|
| xm2 | preamplifier tail | nfet_01v8 | 12/3 | 3.33 | 21.6 | 70 |
| xm3 | preamplifier input | nfet_01v8_lvt | 8/0.5 | 1.67 | 27.7 | 39 |

### Clock generator

The bench clock is buffered to ck and ckb and runs down one delay line with two taps, which serves both clock edges. c1 trails the clock by the advance and c2 trails c1 by the gap, each through a long-channel inverter charging a MIM capacitor and an inverter that restores the ramp. Every output is one gate from the taps, so each clock edge has three switching instants: the advanced phase falls on the clock, the other lines of that phase on c1, and every line of the next phase on c2.

| Line | Gate | Rises when | Falls when |
|---|---|---|---|
| p1 | NOR(c1b, c2b) | c2 rises | c1 falls |
| p1b | NAND(c1, c2) | c1 falls | c2 rises |
| p1a | NOR(ckb, c2b) | c2 rises | clk falls |
| p2 | NOR(c1, c2) | c2 falls | c1 rises |
| p2b | NAND(c1b, c2b) | c1 rises | c2 falls |
| p2a | NOR(ck, c2) | c2 falls | clk rises |
| p2ab | NAND(ckb, c2b) | clk rises | c2 falls |
| dacp, dacn | NOR(c1b, c2b, bitn, bitb), NOR(c1b, c2b, bitbn, bit) | with p1 | with p1 |
| dacpb, dacnb | NAND(c1, c2, bit, bitbn), NAND(c1, c2, bitb, bitn) | with p1b | with p1b |

The DAC drives decode both bit and bitb, so refp and refn are never joined while the SR latch changes. The reset synchroniser (two flops) and the dout flop are static flops with clocked feedback on the falling edge of ck. The block has 132 transistors and two MIM capacitors.

| Device | Role | W/L (um) |
|---|---|---|
| xd1n, xd1p | advance ramp into an 8 x 8 um MIM | 0.42/1, 2.8/1 |
| xd2n, xd2p | gap ramp into an 11 x 11 um MIM | 0.42/1, 2.8/1 |
| xc1, xc2 | tap restorers | 1/0.15, 2/0.15 |
| xc1b, xc2b | complement taps | 2/0.15, 4/0.15 |
| p1, p1a, p2, p2a | NOR2 drivers | nfets 1/0.15, series pfets 6/0.15 |
| p1b, p2b, p2ab | NAND2 drivers | series nfets 1.5/0.15, pfets 3/0.15 |
| dacp, dacn | NOR4 drivers | nfets 1/0.15, series pfets 11/0.15 |
| dacpb, dacnb | NAND4 drivers | series nfets 2.5/0.15, pfets 3/0.15 |
| flops | static, clocked feedback | 0.42/0.15, 0.84/0.15 |

Timing with 200 fF on every line, from the clocks and comparator rows of the CI run on eee8eb7 (schematic, both decks at a 5 ns step limit). The crossed corners are in doc/crossed.md, where the smallest gap is 2.92 ns and the smallest advance 1.84 ns, both at ff, 1.98 V and -40 C.

| Corner | Non-overlap gap (ns) | Advance (ns) | Complement skew (ns) | Decision delay at 1 mV (ns) | Decision margin to p1 (ns) |
|---|---|---|---|---|---|
| tt | 4.80 | 2.97 | 0.19 | 0.60 | 8.44 |
| slow | 8.07 | 5.03 | 0.26 | 1.14 | 12.12 |
| fast | 3.01 | 1.89 | 0.20 | 0.43 | 6.46 |

## Layout

![int1 as drawn](doc/int1_layout.png)

int1 is drawn in Magic by layout/int1.tcl, with ota1 as its own cell from layout/ota1.tcl, both placing the kit's device generators (`make layout` writes build/layout/). int1 is 146.0 x 240.6 um (35,120 um2), of which ota1 is 138.0 x 88.4 um (12,202 um2), as signoff printed them (int1.area_um2, ota1.area_um2) in the clean-clone CI run on commit 81cbe20. From the bottom up it holds ota1 on a lower bus of supplies and phases, an upper bus joined to it at the left edge, one row of switches, a routing channel and the capacitor array. The top-plate nets (tp, tn, sump, sumn) run on metal4 nearest the array, and no phase line runs in the channel. Every port is labelled on metal at the left edge, except y1p and y1n, which leave at the right.

Cs1 and Ci1 are one array of 250 fF units (11.03 um squares) in a ring of dummies, whose plates are both tied to vss. The map reads the same turned through 180 degrees, so the centroids of all four groups fall on the array's centre (a = Cs1 p, b = Cs1 n, c = Ci1 p, d = Ci1 n, X = dummy, top row first):

```
X X X X X X X X
X d b c d a c X
X c a d c b d X
X d c b a d c X
X c d a b c d X
X d b c d a c X
X c a d c b d X
X X X X X X X X
```

ota1

| Device | Fingers | Placement |
|---|---|---|
| xinp, xinn | 4 x 25 um each | interdigitated ABBA, in an n-well of their own tied to tail |
| xsp, xsn | 4 x 20 um each | interdigitated ABBA |
| xtp, xtn | 4 x 45 um each | interdigitated ABBA |
| xcpp, xcpn | 4 x 37.5 um each | interdigitated ABBA |
| xtail | 4 x 27.75 um | |
| xcnp, xcnn | 2 x 15 um each | side by side |
| bias devices and CMFB switches | one each | |

Each device has its own guard ring. ota1 extracts to 65 transistors, against 37 in its schematic, and every finger is simulated as a device of its own.

signoff/int1.toml checks both cells in the kit's KLayout deck and Magic's full rules (clean), matches them against their schematics by Magic and Netgen, and simulates the capacitance-only netlist it extracts. ota1 on its own, extracted, in the clean-clone CI run on commit 81cbe20:

| Corner | Gain (dB) | Bandwidth (MHz) | Phase margin (deg) | Hold-phase margin (deg) |
|---|---|---|---|---|
| tt | 66.69 | 30.06 | 82.5 | 70.9 |
| slow | 63.73 | 21.97 | 80.6 | 68.7 |
| fast | 68.86 | 41.87 | 84.2 | 72.4 |

The schematic gave 63.74 dB, 22.51 MHz, 80.5 and 68.0 degrees at slow (CI on ee54ce4). The hold-phase margin comes out a little higher extracted, probably because drains shared between fingers have less junction area than the schematic gives, and the bandwidth about 2.4 % lower.

The extraction gives int1 2572 fF of wiring capacitance (int1.wiring_fF), of which ota1 holds 1101 fF, most of it on vdd and vss. In ota1 the folding nodes fp and fn carry 39 and 41 fF, sp and sn 70 and 65 fF, and the outputs 59 and 57 fF. Each summing node of int1 carries about 113 fF beyond its MIM units, against the 60 fF that the schematic had estimated, and the routing channels couple sump to sumn by 41 fF and y1p to y1n by 54 fF. Magic also counts about 11.6 fF between the plates of every MIM unit, from metal4 over metal3 inside the capacitor, on top of the device. That adds 4.6 % to Cs1 and Ci1 alike, so their ratio holds. The wiring totals are signoff's (int1.wiring_fF, ota1.wiring_fF, CI run on 81cbe20). The per-net figures were read from the extracted netlists of by-hand `signoff run` passes of scratch configurations on the same layout, made while it was drawn.

## Benches

The benches are plain ngspice decks in `bench/`, run by `signoff` at the typical, slow (ss, 1.62 V, -40 C) and fast (ff, 1.98 V, 85 C) corners, and in signoff/crossed.toml at six crossed corners.

| Bench | What it runs | Figures |
|---|---|---|
| modulator | Command bench (bench/modulator.py): the whole lodsig from bench/modulator.sp, reset for two clocks, then 192 clocks at a DC input, and then the model at the same corner and level with the block parameters of the model bench, without its noise source, because the transient carries no device noise | error_pct, power_uw, retime_errors, y1_swing_v, y2_swing_v, w_swing_v, int1_cm_mv, int2_cm_mv, model_mean, gap_pct |
| model | Command bench (bench/model.py): each OTA on its own bias cell (bench/model_ota.cir), the capacitors of int1 as extracted and of int2 and the adder as drawn, the noise deck, then the model at five tones | sndr_db and each tone's figure, peak_sndr_db at tt, and the block parameters it measured |
| modulator_tone | The same with a sine input, for the sweeps | the swings |
| ota1_loop, ota2_loop, sum_loop | Each OTA in its p1 and p2 networks on its own bias cell, settled in a 12-clock transient and then held; the shared measurement is bench/loop_measure.ctl, which prints no figure if a held level moved over 2 mV in the last four clocks | gain_db, ugb_mhz, pm_deg, hold_pm_deg, cm_pm_deg |
| int1_step | int1 with the clock generator, bias cell, int2 and adder on its worst step, u = -0.4 V after a +0.8 V decision (signoff/int1.toml, and the crossed corners) | settle_pct |
| int1_weight | The integrator built from int1's parts with 1 mV in series with one ota1 input, against 1 mV at its input | weight |
| ota1_swing, swing | ota1 open loop, and ota2 and ota_sum in capacitive feedback, each on a slow input ramp | output range a side before the incremental gain halves |
| int2_cm | int2, adder, comparator and clock generator from reset | summing-node common mode from vcmi |
| startup | The bias cell loading the three OTAs and the comparator on supply ramps of 10 us, 100 us and 1 ms. ota1's inner branches are read from replicas of its bias devices driven by copies of the drawn nets, because its extracted devices are numbered | settle_us, stuck_branches over 28 branches |
| noise | ota1 on the bias cell, .noise, plus sampled kT/C and OTA thermal noise | input_uvrms, an estimate |
| offset | ota1 nulled by a servo for 20 clocks, and the comparator in an 11-step binary search for its trip point, 30 fixed-seed mismatch samples | ota1_mv, comparator_mv |
| clocks | The clock generator with 200 fF on every line, a reset pulse and a bit pattern, 7 clocks | gap_ns, advance_ns, skew_ns, logic_errors, rst_on_falling_edge (project rows at every locked and crossed corner) |
| comparator | The comparator behind the clock generator and the bias cell, deciding inputs of ±1 mV, each after 300 mV of the other sign in p1 | wrong_decisions, delay_ns, margin_ns to p1 rising (project row decision_margin at every locked and crossed corner) |
| oppoint | Design deck for the sizing tables | operating points |
| decimator | Command bench (bench/decimator.sh): the self-checking testbench around the model's bitstream and the reset test, in Icarus | failures, unknown_outputs |
| flow | Command bench (flow/run.sh): the stock OpenROAD flow on the decimator, then each corner timed alone | route_violations, setup and hold slack at slow and fast |
| model_range | Command bench (bench/model_range.py) of the sweeps, `make range`: the model's DC levels up to overload and a 17 kHz tone from -6 to -1 dBFS | max_input_fs, linear_tone_dbfs |

The noise figure is an estimate: ngspice has no periodic noise analysis and its devices are silent in transient, so the input-referred noise is the sum of the sampled kT/C of Cs1, the OTA's thermal noise sampled at the opening of p1a, with its noise factor read from .noise of ota1, and the flicker part of ota1's own input-referred spectrum from 1 Hz to 20 kHz at a weight of 1, which int1_weight confirms in a clocked transient.

## Model

The real-number model in model/ runs the loop equations one clock at a time in Icarus Verilog, one SystemVerilog module a block. Each integrator step solves the charge balance of its summing node with the OTA's whole measured transfer, so that the summing-node error of a step is the integral of dv/A(v) from the old output to the new one, and beyond an OTA's range the output stops where the input it would need grows without bound. The output then settles toward that value with the OTA's bandwidth into its load and its slew rate, in the half clock less 5 ns of non-overlap and advance.

| Module | File | Step k, at the end of phase 1 |
|---|---|---|
| lodsig_int1 | model/lodsig_int1.sv | Ci1 (y1 - y1[k-1]) = Cs1 (u[k-1/2] + n - v[k-1] vref) - Cg y2[k-1] - (Ci1 + Cp1 + Cs1 + Cg) e1(y1) + (Ci1 + Cp1) e1(y1[k-1]), then settling |
| lodsig_int2 | model/lodsig_int2.sv | Ci2 (y2 - y2[k-1]) = Cs2 y1[k-1] - (Ci2 + Cp2 + Cs2) e2(y2) + (Ci2 + Cp2) e2(y2[k-1]), then settling |
| lodsig_adder | model/lodsig_adder.sv | w = (Cu u[k] + C1 y1 + C2 y2)/Cst - (1 + Cps/Cst) es(w) + (Cps/Cst) es(w[k-1]), Cst = Cu + C1 + C2, summed in phase 2 |
| lodsig_comparator | model/lodsig_comparator.sv | v = +1 when w is over the comparator's offset |
| lodsig_ota | model/lodsig_ota.sv | e(y): the offset plus the input that the measured transfer needs for output y, interpolated between its rows and extrapolated along its end segments; settling with the bandwidth and slew |
| lodsig_noise | model/lodsig_noise.sv | seeded white noise and a bank of first-order sections for the 1/f part, each scaled to the noise estimate's in-band figure |
| lodsig_params | model/lodsig_params.sv | reads the parameter file once, and stops on an unknown key |
| lodsig_model | model/lodsig_model.sv | top: clk, rst (synchronous, active high), u (differential volts), bit_out |

The model bench (bench/model.py, through bench/model_blocks.py) takes the parameters from simulations of its own corner. Each OTA sits on its own bias cell in bench/model_ota.cir: a 20 ms input ramp gives its static transfer from one collapsed end to the other, the balance point gives its offset, its input capacitance is measured with the outputs held, and then its open-loop response into its integrating load gives the bandwidth and a large step the slew rate. The capacitors are summed pair by pair from the netlist that the sign-off tool hands the bench (int1 as extracted, int2 and the adder as drawn), with each MIM size measured at the corner. The noise deck gives the white and 1/f parts of the input-referred noise. The bench writes them into params.txt and runs the five tones.

| Corner | Lowest tone at -6 dBFS (dB) | Peak, -3 dBFS at 3 kHz (dB) | ota1 range (mV a side) | Noise (uVrms) | Run |
|---|---|---|---|---|---|
| tt | 72.67 | 73.65 | 510.3 | 23.2 | CI on a0a62c4 |
| slow | 72.43 | | 516.3 | 20.1 | CI on a0a62c4 |
| fast | 72.45 | | 486.8 | 25.9 | CI on a0a62c4 |
| ff, 1.62 V, 85 C | 72.44 | | 320.4 | 25.9 | CI on a0a62c4, signoff/crossed.toml |

The tones lie on the bins nearest 1, 3, 7, 11 and 17 kHz, because the Hann window's side lobes of a tone between bins reach the noise floor. The model falls short of the specification's 74 dB at every corner. The ideal loop itself gives 72.49 dB as its lowest tone, and doc/attempts/model_sndr/ holds three recorded attempts at the row, one a file, which the lock names in the row's out_of_reach key.

The unit tests (tests/test_model.py, against tests/loop_reference.py, a double-precision loop written apart from the model) check one INT1 step against a typed-in transfer whose gain halves at +0.30 V and -0.45 V and collapses beyond +0.40 V and -0.55 V, in both orders, within 5 % of the hand result; the ideal loop and the loop without the resonator against the reference within 0.5 dB at every tone; the loop with a typed-in INT1 transfer against the reference with the same table; the loop with every block finite bit for bit; and the noise source's in-band figures. The ideal loop's figures against the plan's 73.4 to 74.1 dB stay in as a listed miss (72.48 to 74.70 dB in the model), because a tone's figure moves about ±0.6 dB with its phase alone. tests/test_spectrum.py checks the SNDR function on a known sine in known noise, a doubled noise power, a doubled band, a signal one bin short, a missing window and refused records.

## Decimator and flow

rtl/sinc3_decimator.sv is the sinc3 decimate-by-64 filter: three 20-bit integrators at 2.56 MHz and three 20-bit combs at 40 kHz, with a synchronous reset and a one-clock valid strobe. A word of +2^18 is the full positive scale, so one LSB is 3.05 uV at the input. The sinc3 gain of 64^3 = 2^18 and a sign bit need 20 bits, and the wrap-around of the integrators is undone exactly by the combs. The datasheet gives its ports.

bench/decimator_tb.sv runs the model's bitstream and four known patterns (all ones, all zeros, alternating, pseudo-random) into the filter. It checks every word against a direct 190-tap sinc3 FIR computed in the testbench, every settled word of the known patterns against its exact DC value, and every settled word of the model at -0.5, 0 and +0.4 of full scale within ±512 LSB (0.195 %FS, the bound of a second-order loop's error through sinc3), and counts a missing or extra strobe as a failure. bench/decimator_reset_tb.sv holds reset with X and then Z on the input and checks the word and the strobe for X or Z on every clock. Both take about a CPU second.

flow/run.sh runs the stock OpenROAD-flow-scripts flow for sky130hd from synthesis to the final report, with both Liberty corners for repair and a hold margin of 0.1 ns, and then times the routed design at each corner alone: ss, 100 C, 1.60 V with the maximum RC extraction and ff, -40 C, 1.95 V with the minimum, both with the 5 % derate of flow/constraint.sdc. `make lvs` of the flow is not run, because it fails as installed.

| Figure | Value | Run |
|---|---|---|
| Cells after routing, tap cells included | 1378 | CI on a0a62c4 |
| Cell area | 10,445 um2 | CI on a0a62c4 |
| Routing violations | 0 | CI on a0a62c4 |
| Setup and hold slack at the slow corner | 299.10 and 0.745 ns | CI on a0a62c4 |
| Setup and hold slack at the fast corner | 308.86 and 0.209 ns | CI on a0a62c4 |
| CPU time of the flow | 315 s (305 user, 11 system), 236 s of wall time on 8 cores | CI on a0a62c4, flow/run.sh's own record |

## Planted faults

Each fault is a patch under tests/faults/ that `signoff run` applies to a copy of the project, and it must make a passing check fail there.

| Fault | Patch | Caught by | Last result |
|---|---|---|---|
| The bias start-up pull-down takes its gate from pbias, so the start-up device never fires | tests/faults/bias_startup_gate.patch | row startup_stuck (signoff/lodsig.toml) | caught, CI on 81cbe20 |
| One Ci1 unit of the positive side is mapped to the negative side of the capacitor array | tests/faults/int1_ci_unit_side.patch, rebuilt by `make layout` | LVS of int1 (signoff/int1.toml), which finds 11 Ci1 units on one side and 13 on the other | caught, CI on 81cbe20 |
| The p1a driver takes the advance tap c1b in place of the gap tap c2b, so p1a rises as p2 falls | tests/faults/clockgen_p1a_tap.patch | row clock_gap (signoff/lodsig.toml), which reads -0.09 ns at fast by `signoff sim` of the patched copy | caught, CI on eee8eb7 |
| ota2's vcp diode is drawn 4 um long like the bias devices around it, in place of 1 um, so the PMOS cascodes leave less room above the outputs | tests/faults/ota2_vcp_diode_length.patch | row ota2_swing (signoff/lodsig.toml), which reads 339.8 mV at slow and 85 C by `signoff sim` of the patched copy. The model reads the range as part of ota2's transfer: with the fault, `signoff sim signoff/lodsig.toml model --corner slow` of a patched copy of bf68034 read ota2's range at 485 mV a side in place of 562 (-40 C), its gain at 61.5 dB in place of 55.7, and sndr_db at 73.04 dB in place of 72.43, a move within the ±0.6 dB that a tone's phase alone gives | caught, CI on a0a62c4 and bf68034 |
| The decimator's width counts the input as one bit, so its registers are 19 bits and a word of +2^18 wraps to -2^18 | tests/faults/decimator_width_short.patch | row decimator_bench (signoff/lodsig.toml), 10 failures in the patched copy | caught, CI on a0a62c4 and bf68034 |

## Open items

`signoff/pending` lists every row that is not met yet, and CI prints it. Every part of the specification is built. The open rows are ota1's output range at the hot corners at 1.62 V, the range of ota2 and ota_sum at ff, 1.62 V and 85 C, and the model's SNDR at every corner, which the second-order single-bit loop of the plan cannot reach (doc/attempts/model_sndr/, three recorded attempts, out of reach in the lock). The model's ideal-loop figures against the plan's 73.4 to 74.1 dB stay in tests/test_model.py as a listed miss, marked as an expected failure with its measured figures.

The design reviews of the plan, of the first cut and of the drawn first integrator, with the cover of each finding, are in `doc/design_review.rst`, the failures met while designing in `doc/failures.md`, the recorded attempts in `doc/attempts/`, the error budget in `doc/error_budget.md` and the datasheet in `doc/datasheet.md`.
