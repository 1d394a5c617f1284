Slitone design review
=====================

Before any design work, the plan (the Slitone architecture) was reviewed against the
Slitone specification. A second review of the plan followed. The table keeps every
finding, how the design answers it, and the bench or test that covers it. Findings
whose covering part is not built yet name that part, and the part stands in
signoff/pending.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The tank budget held 0.53 pF a side of margin that no part provided, so code 1
       ran near 2.9 GHz at tt.
     - blocks
     - The tank coil is 3.6 nH. A centring MIM pair in the bank sets code 1 to
       2.50 GHz at tt. The margin for extracted wiring is 0.10 pF.
     - main_tt, lock_low, lock_high. The core's sizing script prints the budget.
   * - DR2
     - Varactor source and drain at the tank's 0 V put the C-V step near Vtune 0.5 V,
       so 0.9 to 1.6 V tuned about 1%.
     - blocks
     - The varactor source and drain are coupled through MIMs and biased at vvar,
       which moves the step near 0.9 V.
     - lock_low, lock_high (tuning bench), and the tuning curves in the datasheet, whose
       step lies between 0.8 and 1.2 V. model_agreement (model bench, fit points at 0.7
       and 1.1 V).
   * - DR3
     - A DC-coupled clock pair in the CML divide-by-2 sat in triode at slow.
     - blocks
     - The divider's clock pair is coupled through MIMs and biased near 1.1 V inside
       the divider.
     - overdrive and divide_mismatch at slow.
   * - DR4
     - The overdrive and divide benches had no bias block, so the buffer and divider
       tails carried no current.
     - blocks
     - Every bench that holds the buffer or divider holds the bias block and the
       environment's iref.
     - overdrive, divide_mismatch (their decks hold the bias block).
   * - DR5
     - The phase-noise budget took a noise factor of 2, where the plan's own
       definition gives about 5.
     - margin
     - The estimate takes the noise factor from .noise, and the tail runs at 3 mA.
     - phase_noise, phase_noise_typical.
   * - DR6
     - The pair's drain and gate capacitance was under-counted by about 0.4 pF a side.
     - blocks
     - The core's sizing script prints the pair capacitance from the gm/ID tables,
       and the budget carries it.
     - lock_high at fast, tests/test_sizes.py.
   * - DR7
     - A long tail device put about 9 pF on vbp, which iref alone could not charge
       within the start-up time.
     - blocks
     - The tail device is L 0.5 um, and the sizing script prints the vbp charging
       time at slow. The start-up bench ramps iref with the supply.
     - settle (startup bench, iref ramped with the supply).
   * - DR8
     - The swing had no upper bound, and varactor diffusions on the tank could conduct
       to the substrate.
     - margin
     - The varactors and band switches are coupled through MIMs. The core's sizing
       script prints the swing window and the pair's triode margin.
     - swing (startup bench) at every corner.
   * - DR9
     - An off band switch saw 2.3 V across its gate oxide at fast.
     - margin
     - Off plates are held near half the supply by an inverter on vdd driving a
       20 kohm over 20 kohm res_high_po divider, so the oxide sees under 1.5 V.
     - switch_oxide_v, printed by the tuning bench at every corner for each switch whose
       bit is off (1.35 V at most in the tuning run on the extracted cells of
       2026-12-24). It is a printed figure, not a row.
   * - DR10
     - Only the start-up bench injected noise, so other oscillating benches could start
       from roundoff or not at all.
     - blocks
     - Every oscillating bench injects the same seeded trrandom tank-noise current
       from benches/macro.inc. No bench uses an initial condition.
     - tuning, startup, pushing, selftest, phase_noise, model.
   * - DR11
     - With the tank dead, the CML divide-by-2 could run on its own and be counted
       near 80.
     - blocks
     - A static offset at the divider's own clock-gate bias holds it still (see the
       second review, case 1). The logic clears the count when test_en rises.
     - late_edges row of the divide bench. tests/test_selftest_rtl.py (stopped div8).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A static buffer offset decays through the divider's coupling MIMs, so the clock
       gates see no difference once the coupling has settled, and the dead-tank divider
       runs on its own.
     - blocks
     - The holding offset is applied at the divider's own clock-gate bias, after the
       MIMs. The buffer carries no offset of its own, but the divider loads its two
       outputs unequally, so the CDR clock has a duty-cycle error of about 1%, which the
       datasheet states.
     - late_edges row of the divide bench at every corner and over mismatch.
   * - R2
     - A counter clear sent through a div8-clocked synchroniser never arrives when div8
       is stopped, so a stale 80 could pass.
     - blocks
     - The ref_clk domain clears the counter and window synchroniser asynchronously
       and releases them before the window opens.
     - tests/test_selftest_rtl.py, case of a pass followed by a stopped div8.
   * - R3
     - The still-input check ran on matched devices without noise and ended before the
       coupling had settled, so a self-oscillating divider could look still.
     - blocks
     - The divide bench stops the sine, runs well past the coupling time constants
       with seeded noise in the divider, and counts late div8 edges at every corner
       and over mismatch.
     - late_edges row of the divide bench.
   * - R4
     - Noise on vvar and the varactor bias resistors modulates the varactors, and the
       planned estimate left it out.
     - margin
     - vvar has a large bypass MIM and the varactor bias resistors are large. The
       estimate adds the 1 MHz noise on vtune and on both varactor nodes, from .noise,
       times the simulated tuning sensitivity.
     - phase_noise (bias_modulation figures).

Review of the first cut
-----------------------

The first whole circuit was read as netlists, sizing prints and waveforms, and the
start-up deck was rerun at slow and tt for 200 ns with the core's inner nodes saved.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The off band plates were charged through a selector PMOS whose source was vmid,
       with about 0.1 V of overdrive at slow. An off plate sat at 0.19 V 200 ns after
       power-up, so the swing through the band MIM pulled the off switch's diffusions
       below ground.
     - blocks
     - A selector inverter on vdd drives a divider of two 20 kohm resistors, and the
       plate resistors hang from its output, near half the supply. At slow the plates
       settle at 0.81 V and never fall below 0.46 V in the band_settle bench.
     - band_power_up and band_change rows (band_settle bench) at every corner, slowest
       at slow. The datasheet's 200 ns wait is their limit.
   * - C2
     - vmid was a mirrored current into a resistor, so at ss, -40 C with low resistors
       it fell to 0.79 V and left the buffer tail 0.02 V.
     - margin
     - vmid is a resistor over an NMOS diode at the buffer pair's current density, so
       it follows the buffer's own threshold (1.009 V at that crossing).
     - clock_swing_v and vmid_v, printed by the divide bench at every corner and at the
       crossings (Slitone crossing runs).
   * - C3
     - Fast and hot at low supply, at code 3 and Vtune 1.6 V, was the weakest start
       point and had not been run.
     - margin
     - None needed. It settles in 31.81 ns with 1.35 Vpp on the extracted core
       (33.25 ns and 1.22 Vpp on the schematic).
     - Recorded crossing run of the startup bench (Slitone crossing runs).
   * - C4
     - The iref pin sits at 0.27 V at slow, and nothing stated the compliance that the
       environment's sink needs.
     - margin
     - The datasheet's pin table states the iref pin voltage at each corner.
     - iref_pin_v, printed by the divide bench at every corner.
   * - C5
     - The loaded Q is 6.1 against the coil's 10, because the swing-limiting resistor
       and the pair's gds load the tank, so the stretch phase-noise row holds by about
       1 dB.
     - margin
     - Later work, after the specification is built: set the swing with the tail
       current and a longer pair instead of a loading resistor.
     - phase_noise_typical on the extracted core.
   * - C6
     - The tuning sensitivity is about -400 MHz/V, so bias modulation is as large as
       the Leeson term.
     - margin
     - Later work, after the specification is built: trade varactor size for more band
       codes.
     - phase_noise.
   * - C7
     - count_match took the tank frequency over a fixed 60 to 340 ns instead of over the
       span that the logic counts.
     - minor
     - The cosim top brings out the counter's synchronised window, and the post step
       measures the tank over exactly that span.
     - count_match (selftest bench), and tests/test_post.py with a tank that changes
       frequency before the window opens.
   * - cdd
     - The gm/ID tables' drain capacitance read about 0.0002 fF/um, because BSIM4's cdd
       holds only the intrinsic drain charge.
     - minor
     - The tables sum cdd, the overlap cgdo and the junction capbd, and the buffer's
       sizing reads the column.
     - tests/test_sizes.py, and an .ac drain-admittance check within 0.5%
       (doc/failures).

Review of the model, logic and flow
-----------------------------------

These findings came from building the model bench, the logic benches and the flow, and
from the clean-clone runs of .ci/run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - A model bench that stepped vtune inside one transient read 0.33% high at tt,
       because each varactor's source and drain follow vtune through the gate and
       return to vvar only through 1 Mohm.
     - blocks
     - The model bench runs each fit point as its own transient from the operating
       point.
     - model_agreement (model bench), doc/failures.
   * - M2
     - The model takes its band steps from code 0 and code 1 and assumes binary
       weighting, which is its largest error (0.34% at code 2, tt).
     - margin
     - The model row compares codes 1 and 2 at Vtune 0.9 V, so a wrongly weighted band
       fails it.
     - model_agreement, and the planted fault band0_mim_size.
   * - M3
     - The planted start-up fault patched the core's schematic, which no longer applied
       once the core was drawn and would not reach the extracted simulation.
     - minor
     - The fault moved to the bias block's reference diode, which stays a schematic.
     - swing row under the fault reference_diode_fingers, doc/failures.
   * - F1
     - The stock flow mapped the div8 incrementer onto half-adder chains, which left
       setup at -0.47 ns at slow.
     - blocks
     - The flow maps no adders, so the incrementer is plain gates (+0.41 ns).
     - setup_slack (flow bench).
   * - F2
     - With a 1 um core margin the div8 pin met the top power rail and routing needed
       16 passes.
     - minor
     - The core margin is 3 um.
     - routed (flow bench).
   * - L1
     - make signoff ran the locked limits files as configurations, which end
       SIGNOFF FAIL because they hold no benches.
     - blocks
     - The Makefile runs only the configurations.
     - .ci/run on a clean clone, doc/failures.
