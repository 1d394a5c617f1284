# Drain capacitance column near zero

The cdd_per_um column of the gm/ID tables read about 0.0002 fF/um, so the buffer and latch sizing took a fixed 0.8 fF/um for each drain. BSIM4's cdd in ngspice is the derivative of the intrinsic drain charge alone, which is near zero in saturation. The gate-drain overlap and the drain junction are separate operating-point values, cgdo and capbd.

The column is now cdd + cgdo + capbd, summed with their signs before the magnitude is taken. It reads 0.70 fF/um for nfet_01v8 at L 0.15 um and 0.47 fF/um for pfet_01v8 at L 0.5 um at tt and Vds 0.9 V, and matches the drain admittance of an .ac run within 0.5%. The buffer's sizing now reads the column, and its sizes did not change.
