* Replica bitline detector
.subckt rbl_detector rbl done vdd vss
* A plain inverter, whose switching point read_cycle measures on a copy
* (617 mV at tt and 547 mV at ss, -20 C, both 0.51 vdd), so rbl swings
* 0.53 to 0.58 V before done rises.
* 1 and 2 um keep done sharp into the sense NAND, the stop gate and the write
* delay, about 9 um of gate, for about 4 fF on rbl.
xn done rbl vss vss sg13_lv_nmos w=1.00u l=0.13u
xp done rbl vdd vdd sg13_lv_pmos w=2.00u l=0.13u
.ends rbl_detector
