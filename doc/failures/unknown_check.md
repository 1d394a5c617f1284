# Unknown-output check failed on clean outputs

In Icarus 13, $isunknown returned 1 for any concatenation, so the reset test in tests/cases/selftest_tb.sv failed with every output at a known level.

The testbench now reduces the outputs with an XOR and compares the result with x, which works on this Icarus.
