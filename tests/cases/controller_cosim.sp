Controller in d_cosim through controller.inc

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27
.param vdd = 1.2
.param controller_library = "$ROOT/build/sram_ctrl_cosim.so"
.include $ROOT/benches/controller.inc
* The stage figure at tt, 1.2 V, 27 C, the table's only temperature there
.csparam expected_stage = {ctrl_slot1_stage}
.options num_threads=1 reltol=1e-4 method=gear

vsupply vdd 0 {vdd}

* Clock, 100 MHz, rising through mid-rail at 5, 15 and 25 ns
vclk clk_source 0 pulse(0 {vdd} 4.95n 100p 100p 4.9n 10n)
rclk clk_source clk 100
cclk clk 0 5f

* Reset, released at 2 ns, before the first edge
vrst_n rst_n_source 0 pwl(0 0 1.95n 0 2.05n {vdd})
rrst_n rst_n_source rst_n 200
crst_n rst_n 0 5f

* Chip enable, low over the ce-low edge at 15 ns only
vce ce_source 0 pwl(0 {vdd} 7.95n {vdd} 8.05n 0 17.95n 0 18.05n {vdd})
rce ce_source ce 200
cce ce 0 5f

* Inputs change at 8 ns from the first word to its complement.
* first = 1 starts the pin high.
.subckt input_drive pin first=0
vsource source 0 pwl(0 {first*vdd} 7.95n {first*vdd} 8.05n {(1-first)*vdd})
rsource source pin 200
cpin pin 0 5f
.ends input_drive

* we = 1, addr = 0x5, din = 0xA5C3, then we = 0, addr = 0xA, din = 0x5A3C
xwe we input_drive first=1
xaddr0 addr0 input_drive first=1
xaddr1 addr1 input_drive first=0
xaddr2 addr2 input_drive first=1
xaddr3 addr3 input_drive first=0
xdin0 din0 input_drive first=1
xdin1 din1 input_drive first=1
xdin2 din2 input_drive first=0
xdin3 din3 input_drive first=0
xdin4 din4 input_drive first=0
xdin5 din5 input_drive first=0
xdin6 din6 input_drive first=1
xdin7 din7 input_drive first=1
xdin8 din8 input_drive first=1
xdin9 din9 input_drive first=0
xdin10 din10 input_drive first=1
xdin11 din11 input_drive first=0
xdin12 din12 input_drive first=0
xdin13 din13 input_drive first=1
xdin14 din14 input_drive first=0
xdin15 din15 input_drive first=1

* Stand-in for the macro's cycle_done, 2 ns after each ce-high edge
vdone done_source 0 pwl(0 0 6.95n 0 7.05n {vdd} 7.95n {vdd} 8.05n 0
+ 26.95n 0 27.05n {vdd} 27.95n {vdd} 28.05n 0)
rdone done_source cycle_done 1k
cdone cycle_done 0 5f

* Loads
cload_launch launch 0 5f
cload_we_l we_l 0 5f
cload_addr_l0 addr_l0 0 5f
cload_addr_l1 addr_l1 0 5f
cload_addr_l2 addr_l2 0 5f
cload_addr_l3 addr_l3 0 5f
cload_din_l0 din_l0 0 5f
cload_din_l1 din_l1 0 5f
cload_din_l2 din_l2 0 5f
cload_din_l3 din_l3 0 5f
cload_din_l4 din_l4 0 5f
cload_din_l5 din_l5 0 5f
cload_din_l6 din_l6 0 5f
cload_din_l7 din_l7 0 5f
cload_din_l8 din_l8 0 5f
cload_din_l9 din_l9 0 5f
cload_din_l10 din_l10 0 5f
cload_din_l11 din_l11 0 5f
cload_din_l12 din_l12 0 5f
cload_din_l13 din_l13 0 5f
cload_din_l14 din_l14 0 5f
cload_din_l15 din_l15 0 5f

.control
set silent_fileio
set noinit
set tests = ( controller_launch controller_launch_ce_low controller_capture controller_hold controller_clk_to_launch )

* Library check
* d_cosim only prints a message when it cannot load its library, so we look first.
fopen library "$ROOT/build/sram_ctrl_cosim.so"
if $library < 0
  echo ERROR: $ROOT/build/sram_ctrl_cosim.so is missing. Build it with make cosim.
  foreach name $tests
    echo test $name: fail
  end
  quit
end
fclose $library

let expected_typical = expected_stage*1e12

save vdd clk cycle_done launch we_l addr_l0 addr_l1 addr_l2 addr_l3
+ din_l0 din_l1 din_l2 din_l3 din_l4 din_l5 din_l6 din_l7
+ din_l8 din_l9 din_l10 din_l11 din_l12 din_l13 din_l14 din_l15
tran 2p 30n
let supply = v(vdd)[0]
let half = supply/2
let high = 0.9*supply
let low = 0.1*supply

* Launch set by the ce-high edges at 5 and 25 ns and cleared by cycle_done
let launch_failures = 0
let cycle = 1
repeat 2
  let clock_edge = 2*cycle - 1
  let clock_time = -1
  let launch_rise = -1
  let launch_fall = -1
  let done_rise = -1
  let launch_min = -1
  meas tran clock_time when v(clk)=$&half rise=$&clock_edge
  meas tran launch_rise when v(launch)=$&half rise=$&cycle
  meas tran launch_fall when v(launch)=$&half fall=$&cycle
  meas tran done_rise when v(cycle_done)=$&half rise=$&cycle
  let set_delay = launch_rise - clock_time
  let clear_delay = launch_fall - done_rise
  let from = launch_rise + 0.3n
  meas tran launch_min min v(launch) from=$&from to=$&done_rise
  let clear_delay_ps = clear_delay*1e12
  echo launch_clear_delay_ps = $&clear_delay_ps
  if clock_time < 0 | set_delay < 0 | set_delay > 1n | launch_min < high
    let launch_failures = launch_failures + 1
  end
  if done_rise < 0 | clear_delay < 0.1n | clear_delay > 1n
    let launch_failures = launch_failures + 1
  end
  let cycle = cycle + 1
end
if launch_failures = 0
  echo test controller_launch: pass
else
  echo test controller_launch: fail
end

* No launch on the ce-low edge at 15 ns, from a controller seen to launch at 5 ns
let launch_max = 1e3
let launch_live = -1
meas tran launch_max max v(launch) from=9n to=24.9n
meas tran launch_live max v(launch) from=5n to=7n
if launch_max < low & launch_live > high
  echo test controller_launch_ce_low: pass
else
  echo test controller_launch_ce_low: fail
end

* Registers take each ce-high word and hold it through the ce-low edge
set nets = ( we_l addr_l0 addr_l1 addr_l2 addr_l3 din_l0 din_l1 din_l2 din_l3 din_l4 din_l5 din_l6 din_l7 din_l8 din_l9 din_l10 din_l11 din_l12 din_l13 din_l14 din_l15 )
set first = ( 1 1 0 1 0 1 1 0 0 0 0 1 1 1 0 1 0 0 1 0 1 )
let capture_failures = 0
let hold_failures = 0
let index = 1
repeat $#nets
  set net = $nets[$&index]
  set bit = $first[$&index]
  let first_word = half
  let second_word = half
  let held_min = -1
  let held_max = 1e3
  meas tran first_word find v($net) at=6.5n
  meas tran second_word find v($net) at=27.5n
  meas tran held_min min v($net) from=6n to=25.1n
  meas tran held_max max v($net) from=6n to=25.1n
  if $bit = 1
    if first_word < high | second_word > low
      let capture_failures = capture_failures + 1
    end
    if held_min < high
      let hold_failures = hold_failures + 1
    end
  else
    if first_word > low | second_word < high
      let capture_failures = capture_failures + 1
    end
    if held_max > low
      let hold_failures = hold_failures + 1
    end
  end
  let index = index + 1
end
echo capture_failures = $&capture_failures
echo hold_failures = $&hold_failures
if capture_failures = 0
  echo test controller_capture: pass
else
  echo test controller_capture: fail
end
if hold_failures = 0
  echo test controller_hold: pass
else
  echo test controller_hold: fail
end

* Clock to launch at tt, 1.2 V, within -10 % and +20 % of the stage figure. The
* launch load here is a plain 5 fF, not the macro's. A factor of 2 on the delay
* or the bridges' 1 ns defaults fall outside.
let typical_delay = -1
let clock_time = -1
let launch_rise = -1
meas tran clock_time when v(clk)=$&half rise=1
meas tran launch_rise when v(launch)=$&half rise=1
let typical_delay = (launch_rise - clock_time)*1e12
echo clk_to_launch_typical_ps = $&typical_delay
if typical_delay > 0.9*expected_typical & typical_delay < 1.2*expected_typical
  echo test controller_clk_to_launch: pass
else
  echo test controller_clk_to_launch: fail
end

quit
.endc

.end
