# Phase-noise estimate took a bias plateau for flicker noise

The first phase-noise estimate took its flicker corner from the low-frequency tank noise current, where it rises to twice its level between 50 and 500 MHz. That current is flat near 186 pA/rtHz from 10 kHz to 1 MHz and falls above, which is the noise of the pair's gate bias resistors amplified by the pair, not flicker noise. It gave a 13 MHz corner and an estimate of -105.8 dBc/Hz at tt.

The estimate now takes the corner of the devices' own noise. It sums every MOS device's flicker and channel thermal terms from .noise at the tank and finds where they are equal, 0.59 MHz at tt.
