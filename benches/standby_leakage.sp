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

* Idle inputs, all low, each through the controller's typical output
* resistance as in bitline_split
vidle idle 0 0
rlaunch idle launch 2.7k
rwe idle we_l 2.7k
raddr0 idle addr_l0 2.7k
raddr1 idle addr_l1 2.7k
raddr2 idle addr_l2 2.7k
raddr3 idle addr_l3 2.7k
rdin0 idle din_l0 2.7k
rdin1 idle din_l1 2.7k
rdin2 idle din_l2 2.7k
rdin3 idle din_l3 2.7k
rdin4 idle din_l4 2.7k
rdin5 idle din_l5 2.7k
rdin6 idle din_l6 2.7k
rdin7 idle din_l7 2.7k
rdin8 idle din_l8 2.7k
rdin9 idle din_l9 2.7k
rdin10 idle din_l10 2.7k
rdin11 idle din_l11 2.7k
rdin12 idle din_l12 2.7k
rdin13 idle din_l13 2.7k
rdin14 idle din_l14 2.7k
rdin15 idle din_l15 2.7k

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
