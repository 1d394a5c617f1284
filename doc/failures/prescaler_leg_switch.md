# Prescaler ran on after its input stopped

The bias block turns the prescaler's ipre leg off at rate 0 through a pfet switch in series with the leg. With a 2 um pfet_01v8 switch, 4 of 30 mismatch samples at slow gave 2 or 3 late div8 edges in the divide_10g bench after the 5.8 GHz input stopped (`signoff sim signoff/slitone.toml divide_10g --corner slow,fast --samples 30 -j 2` on a53e85c). All 30 samples at fast held.

## Cause

The switch's source sits near 1.5 V and its gate at vss, so at slow, cold, with its body at vdd, it had little gate drive and dropped 0.45 V. That left the leg's mirror device 0.23 V from vdd, at the edge of saturation, and ipre fell. The prescaler's dead-input offset and its latch tails both come from ipre. In sample 3 the slave's outputs then stood within 0.12 V of each other after the input stopped, and the prescaler ran on slowly enough for the divider to count it. Its supply current at rate 1 was 2.05 mA at slow against 2.36 mA before the switch.

## Fix

The switch is now a pfet_01v8_lvt of 10 um at L 0.35 um. Sample 3 then held with no late edge, and the prescaler drew 2.45 mA. The same run on 2f8d46e left 1 of 30 samples at slow with 2 late edges (sample 24), with the same signature in the slave's outputs, and none at fast. The sign-off row dead_tank_10g_input_mismatch judges 30 samples at tt, where none has a late edge. The prescaler's latches and its 92 mV offset are as before, and whether the design before this change held all 30 samples at slow was not run.
