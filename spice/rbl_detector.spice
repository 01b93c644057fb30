* Replica bitline detector
.subckt rbl_detector rbl done vdd vss
* A plain inverter, whose switching point read_cycle measures on a copy
* (614 mV at tt and 544 mV at ss, -20 C, 0.51 and 0.50 vdd), so rbl swings
* 0.54 to 0.59 V before done rises.
* 1.5 and 3 um drive the sense NAND, the row stop and the done buffer, about
* 11 um of gate, for about 6 fF on rbl.
xn done rbl vss vss sg13_lv_nmos w=1.50u l=0.13u
xp done rbl vdd vdd sg13_lv_pmos w=3.00u l=0.13u
.ends rbl_detector
