* Periphery of the 16 x 16 macro: decoder, row drivers, column circuits and timing
.subckt sram_periphery launch we_l addr_l0 addr_l1 addr_l2 addr_l3 din_l0 din_l1 din_l2 din_l3 din_l4 din_l5 din_l6 din_l7 din_l8 din_l9 din_l10 din_l11 din_l12 din_l13 din_l14 din_l15 cycle_done dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 rbl vdd vss
* timing
xtiming launch we_l rbl wlen row_stop_b pre_b sae wden cycle_done vdd vss replica_timing

* address predecoder
xpredecoder addr_l0 addr_l1 addr_l2 addr_l3 p0_0 p0_1 p0_2 p0_3 p1_0 p1_1 p1_2 p1_3 vdd vss predecoder

* row drivers, row r on p0 (r mod 4) and p1 (r div 4)
xrow0 p0_0 p1_0 wlen row_stop_b wl0 vdd vss wl_driver
xrow1 p0_1 p1_0 wlen row_stop_b wl1 vdd vss wl_driver
xrow2 p0_2 p1_0 wlen row_stop_b wl2 vdd vss wl_driver
xrow3 p0_3 p1_0 wlen row_stop_b wl3 vdd vss wl_driver
xrow4 p0_0 p1_1 wlen row_stop_b wl4 vdd vss wl_driver
xrow5 p0_1 p1_1 wlen row_stop_b wl5 vdd vss wl_driver
xrow6 p0_2 p1_1 wlen row_stop_b wl6 vdd vss wl_driver
xrow7 p0_3 p1_1 wlen row_stop_b wl7 vdd vss wl_driver
xrow8 p0_0 p1_2 wlen row_stop_b wl8 vdd vss wl_driver
xrow9 p0_1 p1_2 wlen row_stop_b wl9 vdd vss wl_driver
xrow10 p0_2 p1_2 wlen row_stop_b wl10 vdd vss wl_driver
xrow11 p0_3 p1_2 wlen row_stop_b wl11 vdd vss wl_driver
xrow12 p0_0 p1_3 wlen row_stop_b wl12 vdd vss wl_driver
xrow13 p0_1 p1_3 wlen row_stop_b wl13 vdd vss wl_driver
xrow14 p0_2 p1_3 wlen row_stop_b wl14 vdd vss wl_driver
xrow15 p0_3 p1_3 wlen row_stop_b wl15 vdd vss wl_driver
* The replica row has both predecoded inputs high, so rwl follows wlen
* through the same gate and driver as every data row.
xrowrep vdd vdd wlen row_stop_b rwl vdd vss wl_driver

* columns
xpre0 bl0 blb0 pre_b vdd precharge
xwrite0 din_l0 wden bl0 blb0 vdd vss write_driver
xsense0 bl0 blb0 sae sa0 sab0 vdd vss sense_amp
xout0 sa0 sab0 sae dout0 vdd vss dout_latch
xpre1 bl1 blb1 pre_b vdd precharge
xwrite1 din_l1 wden bl1 blb1 vdd vss write_driver
xsense1 bl1 blb1 sae sa1 sab1 vdd vss sense_amp
xout1 sa1 sab1 sae dout1 vdd vss dout_latch
xpre2 bl2 blb2 pre_b vdd precharge
xwrite2 din_l2 wden bl2 blb2 vdd vss write_driver
xsense2 bl2 blb2 sae sa2 sab2 vdd vss sense_amp
xout2 sa2 sab2 sae dout2 vdd vss dout_latch
xpre3 bl3 blb3 pre_b vdd precharge
xwrite3 din_l3 wden bl3 blb3 vdd vss write_driver
xsense3 bl3 blb3 sae sa3 sab3 vdd vss sense_amp
xout3 sa3 sab3 sae dout3 vdd vss dout_latch
xpre4 bl4 blb4 pre_b vdd precharge
xwrite4 din_l4 wden bl4 blb4 vdd vss write_driver
xsense4 bl4 blb4 sae sa4 sab4 vdd vss sense_amp
xout4 sa4 sab4 sae dout4 vdd vss dout_latch
xpre5 bl5 blb5 pre_b vdd precharge
xwrite5 din_l5 wden bl5 blb5 vdd vss write_driver
xsense5 bl5 blb5 sae sa5 sab5 vdd vss sense_amp
xout5 sa5 sab5 sae dout5 vdd vss dout_latch
xpre6 bl6 blb6 pre_b vdd precharge
xwrite6 din_l6 wden bl6 blb6 vdd vss write_driver
xsense6 bl6 blb6 sae sa6 sab6 vdd vss sense_amp
xout6 sa6 sab6 sae dout6 vdd vss dout_latch
xpre7 bl7 blb7 pre_b vdd precharge
xwrite7 din_l7 wden bl7 blb7 vdd vss write_driver
xsense7 bl7 blb7 sae sa7 sab7 vdd vss sense_amp
xout7 sa7 sab7 sae dout7 vdd vss dout_latch
xpre8 bl8 blb8 pre_b vdd precharge
xwrite8 din_l8 wden bl8 blb8 vdd vss write_driver
xsense8 bl8 blb8 sae sa8 sab8 vdd vss sense_amp
xout8 sa8 sab8 sae dout8 vdd vss dout_latch
xpre9 bl9 blb9 pre_b vdd precharge
xwrite9 din_l9 wden bl9 blb9 vdd vss write_driver
xsense9 bl9 blb9 sae sa9 sab9 vdd vss sense_amp
xout9 sa9 sab9 sae dout9 vdd vss dout_latch
xpre10 bl10 blb10 pre_b vdd precharge
xwrite10 din_l10 wden bl10 blb10 vdd vss write_driver
xsense10 bl10 blb10 sae sa10 sab10 vdd vss sense_amp
xout10 sa10 sab10 sae dout10 vdd vss dout_latch
xpre11 bl11 blb11 pre_b vdd precharge
xwrite11 din_l11 wden bl11 blb11 vdd vss write_driver
xsense11 bl11 blb11 sae sa11 sab11 vdd vss sense_amp
xout11 sa11 sab11 sae dout11 vdd vss dout_latch
xpre12 bl12 blb12 pre_b vdd precharge
xwrite12 din_l12 wden bl12 blb12 vdd vss write_driver
xsense12 bl12 blb12 sae sa12 sab12 vdd vss sense_amp
xout12 sa12 sab12 sae dout12 vdd vss dout_latch
xpre13 bl13 blb13 pre_b vdd precharge
xwrite13 din_l13 wden bl13 blb13 vdd vss write_driver
xsense13 bl13 blb13 sae sa13 sab13 vdd vss sense_amp
xout13 sa13 sab13 sae dout13 vdd vss dout_latch
xpre14 bl14 blb14 pre_b vdd precharge
xwrite14 din_l14 wden bl14 blb14 vdd vss write_driver
xsense14 bl14 blb14 sae sa14 sab14 vdd vss sense_amp
xout14 sa14 sab14 sae dout14 vdd vss dout_latch
xpre15 bl15 blb15 pre_b vdd precharge
xwrite15 din_l15 wden bl15 blb15 vdd vss write_driver
xsense15 bl15 blb15 sae sa15 sab15 vdd vss sense_amp
xout15 sa15 sab15 sae dout15 vdd vss dout_latch

* The replica column carries a precharge, a write driver held off and a sense
* amplifier held open, so rbl sees the same devices as a data bitline.
xprerep rbl vdd pre_b vdd precharge
xwriterep vss vss rbl vdd vdd vss write_driver
xsenserep rbl vdd vss sarep sabrep vdd vss sense_amp

* Wire load of the periphery. Bitlines run 10 um from the array edge to the
* sense amplifiers, the control lines 45 um across 17 columns, at 0.2 fF/um.
cbl0 bl0 vss 2f
cblb0 blb0 vss 2f
cbl1 bl1 vss 2f
cblb1 blb1 vss 2f
cbl2 bl2 vss 2f
cblb2 blb2 vss 2f
cbl3 bl3 vss 2f
cblb3 blb3 vss 2f
cbl4 bl4 vss 2f
cblb4 blb4 vss 2f
cbl5 bl5 vss 2f
cblb5 blb5 vss 2f
cbl6 bl6 vss 2f
cblb6 blb6 vss 2f
cbl7 bl7 vss 2f
cblb7 blb7 vss 2f
cbl8 bl8 vss 2f
cblb8 blb8 vss 2f
cbl9 bl9 vss 2f
cblb9 blb9 vss 2f
cbl10 bl10 vss 2f
cblb10 blb10 vss 2f
cbl11 bl11 vss 2f
cblb11 blb11 vss 2f
cbl12 bl12 vss 2f
cblb12 blb12 vss 2f
cbl13 bl13 vss 2f
cblb13 blb13 vss 2f
cbl14 bl14 vss 2f
cblb14 blb14 vss 2f
cbl15 bl15 vss 2f
cblb15 blb15 vss 2f
crbl rbl vss 2f
cpre_b pre_b vss 9f
csae sae vss 9f
cwden wden vss 9f
cwlen wlen vss 6f
crow_stop row_stop_b vss 6f
* controller to the macro's edge, 20 um
claunch launch vss 4f
.ends sram_periphery
