# Divider stopped behind the prescaler's mux

In the first cut of the prescaler, the divider stopped at slow with a 5.8 GHz sine, and its div8 output held still. The mux gave the divider's clock input only 0.33 to 0.40 V on each side at 2.9 GHz, against the 0.49 V that today's buffer gives it at slow in the divide bench.

The latches had 16 um track and hold pairs, so their outputs carried about 60 fF and did not swing fully at 2.9 GHz, and the mux pairs were only partly steered. The mux's output also carries the divider's coupling into its clock gates and two pairs' drains, about 110 fF, so a 1.0 mA tail cannot swing it far at 2.9 GHz.

The track and hold pairs are now 8 um, the latch loads 1.1 kohm, the mux pairs 20 um, and the mux runs 1.3 mA into 800 ohm. The divide_10g bench then gives the divider 0.58 V at slow and 0.47 V at fast.
