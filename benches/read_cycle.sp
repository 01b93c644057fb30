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

* The detector's trip at this corner: a copy with its input on its output
* sits at its switching point. Its own supply keeps it out of the energy.
vtrip_supply trip_vdd 0 {vdd}
xtrip trip trip trip_vdd 0 rbl_detector
.save v(trip) v(xperiphery.xtiming.done) v(xperiphery.sae)
.save v(bl0) v(bl1) v(bl2) v(bl3) v(bl4) v(bl5) v(bl6) v(bl7)
.save v(bl8) v(bl9) v(bl10) v(bl11) v(bl12) v(bl13) v(bl14) v(bl15)
.save v(blb0) v(blb1) v(blb2) v(blb3) v(blb4) v(blb5) v(blb6) v(blb7)
.save v(blb8) v(blb9) v(blb10) v(blb11) v(blb12) v(blb13) v(blb14) v(blb15)

.control
set project_root = $ROOT
* Between the reads nothing moves, so the step may grow to 500 ps there
tran 20p 42n 0 500p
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

* edges of the second read, and the lowest bitline that falls in it
let edge_row = stim_rows[1]
let detector_trip = cycle_big - cycle_big
meas tran detector_trip find v(trip) at=$&access_clock
let edge_clock = access_clock
let edge_times = vector(6) * 0
let edge_index = 0
while edge_index lt 6
  let edge_now = cycle_big - cycle_big
  if edge_index eq 0
    meas tran edge_now when v(rwl)=$&cycle_half rise=1 from=$&access_clock
  end
  if edge_index eq 1
    meas tran edge_now when v(wl$&edge_row)=$&cycle_half rise=1 from=$&access_clock
  end
  if edge_index eq 2
    meas tran edge_now when v(rbl)=$&detector_trip fall=1 from=$&access_clock
  end
  if edge_index eq 3
    meas tran edge_now when v(xperiphery.xtiming.done)=$&cycle_half rise=1 from=$&access_clock
  end
  if edge_index eq 4
    meas tran edge_now when v(xperiphery.sae)=$&cycle_half rise=1 from=$&access_clock
  end
  if edge_index eq 5
    meas tran edge_now when v(wl$&edge_row)=$&cycle_half fall=1 from=$&access_clock
  end
  let edge_times[edge_index] = edge_now
  let edge_index = edge_index + 1
end
source $project_root/benches/measure/read_edges.ngs
let detector_trip_mv = 1000 * detector_trip

let low_to = cycle_edge + stim_period
let low_bl = vector(16) * 0
let low_blb = vector(16) * 0
let cycle_bit = 0
while cycle_bit lt 16
  let cycle_level = cycle_big - cycle_big
  meas tran cycle_level min v(bl$&cycle_bit) from=$&access_clock to=$&low_to
  let low_bl[cycle_bit] = cycle_level
  let cycle_level = cycle_big - cycle_big
  meas tran cycle_level min v(blb$&cycle_bit) from=$&access_clock to=$&low_to
  let low_blb[cycle_bit] = cycle_level
  let cycle_bit = cycle_bit + 1
end
let low_expect = bits_expect[16, 31]
source $project_root/benches/measure/bitline_low.ngs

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
  let rwl_up_ns = access_ns
  let wl_up_ns = access_ns
  let rbl_trip_ns = access_ns
  let done_ns = access_ns
  let sae_ns = access_ns
  let wl_down_ns = access_ns
  let replica_share_pct = access_ns
  let wl_down_after_done_ps = access_ns
  let bitline_low_mv = access_ns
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
if detector_trip_mv eq detector_trip_mv
  echo "detector_trip_mv = $&detector_trip_mv"
else
  echo "detector_trip_mv = nan"
end
if done_ns eq done_ns
  echo "rwl_up_ns = $&rwl_up_ns"
  echo "wl_up_ns = $&wl_up_ns"
  echo "rbl_trip_ns = $&rbl_trip_ns"
  echo "done_ns = $&done_ns"
  echo "sae_ns = $&sae_ns"
  echo "wl_down_ns = $&wl_down_ns"
  echo "replica_share_pct = $&replica_share_pct"
  echo "wl_down_after_done_ps = $&wl_down_after_done_ps"
else
  echo "rwl_up_ns = nan"
  echo "wl_up_ns = nan"
  echo "rbl_trip_ns = nan"
  echo "done_ns = nan"
  echo "sae_ns = nan"
  echo "wl_down_ns = nan"
  echo "replica_share_pct = nan"
  echo "wl_down_after_done_ps = nan"
end
if bitline_low_mv eq bitline_low_mv
  echo "bitline_low_mv = $&bitline_low_mv"
else
  echo "bitline_low_mv = nan"
end
.endc
.end
