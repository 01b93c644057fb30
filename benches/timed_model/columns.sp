* sram16x16 timed model: two data columns of the drawn array under the timing run's control edges
.include $HEADER
.include $NETLIST
.include $DIR/array_cut.inc
.include $DIR/column_state.inc

* The control nets and data inputs replay the timing run's waveforms, so
* the columns see the real edges and their own energy is all that vdd counts.
.include $DIR/replay.inc
vvdd vdd 0 {vdd}
vvss vss 0 0

* cells of columns 0 and 1, rows 1 to 15 closed
xcolumn_cells bl0 blb0 bl1 blb1 wl0 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vss array_columns

* column 0
xpre0 bl0 blb0 pre_b vdd precharge
xwrite0 din_l0 wden bl0 blb0 vdd vss write_driver
xsense0 bl0 blb0 sae sa0 sab0 vdd vss sense_amp
xout0 sa0 sab0 sae dout0 vdd vss dout_latch
cbl0 bl0 vss 2f
cblb0 blb0 vss 2f
cdout0 dout0 vss 10f

* column 1
xpre1 bl1 blb1 pre_b vdd precharge
xwrite1 din_l1 wden bl1 blb1 vdd vss write_driver
xsense1 bl1 blb1 sae sa1 sab1 vdd vss sense_amp
xout1 sa1 sab1 sae dout1 vdd vss dout_latch
cbl1 bl1 vss 2f
cblb1 blb1 vss 2f
cdout1 dout1 vss 10f

* Outputs start opposite to word 0 (bit 0 high, bit 1 low), so both edges of dout are timed
.ic v(xout0.hold)=0 v(xout0.hold_b)={vdd}
.ic v(xout1.hold)={vdd} v(xout1.hold_b)=0

.control
tran 10p 33n 0 100p
set wr_singlescale
set wr_vecnames
wrdata $DIR/columns.txt v(sae) v(dout0) v(dout1) v(xcolumn_cells.xr0c0_q) v(xcolumn_cells.xr0c0_qb) v(xcolumn_cells.xr0c1_q) v(xcolumn_cells.xr0c1_qb) i(vvdd)
.endc
.end
