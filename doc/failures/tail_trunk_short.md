# outp shorted to tail

The first extraction of the drawn core reported "the ports outp and tail are shorted". The met3 region that joins the tail source's drains to C_T lay in the same column as the outp trunk beside C1N, and the two overlapped where the tail rows stood level with C1N's lower edge.

The tail source now sits lower, with its top row's drain bus 1.6 um below C1N's capm, so the two met3 regions stay apart and the tail region keeps Magic's 1.34 um from C1N's capm.
