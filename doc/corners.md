# Crossings outside the signoff corners

The four signoff corners pair the slow process with low VDDL and the fast process with high VDDL. The specification's ranges (VDDL 1.62 to 1.98 V, VDDH 4.5 to 5.5 V, 0 to 85 C) also allow the skewed processes and the other supply pairings, and the ratioed latch is the block most likely to fail there. We run every short bench once at these crossings:

| Corner | Process | VDDL (V) | VDDH (V) | Temperature (C) | Why |
|---|---|---|---|---|---|
| sf_weak_cold, sf_weak_hot, fs_weak_cold, fs_weak_hot | sf, fs | 1.62 | 5.5 | 0, 85 | weakest pull-down drive against the strongest latch PMOS |
| sf_strong_cold, sf_strong_hot, fs_strong_cold, fs_strong_hot | sf, fs | 1.98 | 4.5 | 0, 85 | strongest pull-down drive against the weakest latch PMOS |
| ff_strong_hot | ff | 1.98 | 4.5 | 85 | fast and hot at low VDDH |
| ss_low_cold, ss_low_hot | ss | 1.62 | 4.5 | 0, 85 | slow at the low ends of both supplies |

The corners are defined in runs/crossings.toml, which includes the macro's signoff configuration and adds them, so signoff simulates the same decks and holds every figure to the same rows. The file sits outside signoff/, so CI never runs it.

```
make corners VIEW=extracted   # the whole macro as drawn and extracted, as signoff run judges it
make corners VIEW=schematic   # the schematic, without any wiring
```

The target runs delay, short_pulse, supply_step, powerup, function, bias_open, glitch, brownout and uvlo, 99 runs, with `signoff sim runs/crossings.toml ... --corner` at most four at a time (`JOBS=4`). The sf and fs corners leave the resistor and capacitor corner at its nominal. The macro's only kit resistor is the lockout's poly divider. Its value moves the thresholds too, because it sets the sense NMOS's current: `make uvlo_plot`, with typical resistors, reads the assert and release up to 0.11 V away from signoff's runs at the same processes.

## Results

Both views met every row at every crossing with the whole macro drawn, its clamped undervoltage lockout and the centred trim window included, so no case was added to the signoff corners. The extracted run took 6 min 34 s of wall time and the schematic run 4 min 11 s, on 8 cores, each beside another run of four to six simulations, on 2026-12-22.

| Row | Limit | Extracted macro | Schematic |
|---|---|---|---|
| delay_rise | at most 3.5 ns | 2.185 ns, ss_low_hot | 1.575 ns, ss_low_hot |
| delay_fall | at most 3.5 ns | 2.306 ns, ss_low_hot | 1.812 ns, ss_low_hot |
| delay_rise_centred | at most 2.2 ns | 2.185 ns, ss_low_hot | 1.575 ns, ss_low_hot |
| delay_fall_held | at most 2.5 ns | 2.306 ns, ss_low_hot | 1.812 ns, ss_low_hot |
| rise_time | at most 2.5 ns | 0.827 ns, ss_low_hot | 0.819 ns, ss_low_hot |
| fall_time | at most 2.5 ns | 0.946 ns, ss_low_hot | 0.931 ns, ss_low_hot |
| pulse_10ns_low | at most 0.5 V | −0.013 V, fs_weak_hot | −0.012 V, fs_strong_hot |
| pulse_10ns_high | at least 90 % | 100 % at every crossing | 100 % at every crossing |
| supply_step_gate | at most 0.5 V | 0.074 V, ss_low_hot | 0.073 V, ss_low_hot |
| supply_step_latch | no flip or collapse | 0 at every crossing | 0 at every crossing |
| powerup_low | at most 0.5 V | 0.023 V, ss_low_cold | 0.017 V, ss_low_cold |
| powerup_high | at most 200 ns | 81.9 ns, fs_weak_cold | 82.2 ns, sf_weak_cold |
| powerup_late_high | at most 200 ns | 0 ns at every crossing | 0 ns at every crossing |
| function | no missed edge | 0 at every crossing | 0 at every crossing |
| bias_open | no missed edge with ibias open | 0 at every crossing | 0 at every crossing |
| glitch_stuck | no stuck gate | 0 at every crossing | 0 at every crossing |
| brownout_fall | at most 1 us | 421 ns, ss_low_cold | 203 ns, ss_low_cold |
| brownout_return | at most 200 ns | 0 ns at every crossing | 0 ns at every crossing |
| uvlo_assert | 2.8 to 3.9 V | 3.17 V (sf_weak_hot) to 3.50 V (fs_strong_cold) | 3.21 V (sf_weak_hot) to 3.53 V (fs_strong_cold) |
| uvlo_release | at most 4.4 V | 4.06 V, fs_weak_cold | 4.00 V, fs_weak_cold |
| uvlo_hysteresis | at least 0.1 V | 0.51 V, sf_strong_cold | 0.43 V, sf_strong_cold |
| uvlo_gate_locked | at most 0.5 V | 0.022 V, fs_weak_cold | 0.016 V, ss_low_cold |
| uvlo_current | at most 1 uA | 0.88 uA, ff_strong_hot | 0.88 uA, ff_strong_hot |
| uvlo_filter | at least 100 ns | 182 ns, ff_strong_hot | 102 ns, ff_strong_hot |
| uvlo_filter_missed | no wider dip left unasserted | 0 at every crossing | 0 at every crossing |

The worst delays in both views are at ss_low_hot, which has the conditions of ss_hot and gives the same figures, so the skewed processes add no new worst case. The latch flipped on every edge and held through every supply step, and with the input low the powerup gate stayed below 23 mV. The lockout's assert spans 0.33 V over the crossings on the extracted macro, against 1.02 V for the first drawn lockout, whose weakly inverted sense NMOS put it at 2.71 V at sf_weak_hot, below the 2.8 V floor (note Lockout's assert below 2.8 V at the skewed hot crossings, in Design failures). The schematic's filter time of 102 ns at ff_strong_hot meets the row by the bench's 40 ns step between dips only, as at ff_cold.

The brownout bench found the one failure of the earlier runs of this target, with the driver still a schematic. With the monitor's first leaker of three diodes, the gate stayed at VDDH through the whole outage at sf_strong_cold and ss_low_cold, where VDDH is 4.5 V at 0 C (note Monitor never asserted at VDDH 4.5 V and 0 C). The two-diode leaker mended it, and the tables above come from the mended design. The extraction roughly doubles the time to assert, because the node absent carries about 28 fF of routed wiring.
