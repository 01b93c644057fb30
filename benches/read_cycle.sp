* sram16x16 read cycle: two reads of opposite data with the controller, access and energy
.param controller_library = "$ROOT/build/sram_ctrl_cosim.so"
vvdd vdd 0 {vdd}
vvss vss 0 0

* sram_periphery and the array wire estimate are no leaf cells of the library,
* so the deck reads them
.include $ROOT/spice/sram_periphery.spice
.include $ROOT/spice/sram_array_wires.spice
.include $ROOT/benches/macro.inc
.include $ROOT/benches/controller.inc
.include $ROOT/benches/pins.inc
.include $ROOT/benches/stimulus/read_cycle.inc
.include $ROOT/benches/state/checkerboard.ic
.include $ROOT/benches/state/outputs.ic
.include $ROOT/benches/state/cells_probe.inc

* Plain Newton does not find the operating point of the whole macro with its
* cells held, so the run starts with gmin stepping
.option noopiter

.control
set project_root = $ROOT
tran 20p 42n 0 100p
let cycle_vdd = v(vdd)[0]
let cycle_half = cycle_vdd / 2
let cycle_big = 1e308 * 10
source $project_root/benches/stimulus/read_cycle.ngs

* Access of the second read, from its clock edge (the third, after the reset
* edge) to the last dout bit. Word 1
* is the complement of word 0, so every bit moves.
let cycle_edge = stim_first + stim_period
let access_clock = cycle_big - cycle_big
meas tran access_clock when v(clk)=$&cycle_half rise=3
let access_cross = vector(16) * 0
let cycle_bit = 0
while cycle_bit lt 16
  let cycle_cross = cycle_big - cycle_big
  meas tran cycle_cross when v(dout$&cycle_bit)=$&cycle_half cross=last
  let access_cross[cycle_bit] = cycle_cross
  let cycle_bit = cycle_bit + 1
end
source $project_root/benches/measure/access.ngs

* rising and falling bits apart, by the data of the second read
let access_sense = bits_expect[16, 31]
source $project_root/benches/measure/access_edges.ngs

* end of the second read, when cycle_done falls once precharge has restored
* the replica bitline; the third cycle has ce low, so this is the last fall
let cycle_done_fall = cycle_big - cycle_big
meas tran cycle_done_fall when v(cycle_done)=$&cycle_half fall=last
let cycle_end_ns = (cycle_done_fall - access_clock) * 1e9

* energy drawn from vdd over the second cycle, leakage included
let cycle_end = cycle_edge + stim_period
let cycle_charge = cycle_big - cycle_big
meas tran cycle_charge integ i(vvdd) from=$&cycle_edge to=$&cycle_end
let energy_pj = -1e12 * cycle_charge * cycle_vdd

* vdd current at idle, over a nanosecond that ends half a nanosecond before
* the first clock edge
let idle_from = stim_first - 1.5e-9
let idle_to = stim_first - 0.5e-9
let idle_charge = cycle_big - cycle_big
meas tran idle_charge integ i(vvdd) from=$&idle_from to=$&idle_to
let idle_ua = -1e6 * idle_charge / (idle_to - idle_from)

* cells unchanged and both reads right
source $project_root/benches/state/cells.ngs
source $project_root/benches/state/checkerboard.ngs
let state_vdd = cycle_vdd
source $project_root/benches/measure/state_check.ngs
let bits_sample = vector(16 * stim_cycles) * 0
let cycle_index = 0
while cycle_index lt stim_cycles
  let cycle_at = stim_first + cycle_index * stim_period + stim_sample
  let cycle_bit = 0
  while cycle_bit lt 16
    let cycle_level = cycle_big - cycle_big
    meas tran cycle_level find v(dout$&cycle_bit) at=$&cycle_at
    let bits_sample[16 * cycle_index + cycle_bit] = cycle_level
    let cycle_bit = cycle_bit + 1
  end
  let cycle_index = cycle_index + 1
end
let bits_vdd = cycle_vdd
source $project_root/benches/measure/bits.ngs

let cycle_valid = 1
if state_ok ne 1
  let cycle_valid = 0
end
if bits_correct ne 32
  let cycle_valid = 0
end
if cycle_valid ne 1
  let access_ns = cycle_big - cycle_big
  let access_rise_ns = access_ns
  let access_fall_ns = access_ns
  let access_skew_pct = access_ns
  let energy_pj = access_ns
  let idle_ua = access_ns
  let cycle_end_ns = access_ns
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
if cycle_end_ns gt 0
  echo "cycle_end_ns = $&cycle_end_ns"
else
  echo "cycle_end_ns = nan"
end
if idle_ua eq idle_ua
  echo "idle_ua = $&idle_ua"
else
  echo "idle_ua = nan"
end
if access_skew_pct eq access_skew_pct
  echo "access_rise_ns = $&access_rise_ns"
  echo "access_fall_ns = $&access_fall_ns"
  echo "access_skew_pct = $&access_skew_pct"
else
  echo "access_rise_ns = nan"
  echo "access_fall_ns = nan"
  echo "access_skew_pct = nan"
end
.endc
.end
