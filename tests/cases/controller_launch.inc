* Launch pin of the controller in d_cosim against the transistor stage
* The including deck sets the corner library, .temp, vdd, controller_library
* and, in its own .control, launch_case.
.include ../../benches/controller.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../spice/controller_stage.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* The routed stage in transistors, clocked as the macro benches clock the controller
vclk_stage clk_stage_source 0 pulse(0 {vdd} 1n {stage_clock_edge} {stage_clock_edge} 4.9n 10n)
rclk_stage clk_stage_source clk_stage {stage_clock_ohms}
cclk_stage clk_stage vss {stage_clock_pin}
vflop flop_source 0 pwl(0 0 0.3n 0 0.4n {vdd})
rflop flop_source flop_inputs 1k
xstage clk_stage launch_stage flop_inputs vdd vss controller_stage

* The controller in d_cosim, from the same clock, into the same macro load
vclk clk_source 0 pulse(0 {vdd} 1n {stage_clock_edge} {stage_clock_edge} 4.9n 10n)
rclk clk_source clk {stage_clock_ohms}
cclk clk vss {stage_clock_pin}
vrst_n rst_n_source 0 pwl(0 0 0.3n 0 0.4n {vdd})
rrst_n rst_n_source rst_n 500
vce ce 0 {vdd}
vwe we 0 0
vcycle_done cycle_done 0 0
vaddr0 addr0 0 0
vaddr1 addr1 0 0
vaddr2 addr2 0 0
vaddr3 addr3 0 0
vdin0 din0 0 0
vdin1 din1 0 0
vdin2 din2 0 0
vdin3 din3 0 0
vdin4 din4 0 0
vdin5 din5 0 0
vdin6 din6 0 0
vdin7 din7 0 0
vdin8 din8 0 0
vdin9 din9 0 0
vdin10 din10 0 0
vdin11 din11 0 0
vdin12 din12 0 0
vdin13 din13 0 0
vdin14 din14 0 0
vdin15 din15 0 0
xload launch vdd vss macro_launch_load

.control
set noinit
save vdd clk launch clk_stage launch_stage
tran 1p 3n
let half = v(vdd)[0]/2
let clock_stage_time = 1
let launch_stage_time = 1
let clock_cosim_time = 1
let launch_cosim_time = 1
meas tran clock_stage_time when v(clk_stage)=$&half rise=1
meas tran launch_stage_time when v(launch_stage)=$&half rise=1
meas tran clock_cosim_time when v(clk)=$&half rise=1
meas tran launch_cosim_time when v(launch)=$&half rise=1
let stage_ps = (launch_stage_time - clock_stage_time)*1e12
let cosim_ps = (launch_cosim_time - clock_cosim_time)*1e12
echo launch_stage_ps = $&stage_ps
echo launch_cosim_ps = $&cosim_ps
if stage_ps > 100 & stage_ps < 2000 & abs(cosim_ps - stage_ps) < 10
  echo test controller_launch_$launch_case: pass
else
  echo test controller_launch_$launch_case: fail
end
quit
.endc
