* Dummy row cell: two devices on rwl with no bitline contact
.subckt sram_dummy_cell wl left right vss
* Source and drain of each device sit on one rail, vss or vdd as the array
* instance gives it, so the cell holds no state. 0.185 um wide: rwl then
* carries 31.0 fF against 29.8 to 32.4 fF on the data wordlines, within
* 4.4% of each (scripts/array_loads.py on the extracted array, tt). At the
* access device's 0.20 um it carried 31.5 fF, and at 0.15 um 29.9 fF.
xleft left wl left vss sg13_lv_nmos w=0.185u l=0.13u
xright right wl right vss sg13_lv_nmos w=0.185u l=0.13u
.ends sram_dummy_cell
