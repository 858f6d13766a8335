# Mismatch of the whole modulator

The modulator is run at the slow corner (ss, 1.62 V, -40 C) at +0.4 of full scale with the kit's mismatch models switched on, once for each of 8 fixed seeds, by `make mismatch` (sweeps/mismatch.toml, row dc_error_mismatch). The slow corner is where the first cut had its largest DC error. The 30-sample offset runs of ota1 and the comparator stay in the offset bench, which CI runs.

The figures below are from `make mismatch` on the circuit of commit 9cd9088, with the extracted int1 and the two-tap clock generator. The eight samples and the run without mismatch ran side by side with the other steps of `make crossed` on 8 cores, and wrote under build/sweeps/mismatch/.

| Sample | DC error (%FS) | Retime errors | Decision errors | y1 excursion (V) | y2 excursion (V) |
|---|---|---|---|---|---|
| none | 0.000 | 0 | 0 | 0.293 | 0.140 |
| 1 | 0.433 | 0 | 0 | 0.255 | 0.122 |
| 2 | 0.096 | 0 | 0 | 0.329 | 0.194 |
| 3 | 0.048 | 0 | 0 | 0.294 | 0.127 |
| 4 | 0.192 | 0 | 0 | 0.290 | 0.145 |
| 5 | 0.192 | 0 | 0 | 0.307 | 0.159 |
| 6 | 0.048 | 0 | 0 | 0.327 | 0.188 |
| 7 | 0.385 | 0 | 0 | 0.252 | 0.121 |
| 8 | 0.048 | 0 | 0 | 0.253 | 0.125 |

Every sample reads at most 0.44 %FS against the specification's 2 %FS, with no retime error and no decision against an input over 20 mV from the threshold, and the settled outputs stay within 0.33 V of vcm. The spread is of the order of the untrimmed ota1 offset (sigma 1.60 mV at tt on the extracted ota1, 0.20 %FS), which enters the loop like an input offset. The samples were not compared with their own ota1 offsets.

The earlier record, on the schematic with the previous clock generator (commit 3cb7bdd), read at most 0.39 %FS over its eight samples. The extracted ota1 has more devices than its schematic, so the same seeds give other draws, and the two records are comparable only as spreads. A record on the circuit with kit-cell logic held five samples, at most 0.19 %FS. Its other three runs were stopped by time-outs.
