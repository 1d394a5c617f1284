# Weak start at fast, code 3, Vtune 1.6 V

At fast, code 3 and Vtune 1.6 V, the oscillation grew by only 0.11 a nanosecond, a small-signal loop gain near 1.1. The output conductance of pfet_01v8 at L 0.15 um in the fast corner loaded the tank about as much as the coil did.

The pair went from 400 to 560 um and the divider ratio n from 0.67 to 0.85. The fast start-up run then settled in 30 ns instead of 34 ns, and the worst loop gain over codes and tuning became 1.69.
