# Measurement window opened too late

With four clear cycles and two release cycles after test_en rose, the 32-cycle window opened about 84 ns after test_en. The self-test bench measures a window from about 60 ns in a 380 ns run, so done would have come after the end of the run.

The clear now lasts three ref_clk cycles and is released one cycle before the window opens. With test_en high from the start and rst_n released at 1 ns, the window opens at about 68 ns and done comes at about 356 ns.
