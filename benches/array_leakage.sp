* sram_array standby leakage on its own, wordlines held low and bitlines at vdd
vvdd vdd 0 {vdd}
vvss vss 0 0
vvss_array vss_array 0 0

xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 rbl vdd vss_array
+ sram_array
.include $ROOT/benches/state/checkerboard.ic
.include $ROOT/benches/state/cells_probe.inc
.save i(vvss_array) v(vdd)

* Bitlines precharged and wordlines held off through 1 kohm, the on-resistance
* of the precharge and row driver devices
vbl bl_source 0 {vdd}
rbl0 bl_source bl0 1k
rblb0 bl_source blb0 1k
rbl1 bl_source bl1 1k
rblb1 bl_source blb1 1k
rbl2 bl_source bl2 1k
rblb2 bl_source blb2 1k
rbl3 bl_source bl3 1k
rblb3 bl_source blb3 1k
rbl4 bl_source bl4 1k
rblb4 bl_source blb4 1k
rbl5 bl_source bl5 1k
rblb5 bl_source blb5 1k
rbl6 bl_source bl6 1k
rblb6 bl_source blb6 1k
rbl7 bl_source bl7 1k
rblb7 bl_source blb7 1k
rbl8 bl_source bl8 1k
rblb8 bl_source blb8 1k
rbl9 bl_source bl9 1k
rblb9 bl_source blb9 1k
rbl10 bl_source bl10 1k
rblb10 bl_source blb10 1k
rbl11 bl_source bl11 1k
rblb11 bl_source blb11 1k
rbl12 bl_source bl12 1k
rblb12 bl_source blb12 1k
rbl13 bl_source bl13 1k
rblb13 bl_source blb13 1k
rbl14 bl_source bl14 1k
rblb14 bl_source blb14 1k
rbl15 bl_source bl15 1k
rblb15 bl_source blb15 1k
rrbl bl_source rbl 1k
rwl0 vss wl0 1k
rwl1 vss wl1 1k
rwl2 vss wl2 1k
rwl3 vss wl3 1k
rwl4 vss wl4 1k
rwl5 vss wl5 1k
rwl6 vss wl6 1k
rwl7 vss wl7 1k
rwl8 vss wl8 1k
rwl9 vss wl9 1k
rwl10 vss wl10 1k
rwl11 vss wl11 1k
rwl12 vss wl12 1k
rwl13 vss wl13 1k
rwl14 vss wl14 1k
rwl15 vss wl15 1k
rrwl vss rwl 1k

.control
set project_root = $ROOT
* Nothing switches, so the step may grow to 1 ns
tran 100p 40n 0 1n
let leak_vdd = v(vdd)[0]
let leak_big = 1e308 * 10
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
