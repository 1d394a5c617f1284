# Clock at the divider gates too small for the offset

At fast the differential clock at the divider's gates was only 0.27 V, too little to overcome the 235 mV holding offset with margin.

The divider's coupling MIMs are now 824 fF, the buffer's tail mirror is 36 to 1 and its loads are 444 ohm.
