# bondpadgatedriver

bondpadgatedriver is a SKY130 hard macro that drives the gate of the off-chip switch of a 5 V to 150 V boost converter on a lab-on-chip DNA analysis chip. It takes the converter's 1.8 V PWM and drives the switch gate (10 pF behind 5 ohm on the bench) to VDDH (5 V). A 3-bit trim pin set, chosen once in production, cancels the skew between the rising and the falling delay, because at the converter's 97 % duty the off pulse is short and any skew moves the high voltage.

The level shift is pulse-triggered. Each input edge becomes a short set or reset pulse that flips a cross-coupled 5 V PMOS latch through wide 5 V NMOS pull-downs. Weak pull-downs driven by the input's static level give the latch its state at power-up and hold the low node during supply steps. A VDDL monitor in the VDDH domain holds q low while VDDL is absent, so the gate stays low when VDDH comes up first, and a bias-loss detector lets the falling edge through when nothing drives ibias. Once the latch has settled, only the monitor's leaker (tens of nanoamperes from VDDH) and the detector's pull-up (about 1.4 uA from VDDL) draw static current.

```
             VDDL / VSSL (1.62-1.98 V)                        VDDH / VSSH (4.5-5.5 V)
  in ─► trim_delay ─► edge_detector ──set────────────► level_shifter ─q─► driver ─► gate ─ pad ─ 5 ohm ─ 10 pF
        falling edge   inverter delay + NOR ─reset───► PMOS latch     qb (dummy load)
        delayed only   level, levelb (static) ───────► weak pull-downs
  trim[2:0], ibias ─┘                                  VDDL monitor
        └──────────────────────── core (drawn) ─────────────────────┘   └ driver ┘
```

The macro holds no feedback amplifier and no self-biased block. The trim stage's mirror is fed from the ibias pin, so there is no start-up state to show beyond the power-up and bias-loss cases below, and no stability row applies.

## Status

The whole circuit is on transistors. The core (trim_delay, edge_detector and level_shifter) is drawn in Magic from the kit's device generators, passes DRC in the kit's KLayout deck and in Magic's full rules, and matches its schematic in LVS. `signoff run signoff/core.toml` ends SIGNOFF PASS. In `signoff run signoff/bondpadgatedriver.toml` the core is simulated as drawn and extracted and the driver as a schematic, and every locked row that has a bench is met at the four corners. The Verilog-A model with its model_delay row, the duty sweep, the datasheet and the planted fault that must move a figure of the model are not built yet. They are listed in `signoff/pending`, so that run ends SIGNOFF OPEN.

The extracted column comes from `signoff run signoff/bondpadgatedriver.toml`, run by `make check`. The schematic column comes from `signoff sim signoff/bondpadgatedriver.toml delay distortion short_pulse supply_step powerup power function bias_open --schematic`, with the same corners and mismatch samples. The core's schematic carries no wire loads since the core was drawn, because LVS refuses ideal capacitors. Each figure is the worst over the four corners (tt, ss_hot, ss_cold, ff_cold), or over the 20 samples at each slow corner for the mismatch rows. Note that the signoff report labels every row "on the schematic", because the driver stays a schematic; in those runs the core netlist is the extraction, with its 82 devices and 225 wiring capacitors.

| Row | Limit | Schematic core | Extracted core | Status |
|---|---|---|---|---|
| delay_rise | at most 3.5 ns | 1.77 ns, ss_hot | 2.20 ns, ss_hot | met |
| delay_fall | at most 3.5 ns | 2.04 ns, ss_hot | 2.38 ns, ss_hot | met |
| rise_time | at most 2.5 ns | 0.94 ns, ss_hot | 0.94 ns, ss_hot | met |
| fall_time | at most 2.5 ns | 1.10 ns, ss_hot | 1.10 ns, ss_hot | met |
| delay_rise_slow_stretch | at most 2.5 ns at ss_hot (stretch) | 1.77 ns | 2.20 ns | met |
| delay_fall_slow_stretch | at most 2.5 ns at ss_hot (stretch) | 2.04 ns | 2.38 ns | met |
| distortion_trimmed | within ±200 ps | −41.1 ps, ss_cold (code 7) | −87.8 ps, ss_cold (code 3) | met |
| distortion_trimmed_stretch | within ±80 ps (stretch) | −41.1 ps, ss_cold | −87.8 ps, ss_cold | missed on the extracted core, gates nothing |
| distortion_untrimmed | reported, code 4 | −79.9 to −11.1 ps | −48.3 to 63.2 ps | reported |
| pulse_10ns_low | at most 0.5 V | −0.010 V, ff_cold | −0.010 V, ff_cold | met |
| pulse_10ns_high | at least 90 % | 100 % | 100 % | met |
| pulse_10ns_low_mismatch | at most 0.5 V, 20 samples | −0.010 V, ss_cold | −0.011 V, ss_cold | met |
| pulse_10ns_high_mismatch | at least 90 %, 20 samples | 100 % | 100 % | met |
| supply_step_gate | at most 0.5 V | 0.082 V, ss_hot | 0.082 V, ss_hot | met |
| supply_step_latch | no flip or collapse | 0 | 0 | met |
| powerup_low | at most 0.5 V | 0.015 V, ss_cold | 0.017 V, ss_hot | met |
| powerup_high | at most 200 ns | 82.0 ns, ss_cold | 81.3 ns, ss_cold | met |
| power | at most 1 mW, tt | 0.341 mW | 0.343 mW | met |
| function_typical | no missed edge, tt | 0 | 0 | met |
| function | no missed edge | 0 | 0 | met |
| bias_open (the project's own row) | no missed edge with ibias open | 0 | 0 | met |
| model_delay | at most 10 % | not measured | not measured | pending, the model is not built |

The trim codes differ between the views. Without wire loads the schematic core has less skew, and the trim lands on code 7, the top of the range, at every process with a residual within 4 ps. The routed wiring is what puts the skew of the drawn core in the middle of the window, at code 3 (tt and ss) and code 2 (ff).

The drawn core has one row of its own in `signoff/core.toml`: in to q on both edges at trim code 0, each latch node loaded by a copy of the driver's first stage, at most 1.5 ns. This is the core's share of the 3.5 ns budget.

| Row | Limit | Schematic core | Extracted core | Status |
|---|---|---|---|---|
| core_delay_rise | at most 1.5 ns | 0.72 ns, ss_hot | 1.12 ns, ss_hot | met |
| core_delay_fall | at most 1.5 ns | 0.99 ns, ss_cold | 1.39 ns, ss_cold | met |

The extracted figures come from `signoff run signoff/core.toml` and the schematic ones from `signoff sim signoff/core.toml core_delay --schematic`.

The ±80 ps stretch on the trimmed distortion is missed at ss_cold on the extracted core. The drift from the trim condition (27 C, 1.8 V, 5.0 V) to ss_cold is about −93 ps, and most of it comes from VDDL, which both slow corners hold at 1.62 V. Three attempts are recorded in the note Trimmed distortion across the corners (doc/distortion.md), and the best of them, the driver's output PMOS at 280 um, is kept. signoff accepts no pending row for a stretch row, so this miss is written down here and in the design review's R6.

Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Use

```
make sim CORNER=ss VDDL=1.62 VDDH=4.5 TEMP=85 VIEW=extracted   # delay, edges and distortion at every trim code
make trim CORNER=tt VIEW=extracted                             # the production trim procedure
make layout                                                    # draws the core into build/layout
make extract                                                   # LVS and extraction of the core, build/extracted/core.spice
make check                                                     # what CI runs: pytest, layout, signoff run, the pending list
make corners VIEW=extracted                                    # short benches at the crossings outside the signoff corners
make mismatch VIEW=extracted                                   # trim, distortion and function on 20 mismatch samples at ss_hot and ss_cold
make codes                                                     # distortion at every trim code at the four corners and at the trim condition
make pulse_plot                                                # plot of the 10 ns low pulse at the four corners
make datasheet                                                 # doc/datasheet.md from the last signoff runs and the recorded sweeps
make offset steps pulses bias_delay                            # datasheet sweeps on the extracted core, written to doc/results/
```

`make sim` with no arguments runs tt at 1.8 V, 5.0 V and 27 C. VIEW is schematic or extracted (the default is schematic), and the extracted view builds the layout and its extraction first. `make trim` measures the distortion of a 20 ns low pulse at codes 0 and 7, fits D = a + b/I in the trim stage's current I = (3 + code) units, rounds the nulling current to a code, measures that code and its neighbours, and prints the best code with its residual. It fails when the best code is 0 or 7 and its residual is outside ±200 ps.

`make codes` and `make pulse_plot` run the extracted core through ngspice directly, three simulations at a time, and write doc/results/distortion_codes.csv, doc/results/trim_sweep.csv and their plots in doc/plots. `make datasheet` simulates nothing and judges nothing. Each row's limit, worst value and status come from the table that the last `signoff run` of each configuration leaves in build/signoff/NAME/spec/table.md, and the last line of each run from build/signoff/NAME/report.json. The model's parameters come from what its bench printed in that run, the delay plot from build/signoff/bondpadgatedriver/spec/values.csv, and the rest from signoff/pending and the recorded CSV files in doc/results. It fails without writing anything when one of these is missing or cannot be read, or when a table.md and its configuration do not hold the same rows.

`make corners` and `make mismatch` are recorded runs outside CI, which signoff simulates and judges on runs/crossings.toml, at most four simulations at a time (`JOBS=4`). Their results are in the notes Crossings outside the signoff corners (doc/corners.md) and Mismatch at the slow corners (doc/mismatch.md). Every crossing met every row in both views, and every one of the 20 samples at each slow corner met ±200 ps with no missed edge.

The four datasheet sweeps (`make offset`, `make steps`, `make pulses` and `make bias_delay`) also run outside CI, on the extracted core at the four corners, three simulations at a time (`JOBS=3`). They are described with their results in the note Datasheet measurements. The VDDH step in 0.2 ns is undecided there, because ngspice stops on fast VDDH falls with the gate high, and high input pulses of 0.22 to 0.27 ns at the slow corners leave the gate at VDDH (see Design failures).

## Ports

| Port | Direction | Domain | Description |
|---|---|---|---|
| in | input | VDDL | PWM, high turns the external switch on |
| trim0, trim1, trim2 | input | VDDL | static trim code, binary, trim0 is the LSB |
| ibias | input | VDDL | 10 uA into the pin, sunk by a diode-connected nfet_01v8. An open pin turns on the bias-loss bypass |
| gate | output | VDDH | to the bond pad and the switch gate, follows in |
| vddl, vssl | supply | | input-side supply and ground, vssl is the substrate |
| vddh, vssh | supply | | gate-drive supply and its own ground |

Code 0 (the always-on base leg of 3 units alone) gives the longest falling delay and code 7 the shortest. The 5 V NMOS bulks are on vssh, because they sit in an isolated p-well in the drawn core, except the VDDL monitor's sense NMOS, which sits on the vssl substrate.

## Blocks

| Block | File | Job |
|---|---|---|
| trim_delay | cells/trim_delay.spice | delays the falling edge of in by a current-starved inverter, 3 + code units of mirror current, and bypasses the starved legs while ibias carries no current |
| edge_detector | cells/edge_detector.spice | set pulse on a rising edge and reset pulse on a falling edge (three long-channel inverters and a NOR each), and the static levels |
| level_shifter | cells/level_shifter.spice | PMOS latch, pulsed pull-downs (12 um), static pull-downs (0.42/2 um), and a VDDL monitor that holds q low through a 2 um NMOS (hold) while VDDL is below about 1 V |
| core | cells/core.spice | the three blocks above, drawn as one layout by layout/core.tcl |
| driver | cells/driver.spice | four inverters tapered by about 4, output pair 100 um NMOS and 280 um PMOS at L = 0.5 um, with its estimated wire load |
| bondpadgatedriver | cells/bondpadgatedriver.spice | core, driver and the dummy load on qb |

With VDDL up the monitor's leaker draws 28 nA (ss_hot), 54 nA (tt), 72 nA (ss_cold) and 111 nA (ff_cold) from VDDH, and the latch under 0.4 nA (a 2 us transient of level_shifter alone with static inputs, ngspice, schematic).

### Trim

The trim window was set from the distortion of a 20 ns low pulse at 27 C and nominal supplies. The table below comes from `make sim VIEW=extracted` at tt, ss and ff, with the core extracted and the driver's output PMOS at 280 um. The fitted skew without the starved delay (a in D = a + b/I) is 180 ps at tt, 200 ps at ss and 167 ps at ff. The starved delay b/I at tt is 281 ps at code 1 and 125 ps at code 6, so the skew sits inside the window that the trim can null. The nulling code is 3 at tt and ss and 2 at ff.

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| D at tt (ps) | −194.2 | −88.5 | −20.1 | 9.6 | 37.6 | 50.9 | 60.4 | 67.7 |
| D at ss (ps) | −225.4 | −107.9 | −30.5 | 4.9 | 37.1 | 52.4 | 63.9 | 72.2 |
| D at ff (ps) | −167.9 | −70.2 | −8.6 | 16.6 | 40.4 | 51.8 | 59.7 | 66.2 |

The steps are 106, 68, 30, 28, 13, 9 and 7 ps at tt. They shrink faster than the 1/I law predicts, so the neighbour search after the fit matters.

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

The VDDL monitor senses vddl against vssl, so a step of VSSH cannot trip it. Its sense NMOS (1/0.5 um) is the only 5 V NMOS with its bulk on vssl, and it is drawn on the substrate beside the edge detector, outside the isolated p-well. While VDDL is up it holds the node absent at vssl against the leaker, three diode-connected PMOS of 0.42/20 um in series. Without VDDL the leaker and a keeper lift absent to VDDH, and two inverters turn it into hold. The long gate of the last leaker diode couples absent to VDDH, so hold follows a fast VDDH ramp as well as a slow one. The leaker's current comes from the VDDH source, so the power bench counts it. We measured on the schematic before the core was drawn:

- In the powerup deck the late-VDDL instance's hold reaches 90 % of VDDH at a VDDH of 0.98 to 1.14 V, while both latch nodes are still below 0.37 V, and releases at a VDDL of 0.95 to 1.07 V. With VDDL present, hold peaks at 0.13 to 0.22 V during the ramp.
- In the supply_step deck hold stays within 2.1 mV of VSSH at every corner.
- With VDDH up and VDDL falling at 0.09 V/us, the gate falls at a VDDL of 0.25 V (ss_hot) to 0.61 V (ss_cold). After a collapse of VDDL in 100 ns it falls 0.33 us (ff_cold) to 2.2 us (ss_hot) later. Once VDDL returns, the gate stays low until the next rising edge of in. These two cases are ngspice decks outside the bench set.

## Layout

`layout/core.tcl` draws the core in one Magic Tcl script. Every device is placed by the kit's generator (`magic::gencell_makecell`), and the wiring is explicit: each device row has a routing channel of metal 1 tracks above and below it, every terminal drops to its net's track on metal 2, and nets that cross channels join on metal 2 spines between the device columns. The script checks that no two metal 2 verticals come closer than their vias allow and that no channel runs into a row before it draws anything. `make layout` runs it in batch and writes build/layout/core.mag and core.gds. Nothing that it builds is committed.

Floorplan, from the top, with x = 0 as the latch's mirror axis:

| Band | Well | Devices |
|---|---|---|
| leaker rows | n-well on vddh | the monitor's four 0.42/20 um PMOS |
| 5 V PMOS | n-well on vddh | latch pair, the monitor's inverter PMOS |
| 5 V NMOS | isolated p-well on vssh, inside deep n-well ringed by n-well on vddh | pulsed and static pull-downs, the hold pull-down, the monitor's inverter NMOS |
| edge detector | vddl n-well, vssl substrate | set chain and NOR left of the axis, reset chain and NOR mirrored on the right, input pair and levels beside the axis, the monitor's sense NMOS at the right end |
| trim stage | vddl n-well, vssl substrate | the inverter chain left of the axis, the bias-loss detector and the trim switches right of it |
| mirror row | vssl substrate | the reference in the middle of the ten leg units, one orientation, and the detector's unit at the end |

- The set and reset paths are mirror images about the axis, devices, spines and tracks alike, so the two pulsed pull-downs, the two latch PMOS and the two static pull-downs match in shape and wiring.
- The NOR PMOS are drawn finger by finger on one shared guard ring, because the generator alternates the gate contacts of short multi-finger devices. LVS merges the fingers.
- Every device has its own guard ring. The rings of a row merge through its well, and the source of every device on the row's supply ties its ring to that supply.
- The core is 6054 um2 (`signoff run signoff/core.toml`). Its extraction (`make extract`, build/extracted/core.spice) carries 4 to 14 fF of wiring on each signal node of the signal path (set and reset are the largest) and up to 28 fF on the monitor's slow nodes.

![layout of the core](doc/plots/layout.png)

doc/plots/layout.png is generated by `make doc/plots/layout.png`, which renders the built GDS with layout/plot.py.

## Testbenches

Every bench drives in through a sky130_fd_sc_hd__buf_2 fed with 100 ps edges, loads gate with 1 pF of pad estimate, then 5 ohm and 10 pF, and feeds ibias with 10 uA (bias_open leaves it open). Times are taken at 50 % of the swing on in and at the 10 pF capacitor. The decks in `benches/` write their traces, and `gatedriver/figures.py` measures them. The DC operating point of a latch is not defined, so the delay, distortion, short_pulse, supply_step and function decks start with an input edge that sets the latch, and the power deck averages its second period only. The powerup deck starts from VDDH at 0 V, which sets the latch through the weak pull-downs where VDDL is present and through the monitor where it is not.

| Bench | Stimulus | Figures | CPU at tt (s) |
|---|---|---|---|
| delay | one rising and one falling edge, code 0, 60 ns | tplh_ns, tphl_ns, rise_ns, fall_ns | 3.5 |
| distortion | trim procedure at the corner's process, 27 C and nominal supplies, then a 20 ns low pulse at the corner with the chosen code and with code 4 | trim_code, d0_ps, d7_ps, residual_ps, trimmed_ps, untrimmed_ps | 13.0 (6 runs, the trim runs serve the tt corner too) |
| short_pulse | a 10 ns low pulse, code 0, 40 ns | gate_low_v, gate_high_pct | 3.2 |
| supply_step | two instances (in high, in low), 0.5 V steps in 2 ns up and down on VDDH, then on VSSH, 180 ns, with each monitor's hold saved | gate_error_v, flips | 4.6 |
| powerup | three instances, VDDH ramps from 0 in 1 us: VDDL present with in high, VDDL present with in low, and VDDL on its own source at 0 V until 1.2 us, then ramped up in 1 us with in low, 2.5 us | gate_peak_v (both low instances), settle_ns | 8.1 |
| power | 1 MHz, 50 % duty, code 4, second of two periods | total_mw | 4.4 |
| function | a 10 ns low pulse, three 200 ns periods with 30 ns low, then 20 ns and 10 ns low pulses and a 50 % period, 0.8 us | errors, margin_v | 5.3 |
| bias_open | the function pattern with nothing driving ibias | errors, margin_v | 4.0 |
| core_delay | in to q, one rising and one falling edge at code 0, each latch node loaded by a first driver stage, 30 ns | tplh_ns, tphl_ns | 2.1 |

The CPU times are ngspice's user time for one run at tt with the core extracted, model loading included, measured by rerunning the decks that `signoff run` wrote (the distortion figure adds up its six runs). flips counts every change of sign of q − qb and every interval in which |q − qb| is below half of VDDH − VSSH. settle_ns holds the gate against 90 % of the final VDDH. margin_v is the smallest distance by which the gate passed its rail level (90 % of VDDH, or 0.5 V) after an input edge. `make check` took 48 s of wall time on 8 cores, both configurations and the two planted faults included, and `.ci/run` in a fresh clone with an empty HOME took 51 s.

## Planted faults

Each fault is a patch in tests/cases/ that signoff applies to a copy of the project, and each patch says in its first lines that it is a deliberate test bug.

| Fault | Slip | Caught by |
|---|---|---|
| static_pulldowns_swapped | level and levelb swapped on the static pull-downs, in the schematic and the layout script alike, so LVS still passes | powerup_low (the instance with in low comes up with the gate at 5 V) |
| no_deep_nwell | the deep n-well under the 5 V NMOS row left out | LVS of the core (vssh joins the vssl substrate) |

## Tools

| Tool | Used for |
|---|---|
| signoff | the project's sign-off (`signoff run signoff/bondpadgatedriver.toml` and `signoff/core.toml`), which runs the benches at every corner, checks the drawn core and holds each figure to its limit |
| ngspice 45 | every simulation |
| Magic 8.3 | drawing the core from the kit's device generators, and the extraction and DRC that signoff runs |
| Netgen and KLayout | LVS and the kit's DRC deck, run by signoff |
| SKY130 PDK (sky130A) under PDK_ROOT | sky130_fd_pr device models and generators, and the sky130_fd_sc_hd input buffer |
| Python 3.11 with NumPy and pytest | measurements, the trim procedure and their tests |
| KLayout's Python module ($PYTHON_EXE) | the layout picture |
| GNU make | the commands above |

`.ci/run` installs make, NumPy and pytest, checks that ngspice, signoff, Magic, Netgen, KLayout and the PDK are present, and runs `make check`.
