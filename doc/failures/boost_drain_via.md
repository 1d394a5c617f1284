# Boost switch drains left open in the core

The first LVS of the core with its boost switches found gatep and gaten each split in two, with the switch drains on nets of their own. The drain's via1 was asked of the cut fitter over the 0.26 um met1 strip with the 0.085 um enclosure on every side, which leaves 0.09 um, so no cut was drawn. DRC can't see a missing via.

The drain now gets one 0.15 um cut drawn on the strip's centre, whose met1 enclosure is 0.055 um across the strip and more along it, and LVS matches.
