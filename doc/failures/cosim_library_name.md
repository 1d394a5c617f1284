# vlnggen wrote a hidden library

ngspice's vlnggen takes the name of its output library from a .v source only. With SystemVerilog sources it wrote build/cosim/.so, and it exits 0 even when the Verilator build fails, so a broken build looked like a good one.

The cosim recipe in mk/cosim.mk renames the library to selftest_cosim.so and fails when no library was made. It also drops CFLAGS and CXXFLAGS, so that -march=native can't reach the build.
