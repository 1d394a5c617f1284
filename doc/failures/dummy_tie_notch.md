# li notch at the dummy gate ties

The first MOS row had 12 "Local interconnect spacing < 0.17um (li.3)" marks in Magic. The li pad over a dummy gate's poly contact and the outer source strip that it ties to were drawn as two shapes, 0.01 um apart below the bar that joined them, which left a notch.

The pad, the bar and the strip's upper end are now one li rectangle.
