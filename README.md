# bondpadgatedriver

bondpadgatedriver is a SKY130 hard macro that drives the gate of the off-chip switch of a 5 V to 150 V boost converter on a lab-on-chip DNA analysis chip. It takes the converter's 1.8 V PWM and drives the switch gate (10 pF behind 5 ohm on the bench) to VDDH (5 V). A 3-bit trim pin set, chosen once in production, cancels the skew between the rising and the falling delay, because at the converter's 97 % duty the off pulse is short and any skew moves the high voltage.

The level shift is pulse-triggered. Each input edge becomes a short set or reset pulse that flips a cross-coupled 5 V PMOS latch through wide 5 V NMOS pull-downs. Weak pull-downs driven by the input's static level give the latch its state at power-up and hold the low node during supply steps. A VDDL monitor in the VDDH domain holds q low while VDDL is absent, so the gate stays low when VDDH comes up first. Once the latch has settled, only the monitor's leaker draws static current, tens of nanoamperes from VDDH.

```
             VDDL / VSSL (1.62-1.98 V)                        VDDH / VSSH (4.5-5.5 V)
  in ─► trim_delay ─► edge_detector ──set────────────► level_shifter ─q─► driver ─► gate ─ pad ─ 5 ohm ─ 10 pF
        falling edge   inverter delay + NOR ─reset───► PMOS latch     qb (dummy load)
        delayed only   level, levelb (static) ───────► weak pull-downs
  trim[2:0], ibias ─┘
        └──────────────────────── core ─────────────────────────────┘   └ driver ┘
```

## Status

The whole circuit is on transistors and meets every binding row that has a bench, at every corner, on the schematic. The core is not drawn yet, so no figure below comes from an extracted layout. The Verilog-A model, the duty sweep, the datasheet and the planted faults are not built yet. They are listed in `signoff/pending`, and `signoff run` therefore ends SIGNOFF OPEN.

Every figure in this table comes from `signoff run signoff/bondpadgatedriver.toml` on the schematic (transistors, estimated wire loads), at the four corners of the locked limits.

| Row | Limit | Worst figure | Corner | Status |
|---|---|---|---|---|
| delay_rise | at most 3.5 ns | 2.15 ns | ss_hot | met, schematic |
| delay_fall | at most 3.5 ns | 2.26 ns | ss_hot | met, schematic |
| rise_time | at most 2.5 ns | 1.27 ns | ss_hot | met, schematic |
| fall_time | at most 2.5 ns | 1.09 ns | ss_hot | met, schematic |
| delay_rise_slow_stretch | at most 2.5 ns (stretch, after extraction) | 2.15 ns | ss_hot | met on the schematic only |
| delay_fall_slow_stretch | at most 2.5 ns (stretch, after extraction) | 2.26 ns | ss_hot | met on the schematic only |
| distortion_trimmed | within ±200 ps | 94.0 ps | ss_hot | met, schematic |
| distortion_trimmed_stretch | within ±80 ps (stretch) | 94.0 ps | ss_hot | missed, schematic |
| distortion_untrimmed | reported, code 4 | 49.5 to 152.8 ps | ss_cold, ss_hot | reported, schematic |
| pulse_10ns_low | at most 0.5 V | −0.009 V | ff_cold | met, schematic |
| pulse_10ns_high | at least 90 % | 100 % | every corner | met, schematic |
| pulse_10ns_low_mismatch | at most 0.5 V, 20 samples | −0.010 V | ss_cold | met, schematic |
| pulse_10ns_high_mismatch | at least 90 %, 20 samples | 100 % | ss_hot, ss_cold | met, schematic |
| supply_step_gate | at most 0.5 V | 0.108 V | ss_hot | met, schematic |
| supply_step_latch | no flip | 0 | every corner | met, schematic |
| powerup_low | at most 0.5 V | 0.012 V | ss_cold | met, schematic |
| powerup_high | at most 200 ns | 0 ns | every corner | met, schematic |
| power | at most 1 mW, tt | 0.332 mW | tt | met, schematic |
| function_typical | no missed edge, tt | 0 | tt | met, schematic |
| function | no missed edge | 0 | every corner | met, schematic |
| model_delay | at most 10 % | not measured | | pending, the model is not built |

The project's own row bias_open (no missed edge with nothing driving ibias, which the specification does not ask for) has not been through a whole `signoff run` yet. `signoff sim` on the schematic gave 0 missed edges at all four corners. The detector added for it draws 1.4 uA from vddl, and the power bench at tt now reads 0.334 mW.

Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Use

```
make sim CORNER=ss VDDL=1.62 VDDH=4.5 TEMP=85   # delay, edges and distortion at every trim code, at one corner
make check                                       # what CI runs: pytest, signoff run, then the pending list
make corners VIEW=extracted                      # short benches at the crossings outside the signoff corners
make mismatch VIEW=extracted                     # trim and distortion on 20 mismatch seeds at ss_hot and ss_cold
```

`make corners` and `make mismatch` are recorded runs outside CI, at most four simulations at a time (`JOBS=4`). Their results are recorded in the notes Crossings outside the signoff corners and Mismatch at the slow corners, and the drift of the trimmed distortion from the trim condition to the corners is analysed in Trimmed distortion across the corners, all three under doc/.

`make sim` with no arguments runs tt at 1.8 V, 5.0 V and 27 C. `make trim CORNER=tt` is the production procedure. It measures the distortion of a 20 ns low pulse at codes 0 and 7, fits D = a + b/I in the trim stage's current I = (3 + code) units, rounds the nulling current to a code, measures that code and its neighbours, and prints the best code with its residual. It fails when the best code is 0 or 7 and its residual is outside ±200 ps. Both commands simulate the schematic.

## Ports

| Port | Direction | Domain | Description |
|---|---|---|---|
| in | input | VDDL | PWM, high turns the external switch on |
| trim0, trim1, trim2 | input | VDDL | static trim code, binary, trim0 is the LSB |
| ibias | input | VDDL | 10 uA into the pin, sunk by a diode-connected nfet_01v8. An open pin turns on the bias-loss bypass |
| gate | output | VDDH | to the bond pad and the switch gate, follows in |
| vddl, vssl | supply | | input-side supply and ground, vssl is the substrate |
| vddh, vssh | supply | | gate-drive supply and its own ground |

Code 0 (the always-on base leg of 3 units alone) gives the longest falling delay and code 7 the shortest. The 5 V NMOS bulks are on vssh, because they sit in an isolated p-well in the drawn core.

## Blocks

| Block | File | Job |
|---|---|---|
| trim_delay | cells/trim_delay.spice | delays the falling edge of in by a current-starved inverter, 3 + code units of mirror current, and bypasses the starved legs while ibias carries no current |
| edge_detector | cells/edge_detector.spice | set pulse on a rising edge and reset pulse on a falling edge (three long-channel inverters and a NOR each), and the static levels |
| level_shifter | cells/level_shifter.spice | PMOS latch, pulsed pull-downs (8 um), static pull-downs (0.42/2 um), and a VDDL monitor that holds q low through a 2 um NMOS (hold) while VDDL is below about 1 V. With VDDL up the monitor's leaker draws 28 nA (ss_hot), 54 nA (tt), 72 nA (ss_cold) and 111 nA (ff_cold) from VDDH, and the latch under 0.4 nA (a 2 us transient of level_shifter alone with static inputs, ngspice, schematic) |
| core | cells/core.spice | the three blocks above with their estimated wire loads, to be drawn as one layout |
| driver | cells/driver.spice | four inverters tapered by about 4, output pair 100 um NMOS and 280 um PMOS at L = 0.5 um |
| bondpadgatedriver | cells/bondpadgatedriver.spice | core, driver and the dummy load on qb |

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

The VDDL monitor senses vddl against vssl, so a step of VSSH cannot trip it. Its sense NMOS (1/0.5 um) is the only 5 V NMOS with its bulk on vssl, and it must be drawn on the substrate outside the isolated p-well. While VDDL is up it holds the node absent at vssl against the leaker, three diode-connected PMOS of 0.42/20 um in series. Without VDDL the leaker and a keeper lift absent to VDDH, and two inverters turn it into hold. The long gate of the last leaker diode couples absent to VDDH, so hold follows a fast VDDH ramp as well as a slow one. The leaker's current comes from the VDDH source, so the power bench counts it. We measured on the schematic:

- In the powerup deck the late-VDDL instance's hold reaches 90 % of VDDH at a VDDH of 0.98 to 1.14 V, while both latch nodes are still below 0.37 V, and releases at a VDDL of 0.95 to 1.07 V. With VDDL present, hold peaks at 0.13 to 0.22 V during the ramp.
- In the supply_step deck hold stays within 2.1 mV of VSSH at every corner.
- With VDDH up and VDDL falling at 0.09 V/us, the gate falls at a VDDL of 0.25 V (ss_hot) to 0.61 V (ss_cold). After a collapse of VDDL in 100 ns it falls 0.33 us (ff_cold) to 2.2 us (ss_hot) later. Once VDDL returns, the gate stays low until the next rising edge of in. These two cases are ngspice decks outside the bench set.

## Testbenches

Every bench drives in through a sky130_fd_sc_hd__buf_2 fed with 100 ps edges, loads gate with 1 pF of pad estimate, then 5 ohm and 10 pF, and feeds ibias with 10 uA (bias_open leaves it open). Times are taken at 50 % of the swing on in and at the 10 pF capacitor. The decks in `benches/` write their traces, and `gatedriver/figures.py` measures them. The DC operating point of a latch is not defined, so the delay, distortion, short_pulse, supply_step and function decks start with an input edge that sets the latch, and the power deck averages its second period only. The powerup deck starts from VDDH at 0 V, which sets the latch through the weak pull-downs where VDDL is present and through the monitor where it is not.

| Bench | Stimulus | Figures | CPU at tt (s) |
|---|---|---|---|
| delay | one rising and one falling edge, code 0, 60 ns | tplh_ns, tphl_ns, rise_ns, fall_ns | 6.6 |
| distortion | trim procedure at the corner's process, 27 C and nominal supplies, then a 20 ns low pulse at the corner with the chosen code and with code 4 | trim_code, d0_ps, d7_ps, residual_ps, trimmed_ps, untrimmed_ps | 21.1 (6 runs, the trim runs serve the tt corner too) |
| short_pulse | a 10 ns low pulse, code 0, 40 ns | gate_low_v, gate_high_pct | 5.0 |
| supply_step | two instances (in high, in low), 0.5 V steps in 2 ns up and down on VDDH, then on VSSH, 180 ns, with each monitor's hold saved | gate_error_v, flips | 8.1 |
| powerup | three instances, VDDH ramps from 0 in 1 us: VDDL present with in high, VDDL present with in low, and VDDL on its own source at 0 V until 1.2 us, then ramped up in 1 us with in low, 2.5 us | gate_peak_v (both low instances), settle_ns | 3.8 |
| power | 1 MHz, 50 % duty, code 4, second of two periods | total_mw | 7.1 |
| function | a 10 ns low pulse, three 200 ns periods with 30 ns low, then 20 ns and 10 ns low pulses and a 50 % period, 0.8 us | errors | 5.0 |
| bias_open | the function pattern with nothing driving ibias | errors | 3.2 |

The CPU times are ngspice's user time for one run at tt on the schematic, model loading included (the distortion figure is the command's whole user time). bias_open was timed later, on a machine where function took 4.0 s. The whole `signoff run`, 40 mismatch samples included, took 42 s of wall time on 8 cores, and `.ci/run` in a fresh clone took 53 s.

## Tools

| Tool | Used for |
|---|---|
| signoff | the project's sign-off (`signoff run signoff/bondpadgatedriver.toml`), which runs the benches at every corner and holds each figure to its limit |
| ngspice 45 | every simulation |
| SKY130 PDK (sky130A) under PDK_ROOT | sky130_fd_pr device models and the sky130_fd_sc_hd input buffer |
| Python 3.11 with NumPy and pytest | measurements, the trim procedure and their tests |
| GNU make | the commands above |

`.ci/run` installs make, NumPy and pytest, checks that ngspice, signoff and the PDK are present, and runs `make check`.
