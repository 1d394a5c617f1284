# Tail filter resonated at 5.57 GHz

The tail coil was first sized against the capacitance at cs alone and resonated at 5.57 GHz. C_T is not an AC ground at 5 GHz and sits in series with the coil.

The coil is now sized against cs in series with C_T. Since C_T and cs were cut for the amplitude loop (the failure note Undamped amplitude loop at the top of code 0), it is 0.995 nH, which resonates at 5.00 GHz at tt, 4.74 GHz at slow and 5.29 GHz at fast.
