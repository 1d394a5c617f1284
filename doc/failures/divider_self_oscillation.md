# Divider ran on its own with a still clock

With the buffer input still, the CML divide-by-2 either parked its latches balanced under a small clock-gate offset or, in one earlier sizing, oscillated slowly on its own. Current leaking into the slave's track pair and the master's hold pair beat the slave's hold gain. With no offset at all the divider gave 9 late div8 edges at tt.

The clock pair now runs at gm/ID 15, and the divider's clock-gate bias holds clockp 235 mV above clockn after the coupling MIMs. The latches settle into a definite state from 143 mV at tt (127 mV at fast), and the smallest tank swing still clocks the divider up to 350 mV at tt. size_buffer.py prints the hold against loop margin at each corner.
