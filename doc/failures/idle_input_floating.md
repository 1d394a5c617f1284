# Floating 5 GHz input broke the operating point

With the buffer's 5 GHz inputs held only by 10 fF to vss in the benches, every operating point failed with a singular matrix at inp_10g, and ngspice went on from a transient operating point. The overdrive bench at slow counted 29 instead of 92.8 in `signoff sim signoff/slitone.toml divide overdrive --corner tt,slow,fast --samples 0` on 2026-12-24 at 22:20 UTC.

A node reached only through MIMs has no DC path. Each stand-in now has 10 kohm to vss beside its capacitor, the DC path that the 5 GHz tank's centre tap will give.
