* sram16x16 bitline split at sense enable, one read of word 0 without the controller
vvdd vdd 0 {vdd}
vvss vss 0 0

* sram_periphery and the array wire estimate are no leaf cells of the library,
* so the deck reads them
.include $ROOT/spice/sram_periphery.spice
.include $ROOT/spice/sram_array_wires.spice
.include $ROOT/benches/macro.inc
.include $ROOT/benches/pins.inc
.include $ROOT/benches/state/split.ic
* The run starts from this state without an operating point. Under mismatch
* the operating point of the whole macro with its cells held by .ic often
* failed to converge at ss, -20 C.
.include $ROOT/benches/state/idle.ic
.include $ROOT/benches/state/outputs.ic
.include $ROOT/benches/state/cells_probe.inc
.save v(bl0) v(bl1) v(bl2) v(bl3) v(bl4) v(bl5) v(bl6) v(bl7)
.save v(bl8) v(bl9) v(bl10) v(bl11) v(bl12) v(bl13) v(bl14) v(bl15)
.save v(blb0) v(blb1) v(blb2) v(blb3) v(blb4) v(blb5) v(blb6) v(blb7)
.save v(blb8) v(blb9) v(blb10) v(blb11) v(blb12) v(blb13) v(blb14) v(blb15)
.save v(xperiphery.sae)

* launch from a flop-like source, the controller's typical output resistance
vlaunch launch_source 0 pwl(0 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0)
rlaunch launch_source launch 2.7k

* word 0, read
vwe we_source 0 0
rwe we_source we_l 2.7k
vaddr0 addr_l0 0 0
vaddr1 addr_l1 0 0
vaddr2 addr_l2 0 0
vaddr3 addr_l3 0 0
vdin0 din_l0 0 0
vdin1 din_l1 0 0
vdin2 din_l2 0 0
vdin3 din_l3 0 0
vdin4 din_l4 0 0
vdin5 din_l5 0 0
vdin6 din_l6 0 0
vdin7 din_l7 0 0
vdin8 din_l8 0 0
vdin9 din_l9 0 0
vdin10 din_l10 0 0
vdin11 din_l11 0 0
vdin12 din_l12 0 0
vdin13 din_l13 0 0
vdin14 din_l14 0 0
vdin15 din_l15 0 0

.control
set project_root = $ROOT
tran 10p 8n 0 50p uic
let split_vdd = v(vdd)[0]
let split_big = 1e308 * 10

* bitlines when sae crosses half the supply
let split_half = split_vdd / 2
let split_bl = vector(16) * 0
let split_blb = vector(16) * 0
let split_column = 0
while split_column lt 16
  let split_now = split_big - split_big
  meas tran split_now find v(bl$&split_column) when v(xperiphery.sae)=$&split_half rise=1
  let split_bl[split_column] = split_now
  let split_now = split_big - split_big
  meas tran split_now find v(blb$&split_column) when v(xperiphery.sae)=$&split_half rise=1
  let split_blb[split_column] = split_now
  let split_column = split_column + 1
end

* word 0 of the stored pattern is what each column reads
source $project_root/benches/state/split.ngs
let split_expect = state_expect[0, 15]
source $project_root/benches/measure/split.ngs

* lowest point of each bitline from launch to the end of the run
let low_from = split_big - split_big
meas tran low_from when v(launch)=$&split_half rise=1
let low_bl = vector(16) * 0
let low_blb = vector(16) * 0
let split_column = 0
while split_column lt 16
  let split_now = split_big - split_big
  meas tran split_now min v(bl$&split_column) from=$&low_from to=8n
  let low_bl[split_column] = split_now
  let split_now = split_big - split_big
  meas tran split_now min v(blb$&split_column) from=$&low_from to=8n
  let low_blb[split_column] = split_now
  let split_column = split_column + 1
end
let low_expect = split_expect
source $project_root/benches/measure/bitline_low.ngs

* the read must leave every cell as it was
source $project_root/benches/state/cells.ngs
let state_vdd = split_vdd
source $project_root/benches/measure/state_check.ngs
if state_ok ne 1
  let split_mv = split_big - split_big
  let bitline_low_mv = split_mv
end
if split_mv eq split_mv
  echo "split_mv = $&split_mv"
else
  echo "split_mv = nan"
end
if bitline_low_mv eq bitline_low_mv
  echo "bitline_low_mv = $&bitline_low_mv"
else
  echo "bitline_low_mv = nan"
end
.endc
.end
