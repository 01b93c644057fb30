* sram16x16 write pulse against the flip time of mismatched cells, eight writes without the controller
vvdd vdd 0 {vdd}
vvss vss 0 0

* sram_periphery and the array wire estimate are no leaf cells of the library,
* so the deck reads them
.include $ROOT/spice/sram_periphery.spice
.include $ROOT/spice/sram_array_wires.spice
.include $ROOT/benches/macro.inc
.include $ROOT/benches/pins.inc
.include $ROOT/benches/state/checkerboard.ic
.include $ROOT/benches/state/outputs.ic
* The run starts from this state without an operating point, as the split
* bench does. Under mismatch the operating point of the whole macro with
* its cells held by .ic stalled in gmin and source stepping for some draws.
.include $ROOT/benches/state/idle.ic
.include $ROOT/benches/state/cells_probe.inc

* Launch from a flop-like source, the controller's typical output resistance.
* cycle_done is left open, so the replica ends each write on its own.
vlaunch launch_source 0 pwl(0 0 1n 0 1.1n {vdd} 6n {vdd} 6.1n 0 11n 0 11.1n {vdd} 16n {vdd} 16.1n 0 21n 0 21.1n {vdd} 26n {vdd} 26.1n 0 31n 0 31.1n {vdd} 36n {vdd} 36.1n 0 41n 0 41.1n {vdd} 46n {vdd} 46.1n 0 51n 0 51.1n {vdd} 56n {vdd} 56.1n 0 61n 0 61.1n {vdd} 66n {vdd} 66.1n 0 71n 0 71.1n {vdd} 76n {vdd} 76.1n 0)
rlaunch launch_source launch 2.7k

* every cycle a write, words 0 to 7 in turn
vwe we_source 0 {vdd}
rwe we_source we_l 2.7k

* address of each word, edges 2 ns after launch falls
vaddr0 addr_source0 0 pwl(0 0 8n 0 8.1n {vdd} 18n {vdd} 18.1n 0 28n 0 28.1n {vdd} 38n {vdd} 38.1n 0 48n 0 48.1n {vdd} 58n {vdd} 58.1n 0 68n 0 68.1n {vdd})
raddr0 addr_source0 addr_l0 2.7k
vaddr1 addr_source1 0 pwl(0 0 18n 0 18.1n {vdd} 38n {vdd} 38.1n 0 58n 0 58.1n {vdd})
raddr1 addr_source1 addr_l1 2.7k
vaddr2 addr_source2 0 pwl(0 0 38n 0 38.1n {vdd})
raddr2 addr_source2 addr_l2 2.7k
vaddr3 addr_source3 0 0
raddr3 addr_source3 addr_l3 2.7k

* inverse of the checkerboard, 0xAAAA to even words and 0x5555 to odd
vdin0 din_source0 0 pwl(0 0 8n 0 8.1n {vdd} 18n {vdd} 18.1n 0 28n 0 28.1n {vdd} 38n {vdd} 38.1n 0 48n 0 48.1n {vdd} 58n {vdd} 58.1n 0 68n 0 68.1n {vdd})
rdin0 din_source0 din_l0 2.7k
vdin1 din_source1 0 pwl(0 {vdd} 8n {vdd} 8.1n 0 18n 0 18.1n {vdd} 28n {vdd} 28.1n 0 38n 0 38.1n {vdd} 48n {vdd} 48.1n 0 58n 0 58.1n {vdd} 68n {vdd} 68.1n 0)
rdin1 din_source1 din_l1 2.7k
vdin2 din_source2 0 pwl(0 0 8n 0 8.1n {vdd} 18n {vdd} 18.1n 0 28n 0 28.1n {vdd} 38n {vdd} 38.1n 0 48n 0 48.1n {vdd} 58n {vdd} 58.1n 0 68n 0 68.1n {vdd})
rdin2 din_source2 din_l2 2.7k
vdin3 din_source3 0 pwl(0 {vdd} 8n {vdd} 8.1n 0 18n 0 18.1n {vdd} 28n {vdd} 28.1n 0 38n 0 38.1n {vdd} 48n {vdd} 48.1n 0 58n 0 58.1n {vdd} 68n {vdd} 68.1n 0)
rdin3 din_source3 din_l3 2.7k
vdin4 din_source4 0 pwl(0 0 8n 0 8.1n {vdd} 18n {vdd} 18.1n 0 28n 0 28.1n {vdd} 38n {vdd} 38.1n 0 48n 0 48.1n {vdd} 58n {vdd} 58.1n 0 68n 0 68.1n {vdd})
rdin4 din_source4 din_l4 2.7k
vdin5 din_source5 0 pwl(0 {vdd} 8n {vdd} 8.1n 0 18n 0 18.1n {vdd} 28n {vdd} 28.1n 0 38n 0 38.1n {vdd} 48n {vdd} 48.1n 0 58n 0 58.1n {vdd} 68n {vdd} 68.1n 0)
rdin5 din_source5 din_l5 2.7k
vdin6 din_source6 0 pwl(0 0 8n 0 8.1n {vdd} 18n {vdd} 18.1n 0 28n 0 28.1n {vdd} 38n {vdd} 38.1n 0 48n 0 48.1n {vdd} 58n {vdd} 58.1n 0 68n 0 68.1n {vdd})
rdin6 din_source6 din_l6 2.7k
vdin7 din_source7 0 pwl(0 {vdd} 8n {vdd} 8.1n 0 18n 0 18.1n {vdd} 28n {vdd} 28.1n 0 38n 0 38.1n {vdd} 48n {vdd} 48.1n 0 58n 0 58.1n {vdd} 68n {vdd} 68.1n 0)
rdin7 din_source7 din_l7 2.7k
vdin8 din_source8 0 pwl(0 0 8n 0 8.1n {vdd} 18n {vdd} 18.1n 0 28n 0 28.1n {vdd} 38n {vdd} 38.1n 0 48n 0 48.1n {vdd} 58n {vdd} 58.1n 0 68n 0 68.1n {vdd})
rdin8 din_source8 din_l8 2.7k
vdin9 din_source9 0 pwl(0 {vdd} 8n {vdd} 8.1n 0 18n 0 18.1n {vdd} 28n {vdd} 28.1n 0 38n 0 38.1n {vdd} 48n {vdd} 48.1n 0 58n 0 58.1n {vdd} 68n {vdd} 68.1n 0)
rdin9 din_source9 din_l9 2.7k
vdin10 din_source10 0 pwl(0 0 8n 0 8.1n {vdd} 18n {vdd} 18.1n 0 28n 0 28.1n {vdd} 38n {vdd} 38.1n 0 48n 0 48.1n {vdd} 58n {vdd} 58.1n 0 68n 0 68.1n {vdd})
rdin10 din_source10 din_l10 2.7k
vdin11 din_source11 0 pwl(0 {vdd} 8n {vdd} 8.1n 0 18n 0 18.1n {vdd} 28n {vdd} 28.1n 0 38n 0 38.1n {vdd} 48n {vdd} 48.1n 0 58n 0 58.1n {vdd} 68n {vdd} 68.1n 0)
rdin11 din_source11 din_l11 2.7k
vdin12 din_source12 0 pwl(0 0 8n 0 8.1n {vdd} 18n {vdd} 18.1n 0 28n 0 28.1n {vdd} 38n {vdd} 38.1n 0 48n 0 48.1n {vdd} 58n {vdd} 58.1n 0 68n 0 68.1n {vdd})
rdin12 din_source12 din_l12 2.7k
vdin13 din_source13 0 pwl(0 {vdd} 8n {vdd} 8.1n 0 18n 0 18.1n {vdd} 28n {vdd} 28.1n 0 38n 0 38.1n {vdd} 48n {vdd} 48.1n 0 58n 0 58.1n {vdd} 68n {vdd} 68.1n 0)
rdin13 din_source13 din_l13 2.7k
vdin14 din_source14 0 pwl(0 0 8n 0 8.1n {vdd} 18n {vdd} 18.1n 0 28n 0 28.1n {vdd} 38n {vdd} 38.1n 0 48n 0 48.1n {vdd} 58n {vdd} 58.1n 0 68n 0 68.1n {vdd})
rdin14 din_source14 din_l14 2.7k
vdin15 din_source15 0 pwl(0 {vdd} 8n {vdd} 8.1n 0 18n 0 18.1n {vdd} 28n {vdd} 28.1n 0 38n 0 38.1n {vdd} 48n {vdd} 48.1n 0 58n 0 58.1n {vdd} 68n {vdd} 68.1n 0)
rdin15 din_source15 din_l15 2.7k

.control
set project_root = $ROOT
tran 10p 80n 0 50p uic
let pulse_vdd = v(vdd)[0]
let pulse_half = pulse_vdd / 2
let pulse_big = 1e308 * 10

* Each cell's flip runs from its wordline rising through half the supply to q
* crossing qb. A cell that never flips keeps a nan flip time. The search for
* the crossing starts at each launch, after the first nanosecond in which
* the idle state settles and the stored difference of each cell dips to
* about half the supply.
let slack_pulse = vector(8)
let slack_flip = vector(128)
let row = 0
while row lt 8
  let pulse_width = pulse_big - pulse_big
  meas tran pulse_width trig v(wl{$&row}) val=$&pulse_half rise=1 targ v(wl{$&row}) val=$&pulse_half fall=1
  let slack_pulse[row] = pulse_width
  let pulse_rise = pulse_big - pulse_big
  meas tran pulse_rise when v(wl{$&row})=$&pulse_half rise=1
  let pulse_start = 1e-8 * row + 1e-9
  let column = 0
  while column lt 16
    * q and qb in cell_nodes. ngspice ends a name at an underscore inside a
    * list index, so the two indices have plain names.
    let qnode = 2 * (16 * row + column) + 1
    let qbnode = qnode + 1
    let pulse_cell = $cell_nodes[$&qnode] - $cell_nodes[$&qbnode]
    let pulse_cross = pulse_big - pulse_big
    meas tran pulse_cross when pulse_cell=0 td=$&pulse_start
    let slack_flip[16 * row + column] = pulse_cross - pulse_rise
    let column = column + 1
  end
  let row = row + 1
end

* Words 0 to 7 now hold the inverse and the rest the checkerboard. Any other
* state voids every figure through a flip vector of the wrong length.
source $project_root/benches/state/cells.ngs
source $project_root/benches/state/half_inverse.ngs
let state_vdd = pulse_vdd
source $project_root/benches/measure/state_check.ngs
if state_ok ne 1
  let slack_flip = pulse_big - pulse_big
end
source $project_root/benches/measure/write_slack.ngs

* figures
if slack_ps eq slack_ps
  echo "write_slack_ps = $&slack_ps"
  echo "flip_mean_ps = $&slack_flip_mean_ps"
  echo "flip_sigma_ps = $&slack_flip_sigma_ps"
  echo "flip_max_ps = $&slack_flip_max_ps"
  echo "pulse_min_ps = $&slack_pulse_min_ps"
else
  echo "write_slack_ps = nan"
  echo "flip_mean_ps = nan"
  echo "flip_sigma_ps = nan"
  echo "flip_max_ps = nan"
  echo "pulse_min_ps = nan"
end
.endc
.end
