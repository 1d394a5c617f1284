# Model bench measured the tank while it started

Each transient of the model bench starts from the operating point, and the bench read the tank from 12 to 20 ns and counted div8 from 10 ns. With the 3 mA tail of the first drawn core the tank had settled by then. With the 2.1 mA tail that replaced the loading resistor, the fast corner starts later, and at code 1 with Vtune 1.6 V the tank reached its full swing only near 22 ns. In `make signoff` on commit 88d855c (a working commit that is not in the history) (17:00 UTC on 2026-12-24) the bench therefore fitted the fast corner on growing oscillations, read a 1.30 Vpp swing against the 1.43 Vpp of the start-up bench, and gave model_agreement 0.963% at fast against its 1% limit.

The same run showed a second fault of the bench. It counted the divider's first period after reset, which can hold any number of tank cycles. With the planted band0_mim_size fault that period held 7 cycles at slow, so the bench stopped with a divide ratio of 7.75 instead of failing its row, and signoff counted the fault as not caught.

The bench now skips the first div8 edge, reads the tank from 24 to 32 ns and counts div8 from 20 to 38 ns. In `signoff sim signoff/slitone.toml model --corner tt,slow,fast` on commit 4a24f17 (a working commit that is not in the history) (17:39 UTC) model_agreement is 0.434% at tt, 0.456% at slow and 0.301% at fast, and on a copy with band0_mim_size applied it fails at every corner, with 8.37 to 9.76%. The longer runs cost about 30 s more a corner.
