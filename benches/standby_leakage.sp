* sram16x16 array standby leakage, wordlines low and bitlines precharged by the periphery
vvdd vdd 0 {vdd}
vvss vss 0 0
* The array has its own supply and ground, so its current is read apart from
* the drivers. Bitline leakage through the access devices comes from the
* precharge and leaves through the array's ground, which is where we read it.
vvdd_array vdd_array 0 {vdd}
vvss_array vss_array 0 0

* sram_periphery is no leaf cell of the library, so the deck reads it
.include $ROOT/spice/sram_periphery.spice
* Same nets as benches/macro.inc but the array's supply. State paths start at
* the top-level instance xarray.
xperiphery launch we_l addr_l0 addr_l1 addr_l2 addr_l3 din_l0 din_l1 din_l2 din_l3 din_l4 din_l5 din_l6 din_l7 din_l8 din_l9 din_l10 din_l11 din_l12 din_l13 din_l14 din_l15 cycle_done dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 rbl vdd vss
+ sram_periphery
xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 rbl vdd_array vss_array
+ sram_array
.include $ROOT/benches/pins.inc
.include $ROOT/benches/state/checkerboard.ic
.include $ROOT/benches/state/outputs.ic
.include $ROOT/benches/state/cells_probe.inc
.save i(vvss_array) i(vvdd_array)

* idle inputs, launch low
vlaunch launch_source 0 0
rlaunch launch_source launch 2.7k
vwe we_l 0 0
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

* Plain Newton does not find the operating point of the whole macro with its
* cells held, so the run starts with gmin stepping
.option noopiter

.control
set project_root = $ROOT
* Nothing switches, so the step may grow to 1 ns
tran 100p 40n 0 1n
let leak_vdd = v(vdd)[0]
let leak_big = 1e308 * 10

* current averaged once the start-up transient has settled
let leak_current = leak_big - leak_big
meas tran leak_current avg i(vvss_array) from=20n to=40n
let leakage_ua = 1e6 * leak_current

source $project_root/benches/state/cells.ngs
source $project_root/benches/state/checkerboard.ngs
let state_vdd = leak_vdd
source $project_root/benches/measure/state_check.ngs
if state_ok ne 1
  let leakage_ua = leak_big - leak_big
end
if leakage_ua eq leakage_ua
  echo "leakage_ua = $&leakage_ua"
else
  echo "leakage_ua = nan"
end
.endc
.end
