# Tail line late at power-up

With the 2.5 GHz tail line on its own diode, fed by a copy of iref through an NMOS mirror, the weakest start (fast_hot_low, code 3, Vtune 1.6 V) settled in 42.09 ns against the 40 ns limit and the 36.92 ns of the line on the reference diode. Both figures come from `signoff sim benches/crossings.toml startup --corner fast_hot_low --at band1_set=1 --at band0_set=1 --at vtune_set=1.6` on 2026-12-24 at 22:25 UTC, the second on a copy of commit ed072e9.

The copy diode's gates (0.35 pF) had to charge from the ramping copy current before the sink could pull the line down, so the tail's Vsg reached 1.10 V at 12 ns instead of 10 ns and the tank grew from a six times smaller amplitude.

A 0.3 pF MIM from vdd to the copy diode now charges it during the supply ramp and has no effect once the supply is steady. The same crossing run then settled in 34.12 ns with 1.095 Vpp.
