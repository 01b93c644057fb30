* sram16x16 access hazards: repeated reads, reads after writes, back-to-back writes and ce-low cycles, with the controller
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
.include $ROOT/benches/stimulus/access_hazard.inc
.include $ROOT/benches/state/inverse.ic
.include $ROOT/benches/state/outputs.ic
.include $ROOT/benches/state/cells_probe.inc

* Plain Newton does not find the operating point of the whole macro with its
* cells held, so the run starts with gmin stepping
.option noopiter

* Trapezoidal integration, as in macro_corners, where it takes a fifth fewer
* Newton iterations than gear with the same bits. A copy of this deck at ss,
* -20 C read the same 192 bits with either, and the hold figure 0.174% with
* trap against 0.159% with gear.
.option method=trap

.control
set project_root = $ROOT
* Between cycles nothing moves, so the step may grow to 1 ns there
tran 50p 212n 0 1n
set hazard_plot = $curplot
source $project_root/benches/stimulus/access_hazard.ngs
let report_vdd = v(vdd)[0]
let report_big = 1e308 * 10

* cells at the end
source $project_root/benches/state/cells.ngs
source $project_root/benches/state/access_hazard.ngs
let state_vdd = report_vdd
source $project_root/benches/measure/state_check.ngs

* dout movement where a bit holds, on the simulator's own points
let hold_time = time
let hold_first = stim_first
let hold_period = stim_period
let hold_sample = stim_sample
let hold_vdd = report_vdd
let report_hold = 0
let report_bit = 0
while report_bit lt 16
  let hold_wave = v(dout$&report_bit)
  let hold_expect = vector(stim_cycles) * 0
  let report_cycle = 0
  while report_cycle lt stim_cycles
    let hold_expect[report_cycle] = bits_expect[16 * report_cycle + report_bit]
    let report_cycle = report_cycle + 1
  end
  source $project_root/benches/measure/dout_hold.ngs
  if hold_move_pct gt report_hold
    let report_hold = hold_move_pct
  end
  if hold_move_pct ne hold_move_pct
    let report_hold = report_big - report_big
  end
  let report_bit = report_bit + 1
end

* dout at the end of every cycle, on a uniform grid. linearize opens a new
* plot that sees no vector of the first, so those are read back by its name.
linearize v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
let report_step = time[1] - time[0]
let report_big = 1e308 * 10
source $project_root/benches/stimulus/access_hazard.ngs
let bits_sample = vector(16 * stim_cycles) * 0
let report_cycle = 0
while report_cycle lt stim_cycles
  let report_at = floor((stim_first + report_cycle * stim_period + stim_sample) / report_step + 0.5)
  let report_first = 16 * report_cycle
  let report_bit = 0
  while report_bit lt 16
    let bits_sample[report_first + report_bit] = v(dout$&report_bit)[report_at]
    let report_bit = report_bit + 1
  end
  let report_cycle = report_cycle + 1
end
let bits_vdd = {$hazard_plot}.report_vdd
source $project_root/benches/measure/bits.ngs
source $project_root/benches/measure/bit_errors.ngs

* figures, void unless every cell holds its state
let report_state = {$hazard_plot}.state_ok
let report_hold = {$hazard_plot}.report_hold
if report_state ne 1
  let bits_correct = report_big - report_big
  let report_hold = report_big - report_big
end
if errors_count ne errors_count
  let bits_correct = report_big - report_big
end
if bits_correct eq bits_correct
  echo "hazard_bits_correct = $&bits_correct"
else
  echo "hazard_bits_correct = nan"
end
if report_hold eq report_hold
  echo "dout_hold_move_pct = $&report_hold"
else
  echo "dout_hold_move_pct = nan"
end
.endc
.end
