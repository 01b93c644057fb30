* Controller stage: routed clk pin to launch pin in kit standard cells, stage delay
* Run in place, with SIGNOFF_HEADER (models, .temp and vdd) and PDK_ROOT in the environment
.include $SIGNOFF_HEADER
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/controller_stage.spice

vvdd vdd 0 {vdd}
vvss vss 0 0

* Clock as the macro benches drive it, rising through mid-rail at 1.05 ns
vclk clk_source 0 pulse(0 {vdd} 1n {stage_clock_edge} {stage_clock_edge} 4.9n 10n)
rclk clk_source clk {stage_clock_ohms}
cclk clk vss {stage_clock_pin}

* The launch flop's data and reset. Low at the start so that launch starts
* low, high over the clock edge, low again at 3 ns to clear launch for its fall.
vflop flop_source 0 pwl(0 0 0.3n 0 0.4n {vdd} 3n {vdd} 3.1n 0)
rflop flop_source flop_inputs 1k

xstage clk launch flop_inputs vdd vss controller_stage

.control
set noinit
save vdd clk launch i(v.xstage.vlaunch_load)
tran 1p 5n
let stage_supply = v(vdd)[0]
let half = stage_supply/2
let low = 0.2*stage_supply
let high = 0.8*stage_supply

* A failed meas keeps its start value, 1 s, which the measure script refuses
let stage_clock = 1
let stage_launch = 1
let rise_from = 1
let rise_to = 1
let fall_from = 1
let fall_to = 1
let stage_charge = 0
meas tran stage_clock when v(clk)=$&half rise=1
meas tran stage_launch when v(launch)=$&half rise=1
meas tran rise_from when v(launch)=$&low rise=1
meas tran rise_to when v(launch)=$&high rise=1
meas tran fall_from when v(launch)=$&high fall=1
meas tran fall_to when v(launch)=$&low fall=1
let charge_to = stage_launch + 1n
meas tran stage_charge integ i(v.xstage.vlaunch_load) from=$&stage_clock to=$&charge_to
let stage_rise = vector(2)
let stage_rise[0] = rise_from
let stage_rise[1] = rise_to
let stage_fall = vector(2)
let stage_fall[0] = fall_from
let stage_fall[1] = fall_to
source $inputdir/measure/stage_delay.ngs

echo stage_ps = $&stage_ps
echo launch_rise_ps = $&launch_rise_ps
echo launch_fall_ps = $&launch_fall_ps
echo launch_load_ff = $&launch_load_ff
if stage_ps ne stage_ps or launch_load_ff ne launch_load_ff
  echo Error: the launch pin did not rise after the clock edge and fall at the clear
  quit 1
end
quit
.endc

.end
