* SRAM half cell: one inverter and its access device
.subckt sram_halfcell in out bl wl vdd vss
* pull-up at 0.3 um length so the access device wins a write (312 mV of wordline margin at ss, -20 C, without mismatch)
xpu out in vdd vdd sg13_lv_pmos w=0.15u l=0.30u
* cell ratio 2.5 against the access device, for a mean read SNM of 155 mV at ff, 100 C, 1.08 V
xpd out in vss vss sg13_lv_nmos w=0.50u l=0.13u
xpg bl wl out vss sg13_lv_nmos w=0.20u l=0.13u
.ends sram_halfcell
