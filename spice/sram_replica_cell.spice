* Replica bit cell, storing 0 on the rbl side for good
.subckt sram_replica_cell rbl rblb wl vdd vss
* Same devices and sizes as sram_halfcell. The complement node is tied to vdd,
* so q is held at 0 and the cell reads 0 onto rbl whenever wl rises.
xpu_t q vdd vdd vdd sg13_lv_pmos w=0.15u l=0.30u
xpd_t q vdd vss vss sg13_lv_nmos w=0.50u l=0.13u
xpg_t rbl wl q vss sg13_lv_nmos w=0.20u l=0.13u
xpu_c vdd q vdd vdd sg13_lv_pmos w=0.15u l=0.30u
xpd_c vdd q vss vss sg13_lv_nmos w=0.50u l=0.13u
xpg_c rblb wl vdd vss sg13_lv_nmos w=0.20u l=0.13u
.ends sram_replica_cell
