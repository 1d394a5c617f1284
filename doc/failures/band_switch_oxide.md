# Band-switch oxide over 1.5 V at slow

With vmid at 1.0 V, the off band switch at slow, code 0 and Vtune 0.2 V saw 1.53 V across its gate oxide, because vmid rose to 1.09 V with the high-corner resistors and the swing adds to it.

vmid is now set to 0.95 V at tt. The largest oxide voltage of an off switch is 1.47 V at that point.
