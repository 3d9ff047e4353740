# bondpadgatedriver

bondpadgatedriver is a SKY130 hard macro that drives the gate of the off-chip switch of a 5 V to 150 V boost converter on a lab-on-chip DNA analysis chip. It takes the converter's 1.8 V PWM and drives the switch gate (10 pF behind 5 ohm on the bench) to VDDH (5 V). A 3-bit trim pin set, chosen once in production, cancels the skew between the rising and the falling delay, because at the converter's 97 % duty the off pulse is short and any skew moves the high voltage.

## Status

`make check`, which CI runs, ends both `signoff run signoff/bondpadgatedriver.toml` and `signoff run signoff/core.toml` with **SIGNOFF PASS**, and signoff/pending is empty. The figures below come from that run by `.ci/run` in a fresh clone on 2026-12-21. Every row of the macro is simulated with the core as drawn and extracted and the driver as a schematic, at the four corners tt, ss_hot, ss_cold and ff_cold, and the mismatch rows on 20 samples at each slow corner. Each figure is the worst over its corners or samples.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| delay_rise | at most 3.5 ns | 2.20 ns | ss_hot | met |
| delay_fall | at most 3.5 ns | 2.38 ns | ss_hot | met |
| rise_time | at most 2.5 ns | 0.94 ns | ss_hot | met |
| fall_time | at most 2.5 ns | 1.10 ns | ss_hot | met |
| delay_rise_slow_stretch, delay_fall_slow_stretch | at most 2.5 ns at ss_hot (stretch) | 2.20 and 2.38 ns | ss_hot | met |
| distortion_trimmed | within ±200 ps | −87.8 ps (code 3) | ss_cold | met |
| distortion_trimmed_stretch | within ±80 ps (stretch) | −87.8 ps | ss_cold | missed, gates nothing |
| distortion_untrimmed | reported, code 4 | −48.3 to 63.2 ps | | reported |
| pulse_10ns_low, pulse_10ns_low_mismatch | at most 0.5 V | −0.010 V | ff_cold, ss_cold | met |
| pulse_10ns_high, pulse_10ns_high_mismatch | at least 90 % | 100 % | every corner | met |
| supply_step_gate | at most 0.5 V | 0.082 V | ss_hot | met |
| supply_step_latch | no flip or collapse | 0 | | met |
| powerup_low | at most 0.5 V | 0.017 V | ss_hot | met |
| powerup_high | at most 200 ns | 81.3 ns | ss_cold | met |
| power | at most 1 mW at tt | 0.343 mW | tt | met |
| function_typical, function | no missed edge | 0 | | met |
| model_delay (model against the transistors) | at most 10 % | 2.53 % | ss_cold | met |
| d_error_ps (the project's own row) | at most 60 ps | 38.0 ps | ss_cold | met |
| bias_open (the project's own row) | no missed edge with ibias open | 0 | | met |
| core_delay_rise, core_delay_fall (core alone, signoff/core.toml) | at most 1.5 ns | 1.12 and 1.39 ns | ss_hot, ss_cold | met |

The core passes DRC in the kit's KLayout deck and in Magic's full rules, matches its schematic in LVS, and covers 6054 um2. The three planted faults are caught. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN would mean that everything that failed is on the pending list.

The ±80 ps stretch on the trimmed distortion is missed at ss_cold. The drift from the trim condition (27 C, 1.8 V, 5.0 V) to ss_cold is about −93 ps, and most of it comes from VDDL, which both slow corners hold at 1.62 V. Three attempts are recorded in the note Trimmed distortion across the corners (doc/distortion.md), and the best of them is kept. signoff takes no pending row for a stretch row, so the miss is written down here and in the design review's R6.

The signoff report labels the rows of the macro "on the schematic" because the driver stays a schematic. In those runs the core netlist is the extraction, with its 82 devices and 225 wiring capacitors. The datasheet (doc/datasheet.md, built by `make datasheet` from the same run) gives every row at every corner, the model's parameters, and the figures measured for it: the shortest pulses, the largest supply steps and ground offset that the latch survives, the delays with ibias open and the duty transfer. High input glitches of 0.22 to 0.27 ns at the slow corners leave the gate at VDDH until the next edge (see Limits of use).

## Design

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

## Use

```
make sim CORNER=ss VDDL=1.62 VDDH=4.5 TEMP=85 VIEW=extracted   # delay, edges and distortion at every trim code
make trim CORNER=tt VIEW=extracted                             # the production trim procedure
make layout                                                    # draws the core into build/layout
make extract                                                   # LVS and extraction of the core, build/extracted/core.spice
make model                                                     # compiles the Verilog-A model with OpenVAF into build/model
make check                                                     # what CI runs: pytest, layout, model, signoff run, the pending list
make duty CORNER=tt                                            # duty transfer at 1 MHz over every code, on the model
make corners VIEW=extracted                                    # short benches at the crossings outside the signoff corners
make mismatch VIEW=extracted                                   # trim, distortion and function on 20 mismatch samples at ss_hot and ss_cold
make codes                                                     # distortion at every trim code at the four corners and at the trim condition
make pulse_plot                                                # plot of the 10 ns low pulse at the four corners
make datasheet                                                 # doc/datasheet.md from the last signoff runs and the recorded sweeps
make offset steps pulses bias_delay                            # datasheet sweeps on the extracted core, written to doc/results/
```

`make sim` with no arguments runs tt at 1.8 V, 5.0 V and 27 C. VIEW is schematic or extracted (the default is schematic), and the extracted view builds the layout and its extraction first. `make trim` measures the distortion of a 20 ns low pulse at codes 0 and 7, fits D = a + b/I in the trim stage's current I = (3 + code) units, rounds the nulling current to a code, measures that code and its neighbours, and prints the best code with its residual. It fails when the best code is 0 or 7 and its residual is outside ±200 ps.

`make duty` fits the model to block runs of the extracted core and the driver at the corner, exactly as the model bench does, and then runs the model at every code with one 1 MHz period at each input duty of 50, 60, 70, 80, 90, 95, 97, 98 and 99 %. It writes doc/results/duty_CORNER.csv and plots the transfer to doc/plots/duty.png (doc/plots/duty_CORNER.png at other corners). At tt the output high time exceeds the input's by 195 ps at code 0 and falls short by 71 ps at code 7, and at code 3, the code that the trim chooses at tt, by 6 ps. It varies by less than 1 ps across the duties, because the model has no memory of the edge before. `make duty CORNER=tt` ran on 2026-12-21 in the clone that CI had just built, in 40 s of wall time.

`make codes` and `make pulse_plot` run the extracted core through ngspice directly, three simulations at a time, and write doc/results/distortion_codes.csv, doc/results/trim_sweep.csv and their plots in doc/plots. `make datasheet` simulates nothing and judges nothing. Each row's limit, worst value and status come from the table that the last `signoff run` of each configuration leaves in build/signoff/NAME/spec/table.md, and the last line of each run from build/signoff/NAME/report.json. The model's parameters come from what its bench printed in that run, the delay plot from build/signoff/bondpadgatedriver/spec/values.csv, and the rest from signoff/pending and the recorded CSV files in doc/results. It fails without writing anything when one of these is missing or cannot be read, or when a table.md and its configuration do not hold the same rows.

`make corners` and `make mismatch` are recorded runs outside CI, which signoff simulates and judges on runs/crossings.toml, at most four simulations at a time (`JOBS=4`). Their results are in the notes Crossings outside the signoff corners (doc/corners.md) and Mismatch at the slow corners (doc/mismatch.md). Every crossing met every row in both views, and every one of the 20 samples at each slow corner met ±200 ps with no missed edge.

The four datasheet sweeps (`make offset`, `make steps`, `make pulses` and `make bias_delay`) also run outside CI, on the extracted core at the four corners, three simulations at a time (`JOBS=3`). They are described with their results in the note Datasheet measurements. The VDDH step in 0.2 ns is undecided there, because ngspice stops on fast VDDH falls with the gate high, and high input pulses of 0.22 to 0.27 ns at the slow corners leave the gate at VDDH (see Limits of use).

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

## Model

model/bondpadgatedriver.va is a Verilog-A model of the macro with the same ports, compiled by OpenVAF at build time (`make model`, never committed) and loaded through the [spice] osdi key of signoff/bondpadgatedriver.toml. It runs in continuous time only, with thresholds from tanh and delays from RC nodes:

- in, trim0, trim1 and trim2 pass through smooth thresholds at half of VDDL, and the code is the sum of the weighted trim levels.
- The rising path is an RC node with tau = (t_core_rise + t_driver_rise) / ln 2, the falling path one with tau = (a_fall + k_fall / (3 + code) + t_driver_fall) / ln 2, so each crosses half its swing after its delay. Each node charges on its own edge and is cleared in 20 ps on the other.
- While in is high the output switch follows the rising node, while it is low the falling node. The switch drives the gate pin from vddh through r_up or to vssh through r_down, into the real load.
- ibias is a 65 kohm resistor to vssl. The model holds no bias-loss detector, VDDL monitor or supply behaviour, and pulses shorter than its delays are outside it.

The model bench (`python3 -m gatedriver.commands model`, one command bench of signoff) fits the parameters at each corner from block runs through signoff's own header and netlist, so the core is the extraction:

| Parameter | Block run |
|---|---|
| t_core_rise | core_delay, in to q rising, mean of codes 0 and 7 |
| a_fall, k_fall | core_delay, in to q falling at codes 0 and 7, through a + K/(3 + code) |
| r_up, r_down | driver_delay, the driver alone into the gate load, driven by the q waveform recorded at code 0. The 10 to 90 % edges at the capacitor give the resistance through the load's step response |
| t_driver_rise, t_driver_fall | driver_delay, q at half of VDDH to the capacitor at half of VDDH, less the output stage's own 50 % delay |

It then runs the model and the whole transistor circuit with the delay stimulus and the 20 ns low pulse at codes 0, 3 and 7, code 3 held out of the fit. It prints delay_error_pct (the largest error over the three codes and both edges, the locked row model_delay) and d_error_ps (the largest difference of the distortion D, the project's own row, at most 60 ps), with the fitted parameters and D of both at each code. A delay error in per cent cannot see a wrong trim law (design review R16), which is why D is compared as well.

| Corner | delay_error_pct | d_error_ps | D(3) model | D(3) circuit | k_fall |
|---|---|---|---|---|---|
| tt | 1.30 % | 9.1 ps | 0.5 ps | 9.6 ps | 1.123 ns |
| ss_hot | 1.70 % | 15.9 ps | 17.6 ps | 33.5 ps | 1.183 ns |
| ss_cold | 2.53 % | 38.0 ps | −125.8 ps | −87.8 ps | 1.635 ns |
| ff_cold | 2.47 % | 21.1 ps | −8.1 ps | 13.0 ps | 1.066 ns |

These figures come from the `signoff run` of the status table. The largest difference of D is at code 3 at ss_cold, where the starved delay departs most from the 1/I law.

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
| delay | one rising and one falling edge, code 0, 60 ns | tplh_ns, tphl_ns, rise_ns, fall_ns | 1.8 |
| distortion | trim procedure at the corner's process, 27 C and nominal supplies, then a 20 ns low pulse at the corner with the chosen code and with code 4 | trim_code, d0_ps, d7_ps, residual_ps, trimmed_ps, untrimmed_ps | 9.8 (5 runs, the trim runs serve the tt corner too) |
| short_pulse | a 10 ns low pulse, code 0, 40 ns | gate_low_v, gate_high_pct | 1.4 |
| supply_step | two instances (in high, in low), 0.5 V steps in 2 ns up and down on VDDH, then on VSSH, 180 ns, with each monitor's hold saved | gate_error_v, flips | 2.2 |
| powerup | three instances, VDDH ramps from 0 in 1 us: VDDL present with in high, VDDL present with in low, and VDDL on its own source at 0 V until 1.2 us, then ramped up in 1 us with in low, 2.5 us | gate_peak_v (both low instances), settle_ns | 4.1 |
| power | 1 MHz, 50 % duty, code 4, second of two periods | total_mw | 2.6 |
| function | a 10 ns low pulse, three 200 ns periods with 30 ns low, then 20 ns and 10 ns low pulses and a 50 % period, 0.8 us | errors, margin_v | 2.7 |
| bias_open | the function pattern with nothing driving ibias | errors, margin_v | 2.7 |
| core_delay | in to q, one rising and one falling edge at code 0, each latch node loaded by a first driver stage, 30 ns | tplh_ns, tphl_ns | 1.1 |
| model | block runs of core_delay at codes 0 and 7 and of driver_delay (the driver alone, fed with the recorded q), then delay and distortion at codes 0, 3 and 7 on the model and on the whole circuit | delay_error_pct, d_error_ps, the fitted parameters, D of both at each code | 15.8 (15 runs) |

The CPU times are ngspice's user time for one run at tt with the core extracted, on one thread with signoff's start-up file, model loading included, measured by rerunning the decks that the `signoff run` of the status table wrote (the distortion and model figures add up their runs). flips counts every change of sign of q − qb and every interval in which |q − qb| is below half of VDDH − VSSH. settle_ns holds the gate against 90 % of the final VDDH. margin_v is the smallest distance by which the gate passed its rail level (90 % of VDDH, or 0.5 V) after an input edge. `.ci/run` in a fresh clone with an empty HOME took 69 s of wall time on 8 cores, both configurations and the three planted faults included.

## Planted faults

Each fault is a patch in tests/cases/ that signoff applies to a copy of the project, and each patch says in its first lines that it is a deliberate test bug.

| Fault | Slip | Caught by |
|---|---|---|
| static_pulldowns_swapped | level and levelb swapped on the static pull-downs, in the schematic and the layout script alike, so LVS still passes | powerup_low (the instance with in low comes up with the gate at 5 V) |
| no_deep_nwell | the deep n-well under the 5 V NMOS row left out | LVS of the core (vssh joins the vssl substrate) |
| msb_switch_grounded | the gate of the four-unit trim leg's switch on vssl instead of trim2, in the schematic and the layout script alike | d_error_ps (the leg never conducts, so the fitted k_fall drops from 1.07 to 0.86 ns at ff_cold, and the model misses D(3) by 99.9 ps at ss_cold) |

## Tools

| Tool | Used for |
|---|---|
| signoff | the project's sign-off (`signoff run signoff/bondpadgatedriver.toml` and `signoff/core.toml`), which runs the benches at every corner, checks the drawn core and holds each figure to its limit |
| ngspice 45 | every simulation |
| Magic 8.3 | drawing the core from the kit's device generators, and the extraction and DRC that signoff runs |
| Netgen and KLayout | LVS and the kit's DRC deck, run by signoff |
| SKY130 PDK (sky130A) under PDK_ROOT | sky130_fd_pr device models and generators, and the sky130_fd_sc_hd input buffer |
| OpenVAF | compiling the Verilog-A model for ngspice |
| Python 3.11 with NumPy, pytest and matplotlib | measurements, the trim procedure, the model's fit, the datasheet, their tests, and the plots |
| KLayout's Python module ($PYTHON_EXE) | the layout picture |
| GNU make | the commands above |

`.ci/run` installs make, NumPy, pytest and matplotlib, checks that ngspice, signoff, Magic, Netgen, KLayout, OpenVAF and the PDK are present, and runs `make check`.

## Limits of use

- Input pulses must be at least 1.4 ns long, low or high, at every corner (`make pulses`, extracted core). The specification's shortest pulse is 10 ns.
- A high glitch of 0.22 to 0.27 ns on in at the slow corners (`make pulses`, extracted core) can leave the gate at VDDH with the input back low, until the next input edge. The falling edge reaches the reset NOR before its inverter chain has recovered, so the reset pulse is a runt that cannot flip the latch (note Gate held at VDDH after a high input glitch, doc/failures.md). Low pulses of 0.78 to 1.31 ns can leave the gate low with the input high, which is safe. The cells are unchanged, and a deglitch stage ahead of the edge detector is the proposed fix.
- Switching is specified with vssh at vssl. The gate still follows the input with vssh 0.445 V above vssl at ss_cold and 0.984 V below it at ss_hot, the worst of each direction (`make offset`, extracted core).
- The Verilog-A model holds the delays, the trim law and the output stage, and none of the supply, power-up, bias-loss or short-pulse behaviour.
