* Tank and tail coils

* Tank coil, 3.6 nH differential with its centre tap on ct
* A coil has no kit model in ngspice, so each half is an ideal L with its loss as a series R.
.subckt tank_coil p n ct vss
* 1.8 nH half coil
Lp p lossp 1.8n
* Q 10 at 2.5 GHz is 2 pi 2.5 GHz 1.8 nH / 10
Rp lossp ct 2.83
Ln n lossn 1.8n
Rn lossn ct 2.83
* coil end to substrate
Cendp p vss 20f
Cendn n vss 20f
.ends tank_coil

* Tail coil, resonant with the cs capacitance near 5 GHz
.subckt tail_coil a b vss
* resonates near 5 GHz with cs in series with C_T
Lt a loss 0.995n
* Q 8 at 5 GHz
Rt loss b 3.91
* coil end to substrate
Cenda a vss 20f
Cendb b vss 20f
.ends tail_coil

* Tank coil of the 5 GHz core, 1.6 nH differential with its centre tap on ct
* Both 5 GHz coils are assumed values (Slitone architecture, section 10 Gb/s band), since the
* specification gives only the 2.5 GHz coils.
.subckt tank_coil_10g p n ct vss
* 0.8 nH half coil
Ltankp p lossp 0.8n
* Q 10 at 5 GHz is 2 pi 5 GHz 0.8 nH / 10
Rtankp lossp ct 2.51
Ltankn n lossn 0.8n
Rtankn lossn ct 2.51
* coil end to substrate
Cendp p vss 20f
Cendn n vss 20f
.ends tank_coil_10g

* Tail coil of the 5 GHz core, resonant with the cs capacitance near 10 GHz
.subckt tail_coil_10g a b vss
* resonates near 10 GHz with cs in series with C_T
Ltail a loss 0.216n
* Q 8 at 10 GHz
Rtail loss b 1.70
* coil end to substrate
Cenda a vss 20f
Cendb b vss 20f
.ends tail_coil_10g
