* sram16x16 reset inside a read and a write: the whole macro with the controller
.include $HEADER
.include $NETLIST
.param controller_library = "$ROOT/build/sram_ctrl_cosim.so"
vvdd vdd 0 {vdd}
vvss vss 0 0

.include $ROOT/spice/sram_periphery.spice
.include $ROOT/spice/sram_array_wires.spice
.include $ROOT/benches/macro.inc
.include $ROOT/benches/controller.inc
.include $ROOT/benches/pins.inc
.include $DIR/stimulus.inc
.include $DIR/macro_state.inc

.save v(rst_n) v(xperiphery.sae) v(xperiphery.wden)

* Plain Newton does not find the operating point of the whole macro with its
* cells held, so the run starts with gmin stepping
.option noopiter

* Trapezoidal integration and a 1 ns step cap, as in access_hazard. A copy
* with gear and a 500 ps cap gave the same words at tt, with every edge of
* the two accesses within 8 ps.
.option method=trap

.control
set project_root = $ROOT
tran 50p $STOP 0 1n

* every cell at the end of the run
source $project_root/benches/state/cells.ngs
let cell_index = 0
while cell_index lt 256
  let cell_value = cell_q[cell_index]
  echo "cell $&cell_index = $&cell_value"
  let cell_index = cell_index + 1
end

set wr_singlescale
set wr_vecnames
wrdata $DIR/macro_cut.txt v(clk) v(rst_n) v(launch) v(cycle_done) v(xperiphery.sae) v(xperiphery.wden) v(wl0) v(wl15) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.endc
.end
