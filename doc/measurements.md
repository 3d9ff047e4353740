# Datasheet measurements

The datasheet quotes five figures that no signoff row holds: the largest ground offset at which the gate still switches, the largest supply step that the latch rides out, the shortest input pulse that the gate follows, the delay with ibias open, and the largest supply bond wire that keeps the 5 V devices within their rating. Each comes from a make target outside CI that runs short decks at the four signoff corners on the whole macro as drawn and extracted flat (build/extracted/bondpadgatedriver.spice), and writes a small CSV under doc/results/. The CSV's comment lines name the target, the view, the method and the date of the run, and list every search that failed.

```
make offset       # doc/results/vssh_offset.csv
make steps        # doc/results/step_survival.csv
make pulses       # doc/results/pulse_width.csv
make bias_delay   # doc/results/bias_open_delay.csv
make bond_wire    # doc/results/bond_wire.csv
```

Each target builds the extraction first if needed and runs `python3 -m gatedriver.margins NAME`. `CORNERS=tt,ss_cold` picks a subset of the corners and `JOBS` sets the number of simulations at a time (3 by default). The run folders stay in build/sweeps/.

| Target | Decks | Runs | Wall time |
|---|---|---|---|
| offset | benches/vssh_offset.sp | 72 | 3 min 53 s |
| steps | benches/step_survival.sp | 110 | 10 min 53 s |
| pulses | benches/pulse_width.sp | 73 | 3 min 40 s |
| bias_delay | benches/bias_open_delay.sp, benches/delay.sp | 8 | 32 s |
| bond_wire | benches/bond_wire.sp | 15 | 3 min 19 s |

The wall times are those of the runs that gave the figures below, on 2026-12-22, on the whole macro as drawn with the centred trim window: three simulations at a time on the shared 8-core machine, one target after another, beside runs of four other simulations. offset, steps, pulses and bias_delay first ran on the macro before the lockout's divider clamps, and were run again on the final macro with the clamps, which wrote the same CSV files. bond_wire ran on the final macro. The corners load only the process section of the kit library, with typical passives. The macro's only kit passive is the lockout's poly divider. VDDH stays above the lockout's thresholds in every run except during the larger VDDH steps, which last 20 ns, well inside its filter time.

| Corner | Process | VDDL (V) | VDDH (V) | Temperature (C) |
|---|---|---|---|---|
| tt | tt | 1.8 | 5.0 | 27 |
| ss_hot | ss | 1.62 | 4.5 | 85 |
| ss_cold | ss | 1.62 | 5.5 | 0 |
| ff_cold | ff | 1.98 | 5.5 | 0 |

## Method

The decks follow the signoff benches. The input comes through the kit buffer (input_driver), the gate drives the gate_load fixture, ibias takes 10 uA (except with ibias open), the trim code is 0, and an input edge sets the latch before anything is measured. The maximum time step is 20 ps.

Every search is a bisection with a fixed number of steps. Both ends of the range are run first: the start must pass, and a search that passes at the far end stops there and reports that end, meaning "at least" (or "at most" for a pulse width). Only the bisection's points are simulated, so the search assumes a single boundary between pass and fail. A run that ngspice cannot finish bounds the search like a failure. If no judged failure comes closer, the CSV lists the row as undecided and the target exits with an error after writing the file.

## Ground offset

VSSH is held at a static offset from VSSL, and VDDH is stacked on VSSH, so the 5 V domain keeps the corner's VDDH. After the setting edge the input rises, then gives a 10 ns low pulse and a 10 ns high pulse, 65 ns in all. After each falling edge the gate must pass below VSSH + 0.5 V, and after each rising edge above VSSH + 90 % of VDDH − VSSH, before the next input edge. The offset is searched above and below VSSL separately, from 0 to 1.5 V in 7 steps (11.7 mV).

| Corner | VSSH above VSSL (V) | VSSH below VSSL (V) |
|---|---|---|
| tt | 0.727 | 1.020 |
| ss_hot | 0.551 | 0.984 |
| ss_cold | 0.457 | 1.125 |
| ff_cold | 0.938 | 1.020 |

- Every corner switches at 0 V.
- Above VSSL the limit is the overdrive of the pulsed pull-downs, whose gate pulse is referred to VSSL. ss_cold is the worst case at 0.457 V, below the 0.5 V of the supply-step row. The 2 um latch PMOS of the centred trim window took 47 to 70 mV off every limit above VSSL (0.516 V at ss_cold before), because the pull-down now fights twice the PMOS with a quarter more width. Before state refresh it was 0.445 V, as R4 of the design review foresaw. A pulse lasts until the latch reads the input's state, so a weak pull-down has as long as it needs. Switching is specified with the grounds together.
- Past the limit the latch no longer flips, and the pulse that cannot flip it stays on for as long as the input holds its level. It drew 0.28 mA from VDDH at ss_cold with VSSH 0.55 V above VSSL, 0.14 mA at tt with 0.85 V, and less as the offset grows (12 uA at 0.8 V at ss_cold), from copies of the vssh_offset deck with the supply currents saved, outside the target, on the extracted core with the schematic driver. These currents were not run again on the drawn macro.
- Below VSSL the pulsed and static pull-downs, whose gates idle at VSSL, start to conduct near 1 V and hold the low latch node down. The gate then stays at VSSH, which is the safe state.

## Supply steps

Two instances share the supplies, one with the input high and one with the input low, as in the supply_step bench. The chosen rail steps up at 20 ns and returns at 40 ns, then steps down at 60 ns and returns at 80 ns. Each edge is a linear ramp of 2 ns or 0.2 ns, and the run ends at 100 ns. A run passes when neither latch flips or collapses after 15 ns (a change of sign of q − qb, or |q − qb| below half of VDDH − VSSH). The amplitude is searched from 0.5 V to 4 V in 6 steps (55 mV). A step that would leave VDDH − VSSH below 1 V (VDDH down, VSSH up) is capped there, which limits those steps to 3.5 V at ss_hot while the other direction takes the full amplitude.

| Corner | VDDH, 2 ns (V) | VDDH, 0.2 ns (V) | VSSH, 2 ns (V) | VSSH, 0.2 ns (V) |
|---|---|---|---|---|
| tt | at least 4 | 2.852 | 1.047 | 1.047 |
| ss_hot | at least 4 | 2.469 | 1.047 | 1.047 |
| ss_cold | at least 4 | 3.125 | 1.156 | 1.156 |
| ff_cold | at least 4 | 3.234 | 1.047 | 1.047 |

- In 2 ns both latches ride out VDDH steps of 4 V at every corner, capped at VDDH − VSSH of 1.0 V on the way down at ss_hot. With the 1 um latch PMOS they had lost a state at 3.56 V there.
- The VSSH limit is set by the downward step and does not depend on the edge. As in R13 of the design review, the pull-downs whose gates idle at VSSL conduct once VSSH falls about 1 V below VSSL. In the run folders of the earlier target, with the driver as a schematic and the same limits, the instance with the input high lost its state first, and in all but one run it ended with q low (gate off), and at the limit the loss built up over 11 to 19 ns of the 20 ns step, so a longer step would fail at a smaller amplitude. These folders were not read again for the drawn macro. The static case is the offset sweep above.
- With 0.2 ns edges the latches lose a state above 2.47 V (ss_hot) to 3.23 V (ff_cold) of VDDH step, 4.9 to 6.5 times the specification's 0.5 V. Every run finished. With the driver as a schematic ngspice had stopped with "timestep too small" on the falling VDDH edge above 1.16 to 1.38 V, where the 10 pF load discharged into the falling VDDH through the output PMOS, so the search had been undecided at every corner.

## Shortest pulses

Each run holds one low or one high input pulse, 13 ns after the setting edge, at trim code 0. The width is set at the source and measured at in (50 % to 50 %). A run passes when the gate reaches the pulse's rail (below 0.5 V for a low pulse, above 90 % of VDDH for a high one) and ends on the other rail, 25 ns or more after the pulse. The source width is searched from 10 ns down to 0.05 ns in 8 steps (0.039 ns), below the shortest pulse that the input buffer still passes, and the CSV gives the width at in of the shortest run that passed and the number of runs that left the gate held at the pulse's rail.

| Corner | Low pulse (ns) | High pulse (ns) | Runs that held the gate |
|---|---|---|---|
| tt | 0.921 | 0.811 | 0 |
| ss_hot | 0.800 | 0.972 | 0 |
| ss_cold | 0.942 | 0.557 | 0 |
| ff_cold | 0.852 | 0.764 | 0 |

- The 10 ns pulse of the specification passes at every corner, with a margin of 10 times.
- No run of the search left the gate held. A shorter pulse is dropped, and the gate ends at the input's level, because each set or reset pulse lasts until the latch reads the input's state. The glitch bench of `signoff run` makes the same check on 30 fixed widths from 0.05 to 3 ns at every corner and on 20 mismatch samples at each slow corner, with no stuck case.
- Before state refresh the same search found gates held after low pulses of 0.78 to 1.31 ns and after high pulses of 0.22 to 0.27 ns at the slow corners (note Stuck states after short pulses at every corner, in Design failures). The low pulses now pass from 0.80 to 0.94 ns and the high ones from 0.56 to 0.97 ns.

## Delay with ibias open

Nothing drives ibias, and the deck is otherwise the delay bench: one rising and one falling edge at trim code 0, with the delay from in at 50 % to the 10 pF capacitor at 50 % of VDDH. The same target runs the delay bench with 10 uA for comparison, and the CSV's comments carry those delays.

| Corner | tplh, ibias open (ns) | tphl, ibias open (ns) | tplh, 10 uA (ns) | tphl, 10 uA (ns) |
|---|---|---|---|---|
| tt | 1.628 | 1.653 | 1.630 | 1.770 |
| ss_hot | 2.182 | 2.224 | 2.185 | 2.306 |
| ss_cold | 1.951 | 2.065 | 1.955 | 2.224 |
| ff_cold | 1.347 | 1.344 | 1.347 | 1.462 |

With ibias open the bias-loss detector shorts the starved node to VSSL, so the falling edge skips the starved delay and arrives 0.08 to 0.16 ns earlier than at code 0 with 10 uA. The rising edge does not pass the starved stage and is unchanged. The trim has no effect while ibias is open, and the skew tplh − tphl is then between −114 ps (ss_cold) and +3 ps (ff_cold). Both delays stay within the specification's 3.5 ns.

## Supply bond wires

Every supply pin (vddl, vssl, vddh, vssh) and the gate pin get the same series inductance, and each supply pair has 100 pF behind 0.2 ohm at the package, outside its wires, fed from the ideal supplies. The input comes through the kit buffer on its own supply, referred to the board's ground, and the gate load returns to the board's ground. The deck runs the function pattern. A run passes when the gate follows every edge and VDDH − VSSH on the die never exceeds 5.5 V, the rating of the 5 V devices. One run at 2 nH gives the extremes on the die, and the inductance is searched from 0.5 to 10 nH in 5 steps (0.3 nH).

| Corner | Largest inductance (nH) | VDDH − VSSH at 2 nH (V) | VSSH at 2 nH (V) |
|---|---|---|---|
| tt | 1.09 | 3.93 to 5.75 | −0.47 to +0.63 |
| ss_hot | 6.14 | 3.74 to 4.98 | −0.33 to +0.41 |
| ss_cold | none | 4.23 to 6.42 | −0.54 to +0.76 |
| ff_cold | none | 4.12 to 6.45 | −0.59 to +0.82 |

- The gate followed every edge in every run, up to 10 nH. At ss_hot the search stopped on the rating, not on a missed edge.
- The limit is the rating. At ss_cold and ff_cold VDDH is already 5.5 V, and with 0.5 nH VDDH − VSSH reached 5.81 V at ss_cold and 5.82 V at ff_cold, so no inductance passes there.
- Before the lockout was drawn the same target gave 1.98 nH at tt and at least 10 nH at ss_hot, and 6.15 V at ff_cold with 2 nH (note Bond-wire figure worse with the lockout drawn, in Design failures).
- The dips below VDDH matter for the undervoltage lockout, which must not assert in them (R18 of the design review): with 2 nH VDDH − VSSH fell to 3.74 V at ss_hot, above its 3.32 V assert, and the gate followed every edge.
- An ideal capacitor across the die's vddh and vssh, in copies of the deck at 2 nH outside the target on the macro before the lockout, changed the peak at ff_cold from 6.15 V to 6.07 V with 22 pF behind 10 ohm and to 5.70 V with 100 pF behind 5 ohm, and at tt from 5.47 V to 5.44 and 5.17 V. Without damping, 100 pF raised the peak to 6.20 V at ff_cold. About 100 pF of damped decoupling is therefore needed to gain much, which at the kit's capacitor densities would cover more than the macro.

## What was not run

- The schematic. Every figure above is from the whole macro extracted flat at the four signoff corners, with no crossing corners and no mismatch samples.
- Trim codes other than 0.
- A ground offset with VDDH held against VSSL. The offset sweep moves VDDH with VSSH.
- The steps up and down are judged together in one run, so the CSV does not say which direction set a limit. The bullets above come from the run folders of `make steps`.
- Bond wires of different inductance on different pins, and the package's decoupling at other values.
- Widths between the bisection's points. Only those points were run here, and the glitch bench covers its own fixed widths.
