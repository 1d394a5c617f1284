# cs capacitor's bottom plate left open in the 5 GHz core

The first 5 GHz core drawn by the core script failed LVS with 12 nets in the layout against 11 in the schematic. Port vss lacked one cap_mim_m3_1 bottom plate, and the cs capacitor's met3 sheet stood on a net of its own. The script placed the met1 tie from the tail's p ring to that sheet 1 um above the foot of the tail's lowest row. In the 2.5 GHz core that row lies within the capacitor's height, but the 5 GHz tail has four rows and its cs capacitor is 23.2 um tall instead of 32.45 um, so the tie and its via stack ended 3 um below the sheet. DRC can't see a tie that lands on nothing.

The tie now sits at the higher of the old place and 0.5 um above the sheet's foot. The 2.5 GHz core keeps the old place and its geometry is unchanged, and the 5 GHz core passes DRC and LVS.
