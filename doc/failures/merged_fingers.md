# Merged fingers that simulated another circuit

The extracted core and bank hold one device per finger, which made every extracted bench four to five times slower than with the schematic. A netlist that merged each finger group into one device with nf fingers and the sums of w, ad and pd ran the tt start-up deck six times faster, but its swing was 12% lower and its frequency 0.27% lower than the per-finger netlist's.

Two things in the kit's models under ngspice caused it. ngspice picks the BSIM4 bin from the whole W, so a 560 um pair side with nf=112 took the bin for 7 to 1010 um instead of the one for the 5 um fingers, with 14 mV less threshold and 11% more output conductance. The models also use rbodymod=1, whose fixed 50 ohm body resistors belong to each instance, so nf put a varactor side's 35 fingers of junction behind one set of them and cut its Q at 2.5 GHz from 52 to 35.

Magic's own merge writes one finger with `M` copies, which keeps the bin and scales the body resistors, but it copies the first finger's junction areas to every copy. Magic puts a net's leftover diffusion on one finger, so the varactor's 68 um² source area was multiplied by 35, and the frequency fell to 1.80 GHz.

The merged netlist now splits each of Magic's merged devices into groups of fingers with equal sizes, each written with `m` and `mult`. On the tt start-up deck it gives the per-finger netlist's frequency within 0.0004% and its swing within 0.01%, five times faster. The Extracted netlists document gives the runs.
