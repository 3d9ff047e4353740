# Mismatch at the slow corners and ff_cold

The trim is chosen once per die, so device mismatch moves both the chosen code and the distortion that the code leaves at the corners. The signoff rows hold the 10 ns pulse over 20 mismatch samples at each slow corner, and we hold the trimmed distortion and the function pattern to the same test, at ff_cold as well, where the null sits nearest the low end of the window:

```
make mismatch VIEW=extracted   # the whole macro as drawn and extracted
```

The target runs the distortion and function benches with `signoff sim runs/crossings.toml distortion function --corner ss_hot,ss_cold,ff_cold --samples 20`. For every sample, signoff's header turns on the kit's mismatch switch with the sample's fixed seed, and the distortion bench redoes the production trim on that die at its process (ss or ff), 27 C, 1.8 V and 5.0 V before it measures the 20 ns low pulse at the corner with the chosen code. runs/crossings.toml holds three rows of the project's own for these runs: the trimmed distortion within ±200 ps, the same held to the ±80 ps stretch, and no missed edge in the function pattern. The function bench also prints margin_v, the smallest distance by which the gate passed its rail level, so that a sample shows an analog figure beside its count. The file sits outside signoff/, so CI never runs it.

## Results

The run on the final macro, with the centred trim window and the clamped lockout divider, took 8 min 27 s of wall time on 8 cores, beside another run of three simulations, for 60 samples of each bench, on 2026-12-22.

| Figure | ss_hot | ss_cold | ff_cold |
|---|---|---|---|
| trim code chosen at the trim condition | 3 on 9 samples, 4 on 10, 5 on 1 | the same dies | 2 on 15 samples, 3 on 5 |
| residual at the trim condition | −10.3 to +10.3 ps | the same | −7.4 to +8.2 ps |
| trimmed distortion | +14.1 to +38.5 ps | −67.3 to −36.5 ps (sample 8 worst) | −17.2 to −3.8 ps |
| one sigma of the trimmed distortion | 7.2 ps | 9.3 ps | 4.4 ps |
| samples outside ±80 ps | 0 | 0 | 0 |
| samples outside ±40 ps | 0 | 17 | 0 |
| missed edges in the function pattern | 0 | 0 | 0 |

Every sample meets ±200 ps and the ±80 ps stretch, and misses no edge, and every die trims to a code between 2 and 5. At ss_cold only three dies (−36.5 to −39.4 ps) meet the ±40 ps of the centred window, which the nominal run meets by 0.5 ps. The null at ss lies midway between codes 3 and 4 (D = −10.8 and +10.3 ps), so the dies split between them, and code 3 leaves −66.8 ps at ss_cold without mismatch. The mean over the samples is −50.1 ps. The drift that sets this is VDDH's (Trimmed distortion across the corners, section The centred window).

A first run of the same target on the design before the divider's clamps, whose mismatch draws differ, gave +14.7 to +35.2, −66.9 to −37.3 and −17.1 to −4.5 ps, with 19 dies outside ±40 ps at ss_cold.

Before the window was centred, the same run at the slow corners chose code 2 on every sample and gave +2.7 to +52.0 ps at ss_hot and −72.0 to −13.4 ps at ss_cold.

Before the lockout, whose series NMOS in the driver's first stage moved the trim by one code, the same run chose code 3 on 16 samples and 2 on four, and gave −8.5 to +26.0 ps at ss_hot and −68.8 to −23.3 ps at ss_cold.

With the driver still a schematic the same run gave −19.6 to +23.5 ps at ss_hot and −55.5 to −22.9 ps at ss_cold.

Before state refresh and the skewed driver, the same run gave 13.4 to 48.6 ps at ss_hot and −115.1 to −72.2 ps at ss_cold, with 15 of the 20 dies at ss_cold outside ±80 ps.

The glitch train runs on 20 samples at each slow corner inside `signoff run` itself (the row glitch_stuck_mismatch), not in this target.
