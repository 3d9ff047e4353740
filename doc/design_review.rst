Design review
=============

The plan was reviewed against the requirements before any circuit existed. Each finding below was fixed in the plan before design started, and the last column names the test or run in this repository that covers it. No limit was eased.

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
     - The distortion bench, which prints d0_ps < 0 < d7_ps at the trim condition. The fitted skew of 262 to 289 ps against a window of 160 to 360 ps, from ``make sim`` at tt, ss and ff (README). The trim tests with a known a + b/I law and an out-of-range law that must fail.
   * - R2
     - About 30 us of simulated time per run, most of it in 4 us decks, would cost about an hour for one extracted function run and break CI's limit once faults rerun it.
     - serious
     - function cut to 0.8 us and power to two 1 MHz periods, a maximum step in every deck, faults aimed at short rows only, and each bench's CPU time recorded.
     - The CPU column of the README's bench table, and the wall time of each CI run (41 s for the whole schematic run).
   * - R3
     - A drawn core with every NMOS in the common p-substrate would short vssh to vssl, fail LVS, and make the ground-step row impossible to simulate.
     - serious
     - vssl is the substrate, and the 5 V NMOS sit in an isolated p-well on vssh. The schematic ties every 5 V NMOS bulk to vssh.
     - The supply_step bench, which steps vssh alone, on the schematic now. LVS of the drawn core with separate vssh and vssl pins is not built yet (signoff/pending).
   * - R4
     - With vssh 0.5 V above vssl at ss_cold, a 1.62 V pulse leaves about 0.2 V of overdrive on the pulsed pull-down, so switching under that offset could not be promised.
     - serious
     - Switching is specified with the grounds together, and the largest offset at which the gate still follows is to be measured for the datasheet.
     - supply_step (input static). The offset sweep comes with the datasheet (signoff/pending).
   * - R5
     - An odd driver turns the fast falling latch node into the gate's rising edge, so the skew is negative and no falling-path code can cancel it.
     - serious
     - Four driver stages fed from q.
     - d0_ps < 0 < d7_ps in the distortion bench at every process.
   * - R6
     - Steps of 100 ps and ±40 ps of drift cannot meet the ±80 ps stretch.
     - minor
     - The stretch needs steps of at most 60 ps near the chosen code and drift within ±30 ps.
     - distortion_trimmed_stretch, missed at ss_hot with 94 ps (steps of 81 ps near code 2 and about 60 ps of drift from 27 C). Left for the corner work.
   * - R7
     - Interpolation of the 1/(n + code) law read as interpolation in delay lands up to one code away.
     - minor
     - Each code is converted to its current, D is fitted as a + b/I, and the nulling current is rounded to a code.
     - The trim test on a law where interpolation linear in code picks another code.
   * - R8
     - 35 mA into 11 pF gives at least 1.13 ns of edge, not 1.2 ns.
     - minor
     - Budget corrected to 1.0 to 1.4 ns.
     - rise_time and fall_time, 0.81 to 1.27 ns over the corners on the schematic.
   * - R9
     - A model whose falling delay is a + K/(3 + code), fitted from one core run at code 0, leaves K free. With K = 0 it matches at code 0 and passes a code-0 delay row, while at code 7 the transistors are about 0.25 ns faster, a 12 % error, and the duty sweep shows one curve for all eight codes.
     - serious
     - a and K come from core runs at codes 0 and 7, and the model bench compares the model with the transistors at both codes and reports the largest error.
     - Not built yet. The rule stands in the model_delay row of signoff/pending.
