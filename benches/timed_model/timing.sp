* sram16x16 timed model: timing path with its loads, a read of word 0 and a write
.include $HEADER
.include $NETLIST
.include $DIR/array_cut.inc
.include $DIR/row_state.inc
.param controller_library = "$ROOT/build/sram_ctrl_cosim.so"

* Blocks on the timing path draw from vdd, which the read and write energy
* count. The data columns draw from vdd_load, because the column runs count them.
vvdd vdd 0 {vdd}
vload vdd_load 0 {vdd}
vvss vss 0 0

.include $ROOT/benches/controller.inc
.include $ROOT/benches/stimulus/model_timing.inc

* timing, decoder and row drivers
xtiming launch we_l rbl wlen row_stop_b pre_b sae wden cycle_done vdd vss replica_timing
xpredecoder addr_l0 addr_l1 addr_l2 addr_l3 p0_0 p0_1 p0_2 p0_3 p1_0 p1_1 p1_2 p1_3 vdd vss predecoder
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
xrowrep vdd vdd wlen row_stop_b rwl vdd vss wl_driver

* Drawn array, cut from its extraction: row 0 on its wordline and bitlines,
* and the replica column with its own wordline
xrow_cells wl0 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ vdd_load vss array_row
xreplica_cells rbl rwl vdd vss array_replica

* replica column periphery
xprerep rbl vdd pre_b vdd precharge
xwriterep vss vss rbl vdd vdd vss write_driver
xsenserep rbl vdd vss sarep sabrep vdd vss sense_amp
crbl rbl vss 2f

* Data columns as the load of pre_b, wden and sae. Each bitline carries the
* mean extracted capacitance of a drawn bitline and row 0's cell, so that
* every sense amplifier still sees a split and resolves.
.subckt load_column bl blb pre_b wden sae din_l dout vdd vss
xpre bl blb pre_b vdd precharge
xwrite din_l wden bl blb vdd vss write_driver
xsense bl blb sae sa sab vdd vss sense_amp
xout sa sab sae dout vdd vss dout_latch
cbl bl vss {bitline_cap + 2f}
cblb blb vss {bitline_cap + 2f}
cdout dout vss 10f
.ends load_column
xcolumn0 bl0 blb0 pre_b wden sae din_l0 dout0 vdd_load vss load_column
xcolumn1 bl1 blb1 pre_b wden sae din_l1 dout1 vdd_load vss load_column
xcolumn2 bl2 blb2 pre_b wden sae din_l2 dout2 vdd_load vss load_column
xcolumn3 bl3 blb3 pre_b wden sae din_l3 dout3 vdd_load vss load_column
xcolumn4 bl4 blb4 pre_b wden sae din_l4 dout4 vdd_load vss load_column
xcolumn5 bl5 blb5 pre_b wden sae din_l5 dout5 vdd_load vss load_column
xcolumn6 bl6 blb6 pre_b wden sae din_l6 dout6 vdd_load vss load_column
xcolumn7 bl7 blb7 pre_b wden sae din_l7 dout7 vdd_load vss load_column
xcolumn8 bl8 blb8 pre_b wden sae din_l8 dout8 vdd_load vss load_column
xcolumn9 bl9 blb9 pre_b wden sae din_l9 dout9 vdd_load vss load_column
xcolumn10 bl10 blb10 pre_b wden sae din_l10 dout10 vdd_load vss load_column
xcolumn11 bl11 blb11 pre_b wden sae din_l11 dout11 vdd_load vss load_column
xcolumn12 bl12 blb12 pre_b wden sae din_l12 dout12 vdd_load vss load_column
xcolumn13 bl13 blb13 pre_b wden sae din_l13 dout13 vdd_load vss load_column
xcolumn14 bl14 blb14 pre_b wden sae din_l14 dout14 vdd_load vss load_column
xcolumn15 bl15 blb15 pre_b wden sae din_l15 dout15 vdd_load vss load_column

* control wiring across the columns
cpre_b pre_b vss 9f
csae sae vss 9f
cwden wden vss 9f
cwlen wlen vss 6f
crow_stop row_stop_b vss 6f
claunch launch vss 4f

* every output latch holding dout low
.ic v(xcolumn0.xout.hold)=0 v(xcolumn0.xout.hold_b)={vdd}
.ic v(xcolumn1.xout.hold)=0 v(xcolumn1.xout.hold_b)={vdd}
.ic v(xcolumn2.xout.hold)=0 v(xcolumn2.xout.hold_b)={vdd}
.ic v(xcolumn3.xout.hold)=0 v(xcolumn3.xout.hold_b)={vdd}
.ic v(xcolumn4.xout.hold)=0 v(xcolumn4.xout.hold_b)={vdd}
.ic v(xcolumn5.xout.hold)=0 v(xcolumn5.xout.hold_b)={vdd}
.ic v(xcolumn6.xout.hold)=0 v(xcolumn6.xout.hold_b)={vdd}
.ic v(xcolumn7.xout.hold)=0 v(xcolumn7.xout.hold_b)={vdd}
.ic v(xcolumn8.xout.hold)=0 v(xcolumn8.xout.hold_b)={vdd}
.ic v(xcolumn9.xout.hold)=0 v(xcolumn9.xout.hold_b)={vdd}
.ic v(xcolumn10.xout.hold)=0 v(xcolumn10.xout.hold_b)={vdd}
.ic v(xcolumn11.xout.hold)=0 v(xcolumn11.xout.hold_b)={vdd}
.ic v(xcolumn12.xout.hold)=0 v(xcolumn12.xout.hold_b)={vdd}
.ic v(xcolumn13.xout.hold)=0 v(xcolumn13.xout.hold_b)={vdd}
.ic v(xcolumn14.xout.hold)=0 v(xcolumn14.xout.hold_b)={vdd}
.ic v(xcolumn15.xout.hold)=0 v(xcolumn15.xout.hold_b)={vdd}

* Plain Newton does not find the operating point of these blocks with their
* cells held, so the run starts with gmin stepping
.option noopiter

.control
tran 10p 33n 0 50p
set wr_singlescale
set wr_vecnames
wrdata $DIR/timing.txt v(clk) v(launch) v(we_l) v(wl0) v(rwl) v(sae) v(pre_b) v(wden) v(cycle_done) v(din_l0) v(din_l1) v(dout0) v(dout1) i(vvdd)
.endc
.end
