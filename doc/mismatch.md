# Mismatch at the slow corners

The trim is chosen once per die, so device mismatch moves both the chosen code and the distortion that the code leaves at the corners. The signoff rows hold the 10 ns pulse over 20 mismatch samples at each slow corner, and we hold the trimmed distortion and the function pattern to the same test:

```
make mismatch VIEW=extracted   # the whole macro as drawn and extracted
```

The target runs the distortion and function benches with `signoff sim runs/crossings.toml distortion function --corner ss_hot,ss_cold --samples 20`. For every sample, signoff's header turns on the kit's mismatch switch with the sample's fixed seed, and the distortion bench redoes the production trim on that die at ss, 27 C, 1.8 V and 5.0 V before it measures the 20 ns low pulse at the corner with the chosen code. runs/crossings.toml holds three rows of the project's own for these runs: the trimmed distortion within ±200 ps, the same held to the ±80 ps stretch, and no missed edge in the function pattern. The function bench also prints margin_v, the smallest distance by which the gate passed its rail level, so that a sample shows an analog figure beside its count. The file sits outside signoff/, so CI never runs it.

## Results

The run with the extracted macro took 6.1 min of wall time on 8 cores, beside another run of four simulations, for 40 samples of each bench, on 2026-12-22 with the driver's final sizes.

| Figure | ss_hot | ss_cold |
|---|---|---|
| trim code chosen at the trim condition | 3 on 16 samples, 2 on four | the same |
| residual at the trim condition | −17.1 to +17.1 ps | the same |
| trimmed distortion | −8.5 to +26.0 ps | −68.8 to −23.3 ps (sample 19 worst) |
| one sigma of the trimmed distortion | 11.3 ps | 13.7 ps |
| samples outside ±80 ps | 0 | 0 |
| missed edges in the function pattern | 0 | 0 |

Every sample meets ±200 ps and the ±80 ps stretch, and misses no edge. The drift from the trim condition to ss_cold is about −43 ps without mismatch (−32.4 ps at code 3 against a residual of +10.7 ps), and mismatch spreads it by 13.7 ps (one sigma), so the worst die keeps 11.2 ps to the stretch. Per-sample values are in build/mismatch-extracted/spec/values.csv after a run.

With the driver still a schematic the same run gave −19.6 to +23.5 ps at ss_hot and −55.5 to −22.9 ps at ss_cold.

Before state refresh and the skewed driver, the same run gave 13.4 to 48.6 ps at ss_hot and −115.1 to −72.2 ps at ss_cold, with 15 of the 20 dies at ss_cold outside ±80 ps.

The glitch train runs on 20 samples at each slow corner inside `signoff run` itself (the row glitch_stuck_mismatch), not in this target.
