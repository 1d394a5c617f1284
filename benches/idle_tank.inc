* Idle tank at a buffer input
* A small capacitance with the DC path of the coil's centre tap, without which the operating point fails
.subckt idle_tank p n
Cp p 0 10f
Cn n 0 10f
Rp p 0 10k
Rn n 0 10k
.ends idle_tank
