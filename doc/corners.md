# Crossings outside the signoff corners

The four signoff corners pair the slow process with low VDDL and the fast process with high VDDL. The specification's ranges (VDDL 1.62 to 1.98 V, VDDH 4.5 to 5.5 V, 0 to 85 C) also allow the skewed processes and the other supply pairings, and the ratioed latch is the block most likely to fail there. `make corners` runs every short bench once at these crossings:

| Process | VDDL (V) | VDDH (V) | Temperature (C) | Why |
|---|---|---|---|---|
| sf, fs | 1.62 | 5.5 | 0 and 85 | weakest pull-down drive against the strongest latch PMOS |
| sf, fs | 1.98 | 4.5 | 0 and 85 | strongest pull-down drive against the weakest latch PMOS |
| ff | 1.98 | 4.5 | 85 | fast and hot at low VDDH |
| ss | 1.62 | 4.5 | 0 and 85 | slow at the low ends of both supplies |

The benches are delay, short_pulse, supply_step, powerup, function and bias_open, 66 runs in all. Each figure is measured by `gatedriver/figures.py` and held to every row of the specification's limits that applies at each corner on one run, plus the project's own bias_open row (no missed edge). Stretch rows, rows named for particular corners and mismatch rows are left out.

```
make corners VIEW=extracted   # the core as drawn and extracted, as signoff judges it
make corners                  # the core schematic
```

At most four simulations run at once (`JOBS=4`, change it with `make corners JOBS=N`). The command prints the table below and exits non-zero if any simulation fails or any figure misses its row. These runs are not part of CI.

The decks get the kit's plain `.lib` section for the process, which sets no resistor or capacitor corner. The circuit and the testbenches hold no kit resistor or capacitor (the core's wiring is extracted capacitance and the gate load is ideal), so the res and cap corner moves no figure. The ss crossing at 85 C, 1.62 V and 4.5 V has the conditions of ss_hot, and it reproduced signoff's ss_hot delays (2.201 and 2.380 ns) exactly.

## Results

Both runs finished with all 66 simulations and no figure outside its row. No block stopped working at any crossing, so no case was added to the signoff corners.

The table is the run with the extracted core, the view that signoff judges (driver output PMOS at 280 um, see Trimmed distortion across the corners). It took 2.0 min of wall time and 7.6 min of CPU time.

| Bench | Condition | Figures | Rows |
|---|---|---|---|
| delay | sf_1.62V_5.5V_0C | tplh_ns 1.738, tphl_ns 2.117, rise_ns 0.7032, fall_ns 0.8205 | delay_rise met, delay_fall met, rise_time met, fall_time met |
| short_pulse | sf_1.62V_5.5V_0C | gate_low_v -0.0114, gate_high_pct 100 | pulse_10ns_low met, pulse_10ns_high met |
| supply_step | sf_1.62V_5.5V_0C | gate_error_v 0.06112, flips 0 | supply_step_gate met, supply_step_latch met |
| powerup | sf_1.62V_5.5V_0C | gate_peak_v 0.01413, settle_ns 81.27 | powerup_low met, powerup_high met |
| function | sf_1.62V_5.5V_0C | errors 0 | function met |
| bias_open | sf_1.62V_5.5V_0C | errors 0 | bias_open met |
| delay | sf_1.62V_5.5V_85C | tplh_ns 1.855, tphl_ns 2.092, rise_ns 0.8154, fall_ns 0.957 | delay_rise met, delay_fall met, rise_time met, fall_time met |
| short_pulse | sf_1.62V_5.5V_85C | gate_low_v -0.01099, gate_high_pct 100 | pulse_10ns_low met, pulse_10ns_high met |
| supply_step | sf_1.62V_5.5V_85C | gate_error_v 0.07235, flips 0 | supply_step_gate met, supply_step_latch met |
| powerup | sf_1.62V_5.5V_85C | gate_peak_v 0.01349, settle_ns 81.77 | powerup_low met, powerup_high met |
| function | sf_1.62V_5.5V_85C | errors 0 | function met |
| bias_open | sf_1.62V_5.5V_85C | errors 0 | bias_open met |
| delay | sf_1.98V_4.5V_0C | tplh_ns 1.613, tphl_ns 1.827, rise_ns 0.7953, fall_ns 0.8716 | delay_rise met, delay_fall met, rise_time met, fall_time met |
| short_pulse | sf_1.98V_4.5V_0C | gate_low_v -0.01195, gate_high_pct 100 | pulse_10ns_low met, pulse_10ns_high met |
| supply_step | sf_1.98V_4.5V_0C | gate_error_v 0.0683, flips 0 | supply_step_gate met, supply_step_latch met |
| powerup | sf_1.98V_4.5V_0C | gate_peak_v 0.01394, settle_ns 0 | powerup_low met, powerup_high met |
| function | sf_1.98V_4.5V_0C | errors 0 | function met |
| bias_open | sf_1.98V_4.5V_0C | errors 0 | bias_open met |
| delay | sf_1.98V_4.5V_85C | tplh_ns 1.796, tphl_ns 1.923, rise_ns 0.9284, fall_ns 1.025 | delay_rise met, delay_fall met, rise_time met, fall_time met |
| short_pulse | sf_1.98V_4.5V_85C | gate_low_v -0.01128, gate_high_pct 100 | pulse_10ns_low met, pulse_10ns_high met |
| supply_step | sf_1.98V_4.5V_85C | gate_error_v 0.0815, flips 0 | supply_step_gate met, supply_step_latch met |
| powerup | sf_1.98V_4.5V_85C | gate_peak_v 0.01297, settle_ns 0 | powerup_low met, powerup_high met |
| function | sf_1.98V_4.5V_85C | errors 0 | function met |
| bias_open | sf_1.98V_4.5V_85C | errors 0 | bias_open met |
| delay | fs_1.62V_5.5V_0C | tplh_ns 1.752, tphl_ns 2.055, rise_ns 0.6715, fall_ns 0.8642 | delay_rise met, delay_fall met, rise_time met, fall_time met |
| short_pulse | fs_1.62V_5.5V_0C | gate_low_v -0.009673, gate_high_pct 100 | pulse_10ns_low met, pulse_10ns_high met |
| supply_step | fs_1.62V_5.5V_0C | gate_error_v 0.05882, flips 0 | supply_step_gate met, supply_step_latch met |
| powerup | fs_1.62V_5.5V_0C | gate_peak_v 0.01733, settle_ns 82.19 | powerup_low met, powerup_high met |
| function | fs_1.62V_5.5V_0C | errors 0 | function met |
| bias_open | fs_1.62V_5.5V_0C | errors 0 | bias_open met |
| delay | fs_1.62V_5.5V_85C | tplh_ns 1.907, tphl_ns 2.106, rise_ns 0.7794, fall_ns 1.01 | delay_rise met, delay_fall met, rise_time met, fall_time met |
| short_pulse | fs_1.62V_5.5V_85C | gate_low_v -0.009622, gate_high_pct 100 | pulse_10ns_low met, pulse_10ns_high met |
| supply_step | fs_1.62V_5.5V_85C | gate_error_v 0.07035, flips 0 | supply_step_gate met, supply_step_latch met |
| powerup | fs_1.62V_5.5V_85C | gate_peak_v 0.02248, settle_ns 81.78 | powerup_low met, powerup_high met |
| function | fs_1.62V_5.5V_85C | errors 0 | function met |
| bias_open | fs_1.62V_5.5V_85C | errors 0 | bias_open met |
| delay | fs_1.98V_4.5V_0C | tplh_ns 1.594, tphl_ns 1.727, rise_ns 0.7477, fall_ns 0.9295 | delay_rise met, delay_fall met, rise_time met, fall_time met |
| short_pulse | fs_1.98V_4.5V_0C | gate_low_v -0.01039, gate_high_pct 100 | pulse_10ns_low met, pulse_10ns_high met |
| supply_step | fs_1.98V_4.5V_0C | gate_error_v 0.06492, flips 0 | supply_step_gate met, supply_step_latch met |
| powerup | fs_1.98V_4.5V_0C | gate_peak_v 0.0175, settle_ns 0 | powerup_low met, powerup_high met |
| function | fs_1.98V_4.5V_0C | errors 0 | function met |
| bias_open | fs_1.98V_4.5V_0C | errors 0 | bias_open met |
| delay | fs_1.98V_4.5V_85C | tplh_ns 1.793, tphl_ns 1.864, rise_ns 0.8742, fall_ns 1.096 | delay_rise met, delay_fall met, rise_time met, fall_time met |
| short_pulse | fs_1.98V_4.5V_85C | gate_low_v -0.009618, gate_high_pct 100 | pulse_10ns_low met, pulse_10ns_high met |
| supply_step | fs_1.98V_4.5V_85C | gate_error_v 0.07743, flips 0 | supply_step_gate met, supply_step_latch met |
| powerup | fs_1.98V_4.5V_85C | gate_peak_v 0.02221, settle_ns 0 | powerup_low met, powerup_high met |
| function | fs_1.98V_4.5V_85C | errors 0 | function met |
| bias_open | fs_1.98V_4.5V_85C | errors 0 | bias_open met |
| delay | ff_1.98V_4.5V_85C | tplh_ns 1.661, tphl_ns 1.758, rise_ns 0.8608, fall_ns 1.022 | delay_rise met, delay_fall met, rise_time met, fall_time met |
| short_pulse | ff_1.98V_4.5V_85C | gate_low_v -0.01034, gate_high_pct 100 | pulse_10ns_low met, pulse_10ns_high met |
| supply_step | ff_1.98V_4.5V_85C | gate_error_v 0.07666, flips 0 | supply_step_gate met, supply_step_latch met |
| powerup | ff_1.98V_4.5V_85C | gate_peak_v 0.01679, settle_ns 0 | powerup_low met, powerup_high met |
| function | ff_1.98V_4.5V_85C | errors 0 | function met |
| bias_open | ff_1.98V_4.5V_85C | errors 0 | bias_open met |
| delay | ss_1.62V_4.5V_0C | tplh_ns 2.032, tphl_ns 2.363, rise_ns 0.8046, fall_ns 0.9305 | delay_rise met, delay_fall met, rise_time met, fall_time met |
| short_pulse | ss_1.62V_4.5V_0C | gate_low_v -0.01123, gate_high_pct 100 | pulse_10ns_low met, pulse_10ns_high met |
| supply_step | ss_1.62V_4.5V_0C | gate_error_v 0.06887, flips 0 | supply_step_gate met, supply_step_latch met |
| powerup | ss_1.62V_4.5V_0C | gate_peak_v 0.01641, settle_ns 0 | powerup_low met, powerup_high met |
| function | ss_1.62V_4.5V_0C | errors 0 | function met |
| bias_open | ss_1.62V_4.5V_0C | errors 0 | bias_open met |
| delay | ss_1.62V_4.5V_85C | tplh_ns 2.201, tphl_ns 2.38, rise_ns 0.9411, fall_ns 1.097 | delay_rise met, delay_fall met, rise_time met, fall_time met |
| short_pulse | ss_1.62V_4.5V_85C | gate_low_v -0.01123, gate_high_pct 100 | pulse_10ns_low met, pulse_10ns_high met |
| supply_step | ss_1.62V_4.5V_85C | gate_error_v 0.08224, flips 0 | supply_step_gate met, supply_step_latch met |
| powerup | ss_1.62V_4.5V_85C | gate_peak_v 0.01689, settle_ns 0 | powerup_low met, powerup_high met |
| function | ss_1.62V_4.5V_85C | errors 0 | function met |
| bias_open | ss_1.62V_4.5V_85C | errors 0 | bias_open met |

The run with the core schematic took 1.8 min. Its worst figures:

| Figure | Worst | Crossing |
|---|---|---|
| tplh_ns | 1.768 ns | ss, 1.62 V, 4.5 V, 85 C |
| tphl_ns | 2.037 ns | ss, 1.62 V, 4.5 V, 85 C |
| rise_ns | 0.941 ns | ss, 1.62 V, 4.5 V, 85 C |
| fall_ns | 1.097 ns | ss, 1.62 V, 4.5 V, 85 C |
| gate_low_v | −0.009 V | fs, 1.62 V, 5.5 V, 0 C |
| gate_high_pct | 100 % | every crossing |
| gate_error_v | 0.082 V | ss, 1.62 V, 4.5 V, 85 C |
| flips | 0 | every crossing |
| gate_peak_v | 0.019 V | fs, 1.62 V, 5.5 V, 85 C |
| settle_ns | 81.9 ns | fs, 1.62 V, 5.5 V, 0 C |
| function errors | 0 | every crossing |
| bias_open errors | 0 | every crossing |

The worst delays in both views are at the slow crossing that is also ss_hot, so the skewed processes add no new worst case. The latch flipped in every run and held through every supply step, and the powerup gate stayed below 23 mV with the input low.
