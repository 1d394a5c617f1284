# CML-to-CMOS converter too slow at fast

At fast the converter's output reached only 1.26 V with a 22% duty cycle.

The converter now runs a 400 uA tail with a 10 um pair and mirror, followed by a 1 um and 3 um inverter.
