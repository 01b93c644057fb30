* Row decoder gate and wordline driver
.subckt wl_driver p0 p1 wlen row_stop_b wl vdd vss
* NAND4 on the two predecoded lines, the row enable and the row stop. The
* stop input sits next to the output, so ending the pulse charges wlb alone,
* and its pull-up is the wide one. wlen arrives last at the start, so it
* sits just below and the stack under it is already low.
xn1 mid1 p1 vss vss sg13_lv_nmos w=1.50u l=0.13u
xn2 mid2 p0 mid1 vss sg13_lv_nmos w=1.50u l=0.13u
xn3 mid3 wlen mid2 vss sg13_lv_nmos w=1.50u l=0.13u
xn4 wlb row_stop_b mid3 vss sg13_lv_nmos w=1.50u l=0.13u
xp1 wlb wlen vdd vdd sg13_lv_pmos w=0.50u l=0.13u
xp2 wlb p0 vdd vdd sg13_lv_pmos w=0.50u l=0.13u
xp3 wlb p1 vdd vdd sg13_lv_pmos w=0.50u l=0.13u
xp4 wlb row_stop_b vdd vdd sg13_lv_pmos w=2.00u l=0.13u

* wordline of 32 access gates and 60 um of wire, 29.8 to 31.2 fF in the drawn
* array (design notes, Drawn array)
xn5 wl wlb vss vss sg13_lv_nmos w=3.00u l=0.13u
xp5 wl wlb vdd vdd sg13_lv_pmos w=2.50u l=0.13u
.ends wl_driver
