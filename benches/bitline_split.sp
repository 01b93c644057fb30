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
.save v(xperiphery.sa0) v(xperiphery.sa1) v(xperiphery.sa2) v(xperiphery.sa3) v(xperiphery.sa4) v(xperiphery.sa5) v(xperiphery.sa6) v(xperiphery.sa7)
.save v(xperiphery.sa8) v(xperiphery.sa9) v(xperiphery.sa10) v(xperiphery.sa11) v(xperiphery.sa12) v(xperiphery.sa13) v(xperiphery.sa14) v(xperiphery.sa15)
.save v(xperiphery.sab0) v(xperiphery.sab1) v(xperiphery.sab2) v(xperiphery.sab3) v(xperiphery.sab4) v(xperiphery.sab5) v(xperiphery.sab6) v(xperiphery.sab7)
.save v(xperiphery.sab8) v(xperiphery.sab9) v(xperiphery.sab10) v(xperiphery.sab11) v(xperiphery.sab12) v(xperiphery.sab13) v(xperiphery.sab14) v(xperiphery.sab15)

* launch from a flop-like source, the controller's typical output resistance.
* At ss, -20 C (sample 1) the wordline is down at 3.44 ns, and the bitlines
* are back at vdd 0.6 ns after launch falls.
vlaunch launch_source 0 pwl(0 0 2n 0 2.1n {vdd} 4.5n {vdd} 4.6n 0)
rlaunch launch_source launch 2.7k

* word 0, read, every pin through the same output resistance
vwe we_source 0 0
rwe we_source we_l 2.7k
vaddr addr_source 0 0
raddr0 addr_source addr_l0 2.7k
raddr1 addr_source addr_l1 2.7k
raddr2 addr_source addr_l2 2.7k
raddr3 addr_source addr_l3 2.7k
vdin din_source 0 0
rdin0 din_source din_l0 2.7k
rdin1 din_source din_l1 2.7k
rdin2 din_source din_l2 2.7k
rdin3 din_source din_l3 2.7k
rdin4 din_source din_l4 2.7k
rdin5 din_source din_l5 2.7k
rdin6 din_source din_l6 2.7k
rdin7 din_source din_l7 2.7k
rdin8 din_source din_l8 2.7k
rdin9 din_source din_l9 2.7k
rdin10 din_source din_l10 2.7k
rdin11 din_source din_l11 2.7k
rdin12 din_source din_l12 2.7k
rdin13 din_source din_l13 2.7k
rdin14 din_source din_l14 2.7k
rdin15 din_source din_l15 2.7k

.control
set project_root = $ROOT
tran 10p 5.5n 0 50p uic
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
let bitline_split_mv = split_mv

* Sense nodes at the same instant. With sae at half the supply each
* isolation device has its gate within about a threshold of its source, so
* this is where the sense nodes stop following their bitlines.
let split_bl = vector(16) * 0
let split_blb = vector(16) * 0
let split_column = 0
while split_column lt 16
  let split_now = split_big - split_big
  meas tran split_now find v(xperiphery.sa$&split_column) when v(xperiphery.sae)=$&split_half rise=1
  let split_bl[split_column] = split_now
  let split_now = split_big - split_big
  meas tran split_now find v(xperiphery.sab$&split_column) when v(xperiphery.sae)=$&split_half rise=1
  let split_blb[split_column] = split_now
  let split_column = split_column + 1
end
source $project_root/benches/measure/split.ngs
let sense_split_mv = split_mv
let split_mv = bitline_split_mv

* lowest point of each bitline from launch to the end of the run
let low_from = split_big - split_big
meas tran low_from when v(launch)=$&split_half rise=1
let low_bl = vector(16) * 0
let low_blb = vector(16) * 0
let split_column = 0
while split_column lt 16
  let split_now = split_big - split_big
  meas tran split_now min v(bl$&split_column) from=$&low_from to=5.5n
  let low_bl[split_column] = split_now
  let split_now = split_big - split_big
  meas tran split_now min v(blb$&split_column) from=$&low_from to=5.5n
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
  let sense_split_mv = split_mv
  let bitline_low_mv = split_mv
end
if split_mv eq split_mv
  echo "split_mv = $&split_mv"
else
  echo "split_mv = nan"
end
if sense_split_mv eq sense_split_mv
  echo "sense_split_mv = $&sense_split_mv"
else
  echo "sense_split_mv = nan"
end
if bitline_low_mv eq bitline_low_mv
  echo "bitline_low_mv = $&bitline_low_mv"
else
  echo "bitline_low_mv = nan"
end
.endc
.end
