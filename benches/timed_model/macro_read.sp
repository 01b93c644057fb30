* sram16x16 timed model: one read of word 0 on the whole macro with the controller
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
.include $ROOT/benches/stimulus/model_read.inc
.include $DIR/macro_state.inc

* every output latch holding the complement of word 0, so that every bit moves
.ic v(xperiphery.xout0.hold)=0 v(xperiphery.xout0.hold_b)={vdd}
.ic v(xperiphery.xout1.hold)={vdd} v(xperiphery.xout1.hold_b)=0
.ic v(xperiphery.xout2.hold)=0 v(xperiphery.xout2.hold_b)={vdd}
.ic v(xperiphery.xout3.hold)={vdd} v(xperiphery.xout3.hold_b)=0
.ic v(xperiphery.xout4.hold)=0 v(xperiphery.xout4.hold_b)={vdd}
.ic v(xperiphery.xout5.hold)={vdd} v(xperiphery.xout5.hold_b)=0
.ic v(xperiphery.xout6.hold)=0 v(xperiphery.xout6.hold_b)={vdd}
.ic v(xperiphery.xout7.hold)={vdd} v(xperiphery.xout7.hold_b)=0
.ic v(xperiphery.xout8.hold)=0 v(xperiphery.xout8.hold_b)={vdd}
.ic v(xperiphery.xout9.hold)={vdd} v(xperiphery.xout9.hold_b)=0
.ic v(xperiphery.xout10.hold)=0 v(xperiphery.xout10.hold_b)={vdd}
.ic v(xperiphery.xout11.hold)={vdd} v(xperiphery.xout11.hold_b)=0
.ic v(xperiphery.xout12.hold)=0 v(xperiphery.xout12.hold_b)={vdd}
.ic v(xperiphery.xout13.hold)={vdd} v(xperiphery.xout13.hold_b)=0
.ic v(xperiphery.xout14.hold)=0 v(xperiphery.xout14.hold_b)={vdd}
.ic v(xperiphery.xout15.hold)={vdd} v(xperiphery.xout15.hold_b)=0

.save v(xperiphery.sae)

* Plain Newton does not find the operating point of the whole macro with its
* cells held, so the run starts with gmin stepping
.option noopiter

.control
set project_root = $ROOT
* Outside the read nothing moves, so the step may grow to 500 ps there
tran 20p 22.5n 0 500p
let cycle_vdd = v(vdd)[0]
let cycle_half = cycle_vdd / 2
let cycle_big = 1e308 * 10

* access of the read, from its clock edge (the second, after the reset edge)
* to the last dout bit
let access_clock = cycle_big - cycle_big
meas tran access_clock when v(clk)=$&cycle_half rise=2
let access_cross = vector(16) * 0
let cycle_bit = 0
while cycle_bit lt 16
  let cycle_cross = cycle_big - cycle_big
  meas tran cycle_cross when v(dout$&cycle_bit)=$&cycle_half cross=last
  let access_cross[cycle_bit] = cycle_cross
  let cycle_bit = cycle_bit + 1
end
source $project_root/benches/measure/access.ngs

* energy drawn from vdd over the read cycle, leakage included
let cycle_edge = access_clock
let cycle_end = cycle_edge + 10n
let cycle_charge = cycle_big - cycle_big
meas tran cycle_charge integ i(vvdd) from=$&cycle_edge to=$&cycle_end
let energy_pj = -1e12 * cycle_charge * cycle_vdd

* cells unchanged
source $project_root/benches/state/cells.ngs
source $project_root/benches/state/checkerboard.ngs
let state_vdd = cycle_vdd
source $project_root/benches/measure/state_check.ngs

if state_ok ne 1
  let access_ns = cycle_big - cycle_big
end
if access_ns eq access_ns
  echo "access_ns = $&access_ns"
else
  echo "access_ns = nan"
end
if energy_pj eq energy_pj
  echo "energy_pj = $&energy_pj"
else
  echo "energy_pj = nan"
end

* read data and stage edges, for the comparison with the block runs
set wr_singlescale
set wr_vecnames
wrdata $DIR/macro.txt v(clk) v(launch) v(wl0) v(rwl) v(xperiphery.sae) v(cycle_done) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.endc
.end
