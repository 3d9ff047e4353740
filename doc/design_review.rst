Design review
=============

The plan was reviewed against the requirements before any circuit existed, and R1 to R9 were fixed in the plan before design started. The first circuit was then reviewed by reading its netlists and running its decks with one change each (R10 to R13), and the plan for the drawn core and the model by hand calculation (R14 to R16). The drawn core was reviewed by running cases held out from the project's benches on its extraction (R20 to R22, R22 covered once the whole macro was drawn), and the plan for state refresh, the drawn macro and the undervoltage lockout by hand calculation (R17 to R19). The drawn macro with its lockout was reviewed by running held-out cases on its flat extraction (R25 to R27). The last column names the test or run in this repository that covers each finding. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_hot the first budget gave a starved delay of 0.55 ns against a skew of 0.20 ns. No base leg gave both steps under 100 ps and D(7) > 0, so every process trimmed to code 7 and ff_cold missed ±200 ps.
     - serious
     - Base leg of 3 units, the skew placed between the starved delay at codes 6 and 1 at tt, ss and ff, and a search that stays within codes 0 to 7 and fails at an end code with its residual outside the limit.
     - The distortion bench, which prints d0_ps < 0 < d7_ps at the trim condition. On the drawn macro with the centred window the fitted skew is 98 ps at tt, 117 ps at ss and 106 ps at ff, against the window between t(6) and t(1) of each process (79 to 178 ps at tt, 92 to 207 ps at ss, 68 to 154 ps at ff), from ``make codes`` (README), so the null lies at codes 4, 4 and 2. Before the window was centred the skew was 219 to 280 ps and ff trimmed to code 0. With the driver still a schematic the skew was 201 to 240 ps, inside every window. The trim tests with a known a + b/I law and an out-of-range law that must fail.
   * - R2
     - About 30 us of simulated time per run, most of it in 4 us decks, would cost about an hour for one extracted function run and break CI's limit once faults rerun it.
     - serious
     - function cut to 0.8 us and power to two 1 MHz periods, a maximum step in every deck, faults aimed at short rows only, and each bench's CPU time recorded.
     - The CPU column of the README's bench table, and the wall time of each CI run (127 s for ``.ci/run`` in a fresh clone with the core extracted and the four planted faults).
   * - R3
     - A drawn core with every NMOS in the common p-substrate would short vssh to vssl, fail LVS, and make the ground-step row impossible to simulate.
     - serious
     - vssl is the substrate, and the 5 V NMOS sit in an isolated p-well on vssh. The schematic ties every 5 V NMOS bulk to vssh.
     - LVS of the drawn core in ``signoff run signoff/core.toml``, with vssh and vssl as separate pins, and the no_deep_nwell fault there, which leaves the deep n-well out and must fail LVS. The supply_step bench steps vssh alone on the extracted macro.
   * - R4
     - With vssh 0.5 V above vssl at ss_cold, a 1.62 V pulse leaves about 0.2 V of overdrive on the pulsed pull-down, so switching under that offset could not be promised.
     - serious
     - Switching is specified with the grounds together, and the largest offset at which the gate still follows is to be measured for the datasheet.
     - supply_step (input static). ``make offset`` measures the largest offset at which the gate follows (0.516 V above VSSL at ss_cold, extracted macro).
   * - R5
     - An odd driver turns the fast falling latch node into the gate's rising edge, so the skew is negative and no falling-path code can cancel it.
     - serious
     - Four driver stages fed from q.
     - d0_ps < 0 < d7_ps in the distortion bench at every process.
   * - R6
     - Steps of 100 ps and ±40 ps of drift cannot meet the ±80 ps stretch.
     - minor
     - The stretch needs steps of at most 60 ps near the chosen code and drift within ±30 ps.
     - distortion_trimmed_stretch. Missed on the first drawn core at ss_cold with −87.8 ps after three recorded attempts, and met by the fourth (state refresh with set and reset at equal depth, and a skewed driver): −35.8 ps at worst at code 3, drift of about −37 ps from the trim condition, and −55.5 ps at worst on 20 mismatch samples at ss_cold (note Trimmed distortion across the corners, ``make mismatch``).
   * - R7
     - Interpolation of the 1/(n + code) law read as interpolation in delay lands up to one code away.
     - minor
     - Each code is converted to its current, D is fitted as a + b/I, and the nulling current is rounded to a code.
     - The trim test on a law where interpolation linear in code picks another code.
   * - R8
     - 35 mA into 11 pF gives at least 1.13 ns of edge, not 1.2 ns.
     - minor
     - Budget corrected to 1.0 to 1.4 ns.
     - rise_time and fall_time, 0.59 to 0.94 ns over the corners with the core extracted and the output pair at 120/320 um.
   * - R9
     - A model whose falling delay is a + K/(3 + code), fitted from one core run at code 0, leaves K free. With K = 0 it matches at code 0 and passes a code-0 delay row, while at code 7 the transistors are about 0.25 ns faster, a 12 % error, and the duty sweep shows one curve for all eight codes.
     - serious
     - a and K come from core runs at codes 0 and 7, and the model bench compares the model with the transistors at both codes and reports the largest error.
     - The model bench in ``signoff run signoff/bondpadgatedriver.toml``, which fits a and K from the core's delay inside the extracted macro at codes 0 and 7 and compares at codes 0, 3 and 7: model_delay 2.64 % at worst (ff_cold), with k_fall 1.13 to 1.66 ns across the corners. tests/test_model.py (a known law recovered, a doubled delay caught, codes in the wrong order failing).
   * - R10
     - With nothing driving ibias the starved stage had no path to vssl, so the function deck at tt missed all seven falling edges and left the gate at 5.0 V. A boost switch held on shorts the converter's input through its inductor.
     - serious
     - A bias-loss detector in trim_delay: one mirror unit against a 0.42/8 um PMOS pull-up, and a minimum NMOS that shorts the starved node to vssl while the reference is below the pull-up current (0.74 to 2.2 uA).
     - The bias_open bench (the function pattern with ibias open) and its own row, 0 missed edges at every corner on the extracted macro.
   * - R11
     - With VDDL at 0 V (so the input low too) and VDDH ramping, neither weak pull-down was on and both powerup instances came up with the gate at 5.0 V.
     - serious
     - A VDDL monitor in level_shifter that holds q low through a 2 um NMOS while VDDL is below about 1 V, with a leaker from VDDH that the power bench counts (28 to 111 nA at first, 0.30 to 0.84 uA after R21).
     - The third powerup instance, whose VDDL stays at 0 V through the VDDH ramp and then ramps up, in gate_peak_v. 0.025 V at worst on the extracted macro.
   * - R12
     - settle_ns compared the gate with 90 % of the momentary VDDH, which the gate tracks during the ramp, so it read 0 at every corner.
     - minor
     - settle_ns holds the gate against 90 % of the final VDDH. A gate that never gets there reads the rest of the trace, which fails the row.
     - tests/test_figures.py (a gate at 95 % of the ramp, and a gate that never rises). powerup_high now reads 82 ns at ss_cold and ff_cold.
   * - R13
     - At ff, 85 C, VDDH 4.5 V, a VSSH step of −1.25 V turned both pulsed pull-downs on, both latch nodes fell together, and flips still read 0 because q − qb kept its sign.
     - serious
     - flips also counts every interval in which |q − qb| falls below half of VDDH − VSSH.
     - tests/test_figures.py (a trace where both nodes collapse together, and one that sags but stays above half the swing). ``make steps`` finds the largest VSSH step that both latches survive (1.047 to 1.156 V, extracted macro).
   * - R14
     - A monitor sensing vddl against vssh sees only 1.12 V with VDDL at 1.62 V and VSSH 0.5 V up, and at ss_cold it would assert and flip the high instance's latch.
     - serious
     - The monitor's sense NMOS is a 5 V device on the substrate with its source on vssl, drawn outside the isolated p-well, and releases at a VDDL of 0.95 to 1.07 V.
     - supply_step at every corner on the extracted macro, 0 flips, with the monitor's hold node saved in the deck.
   * - R15
     - A keep-alive current into the reference small enough for the trim swallows the 10 and 20 ns pulses with ibias open, and one large enough to pass them (17 % of the reference at tt) moves the null towards code 0.
     - serious
     - The bias-loss detector of R10, which adds 2.4 ps or less to t(code) while ibias is driven.
     - bias_open at every corner, and the trim table of the README from ``make sim``.
   * - R16
     - Fitted through codes 0 and 7, a model whose falling delay is linear in the code misses t(3) by about 134 ps at tt, and one that ignores the code by up to 168 ps. That is 6 to 10 % of the delay, inside model_delay's 10 %, so the per-cent row alone cannot see a wrong trim law.
     - serious
     - The model's falling delay is a + K/(3 + code), and the model bench also compares the distortion D of the model and of the transistors at codes 0, 3 and 7, code 3 held out of the fit. The project's own row d_error_ps holds the largest difference within 60 ps.
     - The model bench in ``signoff run signoff/bondpadgatedriver.toml`` at every corner on the extracted macro: d_error_ps 38.3 ps at worst (ss_cold) and model_delay 2.64 % (ff_cold). tests/test_model.py (a known law recovered, a doubled delay and swapped edges caught). The msb_switch_grounded fault, which moves the fitted k_fall (1.66 to 1.29 ns at ss_cold) and fails d_error_ps with 100.9 ps at ss_cold.
   * - R17
     - A lockout whose assert threshold is bounded only through its release and hysteresis may assert at 4.15 V. At ss_hot the specification's 0.5 V step takes VDDH − VSSH from 4.5 to 4.0 V, the gate falls 4 V from its rail and the latch fights the set pulse.
     - serious
     - The lockout (cells/uvlo.spice) compares the gate voltage of a 0.42/40 um NMOS, biased near the density at which that voltage holds over temperature, with a tap of a 9 Mohm poly divider under a PMOS diode, so it needs no reference. The divider puts the assert near 3.4 V at tt, and shorting its bottom 118 um resistor while locked out gives about 0.6 V of hysteresis.
     - The uvlo bench (VDDH ramped up in 1 us, then swept from the corner's level to 2 V and back in 20 us each way, input high and at 1 MHz) and the project's rows uvlo_assert (2.8 to 3.9 V), uvlo_release (at most 4.4 V) and uvlo_hysteresis (at least 0.1 V) at every corner in ``signoff run signoff/bondpadgatedriver.toml`` on the extracted macro: assert 3.32 V (ss_hot) to 3.45 V (ss_cold), release at most 4.06 V, hysteresis at least 0.55 V. Their mismatch rows run the extracted lockout alone on 20 samples at each slow corner in ``signoff run signoff/uvlo.toml``: assert 3.00 to 3.69 V, release at most 4.29 V, hysteresis at least 0.60 V. ``make corners`` runs the same bench at the eleven crossings outside the signoff corners: assert 3.17 V (sf_weak_hot) to 3.50 V (fs_strong_cold), release at most 4.06 V. The supply_step rows are met at every corner with the lockout in place (0.074 V, no latch change).
   * - R18
     - With 2 nH of bond wire on each supply, a gate edge dips VDDH − VSSH by 0.47 V at ss_hot to 0.86 V at ff_cold. An unfiltered lockout asserts in the dip, releases once the ringing decays, and refresh turns the gate on again, so the gate is chopped with the input static.
     - serious
     - Assertion is filtered, release is not. The comparator's output rises only on its load, a quarter of the divider current, and a filter stage after it discharges a 10/5 um NMOS gate (about 150 fF) through a 0.42/20 um NMOS and recharges it through a 2 um PMOS.
     - The project's row uvlo_filter, the longest dip of VDDH from the corner's level to 2.5 V, with 2 ns edges, that leaves the lockout released, at least 100 ns: 182 ns (ff_cold) to 302 ns (ss_cold) on the extracted macro, and uvlo_filter_missed, no wider dip that leaves it released (0 at every corner). The uvlo_bounce bench at ss_hot with 2 nH on every supply pin and on the gate and 100 pF behind 0.2 ohm per supply pair: no gate edge with the input high and VDDH steady at 4.5 V for 12 us (uvlo_bounce_steady), exactly one rising edge with VDDH ramped at 0.2 V/us from 2.5 V through the release (uvlo_bounce_ramp), and no missed edge of the function pattern at 4.5 V (uvlo_bounce_pattern). The bounce case cannot tell a filtered lockout from an unfiltered one at ss_hot: the lockout releases on the ramp near 3.92 V (the uvlo bench's release at ss_hot), the gate's own edge then takes VDDH − VSSH on the die no lower than 3.73 V, still 0.41 V above the 3.32 V assert, and the comparator alone needs over 100 ns to assert (ramp_span_min_v of the bench, extracted macro). The lockout_filter fault (filter capacitor left out) is therefore caught by uvlo_gate_locked instead, because the capacitor also holds the lockout asserted while VDDH ramps up. Without it the gate follows VDDH to 1.57 to 1.78 V at every corner.
   * - R19
     - A lockout that holds q low with the input high leaves set on, both latch PMOS conduct 0.2 to 0.3 mA, and the down-shifter, with both of its NMOS off, keeps hi only on charge for 0.1 to 1 ms at 85 C.
     - minor
     - The lockout acts in the driver, so the latch keeps following the input. The VDDL monitor still holds q, because the set and reset logic is unpowered while it acts, and its current during a VDDL ramp with the input high is stated.
     - The lockout's ok drives the driver's first stage, a NAND of q and ok (cells/driver.spice), and the dummy stage on qb carries the same lockout devices. No lockout device sits on q or qb. In the uvlo bench the instance whose input switches at 1 MHz keeps its gate low while locked out (uvlo_gate_locked, at most 0.022 V on the extracted macro). For the monitor, the brownout bench prints hold_fight_ua, the VDDH current while set fights the hold as VDDL returns: 0.21 mA at ss_hot to 1.40 mA at ff_cold on the extracted macro. On the extracted core with the schematic driver it lasted 130 to 180 ns of a 1 us ramp (VDDL from about 0.7 to 1.1 V).
   * - R20
     - One input pulse at the buffer's source, then 40 ns quiet, on the extracted core: high pulses of 0.10 to 0.30 ns left the gate at VDDH with the input back low, and low pulses of 0.6 to 1.3 ns left it at VSSH with the input back high, at every corner. The second pulse of a short input pulse was a runt, because its chain had not recovered from the first edge.
     - serious
     - State refresh. A down-shifter in level_shifter reads q and qb into hi and lo on VDDL, and the set and reset NOR became AOI21 gates, set = in · NOT(sd3 · hi) and its mirror with inp, rd3 and lo, so each pulse lasts the chain's time and then until the latch reads the input's state.
     - The glitch bench (15 widths of each polarity from 0.05 to 3 ns at the buffer's source) and the project's rows glitch_stuck at every corner and glitch_stuck_mismatch on 20 samples at each slow corner, 0 stuck cases on the extracted macro. The refresh fault, which ties the set AOI's read-back to vddl and fails glitch_stuck at every corner.
   * - R21
     - With VDDH up and VDDL ramped in after it, the input high, the gate stayed low until a later input edge. After a VDDL collapse at ss_hot the monitor asserted only 2.2 us later, with the gate at VDDH all the while.
     - medium
     - Refresh gives the latch the input's state once VDDL is back. The monitor's leaker became two diodes of 0.42/20 um in place of three, so it draws 0.30 to 0.84 uA and can lift absent past the hold drive's trip at VDDH 4.5 V and 0 C, where three diodes could not.
     - The brownout bench and the project's rows brownout_fall (373 ns at worst, ss_hot) and brownout_return (0 ns at every corner, the gate is back above 90 % of VDDH before VDDL reaches its level), on the extracted macro. The same bench at the eleven crossings of ``make corners``. The fourth powerup instance (VDDL late, input high) and the row powerup_late_high (0 ns). The idle row holds the VDDH current with the input static within 2 uA.
   * - R22
     - With 2 nH of bond wire on each supply and 100 pF across VDDH behind 0.2 ohm, the gate's own edges move VSSH by up to +0.81/−0.91 V and take VDDH − VSSH from 4.64 to 6.33 V at ff_cold, while the latch survives VSSH steps of about 1.05 V.
     - medium
     - The drawn macro keeps the latch's vddh and vssh wiring apart from the driver's straps up to the pins on the right edge, and ``make bond_wire`` states the largest bond-wire inductance at which the function holds and VDDH − VSSH stays within 5.5 V. An on-die decoupling that would move the figure is larger than the macro (see Covered by), so none was added.
     - ``make bond_wire`` on the extracted macro (the same inductance on every supply pin and on the gate, 100 pF behind 0.2 ohm per supply pair at the package), recorded in doc/results/bond_wire.csv and the datasheet: 1.98 nH at tt, at least 10 nH at ss_hot, and none at ss_cold and ff_cold, where VDDH is already 5.5 V and VDDH − VSSH reaches 5.63 and 5.66 V with 0.5 nH. The function pattern passed at every inductance tried. With 2 nH, VSSH moves by +0.75/−0.72 V and VDDH − VSSH spans 3.99 to 6.15 V at ff_cold. Copies of the bond_wire deck with an ideal capacitor across the die's vddh and vssh (2 nH, extracted macro) gave 6.07 V at ff_cold with 22 pF behind 10 ohm and 5.70 V with 100 pF behind 5 ohm, against 6.15 V without, so about 100 pF of damped decoupling is needed to gain much, which at the kit's MOS and stacked MIM densities (about 2 fF/um2 per MIM layer) covers more than the whole macro. The separate wiring is not seen by the capacitance-only extraction. With the undervoltage lockout drawn, the same target gives 1.09 nH at tt, 5.84 nH at ss_hot and none at ss_cold and ff_cold, and VDDH − VSSH reaches 6.44 V at ff_cold with 2 nH, while the schematic gives the same 6.05 V with and without the lockout. The lockout's deep n-well adds 284 fF from vddh to the substrate, and scaling that back in a copy of the flat netlist returned the peak to 6.14 V on the first drawn lockout (note Design failures, section Bond-wire figure worse with the lockout drawn).
   * - R25
     - At the trim condition ff gave D(0) = −41 ps and D(1) = +62 ps, so the trim chose code 0 at ff (1 at tt, 2 at ss) and ff_cold was left at −65.0 ps. Near code 0 the 1/I law has its coarsest steps, and a die with slightly more skew at ff had no code left.
     - serious
     - The first driver PMOS (and its copy on qb) went from 3.2 to 6.4 um, which made the fitted skew the same at tt, ss and ff within 20 ps, because n1's rise at ss had been the process-dependent part of the falling path. The latch PMOS went from 1 to 2 um and the pulsed pull-downs from 12 to 15 um, which takes 160 ps off tpLH at ss_hot and cancels D's drift over temperature. The starved stage's gate load went from 1.5/1 to 0.75/1 um, so the null moved to codes 4 (tt), 4 (ss) and 2 (ff). No delay was added to the falling path: tpHL at ss_hot fell from 2.496 to 2.306 ns. The price is 47 to 70 mV of the ground offset at which the latch still switches, 0.457 V at ss_cold (``make offset``), because the pull-downs fight twice the PMOS. Feeding set straight from the input was tried and dropped, because it left four VDDL stages on the falling path alone (Design failures).
     - The project's rows trim_code_centred (the chosen code between 2 and 5 at every corner: 4, 4, 4 and 2), distortion_trimmed_centred (±40 ps at every corner: −39.5 ps at worst, ss_cold), delay_rise_centred (at most 2.2 ns at ss_hot: 2.185 ns) and delay_fall_held (at most 2.5 ns at ss_hot: 2.306 ns) in ``signoff run signoff/bondpadgatedriver.toml`` on the extracted macro. ``make mismatch`` at ss_hot, ss_cold and ff_cold, the trim redone on each of 20 dies: every die trims to codes 2 to 5 and meets ±80 ps, and 17 of the 20 dies at ss_cold miss ±40 ps (−67.3 to −36.5 ps), because D falls by about 60 ps per volt of VDDH and ss_cold has the highest (Mismatch at the slow corners and ff_cold). ``make codes`` gives every code at the trim condition and the corners.
   * - R26
     - The kit's 2 kohm/sq poly model turns its resistance negative at about 7 V per um of length, so a divider node joined only by poly has a false DC solution kilovolts away. With gmin stepping forced (noopiter) and Gear integration one schematic mismatch sample (ss_cold 19) of short_pulse and glitch still started with the tap at 4307 V, the lockout asserted, and two mismatch rows had no schematic figure. A chip team simulating its top level with default options meets the same state.
     - medium
     - An off 5 V MOS (0.42/0.5 um, gate and source on the rail) on each open side of each divider node: XJA from a to vssh, XJTN and XJTP from the tap to vssh and vddh, XJH from h to vddh, so each node stays within a junction drop of the rails. They leak at most 0.16 nA at 85 C. The kit's diodes were tried first and moved the tap by 0.2 V through their series resistance (Design failures). The configuration no longer passes noopiter.
     - The schematic run of every bench of signoff/bondpadgatedriver.toml with ``--schematic`` at the four corners, the mismatch rows on 20 samples each (build/schematic, README status table): every sample finished, ss_cold 19 with the tap at 2.40 V. The uvlo and short_pulse benches at ss_cold and ff_cold with ngspice's default operating-point options, schematic, start with the lockout released (tap 2.40 and 2.43 V). Every bench of the configuration at ss_cold and ff_cold without noopiter, extracted, and 20 extracted mismatch samples of short_pulse and glitch at each slow corner. ``signoff run`` on all five configurations passes without noopiter. The uvlo bench keeps Gear integration, because the mismatch sample that once needed it was not rerun without it.
   * - R27
     - The uvlo bench sweeps the whole flat macro slowly, about 60 s of CPU a run, and ran 44 times in CI for the threshold mismatch rows, about half of its 12 min.
     - minor
     - uvlo_assert_mismatch, uvlo_release_mismatch and uvlo_hysteresis_mismatch run the uvlo_alone bench on the extracted lockout alone in signoff/uvlo.toml (20 samples at ss_hot and ss_cold, the same limits), and the whole-macro uvlo bench keeps its corner rows.
     - ``signoff run signoff/uvlo.toml``: assert 3.00 to 3.69 V, release at most 4.29 V, hysteresis at least 0.60 V over the 40 samples. uvlo_alone takes 1.6 s of CPU a run at tt against 64.6 s for the whole-macro uvlo bench, and the clean-clone ``.ci/run`` took 8 min 0 s against 12 min 14 s before (README, Testbenches).
