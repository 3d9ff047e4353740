# bondpadgatedriver

bondpadgatedriver is a SKY130 hard macro that drives the gate of the off-chip switch of a 5 V to 150 V boost converter on a lab-on-chip DNA analysis chip. It takes the converter's 1.8 V PWM and drives the switch gate (10 pF behind 5 ohm on the bench) to VDDH (5 V). A 3-bit trim pin set, chosen once in production, cancels the skew between the rising and the falling delay, because at the converter's 97 % duty the off pulse is short and any skew moves the high voltage.

## Status

`make check`, which CI runs, ends `signoff run` on all five configurations with **SIGNOFF PASS**, and signoff/pending is empty:

| Configuration | Kind | Judges | Last line |
|---|---|---|---|
| signoff/bondpadgatedriver.toml | models | every row of the specification and the project's own rows, at four corners and on 20 mismatch samples at each slow corner | SIGNOFF PASS |
| signoff/core.toml | analog | the core's DRC, LVS, extraction and its delay alone | SIGNOFF PASS |
| signoff/driver.toml | analog | the driver's DRC, LVS, extraction and its delay alone | SIGNOFF PASS |
| signoff/uvlo.toml | analog | the lockout's DRC, LVS, extraction and its thresholds alone, at four corners and on 20 mismatch samples at each slow corner | SIGNOFF PASS |
| signoff/macro.toml | analog | the whole macro's DRC, LVS, extraction and the function pattern on it | SIGNOFF PASS |

The whole macro is drawn, with its undervoltage lockout. Every bench of the whole circuit runs on the top cell extracted flat (its core, driver, lockout and the wiring between them), and the model bench's block runs read q inside the extracted macro and drive the extracted driver alone. The extracted column below comes from `signoff run signoff/bondpadgatedriver.toml` as `.ci/run` ran it in a fresh clone with an empty HOME on 2026-12-22. The schematic column comes from `signoff sim` of the same benches with `--schematic` on the same day (build/schematic), which simulates the hand-written cells with no wiring at all. Each figure is the worst over the four corners tt, ss_hot, ss_cold and ff_cold, or over the 20 samples at each slow corner for the mismatch rows.

| Row | Limit | Schematic | Extracted macro | Status (extracted) |
|---|---|---|---|---|
| delay_rise | at most 3.5 ns | 1.58 ns (ss_hot) | 2.19 ns (ss_hot) | met |
| delay_fall | at most 3.5 ns | 1.81 ns (ss_hot) | 2.31 ns (ss_hot) | met |
| rise_time | at most 2.5 ns | 0.82 ns (ss_hot) | 0.83 ns (ss_hot) | met |
| fall_time | at most 2.5 ns | 0.93 ns (ss_hot) | 0.95 ns (ss_hot) | met |
| delay_rise_slow_stretch, delay_fall_slow_stretch | at most 2.5 ns at ss_hot (stretch) | 1.58 and 1.81 ns | 2.19 and 2.31 ns | met |
| distortion_trimmed | within ±200 ps | −92.6 ps (ss_cold, code 7) | −39.5 ps (ss_cold, code 4) | met |
| distortion_trimmed_stretch | within ±80 ps (stretch) | −92.6 ps, missed | −39.5 ps | met |
| distortion_untrimmed | reported, code 4 | −114.1 to −82.0 ps | −39.5 to 34.9 ps | reported |
| pulse_10ns_low, pulse_10ns_low_mismatch | at most 0.5 V | −0.012 V (ff_cold), −0.012 V over the samples | −0.013 V (ff_cold), −0.014 V over the samples | met |
| pulse_10ns_high, pulse_10ns_high_mismatch | at least 90 % | 100 % | 100 % | met |
| supply_step_gate | at most 0.5 V | 0.073 V (ss_hot) | 0.074 V (ss_hot) | met |
| supply_step_latch | no flip or collapse | 0 | 0 | met |
| powerup_low | at most 0.5 V | 0.017 V (ss_cold) | 0.023 V (ss_cold) | met |
| powerup_high | at most 200 ns | 82.0 ns (ss_cold) | 81.6 ns (ff_cold) | met |
| power | at most 1 mW at tt | 0.349 mW | 0.361 mW | met |
| function_typical, function | no missed edge | 0 | 0 | met |
| model_delay (model against the transistors) | at most 10 % | 3.96 % (ff_cold) | 1.95 % (ss_cold) | met |
| d_error_ps (the project's own row) | at most 60 ps | 40.8 ps (ff_cold) | 30.9 ps (ss_cold) | met |
| trim_code_centred (the project's own row) | code 2 to 5 | 7 at every corner, missed | 4 (tt, ss_hot, ss_cold), 2 (ff_cold) | met |
| distortion_trimmed_centred (the project's own row) | within ±40 ps | −92.6 ps, missed | −39.5 ps (ss_cold) | met |
| delay_rise_centred, delay_fall_held (the project's own rows, ss_hot) | at most 2.2 ns, at most 2.5 ns | 1.58 and 1.81 ns | 2.19 and 2.31 ns | met |
| bias_open (the project's own row) | no missed edge with ibias open | 0 | 0 | met |
| glitch_stuck, glitch_stuck_mismatch (the project's own rows) | no stuck gate after 30 pulses of 0.05 to 3 ns | 0 | 0 | met |
| brownout_fall (the project's own row) | at most 1 us | 193 ns (ss_hot) | 376 ns (ss_hot) | met |
| brownout_return, powerup_late_high (the project's own rows) | at most 200 ns | 0 ns | 0 ns | met |
| idle_vddh (the project's own row) | at most 2 uA | 1.70 uA (ff_cold) | 1.70 uA (ff_cold) | met |
| uvlo_assert (the project's own row) | 2.8 to 3.9 V | 3.36 to 3.50 V | 3.32 to 3.45 V | met |
| uvlo_release (the project's own row) | at most 4.4 V | 3.99 V (ss_cold) | 4.06 V (ss_cold) | met |
| uvlo_hysteresis (the project's own row) | at least 0.1 V | 0.45 V (ff_cold) | 0.55 V (ff_cold) | met |
| uvlo_gate_locked (the project's own row) | at most 0.5 V below the assert | 0.015 V (ss_cold) | 0.023 V (ss_cold) | met |
| uvlo_current (the project's own row) | at most 1 uA at 5.5 V | 0.86 uA (ff_cold) | 0.86 uA (ff_cold) | met |
| uvlo_filter (the project's own row) | dips to 2.5 V with 2 ns edges of at least 100 ns ignored | 102 ns (ff_cold) | 182 ns (ff_cold) | met |
| uvlo_filter_missed (the project's own row) | no wider dip left unasserted | 0 | 0 | met |
| uvlo_bounce_steady, uvlo_bounce_ramp, uvlo_bounce_pattern (the project's own rows, ss_hot) | 0, exactly 1 and 0 gate edges or misses | 0, 1, 0 | 0, 1, 0 | met |
| core_delay_rise, core_delay_fall (core alone, signoff/core.toml) | at most 1.5 ns | | 1.22 and 1.26 ns (ss_hot, ss_cold) | met |
| driver_delay_rise, driver_delay_fall (driver alone, signoff/driver.toml) | at most 1.2 ns | 0.79 and 1.03 ns (ss_hot) | 0.85 and 1.10 ns (ss_hot) | met |
| uvlo_alone_assert, uvlo_alone_release (lockout alone, signoff/uvlo.toml) | 2.8 to 3.9 V, at most 4.4 V | 3.36 to 3.50 V, 3.99 V (ss_cold) | 3.32 to 3.45 V, 4.06 V (ss_cold) | met |
| uvlo_assert_mismatch, uvlo_release_mismatch, uvlo_hysteresis_mismatch (lockout alone, signoff/uvlo.toml, 20 samples at each slow corner) | 2.8 to 3.9 V, at most 4.4 V, at least 0.1 V | 3.17 to 3.75 V, 4.24 V, 0.49 V | 3.00 to 3.69 V, 4.29 V, 0.60 V | met |
| macro_function (whole macro, signoff/macro.toml) | no missed edge | | 0 | met |

The schematic misses the distortion stretch and the centred rows because the trim window was centred on the extraction. Without wiring the rising delay is 0.35 to 0.61 ns shorter and the falling delay only 0.17 to 0.54 ns shorter, so D is negative at every code and the trim stops at code 7 at every process. The driver's schematic figures are from `signoff sim signoff/driver.toml driver_alone --schematic` (build/schematic_driver), and the lockout's from `signoff sim signoff/uvlo.toml uvlo_alone --schematic` (build/schematic_uvlo). Every mismatch sample of the schematic run finished, ss_cold sample 19 of short_pulse and glitch included, which had started from a false operating point of the lockout's poly divider before the divider's nodes were clamped. The schematic's filter time at ff_cold, 102 ns, meets the 100 ns row only by the bench's 40 ns step between dips; the wiring on f lengthens it on the drawn macro. The lockout's threshold mismatch rows run on the lockout alone (signoff/uvlo.toml), whose mismatch draws differ from the whole macro's, so their spread differs from the 3.08 to 3.64 V that the whole-macro bench gave.

The core, the driver, the lockout and the whole macro pass DRC in the kit's KLayout deck and in Magic's full rules and match their schematics in LVS. The macro is 127.5 by 102.8 um, 13103 um2 with an aspect ratio of 1.24 (width to height), of which the core covers 6200 um2, the driver 1628 um2 and the lockout 2510 um2. The six planted faults are caught. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN would mean that everything that failed is on the pending list.

The datasheet (doc/datasheet.md, built by `make datasheet` from the same runs) gives every row at every corner, the model's parameters, and the figures measured for it: the shortest pulses, the largest supply steps and ground offset that the latch survives, the delays with ibias open, the duty transfer, the supply bond wires and the lockout's thresholds.

## Design

The level shift is pulse-triggered. Each input edge becomes a set or reset pulse that flips a cross-coupled 5 V PMOS latch through wide 5 V NMOS pull-downs. Weak pull-downs driven by the input's static level give the latch its state at power-up and hold the low node during supply steps.

Both latch states are DC solutions, so a pulse that ends early would leave the wrong state until the next input edge. A down-shifter therefore reads the latch back into the VDDL domain (hi high while q is high, lo its complement), and each pulse lasts its delay chain's time and then until the latch reads the input's state. A latch that loses its state to a short input pulse, a late VDDL or a brown-out takes the input's state again without an input edge. With the input static and the latch in agreement nothing fires, so the latch still draws no static current.

A VDDL monitor in the VDDH domain holds q low while VDDL is absent, so the gate stays low when VDDH comes up first or VDDL collapses, and a bias-loss detector lets the falling edge through when nothing drives ibias. Once the latch has settled, only the monitor's leaker (0.3 to 0.8 uA from VDDH), the undervoltage lockout (0.6 to 0.9 uA from VDDH) and the bias-loss detector's pull-up (about 1.4 uA from VDDL) draw static current.

```
             VDDL / VSSL (1.62-1.98 V)                        VDDH / VSSH (4.5-5.5 V)
  in ─► trim_delay ─► edge_detector ──set────────────► level_shifter ─q─► driver ─► gate ─ pad ─ 5 ohm ─ 10 pF
        falling edge   chain + AOI21 ──reset─────────► PMOS latch     qb (dummy load)
        delayed only   level, levelb (static) ───────► weak pull-downs
                       ◄── hi, lo ───────────────────  down-shifter
  trim[2:0], ibias ─┘                                  VDDL monitor
        └──────────────────────── core (drawn) ─────────────────────┘   └ driver (drawn) ┘
                                                                                 ▲ ok
                                                       VDDH − VSSH ─► uvlo (drawn) ┘
```

The refresh current is not zero in two cases, both outside normal switching:

- While VDDL returns after VDDH (a late VDDL or the end of a brown-out) with the input high, set stays on against the monitor's hold between about 0.7 and 1.1 V of VDDL. Both latch PMOS then conduct, and the brownout bench reads 0.21 mA (ss_hot) to 0.37 mA (ff_cold) from VDDH as its largest 10 ns average (hold_fight_ua, extracted macro, the run of the status table). On the extracted core with the schematic driver the fight lasted 130 to 180 ns of a 1 us ramp.
- With VSSH held above VSSL beyond the offset at which the latch still flips (0.457 V at ss_cold, `make offset`), a pulse that cannot flip the latch stays on and draws current through the opposite latch PMOS until the input returns, 0.28 mA from VDDH at ss_cold with VSSH 0.55 V up (copies of the vssh_offset deck with the supply currents saved, extracted core with the schematic driver and the 1 um latch PMOS, not rerun since).

The driver is four tapered inverters from q to the gate pin, the first a NAND of q and the lockout's ok, with a copy of its first stage on qb so that both latch nodes carry the same load. The latch raises q through its 2 um PMOS, so the rising path is the slow one, and the driver is skewed towards the gate's rising edge to bring the skew into the trim window. Its first-stage PMOS is wide (6.4 um), because a narrow one made the falling edge slow down at ss alone and spread the null over three codes between the processes. The output stage carries about 60 mA at its peak into the 11 pF load. Its straps and the latch's own vddh and vssh wiring meet only in the pins, so the output current never flows in the latch's supply wiring.

An undervoltage lockout holds the gate low while VDDH is too low to turn the switch fully on. It compares the gate voltage of a 5 V NMOS, biased near the density at which that voltage holds over temperature, with the tap of a 9 Mohm poly divider under a PMOS diode, so it needs no reference, and asserts at 3.32 to 3.45 V and releases at 3.92 to 4.06 V over the corners. It acts on the driver's first stage and not on the latch, so the latch keeps following the input, draws no current against a hold, and the gate takes its state as soon as the lockout releases. The comparator's output rises only on a quarter of the divider current and a filter stage follows it, so the assert ignores dips of VDDH to 2.5 V with 2 ns edges of up to 182 ns (ff_cold) to 302 ns (ss_cold), counted at mid-level, and the release waits for neither. Dips with 10 ns edges inside those widths assert it. It draws 0.58 to 0.86 uA from VDDH at 5.5 V (the uvlo bench, extracted, the run of the status table).

The macro holds no feedback amplifier. The trim stage's mirror is fed from the ibias pin, so there is no start-up state to show beyond the power-up, brown-out, bias-loss and lockout cases below, and no stability row applies. The lockout's comparator is biased from its own divider, and its start state on a VDDH ramp is set by capacitors on its shaper and filter nodes, which the uvlo bench's 1 us ramp from 0 V checks.

## Use

```
make sim CORNER=ss VDDL=1.62 VDDH=4.5 TEMP=85 VIEW=extracted   # delay, edges and distortion at every trim code
make trim CORNER=tt VIEW=extracted                             # the production trim procedure
make layout                                                    # draws the core, the driver, the lockout and the top cell into build/layout
make extract                                                   # LVS and extraction of the leaves and the whole macro into build/extracted
make model                                                     # compiles the Verilog-A model with OpenVAF into build/model
make check                                                     # what CI runs: pytest, layout, model, signoff run, the pending list
make duty CORNER=tt                                            # duty transfer at 1 MHz over every code, on the model
make corners VIEW=extracted                                    # short benches at the crossings outside the signoff corners
make mismatch VIEW=extracted                                   # trim, distortion and function on 20 mismatch samples at ss_hot, ss_cold and ff_cold
make codes                                                     # distortion at every trim code at the four corners and at the trim condition
make pulse_plot                                                # plot of the 10 ns low pulse at the four corners
make uvlo_plot                                                 # plot of the gate on a slow VDDH sweep at the four corners
make datasheet                                                 # doc/datasheet.md from the last signoff runs and the recorded sweeps
make offset steps pulses bias_delay bond_wire                  # datasheet sweeps on the extracted macro, written to doc/results/
```

`make sim` with no arguments runs tt at 1.8 V, 5.0 V and 27 C. VIEW is schematic or extracted (the default is schematic). The extracted view runs the top cell extracted flat (build/extracted/bondpadgatedriver.spice), and builds the layouts and their extractions first. `make trim` measures the distortion of a 20 ns low pulse at codes 0 and 7, fits D = a + b/I in the trim stage's current I = (3 + code) units, rounds the nulling current to a code, measures that code and its neighbours, and prints the best code with its residual. It fails when the best code is 0 or 7 and its residual is outside ±200 ps.

`make duty` fits the model to block runs inside the extracted macro and of the extracted driver at the corner, exactly as the model bench does, and then runs the model at every code with one 1 MHz period at each input duty of 50, 60, 70, 80, 90, 95, 97, 98 and 99 %. It writes doc/results/duty_CORNER.csv and plots the transfer to doc/plots/duty.png (doc/plots/duty_CORNER.png at other corners). At tt the output high time exceeds the input's by 145 ps at code 0 and falls short by 24 ps at code 7, and at code 4, the code that the trim chooses at tt, it exceeds it by 7 ps. It varies by less than 1 ps across the duties, because the model has no memory of the edge before. `make duty CORNER=tt` ran on 2026-12-22 in the working tree, on the extracted macro of the status table, in 52 s of wall time.

`make codes`, `make pulse_plot` and `make uvlo_plot` run the extracted macro through ngspice directly, three simulations at a time, with the kit's own process corners in place of signoff's resistor and capacitor corners, and write doc/results/distortion_codes.csv, doc/results/trim_sweep.csv and their plots in doc/plots (doc/plots/uvlo.png for the lockout). `make datasheet` simulates nothing and judges nothing. Each row's limit, worst value and status come from the table that the last `signoff run` of each configuration leaves in build/signoff/NAME/spec/table.md, and the last line of each run from build/signoff/NAME/report.json. The model's parameters come from what its bench printed in that run, the delay plot from build/signoff/bondpadgatedriver/spec/values.csv, and the rest from signoff/pending and the recorded CSV files in doc/results. It fails without writing anything when one of these is missing or cannot be read, or when a table.md and its configuration do not hold the same rows.

`make corners` and `make mismatch` are recorded runs outside CI, which signoff simulates and judges on runs/crossings.toml, at most four simulations at a time (`JOBS=4`). Their results are in the notes Crossings outside the signoff corners (doc/corners.md) and Mismatch at the slow corners and ff_cold (doc/mismatch.md). Every crossing met every row in both views on the drawn macro (an earlier run had found a monitor that never asserted at VDDH 4.5 V and 0 C, and the monitor was mended). Every one of the 20 samples at ss_hot, ss_cold and ff_cold, each trimmed on its own die, chose a code between 2 and 5 and met ±80 ps (−67.3 ps at worst, ss_cold) with no missed edge. At ss_cold 17 of the 20 dies miss the ±40 ps that the nominal run meets by 0.5 ps.

The five datasheet sweeps (`make offset`, `make steps`, `make pulses`, `make bias_delay` and `make bond_wire`) also run outside CI, on the extracted macro at the four corners, three simulations at a time (`JOBS=3`). They are described with their results in the note Datasheet measurements. With the drawn driver every step run finished, and the latches ride out VDDH steps in 0.2 ns of 2.36 V (ss_hot) to 3.18 V (ff_cold).

## Ports

| Port | Direction | Domain | Description |
|---|---|---|---|
| in | input | VDDL | PWM, high turns the external switch on |
| trim0, trim1, trim2 | input | VDDL | static trim code, binary, trim0 is the LSB |
| ibias | input | VDDL | 10 uA into the pin, sunk by a diode-connected nfet_01v8. An open pin turns on the bias-loss bypass |
| gate | output | VDDH | to the bond pad and the switch gate, follows in |
| vddl, vssl | supply | | input-side supply and ground, vssl is the substrate |
| vddh, vssh | supply | | gate-drive supply and its own ground |

Code 0 (the always-on base leg of 3 units alone) gives the longest falling delay and code 7 the shortest. The 5 V NMOS bulks are on vssh, because they sit in an isolated p-well in the drawn core, except the VDDL monitor's sense NMOS and the down-shifter's two NMOS, which sit on the vssl substrate.

## Blocks

| Block | File | Job |
|---|---|---|
| trim_delay | cells/trim_delay.spice | delays the falling edge of in by a current-starved inverter (a 0.75/1 um gate load), 3 + code units of mirror current, and bypasses the starved legs while ibias carries no current |
| edge_detector | cells/edge_detector.spice | set pulse on a rising edge and reset pulse on a falling edge (three long-channel inverters and an AOI21 each, ended by the chain and the read-back), and the static levels. inb comes from an inverter and inp from an always-on pass gate, so both pulses start one VDDL stage after the input |
| level_shifter | cells/level_shifter.spice | PMOS latch (2/0.5 um), pulsed pull-downs (15 um), static pull-downs (0.42/2 um), the down-shifter that reads q and qb into hi and lo (5 V NMOS of 1/0.5 um on vssl, cross-coupled 1.8 V PMOS of 0.42/0.5 um), and a VDDL monitor that holds q low through a 2 um NMOS (hold) while VDDL is below about 1 V |
| core | cells/core.spice | the three blocks above, drawn as one layout by layout/core.tcl |
| driver | cells/driver.spice | four stages tapered by about 4 and skewed towards the gate's rising edge (NMOS 3, 7 and 50 um, PMOS 6.4, 19 and 52 um), output pair 120 um NMOS and 320 um PMOS at L = 0.5 um, and the copy of the first stage on qb. The first stage is a NAND of q and ok, with an 8 um NMOS in series and a 1 um PMOS in parallel. Drawn by layout/driver.tcl |
| uvlo | cells/uvlo.spice | undervoltage lockout on VDDH − VSSH: a PMOS diode over a 9 Mohm divider of 2 kohm/sq poly (592, 622 and 118 um), a 0.42/40 um NMOS comparator on the tap (two 0.42/20 um in series, biased near the density at which its gate voltage holds over temperature) with a quarter-current mirror load, a shaper, a filter stage (a 10/5 um gate, about 150 fF, discharged through a 0.42/20 um NMOS) and two inverters to ok. A 1 um NMOS shorts the 118 um resistor while locked out. Four off 0.42/0.5 um MOS clamp the divider's nodes to the rails, so the poly model's false operating point cannot form. Drawn by layout/uvlo.tcl |
| bondpadgatedriver | cells/bondpadgatedriver.spice | core, lockout and driver, drawn as the top cell by layout/bondpadgatedriver.tcl |

The down-shifter sits in level_shifter because its input devices are 5 V NMOS on the latch nodes. Like the monitor's sense NMOS they have their sources on vssl and are drawn on the substrate in the edge-detector band. Its PMOS are weak, so the NMOS take it over while the rising latch node is near 2.8 V. hi or lo then falls within 0.04 ns of the latch node passing VDDH/2 but rises 1.2 to 2.6 ns later, so a set or reset pulse ends 2 to 4 ns after the input edge instead of with the chain (a copy of the delay deck with the inner nodes saved, extracted core, tt, ss_cold and ff_cold). The longer pulse costs no delay and no static current, because the latch PMOS that it fought is already off. With the input static the macro draws 0.76 uA (ss_hot), 1.13 uA (tt), 1.22 uA (ss_cold) and 1.70 uA (ff_cold) from VDDH, which is the monitor's leaker and the lockout, and 10.8 to 12.3 uA from VDDL, of which 10 uA is the bias reference (the idle bench, extracted macro, the run of the status table).

### Trim

The trim window was set from the distortion of a 20 ns low pulse at 27 C and nominal supplies. The table below comes from `make codes` (doc/results/trim_sweep.csv), which runs the distortion deck at every code on the extracted macro at the trim condition of tt, ss and ff. The fitted skew without the starved delay (a in D = a + b/I, through codes 0 and 7) is 98 ps at tt, 117 ps at ss and 106 ps at ff. The starved delay b/I at tt is 178 ps at code 1 and 79 ps at code 6, so the skew sits in the middle of the window that the trim can null at every process. The procedure applied to these figures chooses code 4 at tt (6.4 ps left), 4 at ss (10.3 ps) and 2 at ff (−4.5 ps). `make trim` was not rerun on this macro.

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| D at tt (ps) | −139.3 | −74.6 | −31.3 | −11.9 | 6.4 | 15.3 | 21.8 | 26.9 |
| D at ss (ps) | −159.2 | −84.3 | −33.9 | −10.8 | 10.3 | 20.7 | 28.4 | 34.2 |
| D at ff (ps) | −99.0 | −41.7 | −4.5 | 11.6 | 27.1 | 34.7 | 40.2 | 44.5 |

The steps are 65, 43, 19, 18, 9, 6 and 5 ps at tt. They shrink faster than the 1/I law predicts, so the neighbour search after the fit matters. The first driver PMOS of 6.4 um makes the skew the same at the three processes within 20 ps, where the 3.2 um one had let ff's skew lie 60 ps above the others'. The 2 um latch PMOS and 15 um pulsed pull-downs speed the rising path, which made room to halve the starved stage's load: the window spans 166 ps of D at tt where it spanned 271 ps, and its null moved from codes 1, 2 and 0 to 4, 4 and 2 (Trimmed distortion across the corners, section The centred window). The project's row trim_code_centred holds the chosen code between 2 and 5 at every corner, and distortion_trimmed_centred the trimmed distortion within ±40 ps. The VDDH drift (about 60 ps per volt) leaves ss_cold 0.5 ps inside that, and 17 of 20 mismatch dies there outside it (`make mismatch`).

### Bias loss

Every leg mirrors the current into ibias, so with the pin open the starved stage would never pass a falling edge and the gate would stay at VDDH. trim_delay therefore holds one more mirror unit against a long PMOS pull-up (0.42/8 um, gate on vssl). While ibias carries its 10 uA the unit holds the detector node below 41 mV, and two inverters keep the bypass gate at vssl. Once the reference drops below the pull-up current, the node rises, and a 0.42 um NMOS shorts the starved node to vssl, so the falling edge passes unstarved.

We checked the detector at tt, ss, ff, sf and fs, at 1.62 and 1.98 V and at 0 and 85 C (DC, trim_delay alone, schematic):

| Figure | Range |
|---|---|
| pull-up current, the detector's static current from vddl | 0.75 to 2.34 uA (1.40 uA at tt) |
| reference current at which the bypass turns on | 0.74 to 2.2 uA |
| detector node with 10 uA in ibias | at most 41 mV |
| bypass gate with 10 uA in ibias | at most 0.08 mV |
| bypass gate with ibias open | vddl |

The pin's own capacitance sets how fast the detector reacts. With only the devices on ibias, the bypass turns on 6 to 16 ns after the current stops and off 4 ns after it returns. With 1 pF on the pin this becomes 42 to 129 ns and 23 to 29 ns, and falling edges in that time are starved. Between the trip and 10 uA the legs still starve the edge. Just above the trip at ss the falling delay reaches 6.0 ns, and the function pattern still passes.

### VDDL monitor

The VDDL monitor senses vddl against vssl, so a step of VSSH cannot trip it. Its sense NMOS (1/0.5 um) is a 5 V NMOS with its bulk on vssl, and it is drawn on the substrate beside the edge detector, outside the isolated p-well. While VDDL is up it holds the node absent at vssl against the leaker, two diode-connected PMOS of 0.42/20 um in series. Without VDDL the leaker and a keeper lift absent to VDDH, and two inverters turn it into hold. A third diode would leave absent below the hold drive's trip at VDDH 4.5 V and 0 C (note Monitor never asserted at VDDH 4.5 V and 0 C, doc/failures.md). The long gate of the last leaker diode couples absent to VDDH, so hold follows a fast VDDH ramp as well as a slow one. The leaker's current comes from the VDDH source, so the power bench counts it.

The brownout bench (VDDL collapses in 100 ns with the input high, stays at 0 V for 3 us and returns in 1 us, extracted macro, the run of the status table) gives:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| collapse to gate below 0.5 V (fall_ns) | 241 ns | 376 ns | 209 ns | 167 ns |
| VDDL at which the gate is back above 90 % of VDDH (high_at_vddl_v) | 1.05 V | 1.05 V | 1.14 V | 1.02 V |
| VDDH current while set fights hold (hold_fight_ua) | 0.28 mA | 0.21 mA | 0.34 mA | 0.37 mA |

The gate is back before VDDL reaches its level, so brownout_return reads 0 ns. `make corners` puts the slowest collapse at 421 ns (ss_low_cold, extracted macro). The earlier figures of hold during a VDDH ramp (hold at 90 % of VDDH at a VDDH of 0.98 to 1.14 V, peaks of 0.13 to 0.22 V with VDDL present) were measured on the schematic with the three-diode leaker and were not rerun. The powerup bench still holds every low instance below 24 mV at the signoff corners and the crossings.

## Model

model/bondpadgatedriver.va is a Verilog-A model of the macro with the same ports, compiled by OpenVAF at build time (`make model`, never committed) and loaded through the [spice] osdi key of signoff/bondpadgatedriver.toml. It runs in continuous time only, with thresholds from tanh and delays from RC nodes:

- in, trim0, trim1 and trim2 pass through smooth thresholds at half of VDDL, and the code is the sum of the weighted trim levels.
- The rising path is an RC node with tau = (t_core_rise + t_driver_rise) / ln 2, the falling path one with tau = (a_fall + k_fall / (3 + code) + t_driver_fall) / ln 2, so each crosses half its swing after its delay. Each node charges on its own edge and is cleared in 20 ps on the other.
- While in is high the output switch follows the rising node, while it is low the falling node. The switch drives the gate pin from vddh through r_up or to vssh through r_down, into the real load.
- ibias is a 65 kohm resistor to vssl. The model holds no bias-loss detector, VDDL monitor or supply behaviour, and pulses shorter than its delays are outside it.
- The lockout is a node that runs from 0 (released) to 1 (asserted) towards a smooth threshold on V(vddh, vssh), which moves from v_assert to v_release as the node rises, so the hysteresis needs no discrete state. The node rises with tau = t_filter / ln 2 and falls in 5 ns, and the output switch is held off while it is above one half. v_assert, v_release and t_filter default to the extracted macro's tt figures (3.37 V, 3.94 V and 220 ns, the run of the status table). A scratch deck of the model alone, run outside CI on 2026-12-22, read 3.36 V and 3.92 V on a VDDH sweep at 0.15 V/us, ignored a 200 ns dip to 2.5 V and asserted on a 240 ns one.

The model bench (`python3 -m gatedriver.commands model`, one command bench of signoff) fits the parameters at each corner from block runs through signoff's own header and netlist, so every block is its extraction:

| Parameter | Block run |
|---|---|
| t_core_rise | core_loaded, in to q rising inside the extracted macro, mean of codes 0 and 7 |
| a_fall, k_fall | core_loaded, in to q falling at codes 0 and 7, through a + K/(3 + code) |
| r_up, r_down | driver_delay, the extracted driver alone into the gate load, driven by the q waveform recorded at code 0. The 10 to 90 % edges at the capacitor give the resistance through the load's step response |
| t_driver_rise, t_driver_fall | driver_delay, q at half of VDDH to the capacitor at half of VDDH, less the output stage's own 50 % delay |

It then runs the model and the whole transistor circuit with the delay stimulus and the 20 ns low pulse at codes 0, 3 and 7, code 3 held out of the fit. It prints delay_error_pct (the largest error over the three codes and both edges, the locked row model_delay) and d_error_ps (the largest difference of the distortion D, the project's own row, at most 60 ps), with the fitted parameters and D of both at each code. A delay error in per cent cannot see a wrong trim law (design review R16), which is why D is compared as well.

| Corner | delay_error_pct | d_error_ps | D(3) model | D(3) circuit | k_fall |
|---|---|---|---|---|---|
| tt | 0.72 % | 6.5 ps | −18.4 ps | −11.9 ps | 0.713 ns |
| ss_hot | 1.30 % | 12.2 ps | 2.3 ps | 14.5 ps | 0.794 ns |
| ss_cold | 1.95 % | 30.9 ps | −97.7 ps | −66.8 ps | 1.128 ns |
| ff_cold | 1.47 % | 14.1 ps | −14.4 ps | −0.3 ps | 0.620 ns |

These figures come from the `signoff run` of the status table. The largest difference of D is at code 3 at ss_cold, where the starved delay departs most from the 1/I law.

The core's block run reads q inside the whole macro rather than on the core alone. The drawn driver's input slowed q's rise by 36 to 43 ps against the copied first stage of core_delay (tt and ss_cold), and the top cell's q route slowed the gate's rising edge by another 48 to 64 ps (the delay bench on the flat macro against the two leaves alone, before the final driver sizes). The model's runs leave signoff's netlist out, since it defines the macro's extraction under the model's own name, and the bench fails when the model's figures equal the circuit's exactly.

## Layout

The macro is drawn by four Magic Tcl scripts, one for each cell: layout/core.tcl, layout/driver.tcl, layout/uvlo.tcl and layout/bondpadgatedriver.tcl for the top cell. They share the few drawing procedures of layout/draw.tcl (rectangles and vias on the 5 nm grid, port labels, generating each kind of device once and reading its terminals, and the isolated p-well with its deep n-well and n-well ring). `make layout` runs each in batch in a folder of its own under build/layout and copies its GDS to build/layout/CELL.gds. Nothing that they build is committed.

### Core

`layout/core.tcl` draws the core. Every device is placed by the kit's generator (`magic::gencell_makecell`), and the wiring is explicit: each device row has a routing channel of metal 1 tracks above and below it, every terminal drops to its net's track on metal 2, and nets that cross channels join on metal 2 spines between the device columns. The script checks that no two metal 2 verticals come closer than their vias allow and that no channel runs into a row before it draws anything.

Floorplan, from the top, with x = 0 as the latch's mirror axis:

| Band | Well | Devices |
|---|---|---|
| leaker rows | n-well on vddh | the monitor's leaker diodes and keeper, three 0.42/20 um PMOS |
| 5 V PMOS | n-well on vddh | latch pair, the monitor's inverter PMOS |
| 5 V NMOS | isolated p-well on vssh, inside deep n-well ringed by n-well on vddh | pulsed and static pull-downs, the hold pull-down, the monitor's inverter NMOS |
| edge detector | vddl n-well, vssl substrate | set chain and AOI left of the axis, reset chain and AOI mirrored on the right, the input inverter, the pass gate and the levels beside the axis, the down-shifter's two halves mirrored at the ends, the monitor's sense NMOS beyond the right half |
| trim stage | vddl n-well, vssl substrate | the inverter chain left of the axis, the bias-loss detector and the trim switches right of it |
| mirror row | vssl substrate | the reference in the middle of the ten leg units, one orientation, and the detector's unit at the end |

- The set and reset paths are mirror images about the axis, devices, spines and tracks alike, so the two pulsed pull-downs, the two latch PMOS, the two static pull-downs and the two AOI match in shape and wiring. The down-shifter's NMOS (XH1, XH2) and PMOS (XH3, XH4) are mirror pairs too, each with its output on the outer strip, and q and qb reach them on spines of equal length.
- The AOI PMOS are drawn finger by finger on one shared guard ring, because the generator alternates the gate contacts of short multi-finger devices. LVS merges the fingers.
- Every device has its own guard ring. The rings of a row merge through its well, and the source of every device on the row's supply ties its ring to that supply.
- The sense NMOS keeps its own guard ring 2.7 um from the down-shifter's XH1, because on one shared ring their HV implants would break the 0.7 um spacing rule.
- The core is 6200 um2 (`signoff run signoff/core.toml`). Its extraction (`make extract`, build/extracted/core.spice) carries 5 to 18 fF of wiring on each signal node of the signal path (set and reset are the largest, q and qb 14 to 15 fF with the read-back spines) and up to 28 fF on the monitor's slow nodes.

### Driver

`layout/driver.tcl` places the driver's devices from the same generators in two rows: the PMOS in n-well on vddh at the top, and the NMOS below them in an isolated p-well on vssh, inside deep n-well ringed by n-well on vddh. The cell is 58.6 by 27.8 um (1628 um2, `signoff run signoff/driver.toml`).

- The lockout's four devices stand in two columns at the left end: the NAND's 8 um series NMOS and 1 um PMOS beside the first stage, and their copies beside the dummy, which is drawn as the first stage's mirror image so that all four ok gates face one gap. ok enters on metal 2 from the cell's bottom edge.
- The first three stages and the dummy on qb sit at the left end, each stage's output running down the gap to the next stage in metal 1, with metal 2 only as stripes over the strips and never over a gate. The extracted n1 carries 6.7 fF and n2 16.7 fF (`make extract`, build/extracted/driver.spice), most of it the generated devices' own strip-to-gate coupling.
- The output PMOS is four groups of eight 10 um fingers, and the output NMOS four groups of three, each centred under a PMOS group. n3 runs in metal 2 under the gate pads of both rows and is closed by a vertical at each end, so every group is fed from both sides. Each group's gate contact is one `tie_gate` line.
- The straps are metal 3, at least 4 um wide, because the output stage carries about 60 mA at its peak. Taking the kit's RMS limit of 14.9 mA/um on metal 3 as a bound on the peak gives 67 um/A. The vddh strap is 5.7 um and the vssh strap 7.5 um wide, and the gate strap is one strap per row of 4.0 um, joined at the right edge. The script stops when a strap comes out narrower.
- No p-tap lies outside the isolated well, so vssh never touches the substrate.

### Lockout

`layout/uvlo.tcl` draws the lockout in one isolated p-well on vssh, with the PMOS in n-well on vddh along the top edge. The divider fills the bottom: three snake resistors of 2 kohm/sq poly, 20, 21 and 4 fingers of 29.25 um, side by side at the generator's 0.83 um pitch in chain order, with a dummy finger tied to vssh at each end and one p+ ring round the block. Magic measures a snake as its fingers plus 1.2 um and 0.13 um per bend, so the three extract as 588.7, 618.1 and 118.6 um against the schematic's 592, 622 and 118 um, within netgen's 1 %. The poly lies over the isolated p-well, so each resistor's third terminal is vssh. Each resistor is one device, and four off 0.42/0.5 um MOS clamp the divider's nodes to the rails (XJTN between the sense stack and the filter capacitor, XJA in the NMOS row, XJTP and XJH right of XCT), because the kit's poly model has a false solution of thousands of volts on a node joined only by resistors (notes Poly divider solved at thousands of volts and Mismatch samples that ngspice could not finish, doc/failures.md). The sense pair (two 0.42/20 um NMOS in series) stands one above the other under the filter row's long NMOS, with one gate line from the tap. The filter row (XNF, XCF and the hysteresis switch) sits above the divider, then the NMOS row and the PMOS row, and ok, vddh and vssh leave through the top edge. The cell is 44.5 by 56.4 um (2510 um2, `signoff run signoff/uvlo.toml`), and its extraction carries 623 fF of wiring, almost all of it well junctions.

### Top cell

`layout/bondpadgatedriver.tcl` reads the three leaves from their GDS, keeps the core in its own frame and places the driver 2.5 um to its right, with its q input level with the core's q, and the lockout under the driver, 5.9 um below it and 6.5 um right of the core so that the deep n-wells keep their spacing. The leaves' generated devices share names, so the second read keeps the definitions already in memory.

- q and qb cross the core on metal 4, 0.3 um wide, because every fF on q slows the gate's rising edge by about 6 ps at tt (the delay deck on a copy of the flat extraction with q's wiring scaled by 1.5). The flat extraction holds 21.9 fF on q and 21.5 fF on qb (`make extract`), of which 3.8 and 3.7 fF are the driver's own.
- The latch's own vddh and vssh leave the core on 1 um lines, vddh along the top edge and vssh across the core on metal 4, and join the driver's straps only in the pins on the right edge (R22).
- The lockout's ok rises on metal 2 through the gap to the driver's lockout input. The lockout is placed no higher than 1.5 um below the latch's vssh crossing, so that its vddh line on metal 4 stays clear of it. Its vddh and vssh reach the pins on 0.5 um lines of their own on the right edge, vddh on metal 4 over the latch's vssh return and over the vssh and gate pins.
- The deep n-wells of core and driver are 12 um apart, and each leaf keeps its wells inside its own outline.

| Pin | Edge | Metal | Place from the lower left corner (um) |
|---|---|---|---|
| in, vddl, vssl | left | 3 | y = 24.9, 34.3, 15.5 |
| ibias | bottom | 3 | x = 38.0 |
| trim0, trim1, trim2 | bottom | 3 | x = 60.1, 61.0, 61.9 |
| gate | right | 3 | y = 83.2 to 87.2 |
| vddh | right | 3 | y = 95.2 to 99.2 |
| vssh | right | 3 | y = 69.4 to 73.4 |

The macro is 127.5 by 102.8 um, 13103 um2 (`signoff run signoff/macro.toml`), with an aspect ratio of 1.24. Its flat extraction carries 1659 fF of wiring.

![layout of the whole macro, core, driver and lockout marked](doc/plots/layout.png)

doc/plots/layout.png is generated by `make doc/plots/layout.png`, which renders the built GDS of the top cell with layout/plot.py and marks each leaf's outline and name.

## Testbenches

Every bench drives in through a sky130_fd_sc_hd__buf_2 fed with 100 ps edges, loads gate with 1 pF of pad estimate, then 5 ohm and 10 pF, and feeds ibias with 10 uA (bias_open leaves it open). In the deck benches of signoff/bondpadgatedriver.toml the buffer is the kit's own layout, which signoff extracts, and the command benches, the other configurations and the make targets take the kit's netlist of it. Times are taken at 50 % of the swing on in and at the 10 pF capacitor. The decks in `benches/` write their traces, and `gatedriver/figures.py` measures them. The DC operating point of a latch is not defined, so the delay, distortion, short_pulse, supply_step and function decks start with an input edge that sets the latch, and the power deck averages its second period only. The powerup deck starts from VDDH at 0 V, which sets the latch through the weak pull-downs where VDDL is present and through the monitor where it is not.

| Bench | Stimulus | Figures | CPU at tt (s) |
|---|---|---|---|
| delay | one rising and one falling edge, code 0, 60 ns | tplh_ns, tphl_ns, rise_ns, fall_ns | 3.2 |
| distortion | trim procedure at the corner's process, 27 C and nominal supplies, then a 20 ns low pulse at the corner with the chosen code and with code 4 | trim_code, d0_ps, d7_ps, residual_ps, trimmed_ps, untrimmed_ps | 25.0 (6 runs, the trim runs serve the tt corner too) |
| short_pulse | a 10 ns low pulse, code 0, 40 ns | gate_low_v, gate_high_pct | 2.4 |
| supply_step | two instances (in high, in low), 0.5 V steps in 2 ns up and down on VDDH, then on VSSH, 180 ns, with each monitor's hold saved | gate_error_v, flips | 6.3 |
| powerup | four instances, VDDH ramps from 0 in 1 us: VDDL present with in high, VDDL present with in low, and two on their own VDDL, held at 0 V until 1.2 us and then ramped up in 1 us, one with in low and one with in high, 2.5 us | gate_peak_v (the low instances), settle_ns, late_high_ns | 16.1 |
| power | 1 MHz, 50 % duty, code 4, second of two periods | total_mw | 4.5 |
| function | a 10 ns low pulse, three 200 ns periods with 30 ns low, then 20 ns and 10 ns low pulses and a 50 % period, 0.8 us | errors, margin_v | 6.4 |
| bias_open | the function pattern with nothing driving ibias | errors, margin_v | 5.0 |
| glitch | single pulses at the buffer's source with 50 ps edges, 15 widths from 0.05 to 3 ns, high on a low input and then low on a high input, 25 ns apart, 785 ns | stuck, pulses, widest_dropped_high_ns, widest_dropped_low_ns, runt_high_v, runt_low_v | 9.4 |
| brownout | in high, VDDL (with the buffer and ibias on it) collapses in 100 ns, stays at 0 V for 3 us and returns in 1 us, 4.7 us | fall_ns, return_ns, high_at_vddl_v, hold_fight_ua | 2.9 |
| idle | in high, then low, each held for 300 ns | vddh_ua, vddh_high_ua, vddh_low_ua, vddl_high_ua, vddl_low_ua | 0.9 |
| model | block runs of core_loaded (in to q inside the macro) at codes 0 and 7 and of driver_delay (the driver alone, fed with the recorded q), then delay and distortion at codes 0, 3 and 7 on the model and on the whole circuit | delay_error_pct, d_error_ps, the fitted parameters, D of both at each code | 36.4 (15 runs) |
| uvlo | VDDH ramped from 0 in 1 us, then swept from the corner's level to 2 V and back in 20 us each way, one instance with in high and one at 1 MHz; the lockout alone at 5.5 V, and alone under 12 dips from the corner's VDDH to 2.5 V of 60 to 800 ns, 46 us | assert_v, release_v, hysteresis_v (the instance with in high, gate against half of VDDH), toggled_assert_v, gate_locked_v, current_ua, filter_ns, missed_dips | 64.6 |
| uvlo_bounce | three instances, each with 2 nH on vddl, vssl, vddh, vssh and gate and 100 pF behind 0.2 ohm per supply pair at the package: in high at a steady 4.5 V, in high with VDDH ramped at 0.2 V/us from 2.5 V to 4.5 V, and the function pattern at 4.5 V, 12 us | steady_edges, ramp_edges, ramp_rising, ramp_span_min_v, pattern_errors | 129.8 (ss_hot, its only corner) |
| core_delay (signoff/core.toml) | in to q, one rising and one falling edge at code 0, each latch node loaded by a copy of the first driver stage, 30 ns | tplh_ns, tphl_ns | 1.7 |
| driver_alone (signoff/driver.toml) | the driver alone into the gate load, q driven by a copy of the latch's 2 um PMOS and 15 um pull-down with 0.2 ns gate edges, qb held high, 35 ns | tplh_ns, tphl_ns, rise_ns, fall_ns (q at half of VDDH to the capacitor at half of VDDH) | 0.7 |
| uvlo_alone (signoff/uvlo.toml) | the lockout alone, VDDH swept from the corner's level to 2 V and back in 20 us each way, also on 20 mismatch samples at each slow corner | assert_v, release_v, hysteresis_v (ok against half of VDDH) | 1.6 |
| function (signoff/macro.toml) | the function pattern on the whole macro | errors, margin_v | 4.8 |
| bond_wire (make bond_wire, outside CI) | the function pattern with one inductance on vddl, vssl, vddh, vssh and gate, 100 pF behind 0.2 ohm across each supply pair at the package | errors, margin_v, span_max_v, span_min_v, vssh_max_v, vssh_min_v (on the die) | 19.5 (2 nH) |

The CPU times are ngspice's user time for one run at tt on the extracted views that signoff simulates, on one thread with signoff's start-up file, model loading included, measured by rerunning the decks that the `signoff run` of each configuration wrote (the distortion and model figures add up their runs, and bond_wire's is one run of `make bond_wire`). On the flat macro every bench of the whole circuit takes 1.3 to 2.3 times the CPU time that it took with the driver as a schematic. The times of the benches that existed before the lockout were measured on the macro without it, and that of uvlo_bounce on the macro with its lockout before the divider's clamps, beside other runs. Those of uvlo and uvlo_alone were measured on the final macro, from the decks of the clean-clone run below, on an idle machine. None of the others was rerun after the trim window was centred. flips counts every change of sign of q − qb and every interval in which |q − qb| is below half of VDDH − VSSH. settle_ns holds the gate against 90 % of the final VDDH. margin_v is the smallest distance by which the gate passed its rail level (90 % of VDDH, or 0.5 V) after an input edge.

The glitch bench checks the gate 10 ns after the input's last edge of each pulse, at the input's level (below 0.5 V, or above 90 % of VDDH), and stuck counts the pulses after which it is not. A pulse that the gate does not carry to its far rail is dropped, and the bench prints the widest dropped pulse of each polarity and the furthest such a pulse took the gate (runt_high_v, and runt_low_v as a distance from VDDH), which vary with mismatch. fall_ns counts from the start of the collapse until the gate stays below 0.5 V through the outage, return_ns from VDDL back at its level until the gate stays above 90 % of VDDH, and late_high_ns the same for the late-VDDL instance with in high. hold_fight_ua is the largest 10 ns average of VDDH current while VDDL returns, until q passes 10 % of VDDH. The idle currents are averaged over 100 ns on the simulator's own time points.

In the uvlo bench each instance has its own lockout, and under mismatch its own thresholds. assert_v and release_v are read on the instance with in high, toggled_assert_v is the VDDH at the toggled gate's last fall before VDDH turns back up, and gate_locked_v is the highest gate of both while VDDH is more than 0.1 V below the lower of the two asserts, on the ramp from 0 V as well as on the sweep. filter_ns is the widest dip that leaves ok high below the narrowest dip that pulls it low, and missed_dips counts the dips wider than that one that still leave ok high, which the row uvlo_filter_missed holds at zero. In uvlo_bounce a gate edge is a crossing of 2.25 V, half of 4.5 V, and ramp_span_min_v is the lowest VDDH − VSSH on the die from 5 ns before the ramp's rising edge.

`.ci/run` in a fresh clone with an empty HOME took 8 min 0 s of wall time on 8 cores on 2026-12-22 (commit a8475c6), the five configurations and the six planted faults included. It took 12 min 14 s while the lockout's threshold mismatch rows ran the whole-macro uvlo bench, 44 times at about 60 s of CPU each. That bench now runs at the four corners only, and the mismatch rows run uvlo_alone, 1.6 s a run. The run took 234 s before the lockout.

## Planted faults

Each fault is a patch in tests/cases/ that signoff applies to a copy of the project, and each patch says in its first lines that it is a deliberate test bug.

| Fault | Slip | Caught by |
|---|---|---|
| static_pulldowns_swapped | level and levelb swapped on the static pull-downs, in the schematic and the layout script alike, so LVS still passes | idle_vddh (each wrong pull-down fights a latch PMOS, 6.1 to 20.1 uA from VDDH) |
| no_deep_nwell | the deep n-well left out of the isolated p-well in layout/draw.tcl, which core and driver share | LVS of the core (vssh joins the vssl substrate) |
| msb_switch_grounded | the gate of the four-unit trim leg's switch on vssl instead of trim2, in the schematic and the layout script alike | d_error_ps (the leg never conducts, so the fitted trim law moves, and the model misses D by 34.7 to 74.0 ps, past 60 ps at ss_cold) |
| refresh | the set AOI reads vddl in place of hi, in the schematic and the layout script alike, so the set pulse ends on its chain alone | glitch_stuck (one or two pulses leave the gate low with the input high, at every corner) |
| driver_layout | the third finger group of the output NMOS left without its gate contact in layout/driver.tcl | LVS of the driver (signoff/driver.toml), where that group's gates float apart from n3 |
| lockout_filter | the lockout's filter capacitor left out, in the schematic and the layout script alike | uvlo_gate_locked (without the capacitor the lockout releases for a moment while VDDH ramps up, and the gate follows VDDH to 1.57 to 1.78 V) |

The bond-wire case of uvlo_bounce cannot see the filter at ss_hot, its only corner. The lockout releases on the ramp near 3.92 V (the uvlo bench's release at ss_hot), the gate's own edge then takes VDDH − VSSH on the die no lower than 3.73 V, still 0.41 V above the 3.32 V assert, and the comparator alone needs over 100 ns to assert (design review R18). The capacitor's other job, holding the lockout asserted while VDDH ramps up, is what its absence breaks.

Before state refresh, powerup_low caught the swapped static pull-downs, because the instance with in low came up with the gate at 5 V. Refresh now corrects that state as soon as VDDL is up, and the gate stays low, so the slip shows only as the static current of the fight, which the idle row holds.

## Tools

| Tool | Used for |
|---|---|
| signoff | the project's sign-off (`signoff run` on signoff/bondpadgatedriver.toml, core.toml, driver.toml, uvlo.toml and macro.toml), which runs the benches at every corner, checks the drawn cells and holds each figure to its limit |
| ngspice 45 | every simulation |
| Magic 8.3 | drawing the core, the driver, the lockout and the top cell from the kit's device generators, and the extraction and DRC that signoff runs |
| Netgen and KLayout | LVS and the kit's DRC deck, run by signoff |
| SKY130 PDK (sky130A) under PDK_ROOT | sky130_fd_pr device models and generators, and the sky130_fd_sc_hd input buffer |
| OpenVAF | compiling the Verilog-A model for ngspice |
| Python 3.11 with NumPy, pytest and matplotlib | measurements, the trim procedure, the model's fit, the datasheet, their tests, and the plots |
| KLayout's Python module ($PYTHON_EXE) | the layout picture |
| GNU make | the commands above |

`.ci/run` installs make, NumPy, pytest and matplotlib, checks that ngspice, signoff, Magic, Netgen, KLayout, OpenVAF and the PDK are present, and runs `make check`.

## Limits of use

- Input pulses of at least 0.97 ns at in, low or high, reach the gate's far rail at every corner (`make pulses`, extracted macro). Shorter pulses are dropped, and the gate ends at the input's level. No pulse of the searches or of the glitch bench (0.05 to 3 ns, every corner and 20 mismatch samples at each slow corner) left the gate stuck. The specification's shortest pulse is 10 ns.
- Switching is specified with vssh at vssl. The gate still follows the input with vssh 0.457 V above vssl at ss_cold and 0.984 V below it at ss_hot, the worst of each direction (`make offset`, extracted macro). The upper limit lies below the 0.5 V of the supply-step row, which holds the input static. The 2 um latch PMOS of the centred trim window took 59 mV off it at ss_cold. Past the upper limit a pulse that cannot flip the latch stays on for as long as the input holds, and drew up to 0.28 mA from VDDH (ss_cold, vssh 0.55 V above vssl, extracted core with the schematic driver and the 1 um latch PMOS, not rerun since), and the gate keeps its old level.
- While VDDL returns after VDDH with the input high, set fights the monitor's hold for part of a 1 us VDDL ramp and draws up to 0.37 mA from VDDH (ff_cold, extracted macro). A faster VDDL ramp shortens the fight.
- Bond wires on the supply pins ring with the die at every gate edge. With the same inductance on every supply pin and on the gate, and 100 pF behind 0.2 ohm per supply pair at the package, VDDH − VSSH on the die stays within 5.5 V up to 1.09 nH at tt and 6.14 nH at ss_hot. With VDDH at 5.5 V (ss_cold, ff_cold) it passes 5.5 V even with 0.5 nH, by 0.31 to 0.32 V, and with 2 nH it reaches 6.45 V at ff_cold (`make bond_wire`, extracted macro). The drawn lockout made these figures worse (1.98 nH, at least 10 nH and 6.15 V before it), because its deep n-well adds 284 fF from vddh to the substrate, which couples the two supply pairs' ringing (doc/failures.md). The function pattern was followed at every inductance tried. Short bond wires, decoupling at the package and VDDH below 5.5 V keep the 5 V devices within their rating.
- The undervoltage lockout holds the gate low below 3.32 V (ss_hot) to 3.45 V (ss_cold) of VDDH − VSSH and lets it follow again above 3.92 to 4.06 V (3.00 to 3.69 V and up to 4.29 V over 20 mismatch samples of the lockout alone at each slow corner). Between the assert and the specification's 4.5 V the gate's high level is VDDH, so a switch rated for a 5 V drive is only partly enhanced there. Dips of VDDH to 2.5 V with 2 ns edges of up to 182 ns (ff_cold) to 302 ns (ss_cold) are ignored. Dips with 10 ns edges inside those widths were seen to take the gate low after VDDH returned, so slower sags are not ridden through. The thresholds and dip widths are those of the uvlo bench on the extracted macro, and the mismatch spread that of uvlo_alone on the extracted lockout, both from the run of the status table.
- The kit's poly resistor model has false operating points at thousands of volts, where its resistance turns negative. Four off 5 V MOS clamp every node of the lockout's divider within a junction drop of the rails, so that state cannot form, and the configurations run with ngspice's default operating-point options. Every schematic mismatch sample of short_pulse and glitch at ss_cold now finishes, where one started with the tap at 4307 V before the clamps (note Mismatch samples that ngspice could not finish, in Design failures). The uvlo bench keeps Gear integration, because a mismatch sample once stopped on a time step too small with the trapezoidal rule, and that sample was not rerun without it.
- The Verilog-A model holds the delays, the trim law, the output stage and the lockout (thresholds and filter time fixed at the extracted macro's tt figures, 3.37 V, 3.94 V and 220 ns), and none of the supply, power-up, bias-loss, refresh or short-pulse behaviour.
