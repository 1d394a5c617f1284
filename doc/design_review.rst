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
     - The tank coil is 3.6 nH. The varactor finger width, trimmed on the extracted
       cells, sets code 1 to 2.50 GHz at tt. The first cut used a centring MIM pair.
     - main_tt, lock_low, lock_high. The core's sizing script prints the budget.
   * - DR2
     - Varactor source and drain at the tank's 0 V put the C-V step near Vtune 0.5 V,
       so 0.9 to 1.6 V tuned about 1%.
     - blocks
     - The varactor source and drain are coupled through MIMs and biased away from
       0 V, now as two sections at 0.85 and 0.16 V whose steps share the range (see S3).
     - lock_low, lock_high (tuning bench), and the tuning curves in the datasheet.
       model_agreement (model bench, fit points at 0.7 and 1.1 V).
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
     - The estimate takes the noise factor from .noise. The tail ran at 3 mA, and
       runs at 2.1 mA since the loading resistor went (see S3).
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
       estimate adds the 1 MHz noise on vtune and on the varactor nodes of the noisier
       section, from .noise, times the whole simulated tuning sensitivity.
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
     - The loading resistor is gone, and the tail current sets the swing (see S3).
       The loaded Q at tt is 8.85.
     - phase_noise_typical on the extracted core.
   * - C6
     - The tuning sensitivity is about -400 MHz/V, so bias modulation is as large as
       the Leeson term.
     - margin
     - The varactor is two sections whose C-V steps lie at different tuning voltages
       (see S3), so the band pins stay two.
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
   * - M4
     - With the 2.1 mA tail the fast corner starts later, so the model bench fitted it
       on growing oscillations (0.963% at fast), and it counted the divider's first
       period after reset, which stopped the bench under the band0_mim_size fault.
     - blocks
     - The bench reads the tank from 24 ns and div8 from 20 ns, and skips the first
       div8 edge. model_agreement is now 0.395% at worst.
     - model_agreement, and the band0_mim_size fault at every corner, doc/failures.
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

Review of the signed-off 2.5 GHz band and of the 10 Gb/s plan
-------------------------------------------------------------

The signed-off design was read as netlists, layouts and start-up waveforms at every
corner, and the plan's sections Drawn divider and 10 Gb/s band were read against the
built netlists. Findings T1 to T4 are answered by the 5 GHz band's first cut on the
schematic. S4 and S5 wait for the next model fit, so they stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - One run's benches added up to about 260 CPU minutes, about 130 minutes of
       benches on a machine with two cores, past the 120 minutes that CI allows.
     - blocks
     - Each drawn cell is simulated from Magic's extraction with its parallel fingers merged,
       the benches whose rows measure the tank leave out the divider, and each bench's
       largest time step is chosen from a run at half that step. The model bench fits
       on the oscillator without the divider and runs the whole macro only for its two
       compared points. One run of every configuration adds up to 53.9 CPU minutes of
       run seconds, against about 300 before.
     - The cost table in the README, from the clean-clone run of .ci/run on 53ac14a
       on two cores (1998 s of wall time).
   * - S2
     - Parallel fingers merged by a throw-away script ran 1.3% higher in frequency and
       4% lower in swing than the per-finger netlist, and the cause was unknown.
     - margin
     - ngspice picks the BSIM4 bin from the whole W, not W/nf, and the kit's fixed body
       resistors belong to each instance, so nf changes both. The merged netlist keeps
       one finger per device and multiplies it with m and the kit's mult, in groups of
       fingers with equal junction areas, because Magic's own merge copies the first
       finger's areas to every copy. It agrees with the per-finger netlist within
       0.0004% in frequency and 0.01% in swing.
     - The recorded comparison at tt, code 1 and Vtune 0.9 V in the Extracted netlists document, and tests/test_merge.py.
   * - S3
     - At fast and Vtune 0.9 V the estimate was -113.2 dBc/Hz, from a Leeson term of
       -117.2 (loaded Q 7.0, the 2.2 kohm resistor across the tank) and a bias
       modulation term of -115.3 (tuning sensitivity -379 MHz/V).
     - margin
     - The loading resistor is gone and a 2.1 mA tail sets the swing, so the loaded Q at
       tt is 8.85. The varactor is two sections biased at 0.85 and 0.16 V, which spreads
       the C-V step, so the sensitivity at 0.9 V is -201 MHz/V at fast. The estimate is
       -115.9 dBc/Hz at fast (was -113.2) and power at tt is 10.04 mW. The goal of
       -117 dBc/Hz was missed after three recorded attempts, because the Leeson term
       needs more tail current than the 10 mW power goal allows, and the power goal
       was missed by 0.04 mW after three recorded attempts.
     - phase_noise and its printed terms at every corner, swing, power (clean-clone run of .ci/run on 53ac14a). Both goals stand in signoff/pending (phase_noise_goal, power_goal).
   * - S4
     - The model's supply term is fitted at code 0 and Vtune 0.5 V, while pushing is
       judged at code 1 and Vtune 0.9 V, and it gives about half the measured pushing.
     - minor
     - Open. The supply term is to be fitted where the pushing row is measured, with
       the model's 5 GHz band.
     - Pending (model_supply_term).
   * - S5
     - The model's start threshold iref_start is the sizing script's estimate, not a
       simulation.
     - minor
     - Open. It is to come from a short simulation at the weakest start corner.
     - Pending (model_start_threshold).
   * - T1
     - A 5 GHz pair sized for a loop gain of 2 at slow gets its least gm hot, so G
       falls to 1.46 at fast.
     - high
     - Fixed. The 300 um pair at a 5 mA tail is sized at fast and at the slow-hot
       crossing, and the gate divider is n 0.76. The sizing prints G at every corner
       and crossing, 2.28 at fast and 2.58 at slow-hot at the least.
     - settle_10g and swing_10g at every corner (clean-clone run of .ci/run on aa5d248), and the startup_10g
       crossing runs in the Slitone crossing runs document.
   * - T2
     - With rate 1 and a dead 5 GHz tank, the prescaler's MIM-coupled latches ring at
       2 to 3 GHz and the self-test can pass.
     - high
     - Fixed. The prescaler holds its clock gates 82 to 102 mV apart after its
       coupling MIMs, at most 36% of its smallest input peak (slow), as its sizing
       prints.
     - dead_tank_10g_pass and dead_tank_10g_fail (whole self-test with the 5 GHz coil
       open, every corner), dead_tank_10g_input and its 30 samples (clean-clone run of .ci/run on aa5d248).
   * - T3
     - A 2 mA mux buffer cannot swing 300 mV a side into about 220 fF at 5.8 GHz.
     - medium
     - Fixed. The mux buffer adds 1.1 mA at rate 1, so it runs 3.0 mA, and the
       prescaler's inputs load each output by about 55 fF.
     - clock_swing_10g, the smaller side's swing at 5.8 GHz at every corner, and
       overdrive_10g (clean-clone run of .ci/run on aa5d248).
   * - T4
     - A tail line held at vdd and connected onto the shared reference diode on a rate
       change turns off every bias leg for 13 to 22 ns at slow.
     - medium
     - Fixed. Each tail line has its own PMOS diode, and rate steers a mirrored copy
       of iref to the running core's diode. No line ever meets the reference diode.
     - rate_up and rate_down, with the buffer and divider running, at every corner
       (clean-clone run of .ci/run on aa5d248).
   * - T5
     - The 5 GHz benches would about triple a sign-off that already cost about 260 CPU
       minutes.
     - high
     - Open. Sign-off was cut to 53.9 CPU minutes before the 5 GHz band was built, as
       S1 says, and the band's benches use the same merged netlists and short runs, with
       the tank noise held over 20 ps where no row rests on the absolute frequency. After
       the cuts of V4 the whole sign-off spends 86.1 to 97.1 CPU minutes against 90 (the
       failure note Sign-off over its CPU budget). Pending (signoff_cost).
     - The cost table in the README, from the clean-clone run of .ci/run on d91c9a4 on
       two cores (3408 s of wall time), and the runs on 1a17315 (86.1 CPU minutes),
       65c1937 (89.97) and 3f82cf7 (91.6).
   * - D1
     - The drawn divider's latch outputs carry 18 to 24 fF of wiring against the 5 fF
       estimated, and the converter pair's gate load made the slave latch lopsided, so 2
       of 30 mismatch samples at tt dropped div8 edges.
     - blocks
     - The converter pair is halved and the first TSPC stage widened, so all 30 samples
       at tt divide by 8. At slow 4 of 30 samples still drop edges in a run outside
       sign-off, so the latches need more drive of their own.
     - divide_mismatch and dead_tank_mismatch (divide bench, 30 samples at tt, clean-clone
       run of .ci/run on 53ac14a). The slow margin stands in
       signoff/pending (divider_slow_margin).

Review of both bands
--------------------

A clean clone of a6ef7ea was read as netlists, start-up waveforms and bias nodes at tt, and the
start-up deck was run from the supply ramp and from the operating point for 100 ns and 2 us. The
plan's sections Power-up of the bias nodes, Lock margin and Power in 5 Gb/s mode were then worked
through with runs of the extracted cells. V1 and V4 to V9 are answered by the power-up boost, the
steady reference of the start-up benches and the bench cuts, V4, V7, V8 and V9 only in part, and
what they leave stands in signoff/pending. The lock margin and power work answered V2 and V10,
and V3 in part, and what V3 leaves stands in signoff/pending too.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The start-up rows were judged against the end of a 100 ns run, while the varactor
       nodes, vvar, vgate and the off plates took 0.1 to 5 us to settle. Against the
       steady swing the macro stayed under 90% for microseconds in both bands.
     - blocks
     - The start-up benches run the same circuit from its operating point and judge
       settling and swing against that run's swing. A power-up pulse drives the slow
       nodes from replicas of their legs and holds the tank still until it falls. The
       swing settles within 40 ns at tt, slow and fast in both bands. Not every node
       reaches 1% of its level (see V7).
     - settle, swing, settle_10g, swing_10g and vco_core.toml's swing, against the steady
       swing, in the clean-clone run of .ci/run on 1a17315. The 10 us runs of
       `make powerup` on bbb429b and 38c7489 (the Slitone power-up runs document).
   * - V2
     - No 2.5 GHz code covers 2.45 to 2.55 GHz at the slow_hot crossing, and the top
       holds by 11 MHz at slow.
     - margin
     - Fixed. The band step is 2.1% of the tank at 2.5 GHz and 3% at 5 GHz, so that
       adjacent codes overlap by more than the lock range and 20 MHz (40 MHz at 5 GHz)
       at each end, and a centring pair in each bank puts code 1 back where it was
       (the failure notes Lock margin short at the slow corners and its 5 GHz one).
     - lock_margin_low, lock_margin_high and their 10g pair at tt, slow and fast in the
       clean-clone run of .ci/run on 1a17315 (18.5 MHz of room at slow at 2.5 GHz), and
       the tuning runs at the five crossings on bf77d46 (8.6 MHz at slow_hot), in the
       Slitone crossing runs document.
   * - V3
     - Power at tt in 5 Gb/s mode rose from 10.04 to 12.98 mW with the 10 Gb/s path.
     - margin
     - The sizing prints a line-item budget at both rates. At rate 0 the prescaler is
       off and a pass switch carries the buffer's clock to the divider, which brings tt
       to 11.63 mW. The 11 mW goal is missed by 0.63 mW, since the buffer needs 50 units
       to drive the drawn divider in every mismatch sample at slow (the failure note
       Power at rate 0 over its 11 mW goal).
     - power, 11.63 mW at tt in the clean-clone run on 1a17315, and the divide bench
       over 30 samples at slow on e45edf3. Pending (power_goal).
   * - V4
     - One whole sign-off spent 114.5 CPU minutes on 8 cores and 140.9 on two.
     - blocks
     - Open. KLU in every transient deck without .noise, the idle 2.5 GHz bank from its
       schematic in the 5 GHz benches, longer noise samples where no row rests on the
       absolute frequency, shorter self-test runs, tuning runs left out for bands that
       cannot be the best, the phase-noise point from its two side runs, and the flow on
       one core (the failure note Sign-off over its CPU budget). The run's seconds now
       count from each run's start, not from when signoff queued it.
     - The README's cost table, from the clean-clone run on d91c9a4 on two cores,
       97.1 CPU minutes against 90, with 3408 s of wall time. The same benches came to
       86.1 on 1a17315, 89.97 on 65c1937 and 91.6 on 3f82cf7, so the budget lies within
       the scatter between runs. Pending (signoff_cost).
   * - V5
     - pushing_10g read 86.2 MHz/V at slow, because the copy of iref that feeds the
       tail lines followed the supply.
     - minor
     - Fixed. A low-Vt cascode holds the copy's drain, and a cascode on the copy's NMOS
       diode makes its drain follow the sink's (the failure note Copy diode's drain off
       the sink's).
     - pushing_10g, 52.1 MHz/V at slow in the clean-clone run on 1a17315.
   * - V6
     - sizing/size_bank.py and sizing/size_bias.py imported each other, the bench of the
       self-test logic in tests/cases copied check functions of benches/logic.sv, and
       bias.spice said vgate settles in 11 ns.
     - minor
     - Fixed. The low section's level is now the tap of the vvar leg, so the bias
       script no longer reads the bank's divider and imports run one way. The kit
       device helpers of the sizing scripts have one home, sizing/devices.py, which
       the bias, bank and core scripts import. Both logic benches include
       benches/result_checks.svh. The comment on vgate gives its real settling.
     - tests/test_sizes.py, tests/test_selftest_rtl.py and logic_bench in the clean-clone
       run on 1a17315.
   * - V7
     - A switch across each 1 Mohm resistor cannot settle the nodes within 40 ns, since
       the legs are too weak and the low level comes from a divider.
     - blocks
     - The pulse drives vvar, its low tap, vgate and the off plate level from replicas
       at 150, 40 and 25 times their legs, fed by a copy of iref boosted to 2 mA, and
       gives the running band's cells alone switches across their resistors. The
       replicas land within +2% to -3% of their legs over the corners. The worst node at
       the pulse's end is 3.5% low at tt, 9.2% at slow and 1.2% at fast, against 1%
       asked (the failure note Slow nodes short of their levels when the pulse ends).
     - The start-up benches print every node at the pulse's end, in the clean-clone run
       on 1a17315. Pending (powerup_node_levels).
   * - V8
     - The low section's troughs reach -0.24 V at the operating point, so a fixed
       forward-bias bound fails the steady state.
     - high
     - The start-up benches compare the lowest varactor trough after the pulse with the
       lowest of the operating point run at the same corner, code and Vtune. The ramp
       run dips 17 mV lower at slow and up to 19 mV at the crossings, since its high
       nodes sit low.
     - trough_margin_v in the start-up benches, clean-clone run on 1a17315. Pending
       (powerup_troughs).
   * - V9
     - A fixed pulse opens its switches after the bench ends, and a trigger from vdd may
       not fire on a 1 us ramp.
     - high
     - The pulse is timed by a capacitor charged from iref and ends 20.2 to 26.4 ns into a
       10 ns ramp, and the start-up benches run at least 40 ns past it. It does not rise
       on ramps slower than about 20 ns (the failure note No power-up pulse on a 1 us
       supply ramp).
     - pulse_end_ns in the start-up benches, clean-clone run on 1a17315, and the 1 us
       ramps of `make powerup` on bbb429b. Pending (powerup_slow_ramp).
   * - V10
     - With the rate mux folded into the divider's input, the divider stopped at slow,
       so the rate-0 floor is about 10.6 mW.
     - high
     - The divider's dead-tank offset falls from 235 to 180 mV, so that it divides
       from about 0.34 V of clock, and the buffer runs 50 units at rate 0. All 30
       mismatch samples at slow divide, from 0.379 V at the divider's input.
     - divide_mismatch and dead_tank_mismatch in the clean-clone run on 1a17315, the
       divide bench over 30 samples at slow on e45edf3, and the divide runs at the five
       crossings on 372b4e5. Pending (power_goal, dead_tank_10g_slow).
   * - V11
     - At slow the swing at the top of code 0 never settled.
     - blocks
     - C_T and cs cut to 2.5 and 1 pF, tail coil 0.995 nH (the failure note Undamped
       amplitude loop at the top of code 0).
     - settle_band_top, swing_band_top.
