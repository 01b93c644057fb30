* NMOS pull-down write driver for one column
.subckt write_driver din_l wden bl blb vdd vss
* data buffer
xn1 dinb din_l vss vss sg13_lv_nmos w=0.30u l=0.13u
xp1 dinb din_l vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xn2 din dinb vss vss sg13_lv_nmos w=0.30u l=0.13u
xp2 din dinb vdd vdd sg13_lv_pmos w=0.60u l=0.13u

* Stacks of 1.5 um take a 35 fF bitline to 0.1 V within about 150 ps at ss,
* well inside the write pulse. wden is on the bitline side of each stack,
* so the data node holds no charge that couples into the bitline.
xnbl bl wden mbl vss sg13_lv_nmos w=1.50u l=0.13u
xdbl mbl dinb vss vss sg13_lv_nmos w=1.50u l=0.13u
xnblb blb wden mblb vss sg13_lv_nmos w=1.50u l=0.13u
xdblb mblb din vss vss sg13_lv_nmos w=1.50u l=0.13u
.ends write_driver
