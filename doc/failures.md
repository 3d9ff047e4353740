# Design failures

## Latch started in the wrong state at ss

The first delay deck at ss showed no rising edge at the gate. The DC operating point had solved the latch with q high while the input was low, because the static pull-down is deliberately weaker than a fully-on latch PMOS, so both states are valid DC solutions. The gate was already high, so the first rising edge did nothing.

Fix: the delay, distortion, short_pulse, supply_step and function decks start with an input edge that sets the latch before anything is measured, and the power deck averages its second period only. The powerup bench shows the real start, where the weak pull-downs set the state while VDDH rises and the PMOS are still off.

## Starved delay too long for the trim window

With a reference diode of two units, the falling edge at the output of trim_delay lagged the rising edge by 0.78 ns at code 0 at tt. The zero of the distortion fell between codes 5 and 7, with steps under 20 ps there and no margin at code 7.

Fix: the reference diode was cut to one unit, which doubles the leg currents. At the output of trim_delay the falling edge now lags the rising edge by 0.34 ns at code 0 and by 7 ps at code 7.

## Skew too small after the mirror change

With the output PMOS at 250 um the skew without the starved delay was about 0.18 ns, so the distortion crossed zero near code 5 at tt, ss and ff. A small drift at a corner would have pushed the chosen code to the end of the range.

Fix: the output PMOS was cut to 200 um. The rising edge slows by about 70 ps, the fitted skew becomes 262 to 289 ps and the nulling code is 2 at every process. Rise time at ss_hot grew from 1.03 ns to 1.27 ns, well inside 2.5 ns.

## Falling edge lost with ibias open

With nothing driving ibias, the function pattern at tt missed all seven falling edges and left the gate at 5.0 V. Every leg of the starved stage mirrors the current into ibias, so with no reference the starved node had no path to vssl and b never fell. A keep-alive current was not used. To pass the 10 ns low pulse at ss_hot it would need about 17 % of the reference at tt, which would move the null towards code 0, where the steps are largest.

Fix: a bias-loss detector in trim_delay. One mirror unit holds a node low against a 0.42/8 um PMOS pull-up, and while the reference is below the pull-up current an NMOS shorts the starved node to vssl. The bias_open bench now misses no edge at any corner.

## Bypass switch shortened the trimmed delay

The first bypass switch was 1 um wide, like the starved stage's own switch. Its drain junction on the starved node shortened the falling delay at code 0 by 11.6 ps at tt and 10.4 ps at ss_hot, although the switch was off.

Fix: the switch was cut to the minimum width of 0.42 um. The shift at code 0 is now 2.4 ps at tt and 2.5 ps at ss_hot, and no code moves by more than 3 ps. The falling delay with ibias open grew from 1.25 to 2.02 ns to 1.30 to 2.16 ns over the four corners.

## Gate at VDDH when VDDH comes up without VDDL

With VDDL at 0 V both static levels are 0 V, so neither weak pull-down acts while VDDH ramps. The latch resolved at random and the third powerup instance (VDDL held at 0 V through the ramp) came up with its gate at VDDH at all four corners. It stayed there after VDDL returned, because the input was low and gave no edge.

Fix: a VDDL monitor in level_shifter that pulls q low through a 2 um NMOS while VDDL is absent. Its sense NMOS has its source and bulk on vssl, so the VSSH steps of the supply_step deck cannot trip it.

## Monitor slow to see a VDDL brown-out at ss_hot

The first monitor (sense NMOS 2/0.5 um, keeper 0.42/10 um, hold drive 0.42/1 um PMOS against 0.42/0.5 um NMOS) asserted hold at ss_hot only when a falling VDDL had reached 0.03 V, and 3.8 us after a collapse of VDDL in 100 ns. The diode leaker's current falls steeply as absent rises (2.4 nA at 1 V at ss_hot against 28 nA at 0 V), the hold drive tripped near 1.4 V (at tt), and at 85 C the wide sense NMOS still leaked enough to hold absent below that.

Fix: the hold drive was skewed to trip near 1 V (PMOS 0.42/4 um, NMOS 1/0.5 um), the sense NMOS was halved to 1/0.5 um and the keeper lengthened to 0.42/20 um. Hold now asserts at 0.25 V of VDDL at ss_hot and 2.2 us after the collapse, and at 0.45 to 0.61 V and within 1 us at the other corners.

## Short leaker diode delayed the hold at power-up

Cutting the last leaker diode to 0.42/4 um made the brown-out response about 1.5 times faster, but the late-VDDL instance's hold then reached 90 % of VDDH only at 1.2 to 1.4 V of VDDH instead of 0.98 to 1.14 V. The long gate of that diode is what couples absent to VDDH during a fast ramp. A MOS capacitor from present to VSSH did not bring the hold earlier either, because the hold's PMOS needs its threshold of VDDH in any case, and it raised the hold in the instances with VDDL present from 0.22 V to 0.46 V.

Fix: the leaker keeps three 0.42/20 um diodes and present has no added capacitance. Note that the kit's pfet_g5v0d10v5 has no model for L = 40 um, so a longer leaker must be built from devices in series.

## Routed core too slow for its delay share

The first extraction of the drawn core put in to q at 1.52 and 1.68 ns at ss_hot and 1.55 and 1.90 ns at ss_cold (`signoff sim signoff/core.toml core_delay`), against 0.87 and 1.05 ns for the schematic without wire loads. Every routed node carries 5 to 11 fF, which doubled the load of the 0.65/1.3 um inverters of trim_delay and of the edge detector's input pair. The trim chain's rising edge alone lost 0.26 ns.

Fix: a sizing sweep on the extracted netlist chose the trim chain's inverters and its unstarved PMOS at twice their width, the edge detector's input pair at three times, the NOR PMOS at 8 um and the pulsed pull-downs at 12 um. The drawn core now takes 1.12 and 1.22 ns at ss_hot and 1.09 and 1.39 ns at ss_cold.

## Extraction moved the null to the end of the window

With the resized core extracted, D was −20 ps at code 1 and +70 ps at code 2 at tt, so the skew sat next to t(1), one step from the edge of the trim window. The routed wiring slows the latch node that rises through its 1 um PMOS more than the one that falls through the pulsed pull-down.

Fix: the driver's output PMOS went back to 250 um, which takes about 90 ps off the gate's rising delay, and the starved stage's gate load XB3 was cut from 2 to 1.5 um, which shortens t(0) to about 0.37 ns and the core's falling delay at ss_cold by 0.12 ns. The null is now at code 2 at tt, ss and ff on the extracted core.

## Generated devices placed on the wrong instance

The first full layout failed LVS with two NMOS missing and the detector's devices wired into the edge detector. `magic::gencell` reuses the cell of an earlier device with the same parameters and then selects the new instance by a default name, which can pick an older instance. The script then moved the older one.

Fix: each kind of device is generated once with `magic::gencell_makecell`, and every instance is placed with `getcell` at the device's own origin and named with `identify`.

## Alternating gate contacts of the NOR PMOS

Drawn as one device with two fingers at L = 0.15 um, each NOR PMOS got one gate contact at the top and one at the bottom, because the generator alternates the contacts of short multi-finger gates. The top contact's wire then ran down across the source and drain wires.

Fix: each NOR PMOS is drawn as its two fingers, two devices of 4 um on one shared guard ring. LVS merges them back into the schematic's single device.

## Monitor node not found on the extracted core

The supply_step and powerup decks saved `v(xhigh.xcore.xshift.hold)`, which exists only in the schematic. On the extracted core the node is `xshift_hold` inside core, and ngspice stopped the run.

Fix: the decks keep the monitor's node with `.save` under both names and write it to a raw file beside the trace. `.save` passes over the name that the view lacks, where `wrdata` stops.

## Trimmed distortion beyond −80 ps at ss_cold on the drawn core

With the core extracted, the trimmed distortion at ss_cold read −97.8 ps against the ±80 ps stretch. Both slow corners run at 1.62 V while the trim runs at 1.8 V, and at 1.62 V the falling path through trim_delay and edge_detector slows by about 53 ps more than the rising path. The starved edge and the inverter that squares it sit on routed nodes, and the reset path is one inverter longer than the set path. At ss_cold the low temperature and the high VDDH add about −50 ps more.

Fix: partial. The driver's output PMOS was widened from 250 to 280 um, which moves the null to code 3 and reads −87.8 ps at ss_cold. The stretch is still missed (see Trimmed distortion across the corners).

## Null at code 4 left the ss_cold drift in place

An output PMOS of 320 um moved the null to code 4, on the idea that the starved delay carries the drift. The drift from the trim condition to ss_cold only fell from −93 to −81 ps, because most of it comes from the unstarved stages and the edge detector, and D at code 7 at the trim condition fell to 26 ps.

Fix: none. The 280 um PMOS was kept, which leaves D at code 7 above 66 ps.

## Matched starved stage on the rising path overshot the trim window

A starved stage for the rising edge (five mirror units under the input inverter's NMOS and a 1.5/1 um gate load on node a), with the output PMOS at 400 um to take its delay out of the skew, was meant to cancel the starved stage's dependence on VDDL. On the extracted netlist with the devices added by hand, the starved edge of the routed node a added more delay than the wider PMOS removed. D at code 0 stayed above +106 ps at the trim condition, and every process trimmed to code 0.

Fix: none, the stage was left out. A match would need nodes a and b to carry the same wiring, which is a layout change.

## Function pattern gave signoff nothing to see of mismatch

The first mismatch run of the function bench was not measured: all 20 samples at ss_hot gave 0 missed edges, and a count alone cannot show that the mismatch took effect.

Fix: the function and bias_open benches also print margin_v, the smallest distance by which the gate passed its rail level after an input edge, and the mismatch run reads it beside the count.

## Model's latch flipped on the time step, not on its path delay

The first model carried the latch as a state node that the set and reset thresholds (1 mV wide) charged through 5 ps. In the duty sweep at a 1 ns maximum step, codes 0 and 1 gave the same output duty and codes 2 to 7 another, so the flip landed on whichever time point followed the threshold. Widening the thresholds to 20 mV would have let the state integrate the tail of the threshold and flip about 130 ps early, by an amount that depends on the slope of each path's node and so on the code.

Fix: the model has no state node. While in is high the output switch follows the rising path's node, while in is low the falling path's, each through a 20 mV threshold that the solver can follow. The duty deck runs at a 50 ps maximum step, where the output duty repeats to 0.1 ps from one period to the next.

## Gate held at VDDH after a high input glitch

`make pulses` on the extracted core left the gate at VDDH with the input back low after a high pulse of 0.22 ns at in at ss_hot, and of 0.23 and 0.27 ns at ss_cold, until the end of each run 25 ns later. A switch held on shorts the converter's input through its inductor. At tt and ff_cold the shortest high pulse (0.22 ns) only gave a runt on the gate, which came back to VSSH. Low pulses of 0.78 to 1.31 ns at tt, ss_hot and ss_cold did the mirror image and left the gate at VSSH with the input high, which misses a cycle but is safe. The specification's shortest pulse is 10 ns, and it passes at every corner.

A rerun of the 0.27 ns case at ss_cold with the edge detector's nodes saved, outside the make targets, showed the cause. The rising edge gave a full set pulse, but the falling edge reached the reset NOR while its inverter chain was still settling from the rising edge, and the reset pulse peaked at 1.30 V instead of 1.62 V. That runt cannot pull q down against the latch PMOS at 5.5 V. qb was left at about 1.4 V with nothing driving it, because the static pull-down on qb is off while the input is low. The ss_hot case and the low pulses were not traced.

Fix: at first none, and a deglitch stage ahead of the edge detector was proposed. State refresh replaced that idea (next note).

## Stuck states after short pulses at every corner

A sweep of single pulses at the buffer's source (50 ps edges, 40 ns quiet) on the extracted core found more than the note above: high pulses of 0.10 to 0.30 ns left the gate at VDDH and low pulses of 0.6 to 1.3 ns left it at VSSH at every corner, with the input back at its idle level. Both latch states are DC solutions, and a pulse timed only by its chain ends whether or not the latch has flipped.

Fix: state refresh. A down-shifter reads the latch into hi and lo on VDDL, and the set and reset gates became AOI21, so a pulse lasts the chain's time and then until the latch reads the input's state. A latch left in the wrong state by a cut pulse fires its pulse again at once. The glitch bench (30 pulses from 0.05 to 3 ns) now ends every pulse with the gate at the input's level, at every corner and on 20 mismatch samples at each slow corner.

## Equal-depth edge detector pushed the null past code 0

The refresh rewrite also gave set and reset equal depth (inb from an inverter, inp from a pass gate). On the redrawn core every process then trimmed to code 0, with D(0) = −27 ps at tt and −163 ps at ss_cold. The reset path had lost its extra inverter, the pass gate's load slowed delayed on both edges, and the read-back spines added 4.4 fF to q and qb, which slowed the rising q through its 1 um PMOS. At ss_hot the rising delay grew by 216 ps and the falling delay not at all.

Fix: the driver's stages were skewed towards the gate's rising edge and its output pair widened to 120/320 um. The null is now at code 2 (tt), 3 (ss) and 1 (ff), the trimmed distortion lies within −35.8 to 3.7 ps, and the falling delay at ss_hot is 2.445 ns.

## Brown-out response slowed by the monitor's wiring

With the first two leaker diodes cut to 0.42/2 um, hold asserted within 0.60 us of a VDDL collapse at ss_hot on the schematic but only after 1.37 us on the extracted core, past the 1 us of the brownout row. The node absent carries about 28 fF of routed wiring (it runs from the sense NMOS in the edge-detector band to the leaker rows at the top), which the leaker's 0.11 uA at ss_hot must charge by about 1 V.

Fix: at first XM3 and XM4 at 0.42/1 um and XM5 at 0.42/10 um, which gave 0.61 us at ss_hot with 0.26 to 1.06 uA of leaker current. The next note replaced it.

## Monitor never asserted at VDDH 4.5 V and 0 C

`make corners` ran the new brownout bench at the crossings, and at sf_strong_cold and ss_low_cold (VDDH 4.5 V, 0 C) the gate stayed at VDDH through the whole 3 us outage. Three diodes in series can lift absent only to about VDDH minus three PMOS thresholds, near 1.1 V there, which is not above the trip of the hold drive. The signoff corners never combine 4.5 V with 0 C, so they did not show it.

Fix: the leaker is two diodes of 0.42/20 um. Hold now asserts within 0.37 us of a collapse at the signoff corners and within 0.41 us at every crossing, the leaker draws 0.30 to 0.84 uA (less than the short three-diode leaker at ff_cold), and the late-VDDL powerup instance still peaks at 18 mV.

## Two 5 V NMOS on one guard ring

The first placement of the down-shifter put its NMOS XH1 on a shared guard ring with the monitor's sense NMOS XM1, 2.13 um apart. DRC (hvntm.2, once in KLayout and twice in Magic) failed, because each 5 V NMOS carries its HV n-implant 0.73 um around its centre, which left the two implants 0.67 um apart against the rule's 0.7 um.

Fix: XM1 keeps its own guard ring, 2.7 um from XH1, which leaves the two tap rings 0.28 um apart (the tap rule is 0.27 um).

## Glitch train gave signoff nothing to see of mismatch

The first mismatch run of the glitch row was refused by signoff: all 20 samples at ss_hot printed the same stuck count and the same widest dropped pulses, because the widths come from a fixed list, so nothing showed that the mismatch took effect.

Fix: the glitch bench also prints runt_high_v and runt_low_v, the furthest the gate went on a pulse that it did not pass, which varies continuously from sample to sample.

## Supply current read through the integrator's ringing

The first idle figures read −0.63 to 3.5 uA from VDDH with the input static, where the leaker alone draws 0.26 to 1.06 uA. Under trapezoidal integration the current of an ideal source that feeds the 10 pF load alternates by about ±480 uA from one time point to the next. Interpolating it onto an even grid before averaging kept part of that ringing.

Fix: the idle bench averages each supply current with the trapezoidal rule on the simulator's own time points, where the ringing cancels, and its test feeds a trace that alternates by ±400 uA.

## Driver's falling edge over its row once drawn

The first drawn driver took 1.247 ns from q falling to the capacitor falling at ss_hot (`signoff sim signoff/driver.toml driver_alone`), against 1.12 ns for the schematic and the 1.2 ns of the driver_delay_fall row. About 60 ps came from the generated devices themselves, whose metal-covered strips couple to their gates (3 fF on n1, 11 fF on n2, 51 fF on n3 before any wire), and about 20 ps from the wiring. n1 is the most sensitive node, at about 6 ps/fF, because XP1 is only 3.2 um wide.

Fix: small devices lined up on the channel side, each stage's output run in metal 1 down the gap to the next stage, metal 2 only as stripes over the strips and never as plates over gates, and the output strap split per row to stay off the n3 bus. That gave 1.206 ns. XN2 was then widened from 4.5 to 7 um (the final sizes are in the last note of this group).

## Guard rings and implants in the drawn driver

- Shared guard rings of unequal devices put their tap contacts off each other's grid (licon.2). Fix: separate rings 0.6 um apart, and only the equal XP4 groups abut.
- Two 5 V NMOS on one ring put their HV implants 0.68 um apart, under the 0.7 um rule (hvntm.2). Fix: the NMOS never share rings.
- A 0.26 um via1 on the generator's 0.23 um strip lacked metal 1 overhang (via.5a in Magic). Fix: a 0.26 um metal 1 cover under each via column.
- A metal 3 strap edge sat flush with the first via2 column (met3.4). Fix: the strap runs 0.1 um past it.
- Lowering the PMOS row over the deep n-well's edge left a notch in the n-well (nwell.2a, hvi.5, nwell.5a, nwell.8). Fix: the row's n-well spans the full ring width.
- A top deep n-well margin of 1.1 um broke the 0.76 um spacing of MV diffusion to p-tap (diff/tap.20). Fix: 1.5 um.
- The generated NMOS reaches 0.325 um past its ring line, not the 0.145 um that the core's script assumes, so the deep n-well came within 2.82 um of the cell's edge. Fix: the script reads the overhang from the generated cell.

## Trim null moved towards code 0 by the drawn driver

With both leaves extracted, the trim chose codes 1 (tt), 1 (ss) and 0 (ff), where the schematic driver had given 2, 3 and 1. At ss_cold the held code 1 left −110.6 ps, past the ±80 ps stretch, because the starved delay drifts most at low codes. The extraction had slowed the driver's falling path, which lifts D = tplh − tphl by about 80 ps.

Fix: the rising path was sped up. XN3 went from 30 to 44 um, which centred the null but put the driver's falling edge at 1.21 ns, so XN2 went to 7 um, which took the null back to codes 1, 2 and 0. XN1 (and the dummy's XDN) then went from 2 to 3 um, which gave codes 2, 3 and 1 on the leaves. Each run was the distortion and delay benches at the four corners with the driver rebuilt and extracted.

## q route in the top cell slowed the rising edge

The first top cell ran q and qb to the driver on metal 3 straight over the core. With every whole-circuit bench on the top cell extracted flat, tplh grew by 55 to 78 ps against the two leaves alone (tt to ss_hot), and the null moved back by about 40 ps. The flat extraction holds 2.7 fF more on q and 3.9 fF more on qb, and q rises through the 1 um latch PMOS at about 20 ps/fF. The latch's own vssh return also crossed the core on metal 3 right over the q track of the hv_bot channel.

Fix: q, qb and the latch's vssh return cross the core on metal 4, which gained 10 to 15 ps. The rest is the via stacks and the line itself, so the models configuration lists the top cell too and every whole-circuit bench runs on its flat extraction. XN3 went to 50 um, which gives codes 2 (tt), 3 (ss) and 1 (ff) on the macro, tphl 2.488 ns at ss_hot (the stretch is 2.5 ns) and 1.189 ns for the driver alone.

## Model bench's core run loaded by a copy of the first stage

With the drawn driver, d_error_ps read 70.1 ps at ss_cold, past its 60 ps. The model's D was 50 to 70 ps below the circuit's at every code. The core's block run (core_delay) loads q with a schematic copy of the first driver stage, and the drawn driver's input slowed q's rise by 36 to 43 ps more (tt to ss_cold), which the model could not see.

Fix: the block run is now core_loaded, in to q inside the whole macro at codes 0 and 7, so q carries the top cell's route and the drawn driver. d_error_ps is 38.3 ps at ss_cold.

## Model runs simulated the transistors

Once the models configuration listed the top cell, signoff's netlist defined bondpadgatedriver as the macro's extraction. The model bench put that netlist ahead of the Verilog-A wrapper, which defines a subcircuit of the same name, and ngspice took the first. Every model run simulated the transistors, d_error_ps and model_delay read 0 at every corner, and signoff passed both rows. The planted fault msb_switch_grounded showed it, because it no longer failed d_error_ps.

Fix: decks in the model view leave signoff's netlist out, and the agreement fails when the model's figures equal the circuit's exactly.

## Top cell's pins off the core

The first top cell passed DRC but LVS found every pin of the core's side unconnected. Its via2 were drawn 0.2 um square, the size of the cut, while Magic draws a contact with its enclosure, so no cut was written. Fix: 0.28 um via2 and 0.32 um via3.

## Leaves with generated devices of the same name

Both leaves hold generated devices of the same parameters, which the generator names alike. Read from their two .mag folders, Magic renamed one of the two definitions on loading, so the top cell would have carried two names for one device. Fix: the top cell reads each leaf from its GDS, with `gds noduplicates` keeping the definition already read.

## Lockout released for a moment on a fast VDDH ramp

The first detector, with nothing but the filter capacitor to give it a start state, let ok rise to 1.5 V while VDDH ramped through 1.4 to 1.6 V at 2.75 V/us (ss_cold, schematic). The comparator's output d is pulled up by a quarter of the divider current, a few nA at that VDDH, so it lagged the ramp. The shaper then raised e, d2 went low, and the filter's fast pull-up charged f.

Fix: a capacitor from e to vssh (XCE) holds the shaper's output low while d lags, and the filter capacitor holds f low. The highest ok on the same ramp fell to 0.5 to 0.7 V, where the driver cannot lift the gate. A later trial put the filter capacitor on d itself, so that it would set the filter time alone. It held d low on the ramp and let ok rise to 1.3 to 1.8 V, so the capacitor stayed after the shaper.

## Release lagged a fast VDDH ramp

With 9 Mohm in the divider and only the poly's and the sense device's capacitance on the tap, the tap lagged the supply by about 200 ns. On a 2.75 V/us ramp the lockout released at 4.64 V at ss_cold, against 4.09 V on a slow sweep, which would have eaten most of the power-up row's 200 ns at ss_cold.

Fix: a 2 by 2 um PMOS capacitor from the tap to vddh (XCT) carries the ramp to the tap. The same ramp releases at 4.39 V (schematic).

## Poly divider solved at thousands of volts

With the divider drawn as 22 segments of 60 um, 5 of 20 mismatch samples at ss_cold (schematic, uvlo bench) ended with the divider's inner nodes at hundreds to thousands of volts, and the lockout stuck asserted or stuck released for the rest of the run. The kit's 2 kohm/sq poly model is a resistor whose value falls with the voltage across it and turns negative beyond about 7 V per um of length, so a node joined only by resistors has a second, false solution. The release's switch kicked h to −0.16 V, and the step that followed landed there. Gear integration, a relative tolerance of 1e-4, a 1 ns largest step and a capacitor on h each cleared some of the samples but never all.

Fix: each of the three resistors is one snake device, so every node of the divider also holds a transistor. All 40 samples ran (schematic). The project's tool notes warn of false operating points of hundreds of volts with this model.

## Lockout's assert below 2.8 V at the skewed hot crossings

`make corners` on the first drawn lockout found the assert at 2.71 V at sf_weak_hot and 2.72 V at sf_strong_hot, below the 2.8 V floor of uvlo_assert, with 3.73 V at fs_strong_cold at the other end. The sense NMOS (2/1 um) ran in weak inversion at about 0.03 uA per square, where its gate voltage falls by about 1.7 mV/K, and the divider multiplies the tap by 3, so the assert fell by 6.8 mV/K (3.64 V at ss_cold, 3.06 V at ss_hot).

Fix: the sense device is two 0.42/20 um NMOS in series, which carry about 6 uA per square at the trip, near the density at which an NMOS's gate voltage holds over temperature (11 uA per square between 0 and 85 C at ss). The divider went from 900, 360 and 60 um to 592, 622 and 118 um to put the assert back near 3.4 V. On the schematic, with the lockout alone on a slow sweep, the assert spans 3.14 to 3.52 V over the four corners and sf, fs and ff at 0 and 85 C, against 2.75 to 3.76 V before, and ss_hot and ss_cold differ by 0.16 V in place of 0.60 V.

## Long sense NMOS delayed the release on the power-up ramp

With the sense pair at 0.42/40 um, the tap carried about 50 fF of gate against the 12 fF of XCT, and the divider lagged the VDDH ramp again. The powerup row failed at every corner: the gate reached 90 % of VDDH 206 to 480 ns after VDDH passed 4.5 V (signoff run, extracted macro), and on the lockout alone (schematic) the release on a 1 us ramp came only as VDDH reached its final level or after it.

Fix: XCT grew to 36 um2 of gate (about 108 fF), so the tap follows the ramp again. On the lockout alone (schematic) the release on the same ramp moved back to 3.9 to 4.1 V, before VDDH reaches 4.5 V at every corner.

## Filter thinned by the larger tap capacitor

Once XCT held the tap to VDDH, the tap followed a dip of VDDH as fast as it followed the ramp, and the divider's own lag no longer added to the filter. In the full `signoff run` after the fix above, the uvlo_filter row read 101.67 ns at ff_cold on the extracted macro: the 100 ns dip to 2.5 V was ignored and the 140 ns dip was not, so the row was met by the bench's step and not by the design. The schematic at ff_cold and tt let only the 60 ns dip pass (`signoff sim --schematic`).

Fix: the filter capacitor XCF went from 5/5 to 10/5 um, twice the gate area on f. The same benches then ignored dips of 140 ns on the schematic at ff_cold and tt, and of 180 to 300 ns on the extracted macro over the four corners. With the Gear integration adopted after this (next note), the schematic at ff_cold ignores only the 100 ns dip, while the extracted figures stayed at 182 to 302 ns. The cell grew by 2.4 um in height, inside the space that the macro already gave it.

## Mismatch samples that ngspice could not finish

Three full runs of the lockout each voided one or two mismatch runs, so their rows failed as undecided. The CI run with XCT at 2/2 um stopped the uvlo bench at ss_cold sample 17 on a time step too small at the initial time point, with no cause in the log. The run with XCF at 10/5 um voided short_pulse and glitch at ss_hot sample 13 with `6.02611e+275, 2 out of range for ^` in the body resistor of one divider resistor, and the uvlo bench at ss_cold sample 7 on a time step too small at 41.38 us, 80 ns after the dipped lockout's 800 ns dip ended. Rerunning the decks that signoff wrote, with its start-up file, gave the same errors.

Cause: the kit's poly resistor lowers its resistance by 0.1 % per volt across it, so above about 1 kV it turns negative. ngspice's first Newton pass for the operating point stepped a divider node that far, and the resistor's square term overflowed. ngspice then found the right operating point by gmin stepping, but the error line voids the run. The transient stop was not traced further.

Fix: the macro's configuration passes `noopiter` to every simulation, so the operating point starts from gmin stepping, and the uvlo bench integrates with Gear's method. In copies of the three decks, noopiter removed the overflow and left the same operating point, and Gear let the uvlo run finish (a maximum step of 5 ns did too). The full `signoff run` that followed ran every sample. Sample 17 at ss_cold was not rerun on the old design.

Only partly fixed. gmin stepping can reach the model's false solution too: the schematic run of the status table (`signoff sim --schematic`) voided short_pulse and glitch at ss_cold sample 19, where the operating point put the tap at 4307 V and a at −210 V, with the lockout asserted, and the transient then stopped at 1.3 ns. Without noopiter that sample starts right, and copies of the short_pulse deck on the schematic at ss_hot and ss_cold, 20 samples each, failed only in that one case. A false operating point leaves the lockout asserted and the gate low, which every row with the input high would show. What would remove the false solutions is a junction on every divider node, so that no node can stand far outside the supplies: tap and h have none towards vddh, and a and tap none towards vssh. That needs four more devices in the drawn cell and was not done.


## False divider state removed with clamps

The signoff runs use the kit's combined models, in which the 2 kohm/sq poly's body resistance falls with the voltage across it and reaches zero at about 7 V per um of length (4.1 kV across XRT). Beyond that the resistor carries a bounded current against the voltage, so a node that only poly and MOS gates reach has a second DC solution kilovolts away. The head resistors inside the model are linear, so the resistors' inner nodes follow their terminals. In the schematic run at ss_cold sample 19 the tap sat at 4307 V and a at −210 V. Of the divider nodes, a had a junction only towards vddh (XPD's drain), h only towards vssh (XNH's drain), and the tap none at all.

Fix: an off 5 V MOS from each open side to its rail (XJA from a to vssh, XJTN and XJTP from the tap to vssh and vddh, XJH from h to vddh), each 0.42/0.5 um with gate and source on the rail. Every node then lies within a junction drop of the supplies, where each resistor stays positive and the divider has one solution. Their leakage is under 0.2 nA at 85 C (ff, 2.5 V across), which moves the tap by less than 0.5 mV. All 20 schematic samples of short_pulse and glitch at ss_cold now run without noopiter, and the tap starts at 2.40 V in sample 19. Every bench of the macro at ss_cold and ff_cold and 20 samples of short_pulse and glitch at ss_hot and ss_cold (extracted) also ran without it, so the configuration no longer passes it.

## Kit diodes moved the tap

The first clamps were the kit's pw2nd_11v0 and pd2nw_11v0 diodes of 0.45 by 0.45 um. On the lockout alone at ff_cold the tap settled at 2.23 V in place of 2.43 V, and the uvlo bench (schematic, without noopiter) asserted at 4.23 V at ss_cold. The diodes' series resistance is given per area in m2 while the area is given in um2, so each comes out at about 3 nohm. The rounding error across that conductance put about 0.1 uA of false current into the tap, and the operating point moved by up to 0.2 V when a 0 V source was added beside the diode.

Fix: MOS junctions in place of the diodes, whose junction model has no series resistance. The tap then reads 2.435 V with and without each clamp.

## Lockout rows read one instance's threshold against the other's gate

The uvlo bench first took the highest gate voltage of both instances while VDDH was below the assert of the instance with the input high. Under mismatch each instance has its own lockout, and at ss_hot two samples showed the toggled instance's gate at VDDH 0.1 V below the other's assert, its own lockout not yet asserted.

Fix: the toggled instance's assert is read from its last falling edge before VDDH turns back up, and the row takes the lower of the two asserts.

## Trim null moved by the lockout's series device

The lockout acts on the driver's first stage, which became a NAND of q and ok with an 8 um NMOS in series with the 3 um q device. The extra series resistance slowed the gate's rising edge by 47 ps at ss_hot (tplh 2.30 to 2.35 ns) and lifted the fitted skew by 29 to 36 ps, so the trim now chooses codes 1 (tt), 2 (ss) and 0 (ff) where it chose 2, 3 and 1 (`make codes`, extracted macro). The trimmed distortion is −65.0 ps at ff_cold at worst, inside the ±80 ps stretch by 15 ps, and ff sits at the end of the window.

Not fixed. A wider series NMOS, whose gate is the static ok, would win back part of the skew, but speeding the rising path by widening the later stages loads n2 and slows the falling edge, and tphl at ss_hot is already 2.496 ns against the 2.5 ns stretch.

## Bond-wire figure worse with the lockout drawn

`make bond_wire` on the macro with its lockout found a largest inductance of 1.09 nH at tt and 6.14 nH at ss_hot, where the macro before the lockout gave 1.98 nH and at least 10 nH. With 2 nH at ff_cold VDDH − VSSH on the die peaks at 6.43 V after a rising gate edge, against 6.15 V before. The same deck at ff_cold with 2 nH on the schematic gives 6.05 V with the lockout, without it (ok tied to vddh) and for the macro before it, so the change comes from the drawn cells. The flat extraction holds 284 fF more between vddh and the substrate and 232 fF more between vddh and vssh, mostly the lockout's deep n-well and its n-well ring, which lie under the whole 2190 um2 cell. In a copy of the flat netlist with the vddh-to-substrate capacitance scaled back to the old macro's, the peak returns to 6.14 V, and with only the vddh-to-vssh capacitance scaled back it stays at 6.46 V. The substrate is vssl, bonded on its own wire, so the new capacitance couples the two supply pairs' ringing. Runs of the deck at ff_cold, 2 nH, on both extractions, both schematics and the two scaled copies, outside the target. On the final lockout (XCT 3/12 um, XCF 10/5 um, 2510 um2) the target gives 1.09 nH at tt, 5.84 nH at ss_hot and 6.44 V at ff_cold with 2 nH.

Not fixed. The figure is a datasheet statement and no row holds it. Drawing the divider over the substrate would shrink the deep n-well, but would put the divider's own capacitance on vssl, whose bounce the lockout must not see. Damped decoupling on the die would move the figure too, and needs about 100 pF (design review R22).

## Set pulse taken straight from the input

To take the trim window's null off code 0 at ff, the set side of the edge detector was fed from the input pin instead of the trim stage's output, which removes the stage's four unstarved inverters from the rising path. On a copy of the flat extraction with the two gates of the inb inverter moved to in, the rising delay fell by 270 ps (ff) to 350 ps (ss) at the trim condition. The falling path then carried four VDDL stages that the rising path no longer had, so D fell by 95 ps between VDDL 1.8 and 1.62 V at ss, and with the code held the trimmed distortion at ss_cold read −164 ps (the distortion deck at ss, 27 C and the four corners, with the first driver PMOS at 6.4 um and stages 3 re-skewed to centre the window).

Fix: the set and reset paths keep the same VDDL stages. The rising path was sped up in the latch instead, with a 2 um latch PMOS, 15 um pulsed pull-downs and half the starved load (Trimmed distortion across the corners, section The centred window).

## Lockout's supply line on the latch's vssh crossing

The 2 um latch PMOS and the 5 um pull-down fingers made the core 2 um taller and raised q by 2 um. The driver is placed level with q and the lockout under the driver, so both moved up, and the lockout's vddh line on metal 4 came to lie on the latch's vssh return, which crosses the core on metal 4 at a fixed height. The macro's LVS found vddh and vssh shorted.

Fix: the top cell places the lockout no higher than 1.5 um below the latch's vssh crossing, which puts it back where it was before the change.

## Centred window still drifts with VDDH

With the window centred, the trimmed distortion at ss_cold is −39.5 ps at the nominal die, inside the ±40 ps of the project's row by 0.5 ps, and 17 of 20 mismatch dies there miss it, at −67.3 to −36.5 ps (`make mismatch`). D falls by about 60 ps per volt of VDDH, because the rising q charges through a PMOS whose drive grows with VDDH while the falling q is discharged from VDDH, against the other latch PMOS, by pull-downs whose gates stay at VDDL. ss_hot (4.5 V) and ss_cold (5.5 V) are therefore about 75 ps apart at any code, and the null at ss lies midway between codes 3 and 4, so the dies split between them.

Not fixed. The 2 um latch PMOS removed the temperature term, and the wider pull-downs that would weaken the fight also load set and reset on both edges. The stretch (±80 ps) is met on every die.
