# Trimmed distortion across the corners

The distortion D is the gate's low-pulse width minus the input's, so D = tpLH − tpHL. The trim code is chosen once, at the process's 27 C, 1.8 V and 5.0 V, and then held. Whatever D does between that trim condition and a corner is drift, and the trim cannot see it. The binding row holds the trimmed D within ±200 ps at every corner, and a stretch row asks for ±80 ps.

With the trim window centred (section The centred window below), the trim chooses codes 4 (tt), 4 (ss) and 2 (ff), and the project's row of ±40 ps is met at every corner on the top cell extracted flat (`signoff run` of the README's status table):

| Corner | Code | Residual at the trim condition (ps) | Trimmed D (ps) |
|---|---|---|---|
| tt | 4 | 6.4 | 6.4 |
| ss_hot | 4 | 10.3 | 34.9 |
| ss_cold | 4 | 10.3 | −39.5 |
| ff_cold | 2 | −4.5 | −15.0 |

ss_cold meets ±40 ps by 0.5 ps only, and with mismatch 17 of 20 dies there do not (Mismatch at the slow corners and ff_cold). Before the window was centred, with the lockout's series NMOS in the driver's first stage, the trim chose codes 1, 2, 2 and 0 and left −25.5, 26.7, −46.9 and −65.0 ps. Before the lockout it chose 2, 3, 3 and 1 and left 11.9, 16.7, −32.4 and 27.4 ps.

The sections below trace the drift on the core before refresh, where the stretch was missed at ss_cold, and the attempts that followed. On that core (extracted, output PMOS at 250 um) the binding row was met with room:

| Corner | Code | Residual at the trim condition (ps) | Trimmed D (ps) |
|---|---|---|---|
| tt | 2 | 19.1 | 19.1 |
| ss_hot | 2 | 11.0 | 49.4 |
| ss_cold | 2 | 11.0 | −97.8 |
| ff_cold | 2 | 28.5 | 21.9 |

## Where the drift comes from

We split D into the four blocks with a copy of the distortion deck that also saves delayed, set, reset and q. Each block's share is its rising delay minus its falling delay for the 20 ns low pulse, and the shares add up to D. The blocks are timed as follows:

| Block | Rising path | Falling path | Levels |
|---|---|---|---|
| trim_delay | in to delayed | in to delayed | VDDL/2 |
| edge_detector | delayed to the start of set | delayed to the start of reset | VDDL/2 |
| level_shifter | set to q rising | reset to q falling | VDDL/2 in, VDDH/2 out |
| driver | q to the capacitor, rising | q to the capacitor, falling | VDDH/2 |

Block delays at ss, code 2, extracted core, output PMOS 250 um (rising / falling, ps):

| Block | Trim condition | ss_hot | ss_cold |
|---|---|---|---|
| trim_delay | 269 / 457 | 325 / 527 | 338 / 571 |
| edge_detector | 189 / 276 | 230 / 329 | 236 / 346 |
| level_shifter | 454 / 143 | 561 / 186 | 514 / 215 |
| driver | 949 / 973 | 1120 / 1144 | 858 / 912 |
| D | 11.0 | 49.4 | −97.8 |

Change of each block's share from the trim condition, in ps. The last six columns move one condition at a time from 27 C, 1.8 V and 5.0 V:

| Block | ss_hot | ss_cold | 85 C | 0 C | VDDL 1.62 V | VDDL 1.98 V | VDDH 4.5 V | VDDH 5.5 V |
|---|---|---|---|---|---|---|---|---|
| trim_delay | −13.6 | −44.2 | +17.5 | −10.0 | −33.7 | +27.5 | 0.0 | 0.0 |
| edge_detector | −12.5 | −23.1 | +3.7 | −1.7 | −19.3 | +12.6 | 0.0 | 0.0 |
| level_shifter | +64.0 | −11.5 | +25.6 | −12.6 | +15.7 | −7.8 | +22.4 | −16.8 |
| driver | +0.4 | −29.9 | −0.1 | −1.1 | −18.5 | +9.9 | +15.1 | −9.5 |
| D | +38.4 | −108.8 | +46.8 | −25.4 | −55.7 | +42.1 | +37.5 | −26.3 |

What the tables show:

- VDDL is the largest single cause. Both slow corners run at 1.62 V while the trim runs at 1.8 V, and that alone moves D by −56 ps. Temperature and VDDH move the two slow corners in opposite directions, so ss_hot ends near +38 ps and ss_cold near −109 ps.
- At ss_hot the level shifter carries the drift. The rising q comes through the latch PMOS after regeneration, and heat, the low VDDH and the weaker pull-down at 1.62 V all slow it more than the falling q, which the pulsed NMOS pulls down directly.
- At ss_cold every block pushes D down. In trim_delay the starved falling edge of b and the restoring inverter that squares it both slow at 1.62 V more than the unstarved rising edge (b 170 to 202 ps and c 152 to 189 ps, against 84 to 102 ps and 64 to 81 ps rising, at 27 C). In edge_detector the reset path is one inverter longer than the set path. The driver's falling delay follows the slope of q's falling edge, which the pulsed pull-down makes with VDDL on its gate.
- The routed wiring roughly doubles the VDDL share of trim_delay. On the core schematic (code 4) the same stage moves by only −11 ps at 1.62 V, and the schematic meets the stretch with 37.7 ps at ss_hot and −42.6 ps at ss_cold.

A trim at 27 C and nominal supplies cannot remove any of this. The stretch needs the rising and falling paths of the VDDL blocks to share their dependence on VDDL, and the two VDDL columns (−56 ps at 1.62 V, +42 ps at 1.98 V) show that they do not.

## Attempts

Each attempt was simulated with `gatedriver/sim.py` (the decks of `make sim`) at the trim condition of tt, ss and ff and at the four corners, with the core extracted. The production procedure chose the code at each process. Attempt 4's row comes from the `signoff run` of the README's status table, which runs the same decks.

| Attempt | Change | Codes tt, ss, ff | Residuals (ps) | tt | ss_hot | ss_cold | ff_cold | Stretch |
|---|---|---|---|---|---|---|---|---|
| before | output PMOS 250 um | 2, 2, 2 | 19.1, 11.0, 28.5 | 19.1 | 49.4 | −97.8 | 21.9 | missed |
| 1 | output PMOS 280 um | 3, 3, 2 | 9.6, 4.9, −8.6 | 9.6 | 33.5 | −87.8 | −11.7 | missed |
| 2 | output PMOS 320 um | 4, 4, 4 | −3.7, −6.8, 1.4 | −3.7 | 11.7 | −87.6 | 1.1 | missed |
| 3 | matched starved stage on the rising path, output PMOS 400 um | 0, 0, 0 | 125.9, 106.2, 130.7 | 125.9 | 79.6 | −64.2 | 141.8 | missed |
| 4 | refresh, set and reset one VDDL stage after the input, skewed driver with output pair 120/320 um | 2, 3, 1 | −4.4, 1.6, −8.6 | −4.4 | 3.7 | −35.8 | −16.8 | met |

**Attempt 1.** The output PMOS went from 250 to 280 um (nf 28). A stronger pull-up leaves less skew for the trim to cancel, so the null moves to code 3, where the steps on either side are 35 and 32 ps instead of 77 and 35 ps, and the starved stage runs at more current. Every figure moved the right way, but ss_cold still missed by 7.8 ps. We ran every other row with `signoff sim` at the four corners (delay, short_pulse with its 40 mismatch samples, supply_step, powerup, function, power, distortion, bias_open), and all were met. Compared with 250 um, delay_fall at ss_hot grew from 2.366 to 2.380 ns, power at tt from 0.340 to 0.343 mW and the powerup gate peak from 16.8 to 16.9 mV. delay_rise fell from 2.236 to 2.201 ns, rise_time from 1.038 to 0.941 ns and the supply-step error from 90 to 82 mV.

**Attempt 2.** The output PMOS went to 320 um (nf 32), to see whether a null further up the scale (code 4, steps of 15 to 32 ps) would shrink the drift at ss_cold. It did not: the drift from the trim condition to ss_cold only fell from −93 ps (attempt 1) to −81 ps, because most of it comes from the unstarved stages and the edge detector, not from the starved delay. ss_hot fell to 11.7 ps. D at code 7 at the trim condition fell to 26 to 28 ps, so a die with mismatch could land beyond the top code. delay_fall at ss_hot grew to 2.397 ns. The other benches were not run for this attempt.

**Attempt 3.** The input inverter's NMOS (XA1) got its own starved source, fed by five mirror units of 1/1 um, and node a got a 1.5/1 um gate load like b. At code 2 both edges then see a starved stage with the same current and load, which should cancel the starved stage's dependence on VDDL. Its delay adds to the rising path, so the output PMOS went to 400 um to take that out of the skew. The layout is not redrawn here, so the extracted figures come from the extracted netlist with the six devices added by hand, without wiring of their own, and are an estimate. The rising starved edge on the routed node a turned out far slower than the starved edge on b. D at code 0 stayed above +106 ps at the trim condition, every process trimmed to code 0 with a residual above 100 ps, and the corners spread from −64 to +142 ps. On the core schematic the same change gave −80.9 ps at ss_cold. A first sizing with six units and the driver unchanged did no better (extracted D at code 0 at least +150 ps). The stage also adds six devices to the drawn core.

We kept attempt 1 until state refresh was built. It met every other row at every corner, moved only the driver, which is not drawn, and improved the worst trimmed distortion from −97.8 to −87.8 ps. Attempt 2 gained 0.2 ps over it at the cost of the top of the code range.

**Attempt 4.** State refresh rewrote the edge detector, and the set and reset paths were given equal depth at the same time. Before, set started one inverter after the input (inb) and reset two (inbb), so the reset path carried one more VDDL stage. Now inb comes from an inverter and inp from an always-on pass gate, and each pulse starts one VDDL stage after the input. On the redrawn core at ss_hot the pass gate took about 125 ps off the reset path inside the edge detector, but its load slowed delayed by 65 to 80 ps on both edges, and the read-back wiring added 4.4 fF to q and qb, which slowed the rising q by about 70 ps. The rising delay grew by 216 ps while the falling delay stayed where it was (a copy of the delay deck with the inner nodes saved, old and new extraction). The skew outgrew the trim window: every process trimmed to code 0 (D(0) = −27 ps at tt) and ss_cold read −163 ps. The driver's stages were then skewed towards the gate's rising edge (stage 1 NMOS 2 um and PMOS 3.2 um, stage 2 4.5/19 um, stage 3 30/52 um) and the output pair widened to 120/320 um, which keeps the falling delay at code 0 at ss_hot under 2.5 ns (2.445 ns). The null moved to codes 2 (tt), 3 (ss) and 1 (ff), and every corner met ±80 ps. Every row of both configurations was met in the same `signoff run` (the README's status table).

We keep attempt 4. The drift from the trim condition at ss, code 3, extracted core of the final design (the distortion deck through `gatedriver/commands.py` at each condition, one condition at a time, ps):

| Condition | ss_hot | ss_cold | 85 C | 0 C | VDDL 1.62 V | VDDL 1.98 V | VDDH 4.5 V | VDDH 5.5 V |
|---|---|---|---|---|---|---|---|---|
| D drift, attempt 1 | +28.6 | −92.7 | +36.9 | −20.0 | −48.9 | +35.8 | +34.0 | −23.5 |
| D drift, attempt 4 | +2.1 | −37.4 | +5.7 | −5.1 | −21.7 | +18.8 | +19.8 | −13.2 |

Every single-condition drift fell to about half or less.

## The drawn driver

Drawing the driver and the top cell moved the null towards code 0. The driver's extraction slowed its falling path by about 80 ps, and the top cell's q route slowed the rising path by 48 to 64 ps, so D = tpLH − tpHL rose by up to 80 ps and the trim chose codes 1, 1 and 0 on the leaves, with −110.6 ps at ss_cold. The rising path was sped up inside the driver, at the cost of some of the falling path that the driver_delay_fall row (1.2 ns) and the delay stretch (2.5 ns at ss_hot) both need (Design failures, Trim null moved towards code 0 by the drawn driver). The final stages are NMOS 3, 7 and 50 um and PMOS 3.2, 19 and 52 um, against 2, 4.5 and 30 um of NMOS before. The codes are back at 2 (tt), 3 (ss) and 1 (ff), `make trim VIEW=extracted` at each process gives:

| Process | D(0) (ps) | D(7) (ps) | Code | Residual (ps) |
|---|---|---|---|---|
| tt | −168.3 | 102.8 | 2 | 11.9 |
| ss | −225.4 | 79.6 | 3 | 10.7 |
| ff | −70.1 | 175.2 | 1 | 32.6 |

The window holds the null at every process with D(0) below zero and D(7) above it. At ff the fitted skew (280 ps) lies 17 ps above the starved delay of code 1, so the null falls at code 0.75 and the code-1 residual is the largest of the three. A trial copy of the top cell that tapped q at the down-shifter's spine, 9 um from the driver in place of 30 um, gained 16 ps on tpLH at ss_hot and moved D by about −10 ps (`signoff sim` of the delay and distortion benches at the four corners), which left ff's skew still 5 ps above code 1. It was not kept. The price is 12 ps of margin on the delay stretch (tpHL 2.488 ns at ss_hot) and 11 ps on the driver's own falling row (1.189 ns at ss_hot).

## The centred window

The lockout's series NMOS left the null at codes 1 (tt), 2 (ss) and 0 (ff), with D(0) = −41 ps and D(1) = +62 ps at ff, so ff had no code below its null. Per-stage times on the extracted macro at the trim condition (a copy of the distortion deck with the inner nodes saved, 50 % to 50 %) showed two causes:

- The driver's falling edge was the process-dependent part. n1, charged by the 3.2 um first-stage PMOS, rose 61 ps after q fell at ff, 127 ps at tt and 174 ps at ss, while the other stages moved by 40 ps or less. At code 2 D was 116 ps higher at ff than at ss. The codes 2 to 5 span 85 ps of D at ss and 63 ps at ff, so no shift common to all processes could bring both into that range.
- The latch's rising node was the slow part. q rose 389 to 473 ps after qb fell, through the 1 um latch PMOS, against 138 to 176 ps for q's fall after reset.

Each attempt below was first simulated on a copy of the flat extraction with the changed devices scaled in place (wiring of the old layout), through the decks of `make sim`: the distortion deck at every code at the trim condition of tt, ss and ff, the delay deck at the slow and fast corners, and the distortion deck at each corner with its process's code. The last row is the drawn design, from `signoff sim` of the delay and distortion benches and `make codes`.

| Attempt | Change | Codes tt, ss, ff | tt | ss_hot | ss_cold | ff_cold | tpLH, tpHL at ss_hot (ns) |
|---|---|---|---|---|---|---|---|
| before | | 1, 2, 0 | −25.5 | 26.7 | −46.9 | −65.0 | 2.344, 2.492 |
| A | set side fed from in, first driver PMOS 6.4 um, stage 3 PMOS 78 um and NMOS 35 um | 3, 3, 2 | 13.8 | 12.4 | −164.1 | 2.8 | 2.118, 2.311 |
| B | first driver PMOS 6.4 um, latch PMOS 1.5 um | 2, 2, 2 | −0.6 | 36.0 | −68.7 | −3.0 | 2.311, 2.451 |
| C (drawn) | first driver PMOS 6.4 um, latch PMOS 2 um, pulsed pull-downs 15 um, starved load 0.75/1 um | 4, 4, 2 | 6.4 | 34.9 | −39.5 | −15.0 | 2.185, 2.306 |

**Attempt A.** The 6.4 um first-stage PMOS alone took D(0) to −14, −17 and −9 ps at tt, ss and ff: the fitted skew became the same at the three processes within 10 ps, and stayed so in every later attempt. Feeding set from the input pin removed the trim stage's four unstarved inverters from the rising path, 270 to 350 ps. The falling path kept them, so D lost 95 ps per 0.18 V of VDDL and ss_cold fell to −164 ps (note Set pulse taken straight from the input, Design failures).

**Attempt B.** A 1.5 um latch PMOS took 142 to 155 ps off the rising path at every process and added 45 ps to the falling one at ss_hot, because the pulled-down node fights a stronger PMOS. The null stayed at code 2, and tpLH at ss_hot was 2.311 ns against the 2.2 ns target. D drifted by +27 ps at 85 C and by −16 ps at 0 C at ss, code 2.

**Attempt C.** At 2 um the latch PMOS cancels D's drift over temperature (−4 ps at 0 C and +5 ps at 85 C at ss, code 4), because q's rise then slows with temperature as much as the rest of the path. The pulsed pull-downs went from 12 to 15 um, which keeps the ratio at 7.5 to 1 and took 66 ps off tpLH and 79 ps off tpHL at ss_hot. The rising path was then fast enough to put the null at code 7, so the starved stage's gate load went from 1.5/1 to 0.75/1 um, which halves the starved delay (t(0) about 0.24 ns at tt) and takes 190 ps off tpHL at code 0. The window now spans D(0) to D(7) of 166 ps at tt, 193 ps at ss and 144 ps at ff. A gate load of 0.9/1 um moved ff to code 3 but left −46.6 ps at ss_cold, so 0.75/1 um was kept.

Drift from the trim condition at ss, code 4, drawn macro extracted flat (the distortion deck, one condition at a time, kit process section only, ps):

| Condition | ss_hot | ss_cold | 85 C | 0 C | VDDL 1.62 V | VDDL 1.98 V | VDDH 4.5 V | VDDH 5.5 V |
|---|---|---|---|---|---|---|---|---|
| before, code 2 | +17 | −57 | +18 | −12 | −29 | +24 | +25 | −17 |
| attempt C, code 4 | +25 | −50 | +5 | −4 | −15 | +12 | +33 | −29 |

VDDH is what is left. The rising q charges through a PMOS whose drive grows with VDDH, and the falling q is discharged through pull-downs whose gates stay at VDDL, from VDDH and against the other latch PMOS, so D falls by about 60 ps per volt of VDDH. ss_hot (4.5 V) and ss_cold (5.5 V) are therefore 75 ps apart at any code, which leaves ±40 ps a window of 5 ps for the residual at the trim condition. We found no change in the latch or the driver that moved this without giving up the temperature term or the delay.

## After attempt 1

Drift from the trim condition at ss, code 3, extracted core, output PMOS 280 um (ps):

| Block | ss_hot | ss_cold | 85 C | 0 C | VDDL 1.62 V | VDDL 1.98 V | VDDH 4.5 V | VDDH 5.5 V |
|---|---|---|---|---|---|---|---|---|
| trim_delay | −15.4 | −32.5 | +11.2 | −6.4 | −26.8 | +21.9 | 0.0 | 0.0 |
| edge_detector | −12.9 | −22.9 | +3.4 | −1.4 | −19.3 | +12.0 | 0.0 | 0.0 |
| level_shifter | +63.8 | −11.8 | +25.6 | −12.8 | +15.6 | −8.1 | +22.4 | −16.7 |
| driver | −6.9 | −25.6 | −3.5 | +0.5 | −18.5 | +9.9 | +11.6 | −6.8 |
| D | +28.6 | −92.7 | +36.9 | −20.0 | −48.9 | +35.8 | +34.0 | −23.5 |

The distortion with mismatch at the slow corners is in Mismatch at the slow corners.
