# ngspice aborted on narrow fingers

ngspice stopped on nfet_01v8 at L 0.15 um with two or more fingers and a total width of 6 to 7 um (fingers of 3 to 3.5 um) at fast, and on 4 to 8 finger devices with fingers of about 1 um or less at some corners.

Every device wider than 8 um in the buffer and divider keeps its fingers between 4 and 8 um.
