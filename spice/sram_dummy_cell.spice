* Dummy row cell: two access devices on rwl with no bitline contact
.subckt sram_dummy_cell wl left right vss
* Source and drain of each device sit on one rail, vss or vdd as the array
* instance gives it. A device on vss inverts when rwl rises and one on vdd
* does not, which sets rwl's load against a data wordline's.
xleft left wl left vss sg13_lv_nmos w=0.20u l=0.13u
xright right wl right vss sg13_lv_nmos w=0.20u l=0.13u
.ends sram_dummy_cell
