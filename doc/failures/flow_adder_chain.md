# div8 counter missed setup through half-adder chains

The first runs of the stock OpenROAD flow on the self-test logic mapped the div8 domain's 4-bit incrementer onto the platform's half-adder cells. Their chain left setup at -0.47 ns at the slow corner (ss, -40 C, 1.60 V, with a 5% derate) against the 2.75 ns div8 period.

flow/config.mk now sets ADDER_MAP_FILE empty, so Yosys maps the incrementer to plain gates, and the flow bench run at 07:00 UTC on 2026-12-24 gave +0.38 ns at slow. The same runs showed the div8 pin meeting the top power rail with the default 1 um core margin, which took the router 16 passes to clear, so CORE_MARGIN is 3 um.
