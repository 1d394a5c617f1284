# Stepped tuning voltage leaves the varactor nodes off their bias

A model bench that started the oscillator once and then stepped vtune through its points read the tank 0.33% high at Vtune 0.9 V at tt on the extracted cells (2.5099 GHz against 2.5017 GHz from a run that started at 0.9 V). Each varactor's source and drain node couples to vtune through the gate and is held at vvar only through 1 Mohm, so after a step from 0.2 V to 0.9 V its mean sat 16 mV higher than in the run that started at 0.9 V, and it relaxes with a time constant of about 5 us. The varactor then saw less gate voltage than it would in steady state.

The model bench now starts a transient from the operating point at each tuning voltage, as the tuning, pushing and phase-noise benches do. Each run lasts 20 ns and is measured from 12 ns to its end. At fast, where the tank starts slowest, the frequency over that window lies within 0.05% of its value over the last 4 ns.
