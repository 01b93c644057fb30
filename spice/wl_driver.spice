* Row decoder gate and wordline driver
.subckt wl_driver p0 p1 wlen wl vdd vss
* NAND3 on the two predecoded lines and the row enable. wlen arrives last,
* so it sits next to the output and the stack below it is already low.
xn1 mid1 p1 vss vss sg13_lv_nmos w=0.90u l=0.13u
xn2 mid2 p0 mid1 vss sg13_lv_nmos w=0.90u l=0.13u
xn3 wlb wlen mid2 vss sg13_lv_nmos w=0.90u l=0.13u
xp1 wlb wlen vdd vdd sg13_lv_pmos w=0.50u l=0.13u
xp2 wlb p0 vdd vdd sg13_lv_pmos w=0.50u l=0.13u
xp3 wlb p1 vdd vdd sg13_lv_pmos w=0.50u l=0.13u

* wordline of 32 access gates and 60 um of wire, 29.8 to 31.2 fF in the drawn
* array (design notes, Drawn array)
xn4 wl wlb vss vss sg13_lv_nmos w=1.00u l=0.13u
xp4 wl wlb vdd vdd sg13_lv_pmos w=2.50u l=0.13u
.ends wl_driver
