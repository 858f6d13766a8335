# Design failures

Each entry is a failure met while designing, with its cause and the fix that is now in the circuit or bench.

## Bias

- The first beta-multiplier core carried only the start-up current (0.2 to 0.4 uA) and looked stuck. The drain of the resistor-side device went to an unconnected node. It now goes to pbias.
- A start-up pull-up of pfet_01v8 w=0.42 l=20 stopped ngspice at the ss corner on a fatal model check (negative Pclm), and l=40 has no model bin because the kit's lengths end at 20 um. The pull-up is now w=0.5 l=20.
- One pfet w=1 l=20 pull-up drew up to 1.65 uA at the fast corner, and narrowing it barely helped. The pull-up is now two w=0.5 l=20 devices in series, which draw 0.17 to 0.48 uA.
- Without cascodes the core current moved 1.7 to 1.8 % between 1.66 V and 1.98 V at the fast corner, because the loop of a K = 4 multiplier amplifies mirror errors about three times, and doubling the channel length only reached 1.66 %. Cascodes on the core's mirror and degenerated device bring it under 0.2 %.
- With the pcasc diode at w=1 l=8, pcasc fell to 0.27 V at the fast corner and 1.66 V and its sink approached triode, so that branch moved 2.7 %. The diode is now w=2 l=4.
- A single w=16 output device for ib_ota1 gave 5.5 % more current than the w=4 reference device, because it falls in another model bin. ib_ota1 now uses four separate w=4 units.
- Moving the core towards weak inversion (units w=16 l=4) widened the spread at the slow corner from 0.65 to 0.59 of the typical current, so the core stays in moderate inversion.

## OTAs

- The first ota1 gave 53 dB. The sinks sat near triode at 0.17 V, and short cascodes and input devices gave little output resistance. vcn was raised, the sinks went to l=3, the cascodes to l=1 and the pair to l=0.8.
- With the top sources mirrored straight from the ibias diode at about 0.2 V overdrive, a swing of +0.46 V at the slow corner pushed the PMOS cascode into triode and the gain fell by 20 dB. The top sources now have their own wide, low-overdrive vbp diode, and vcp was retuned.
- Charge injected by the control-node switches ended on the sense capacitors and moved the output common mode by 32 mV with 10 fF sense capacitors in ota2 and by 23 mV at the fast corner with 42 fF. The sense and refresh capacitors were enlarged and a dummy NMOS on p2b takes back the switches' charge.
- Narrow PMOS mirror branches carried 3.2 uA instead of 2.5 uA, so the control node sat 40 to 55 mV from vbn. The replica sinks are sized from the simulated current densities.
- In the loop benches about 1.3 pA of junction leakage from the off control-node switches pulled a node held through 1 Tohm 0.45 V low and railed the outputs. The holds are inductors, exact at DC and open in the AC runs.
- In ngspice control lines `>` and `<` are redirections, so a guard written `a > b` was always true. The benches use `gt`, `lt` and `le`.
- `$&vector` inside `alter` rounds to six digits, which moved a held control node in 1 uV steps, or 8.5 mV at the output. The vector itself is passed to `alter`.
- With the real bias cell, the noise deck's int1 could not reach an operating point. The static operating point fell back to a transient one, and after 24 clocks the int1 output common mode was still 777 mV low, so the post script refused the run. The flicker is now taken from ota1 alone, and the weight of 1 is checked by a clocked int1 bench.
- The first ota1 resize (sinks w = 60 um, top sources w = 135 um) gave only 61.3 dB at the slow corner, because the sinks and top sources sat within 60 to 80 mV of saturation. Wider sinks and top sources, an input pair at l = 1 um and PMOS cascodes at l = 1.5 um bring it to 63.7 dB.
- A CMFB replica sized at the sinks' current density left the settled output common mode 36 to 70 mV low at tt and at ss and 85 C. The clocked CMFB has an offset whose cause was not isolated. The replica width was set from the settled transient (w = 5.66 um).
- ota2 and ota_sum were linear only ±0.34 V a side at ss and 85 C. The vcp diode left 0.29 V on the top sources, and narrow cascodes and sinks had saturation voltages over 0.1 V. The diodes were retuned and the devices widened, giving ±0.47 V.
- At ff, 1.62 V and 85 C the ota2 and ota_sum range was only ±0.42 V, because the fast corner's 1.56 times current put the top sources at their saturation voltage and the vcp diode does not track it. Doubling the top sources and shortening the vcp diode raised it to ±0.44 V, which is still short and stands in the pending list.
- Widening the ota2 sinks alone moved the output common mode by 30 mV, because the vbn replica no longer matched. The replica and the vcp and vbp sinks are scaled with the sinks.
- With the bias cell, one offset sample latched with the servo at -10.5 V while the cell started. The servo input is clamped to ±50 mV.
- With the step limit of the loop benches' transient raised from 0.5 ns to 1 ns, ota2_loop stopped on a too small timestep at the bias cell's start node at ff, 1.98 V and -40 C. At 2 ns one of 27 runs stopped at iba, and with trtol = 1 at 2 to 20 ns runs stopped at the start node or at ncore. Steps of 1 ns and more also scattered the held levels by 0.1 to 0.7 mV from clock to clock. The step stays at 0.5 ns, and the transient was shortened to 12 clocks instead, after which the held levels move less than 1.1 mV over the last four clocks at every corner.
- A first bisection cut to 20 halvings started the transient with the output common mode 2 mV from vcm, which moved the settled summing-node levels by 1 mV. Both control holds are now found with the outputs forced through 1 ohm, by secant steps on the common-mode current, which bring the output common mode within 0.01 mV of its target in five operating points.
- The ota1_swing bench swept the differential input over 1001 points with a DC sweep. Under the simulator's HSPICE compatibility mode, which the sign-off runs use, ngspice solved each sweep point as a fresh operating point (each one logged its own gmin stepping), while without that mode the same sweep went from point to point in 1.5 s. At -40 C every point fell back to gmin stepping, so one run took 5.5 minutes (404 and 602 s of wall time in the clean-clone CI run on 3cb7bdd). The bench now ramps the input over 20 ms in a transient with 1001 points and takes the gain as the ratio of the two time derivatives. It runs in about 2 s, and every figure at the two slow temperatures and the six crossed corners is within 0.06 mV and 0.001 dB of the swept one (`signoff sim` of the schematic).

## Integrators and adder

- INT2's summing-node common mode sat 0.63 V below vcmi ten clocks after reset at the slow corner, and 0.78 V below at tt and 1.98 V. Shorted bottom plates and a reset that only joined the two nodes left nothing to restore it, and only junction leakage pulled it back over about 150 clocks. Cs2's bottom plates now go to vcm in p1 and reset holds the summing nodes at vcmi, which brings it within 1.5 mV. This was also the cause of the DC error that grew with the supply and the cold.
- With a reset of 2.5 clocks INT2's common mode still read -205 mV at clock 10, because each OTA's CMFB needs about 8 clocks from power-up and the output common-mode error left on Ci2 must then clear. The int2_cm bench holds reset for 12 clocks.
- At the bench's reltol of 1e-3 the second reset synchroniser flop took the first flop's new state on the same falling clock edge at tt, fast, ss_1v62_85c and ff_1v62_85c, so rst fell 12.75 clocks into the run instead of 13.75. The y1 stimulus then held the comparator input within 0.2 mV of the threshold in every other clock, and those decisions and the common-mode figures followed numerical noise (a change of linear solver alone moved adder_cm_mv from 2.44 to 1.86 mV at tt, against 0.23 mV now). The bench runs at the configuration's reltol of 1e-4 and gives no figures if rst falls before the second falling clock edge or a decision goes against an input more than 10 mV from the threshold.
- With a 20 ns step limit in place of 0.5 ns the int1_step bench read settle_pct as 0.0138 % against 0.0080 % at the slow corner, because the settling tail at the end of p1 was 35 uV off. A 2 ns limit reads within 1e-4 % of the 0.5 ns runs at all five corners checked.
- With KLU the failing gmin and source stepping of the int1_step bench took about 150 CPU seconds at the slow corner, against 13 s with the default solver, before the transient operating point took over. int1's series-capacitor midpoints have no DC path, so those steps never succeed, and the bench now goes straight to the transient operating point.
- Device bypass moved the adder's summing-node common mode from +0.22 to -0.29 mV at tt and made int1_step slower (stopped after 460 CPU seconds, against 205 s without). A trtol of 20 cut the iterations by a fifth but moved adder_cm_mv by 0.16 mV. Neither is used.

## Comparator and clock generator

- The non-overlap gap was 1.09 ns and the advance 0.57 ns at the fast corner, because a dlygate4sd3_1 gives only about 0.26 ns there. The chains were lengthened.
- The complements lagged their phases by 0.29 ns at typical and 0.67 ns at the slow corner, because inv_4 rises about half as fast as it falls and the DAC complements came through a weak nor3_1. The drivers are clkinv_4 and the gates nor3_2 and nor2_2.
- The comparator decided wrongly at +1 mV at typical. The NAND SR latch sat directly on the StrongARM outputs, and the input capacitance of a NAND depends on the state that the latch holds, which outweighed the 4 mV from the preamplifier. Equal buf_1 buffers now isolate both outputs.
- Released about 1 ns after the falling clock edge, a reset gating the latch tail let the latch decide in the non-overlap gap and flip bit while p1 was still high, which would pulse a DAC drive. A hold latch (a21oi_1 and inv_1) releases the local reset only while p2ab is low.
- The first two-tap delay line charged its MIM ramps through w=1 l=1 pfets and discharged them through w=0.42 l=1 nfets. The rising ramps took two to three times as long as the falling ones, so the gap after p1 fell was 11.2 ns at typical and 22.5 ns at the slow corner against 5.4 and 8.0 ns after p2 fell (clocks deck). The pfets are now 2.8 um wide, and both gaps read 2.9 to 3.1 ns at ff, 1.98 V and -40 C.
- With 4 um series pfets in the NOR2 drivers and 6 um in the NOR4 DAC drivers, p1 rose 0.72 ns after p1b fell and dacp 1.08 ns after dacpb at the slow corner, against the 0.5 ns allowed. The pfets are now 6 and 11 um, the NAND pfets 3 um, and c1b and c2b come from inverters of twice the strength, which leaves at most 0.32 ns at any locked or crossed corner.
- Flops with a weak keeper in place of the clocked feedback (w=0.42 l=1 inverters) saved four transistors each, but at the slow corner the pass gates could not overturn the keeper, so dout never took a one and rst was never released (logic_errors = 2 in the clocks deck). The clocked feedback stays.
- Taking c1b and c2b from ramps of their own, so that each tap and its complement switch at one instant, put the rising ramp against the falling one and skewed the phases against their complements by 1.5 ns at typical and 4.2 ns at ss, 1.62 V and 85 C. It also cost 10 % more accepted time points and 7 % more iterations in a 14-clock copy of the modulator deck at typical. The complements come from inverters on the taps.
- A design copy of the modulator deck ran on the previous clock generator after circuit/clockgen.spice was replaced a few seconds after `signoff sim` started, because the run folder takes its cells some seconds into the run. Profile runs of different circuits now run from separate copies of the project.

## Start-up bench

- The first start-up bench with the real blocks took vcm from a 45 kohm divider that also carried the OTA output holds. At the slow corner the OTAs pulled vcm to 0.64 V, the comparator tail went into triode, and settling read 43 us on the 10 us ramp. The levels are now stiff and the output holds are separate.
- With the OTAs and the comparator on the bias cell, their PMOS mirrors (xbcn, xbbn and the branches fed from vbn) moved 3.3 to 4.2 % between 1.66 V and 1.98 V, the OTA tails 2.2 to 3.6 % and the comparator tail 2.0 to 2.6 %, so startup_time read 79.9 us at the fast corner on the 1 ms ramp, 103.2 us at ff, 1.98 V and -40 C and 96.8 us at tt and 1.98 V. Channel-length modulation of l = 1 um mirrors was the cause. The mirrors and tails are now three times longer and wider, and the comparator's bias pair is w = 6 and 12 um at l = 3 um.
- `--at ramp=1e-3,temp=85` is read as a sweep of ramp, so the deck got `.param ramp=temp=85` and still printed figures. Each condition is given its own `--at`.
- ngspice reads `$ota.xbd` as one variable named `ota.xbd`, so the probe names came out empty. They are written `{$ota}.xbd`.

## Noise and offset benches

- In the static integrating state a 1 Tohm hold could not keep the summing nodes near vcmi against the switches' junction leakage at 85 C (the node fell to 0.05 V), and the off top-plate switches then carried a DC current whose noise the static .noise integrated on ci1 without the clock's reset. A slow servo now holds the summing nodes at vcmi. It acts below 1 uHz and leaves the 1 Hz to 20 kHz band alone.
- The first offset servo for ota1 slewed at about 250 V/s with the OTA saturated and could not null the output within the run under mismatch. A 20 kohm resistor across the outputs now keeps the OTA linear, and it carries no current at the null.
- With 0.1 mS into 1 nF the servo loop had a time constant of about 8 clocks, so the reading at 40 clocks was 2 to 3 % short of the final value at the typical corner and 4 to 5 % short at the slow corner. The servo now has 1 mS and ota1 is read at 20 clocks, within 1 uV of the old bench run out to 190 clocks.
- At the configuration's reltol of 1e-4 the latch went on deciding zero after a run of zeros for inputs up to 0.45 mV above its trip point, and the input was read at the edge of bit, when kickback had raised it by about 0.26 mV, so the ramp read 0.1 to 1.1 mV high. The trip point is now found by an 11-step binary search at reltol 1e-5, which agrees with searches at 0.5 ns steps within its 16 uV resolution.
- In a B-source, a division by a brace expression holding a sum (`1p/{width+5n}`) gave a current about 3e5 times too large, while the same quotient taken from a .param was right. The search takes its step rate from a .param.

## Modulator bench

- The first transient of the whole modulator took about 17 CPU minutes for 196 clocks. The clock generator alone was 534 transistors, mostly 26 dlygate4sd3_1 delay cells and 12 clkinv_4 drivers. Its non-overlap and advance delays are now an inverter charging a MIM load, and its drivers clkinv_2, which leaves 240 transistors with a gap of 3.3 ns and an advance of 1.7 ns at the fast corner.
- Without a maximum step, ngspice took steps of hundreds of nanoseconds between clock edges and the bitstream changed with the length of the run. The deck now limits the step to 1 ns.
- With trapezoidal integration the StrongARM's tail node, which floats while the latch resets, was left at 3.0 V after the reset edge. At the next evaluation the input devices first conducted backwards, and the comparator decided wrongly for inputs of -0.09 to -0.28 V. Gear integration keeps that node at 1.5 V or below and every decision was right.
- With gear and a 2 ns maximum step the dout flop fell to the new bit and returned to the old one 6 ns later in one clock of 192, which moved the sinc2 mean by 2.1 % of full scale. With a 1 ns step dout follows the comparator in every clock.
- At a reltol of 1e-3 the comparator's SR latch and the dout flop, both kit cells whose internal nodes carry no junction capacitance, flipped together within one time step in clocks 11 and 35 of the tt run at -0.5, with both before and after the step settled. The same run at a reltol of 1e-4 gave no error. The deck now keeps the configuration's reltol of 1e-4 with a 5 ns step limit, and the modulator bench compares dout with the decision held in each p1 (row retime_errors).
- With 1 ns steps at a reltol of 1e-3 one transient took 7 CPU minutes with six running side by side. At a reltol of 1e-4 with 5 ns steps it took 22 CPU minutes at typical and more than 52 at the slow and fast corners in that CI run, which failed its time.
- Looser step control was tried on 36-clock runs of the modulator bench at tt, slow and fast, with a count of decisions made against a comparator input more than 3 mV from the threshold (the reference, gear at reltol 1e-4, made none). Trapezoidal integration at reltol 1e-3 cost half as much but drove the StrongARM's floating tail node to 3.1 V at tt and 3.8 V at fast and made up to 9 wrong decisions in 36 clocks at tt and 43 in 88 clocks at fast, and 7 and 15 with the damping option xmu = 0.49. Gear at reltol 1e-3 made wrong decisions at slow (w = -0.20 V) and fast, and still did with a 1 fF shunt on every node (option cshunt); with that shunt the run at tt did not get past its transient operating point, and with 5 fF the operating point failed. Gear at reltol 1e-4 with trtol 70, and over the whole 192 clocks with trtol 30 and bypass, let the latch regenerate inside one 0.23 ns step, so that it decided against inputs of up to 0.15 V and dout missed its bit twice at slow. The cause is the same in each case: the latch's and the kit cells' nodes hold charges below the charge tolerance, so only a tight step control resolves their regeneration. Gear at reltol 1e-4 and trtol 7 stays. Device bypass (option bypass = 1) cut the CPU time of a 36-clock run by about a fifth at tt and slow, but the whole runs with it took 42 CPU minutes at tt and +0.4 and more than 75 at both fast levels, against about 30 at slow, so it was taken out again. A 20 ns step limit in place of 5 ns cut the time points by 7 % and stays, and the bench counts wrong decisions against inputs over 20 mV (row decision_errors).
- The clock generator and the comparator's SR latch were rebuilt from hand-written gates (finding 25 of the design review). With the new clock generator but the kit's cells still in the SR latch, the modulator at slow and +0.4 (`signoff sim` of the schematic) gave one retime error, in clock 38, at reltol 1e-4. With the SR latch hand-written as well the same run gave none, and neither did the runs at fast.
- On the hand-written circuit, 40-clock copies of the modulator deck at slow and fast (schematic, run by hand outside signoff) still made errors at looser step control. At reltol 1e-3 the StrongARM latch, holding its decision, flipped to the other state within one 1 ns step 15 ns after the clock edge, where p1 rises at the slow corner (a decision against w = -0.155 V). At reltol 3e-4 two dout bits were lost at slow, and at reltol 1e-3 with chgtol 1e-15 one, while chgtol 1e-16 cost more than reltol 1e-4. Reltol 1e-3 with trtol 0.7, which keeps the step control of reltol 1e-4, took as long as reltol 1e-4. abstol 1e-10 or 1e-9 and maxord 3 changed the iteration count by less than 3 %.
- With the hand-written logic, device bypass no longer slowed the fast corner. The six locked-corner runs with it (`signoff sim` of the schematic) took 4903 CPU seconds in all at slow and tt (four runs side by side) and 2527 at fast (two runs), about 20 CPU minutes a run, all with no retime or decision error, so the modulator decks run with bypass again.
- With int1's settling and the summing-node common mode at all six crossed corners, the clean-clone CI run on commit f7cd445 took 33 minutes on 8 cores (1955 s). The ngspice runs used 14300 CPU seconds, 8100 of them in the six modulator transients and 3100 in the twelve crossed int1_step and int2_cm transients, read from the process list every 5 s. CI now runs those rows at their worst crossings only, and `make crossed` runs every crossing.
- ngspice ran a control block that came whole from an included file before the deck's .csparam values existed, so the transient had no step. The modulator decks include bench/modulator_run.ctl and close the block themselves, as the loop benches do.


## Layout

Each item below was found by `signoff run` of a scratch kind-analog configuration on the drawn cell (DRC in the kit's KLayout deck and Magic's full rules, LVS by Magic and Netgen).

- ota1: a 0.26 um square via1 lacked its 0.085 um metal enclosure on one axis (via.5a, m2.5). Metal1 and metal2 around each via1 are now 0.32 um long along the strap, and across at the gate pads.
- ota1: metal2 and metal3 around a via2 were too short on one axis (via2.4a, via2.5). Both are now 0.48 um long.
- ota1: a switch gate pad with its via1 was under the metal1 minimum area (m1.6). A metal1 patch now grows away from the diffusion strips.
- ota1: the metal3 island that takes a CMFB capacitor's top plate down sat within 1.34 um of the MIM (capm.2b_a, capm.11), and was moved out.
- ota1: capacitor straps landed on the x positions of switch straps, which broke metal2 spacing and shorted rtp to rtn, so LVS saw three capacitors for four. The straps now run clear of the switch straps, which are 0.26 um wide.
- ota1: the via1 at each strip end came within 0.13 um of the nfet gate pads (m1.2). The via moved 0.16 um into the strip, and gate-pad vias widen sideways.
- ota1: the bias cascodes' sources were tied to their vss guard rings, which LVS reported as rs, rs2 and rs3 merged with vss. The ties were removed.
- ota1: the script saved only the top cell, so the MIM cells were missing from build/layout and int1 could not load ota1.mag. Every cell is now saved.
- A kind-analog configuration that listed the bias cell with `layout = ""` failed every row with "bias has no layout yet". The blocks around the drawn cell in its benches now come in through `[spice] include`, so the rows are judged on the extracted cell with schematic fixtures.
- int1: the script loaded the previous run's int1.mag and drew over it, which gave metal1 spacing errors, odd capm shapes and LVS area errors. The script now deletes int1.mag before it starts.
- int1: the metal4 riser of each resonator top plate started above its contact, so gtp and gtn were open, and its via3 pad sat 0.45 um from the plate (capm.2b_a, capm.11). The riser now starts on the plate and the via sits 2.9 um out.
- int1: the two series resonator units were 1.04 um apart (capm.2b_a, capm.11). Their pitch is now 6 um.
- int1: the switch pfets' own wells were 1.2 um apart (nwell.2a). One well now covers the whole pfet group.
- int1: source and drain metal1 pads of adjacent switches were 0.08 um apart (m1.2). Each pad now covers only its via.
- int1: ota1's inp riser ran into the vdd body-tie drop and shorted sump to vdd in LVS. The body ties now avoid the riser gaps.
- int1: the script hung in the loop that skips the riser gaps, on a floating-point equality. The comparison now has a small margin.
- The startup bench read ota1's inner branch currents from its devices by name (@m.xota1.xbd and so on). The extracted ota1 numbers its devices, so every one of those probes failed. The bench now reads them from replicas of the bias devices driven by copies of the drawn nets, and reads the ibias diode's current at ota1's ibias pin. At tt on the extracted ota1 the replicas read 0.9998 to 1.0015 of the design currents.
- With int1 and ota1 extracted the clean-clone CI on commit 81cbe20 took 46 minutes on 8 cores. The extracted int1's 569 wiring capacitors cost about 9 % more CPU a modulator transient (40-clock copies at typical: 333 against 305 CPU seconds, and 304 without those capacitors), and that run's machine was slower than the one of the earlier 29-minute run. It is not fixed yet and stands in signoff/pending as ci-time.

## Model and model bench

- The model read its parameter file once for every key, and each OTA read the whole file again for its curve, with a loop over the characters of every line. With three measured curves of 2000 rows a tone run spent 30 of its 52 CPU seconds reading the file. The file is now parsed once into a package table at time zero.
- A binary search over 2000 curve rows for every OTA on every step made a tone run cost 20 CPU seconds. A uniform grid of 4096 outputs now points at the first row of each cell, and the walk from there to the row is a step or two. The bits are the same as before, and a tone run takes about 15 CPU seconds in Icarus.
- `$abs` is an Icarus extension, which Verilator rejects. The settling step takes the magnitude by hand.
- A Verilator build of the model ran a tone in 0.3 s against about 15 s in Icarus, but its bits left the Icarus and reference-loop bits within 700 clocks wherever a block was finite, and its figure at 3 kHz was 73.88 dB against 72.80 dB. The cause was not found, so the model runs in Icarus, whose bits match the double-precision reference loop.
- The model bench first took each OTA's figures in two passes, one for the input capacitance and one for the load that needs it. The deck now measures the input capacitance first and sets the load itself. The first pass had also loaded the 20 ms ramp, and the output's lag on the ramp read as 2 to 6 uV of offset, against 0.2 to 1.1 uV without the load.
- At the fast corners the noise deck's clocked settling leaves ota1's output common mode 23 to 26 mV from vcm (20 mV is the deck's bar), while the held static point that .noise uses sits within 0.01 mV. The model bench checks the held point and records the clocked common mode.
- At ff, 1.98 V and -40 C the noise deck's held point gave ota1 a transconductance of 0.68 uS (0.31 mS at tt), and the estimate read 679 V in band, so the model's loop never converted (0.06 dB). The servos pin the output common mode even where ota1 has no gain there. The model bench now refuses an estimate whose noise factor is outside 0 to 20, so the model has no figure at that crossing. At ss with the passives low and -40 C the noise deck's settling stops on a too small time step at the first phase edge, with trapezoidal and with gear integration alike, and the model has no figure there either. The noise row itself runs at the slow corner and 85 C, where the deck settles.
- The modulator bench first ran the model beside the transistors with the noise estimate too, so at ss with the passives low and -40 C the noise deck's failure voided the whole run, transistor figures included (`signoff sim sweeps/crossed.toml modulator` on bf68034). The transient carries no device noise, so the model beside it now runs without its noise source, and the modulator bench no longer runs the noise deck.

## Planted faults

- A slip meant to drive a phase-margin row under 55 degrees did not do so: ota_sum's NMOS cascodes at l = 4.5 um in place of 1.5 um kept its phase margin at 57.7 degrees (fast), and its PMOS cascodes at 15 um at 70.0 degrees. Narrower or longer cascodes (w = 0.9 um, l = 15 um) moved the output common mode 0.2 to 1 V and the loop bench printed no margin, which would be a crash rather than a catch. One unit of ota1's bias sink in place of four left ota1's bandwidth at 8.76 MHz at tt and gave no figure at the slow corner. The circuit fault is a slip in ota2's vcp diode instead, caught by the project row on ota2's output range, which the model reads as the range of ota2's transfer curve.
