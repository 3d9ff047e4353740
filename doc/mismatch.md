# Mismatch at the slow corners

The trim is chosen once per die, so device mismatch moves both the chosen code and the distortion that the code leaves at the corners. `make mismatch` repeats the production procedure on 20 simulated dies at the slow process. For each seed from 1 to 20:

- `make trim`'s procedure runs at ss, 27 C, 1.8 V and 5.0 V on that seed's die (codes 0 and 7, the fitted code and its neighbours);
- a 20 ns low pulse is measured at ss_hot and at ss_cold with the chosen code;
- the function deck runs at ss_hot and at ss_cold.

```
make mismatch VIEW=extracted   # the core as drawn and extracted, as signoff judges it
```

At most four simulations run at once (`JOBS=4`). The run with the extracted core took 4.5 min of wall time and 16.7 min of CPU time for 181 simulations. It is not part of CI. The command exits non-zero if a simulation fails, if a figure misses its row (distortion within ±200 ps, no missed edge) or if the seed checks below fail.

## How a seed becomes a die

signoff draws its mismatch samples with the kit's own switch. Its sample headers set `MC_MM_SWITCH=1` ahead of the process's parameter files, and add `.option seed=N`. `gatedriver/sim.py` does the same through the kit's mismatch section: a condition with a seed gets `.lib sky130.lib.spice ss_mm` and `.option seed=N` in place of `.lib sky130.lib.spice ss`. The section sets `MC_MM_SWITCH=1`, and every device instance then adds its own threshold offset, drawn with `AGAUSS` and scaled by 1/sqrt(W·L·mult). The res and cap corner stays nominal, which moves nothing here.

The draws are taken in netlist order, so a seed gives the same die at every temperature, supply and trim code. We checked this with an operating point of the distortion deck (extracted core) that prints the threshold offset of three devices:

| Deck | Base leg unit (nfet_01v8) | Pulsed pull-down (nfet_g5v0d10v5) | Output PMOS (pfet_g5v0d10v5) |
|---|---|---|---|
| seed 1, 27 C, 1.8 V, 5.0 V, code 0 | 24.890 mV | 59.418 mV | −47.430 mV |
| seed 1, 0 C, 1.62 V, 5.5 V, code 3 | 24.890 mV | 59.418 mV | −47.430 mV |
| seed 2, 27 C, 1.8 V, 5.0 V, code 0 | 23.188 mV | 54.936 mV | −49.067 mV |
| no seed (plain ss) | 20.221 mV | 50.711 mV | −47.060 mV |

The command itself repeats the code-0 run of the first seed in a folder of its own and fails unless it agrees to 0.01 ps, and fails if every seed gives the same distortion at code 0. In the recorded run seed 1 gave −238.38 ps both times, and D at code 0 spread over 49.7 ps across the 20 seeds.

## Results

Extracted core, driver output PMOS at 280 um. D is the trimmed distortion of the 20 ns low pulse, and errors are the function deck's missed edges.

| Seed | Code | Residual at trim (ps) | ss_hot D (ps) | ss_hot errors | ss_cold D (ps) | ss_cold errors |
|---|---|---|---|---|---|---|
| 1 | 3 | -4.0 | 24.1 | 0 | -96.0 | 0 |
| 2 | 3 | 6.7 | 35.2 | 0 | -85.7 | 0 |
| 3 | 3 | -1.8 | 22.1 | 0 | -95.0 | 0 |
| 4 | 3 | 15.7 | 48.2 | 0 | -74.1 | 0 |
| 5 | 3 | -4.6 | 20.3 | 0 | -101.8 | 0 |
| 6 | 3 | -6.9 | 14.5 | 0 | -101.4 | 0 |
| 7 | 3 | -4.0 | 23.5 | 0 | -98.7 | 0 |
| 8 | 3 | -9.1 | 13.4 | 0 | -108.7 | 0 |
| 9 | 3 | 16.8 | 46.5 | 0 | -72.5 | 0 |
| 10 | 3 | 0.3 | 28.9 | 0 | -94.7 | 0 |
| 11 | 2 | -14.9 | 22.3 | 0 | -112.8 | 0 |
| 12 | 3 | 13.0 | 44.7 | 0 | -72.2 | 0 |
| 13 | 3 | 2.6 | 29.6 | 0 | -91.9 | 0 |
| 14 | 3 | 6.5 | 35.9 | 0 | -83.6 | 0 |
| 15 | 3 | -5.3 | 19.1 | 0 | -103.8 | 0 |
| 16 | 3 | 15.3 | 48.6 | 0 | -73.0 | 0 |
| 17 | 3 | 8.9 | 38.0 | 0 | -84.7 | 0 |
| 18 | 2 | -15.9 | 18.2 | 0 | -115.1 | 0 |
| 19 | 3 | 14.2 | 44.9 | 0 | -73.2 | 0 |
| 20 | 3 | -0.1 | 27.0 | 0 | -92.4 | 0 |

| Figure | Worst | Seed | Limit | Status |
|---|---|---|---|---|
| trimmed distortion at ss_hot | 48.6 ps | 16 | within ±200 ps | met |
| trimmed distortion at ss_cold | −115.1 ps | 18 | within ±200 ps | met |
| function errors at ss_hot | 0 | every seed | 0 | met |
| function errors at ss_cold | 0 | every seed | 0 | met |

Every seed trimmed to code 3 or 2, so no die came near the ends of the code range, and the residual at the trim condition stayed within ±17 ps. The two dies that chose code 2 (seeds 11 and 18) left the most negative residuals (−14.9 and −15.9 ps), and the drift to ss_cold adds to them, so they are the worst there.

Note that 15 of the 20 dies fall below −80 ps at ss_cold, where the nominal die reads −87.8 ps. The ±80 ps stretch row is not judged with mismatch, and the spread of about ±20 ps around the nominal die comes on top of the drift described in Trimmed distortion across the corners.

The schematic core was not run with mismatch.
