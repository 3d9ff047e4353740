# Mismatch at the slow corners

The trim is chosen once per die, so device mismatch moves both the chosen code and the distortion that the code leaves at the corners. The signoff rows hold the 10 ns pulse over 20 mismatch samples at each slow corner, and we hold the trimmed distortion and the function pattern to the same test:

```
make mismatch VIEW=extracted   # the core as drawn and extracted
```

The target runs the distortion and function benches with `signoff sim runs/crossings.toml distortion function --corner ss_hot,ss_cold --samples 20`. For every sample, signoff's header turns on the kit's mismatch switch with the sample's fixed seed, and the distortion bench redoes the production trim on that die at ss, 27 C, 1.8 V and 5.0 V before it measures the 20 ns low pulse at the corner with the chosen code. runs/crossings.toml holds three rows of the project's own for these runs: the trimmed distortion within ±200 ps, the same held to the ±80 ps stretch, and no missed edge in the function pattern. The function bench also prints margin_v, the smallest distance by which the gate passed its rail level, so that a sample shows an analog figure beside its count. The file sits outside signoff/, so CI never runs it.

## Results

The run with the extracted core took 2.0 min of wall time on 8 cores for 40 samples of each bench.

| Figure | ss_hot | ss_cold |
|---|---|---|
| trim code chosen at the trim condition | 3, and 2 on two samples | the same |
| residual at the trim condition | −15.9 to +16.8 ps | the same |
| trimmed distortion | 13.4 to 48.6 ps | −115.1 to −72.2 ps (sample 18 worst) |
| samples outside ±80 ps | 0 | 15 of 20 |
| missed edges in the function pattern | 0 | 0 |

Every sample meets ±200 ps and misses no edge. The ±80 ps stretch is missed at ss_cold by 15 of the 20 dies, because the drift of the trimmed distortion from the trim condition to ss_cold (Trimmed distortion across the corners) is about −93 ps even without mismatch, and mismatch spreads it by 13.8 ps (one sigma). Per-sample values are in build/mismatch-extracted/spec/values.csv after a run.
