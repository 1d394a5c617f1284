# Vias past the ends of the met2 buses

The first DRC of the drawn core gave 88 "Metal2 overlap of Via1" and 32 met2 spacing marks in Magic and 22 m2.4 in KLayout. The source and drain buses started 0.2 um inside the diffusion, but the outer strips' vias sit 0.09 um from its edge, so they hung out of the bus.

Every bus now runs 0.1 um past the diffusion at both ends.
