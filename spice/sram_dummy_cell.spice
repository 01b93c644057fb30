* Dummy row cell: two devices on rwl with no bitline contact
.subckt sram_dummy_cell wl left right vss
* Source and drain of each device sit on one rail, vss or vdd as the array
* instance gives it, so the cell holds no state. 0.15 um wide, the Activ
* minimum: at the access device's 0.20 um, with every device on vdd, rwl
* carried 31.5 fF against 29.6 to 31.0 fF on wl0, wl7 and wl15 (charge from
* a 100 ps ramp at tt on the extracted array).
xleft left wl left vss sg13_lv_nmos w=0.15u l=0.13u
xright right wl right vss sg13_lv_nmos w=0.15u l=0.13u
.ends sram_dummy_cell
