# Mismatch at the slow corners

The trim is chosen once per die, so device mismatch moves both the chosen code and the distortion that the code leaves at the corners. The signoff rows hold the 10 ns pulse over 20 mismatch samples at each slow corner, and we hold the trimmed distortion and the function pattern to the same test:

```
make mismatch VIEW=extracted   # the whole macro as drawn and extracted
```

The target runs the distortion and function benches with `signoff sim runs/crossings.toml distortion function --corner ss_hot,ss_cold --samples 20`. For every sample, signoff's header turns on the kit's mismatch switch with the sample's fixed seed, and the distortion bench redoes the production trim on that die at ss, 27 C, 1.8 V and 5.0 V before it measures the 20 ns low pulse at the corner with the chosen code. runs/crossings.toml holds three rows of the project's own for these runs: the trimmed distortion within ±200 ps, the same held to the ±80 ps stretch, and no missed edge in the function pattern. The function bench also prints margin_v, the smallest distance by which the gate passed its rail level, so that a sample shows an analog figure beside its count. The file sits outside signoff/, so CI never runs it.

## Results

The run with the extracted macro and its final undervoltage lockout took 6 min 3 s of wall time on 8 cores, beside another run of three simulations, for 40 samples of each bench, on 2026-12-22.

| Figure | ss_hot | ss_cold |
|---|---|---|
| trim code chosen at the trim condition | 2 on every sample | the same |
| residual at the trim condition | −10.2 to +30.1 ps | the same |
| trimmed distortion | +2.7 to +52.0 ps | −72.0 to −13.4 ps (sample 14 worst) |
| one sigma of the trimmed distortion | 13.5 ps | 14.9 ps |
| samples outside ±80 ps | 0 | 0 |
| missed edges in the function pattern | 0 | 0 |

Every sample meets ±200 ps and the ±80 ps stretch, and misses no edge. The drift from the trim condition to ss_cold is about −57 ps without mismatch (−46.9 ps at code 2 against a residual of +10.0 ps), and mismatch spreads it by 14.9 ps (one sigma), so the worst die keeps 8.0 ps to the stretch. Per-sample values are in build/mismatch-extracted/spec/values.csv after a run.

Before the lockout, whose series NMOS in the driver's first stage moved the trim by one code, the same run chose code 3 on 16 samples and 2 on four, and gave −8.5 to +26.0 ps at ss_hot and −68.8 to −23.3 ps at ss_cold.

With the driver still a schematic the same run gave −19.6 to +23.5 ps at ss_hot and −55.5 to −22.9 ps at ss_cold.

Before state refresh and the skewed driver, the same run gave 13.4 to 48.6 ps at ss_hot and −115.1 to −72.2 ps at ss_cold, with 15 of the 20 dies at ss_cold outside ±80 ps.

The glitch train runs on 20 samples at each slow corner inside `signoff run` itself (the row glitch_stuck_mismatch), not in this target.
