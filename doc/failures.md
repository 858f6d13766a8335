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
