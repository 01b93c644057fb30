* sram_ctrl in d_cosim between the deck's pins and the macro's control nets
*
* The including deck must set the library's path, for example
*   .param controller_library = "$ROOT/build/sram_ctrl_cosim.so"
* ngspice reads an included file as it is, so a $ROOT written here would reach
* d_cosim unexpanded. d_cosim then only prints a message and holds every output low.
*
* Timing comes from the controller stage, the routed controller's clk pin to launch
* pin path simulated in kit standard cells at every point where a macro bench runs
* (benches/controller_stage.sp). The table below picks this run's point by the
* corner library's ctl parameters, vdd and the temperature, and a run at a point
* that it lacks stops with an error.
.include controller_stage.inc

* Output resistance
* Every output leaves the routed controller through sg13g2_buf_1. Its Liberty
* delay slope from 1 fF to 23.4 fF at 96.6 ps input slew, mean of the two edges
* (rise 4.58 / 2.96 / 1.94 kohm, fall 4.06 / 2.53 / 1.73 kohm at slow / typical /
* fast), picked from vdd: slow below 1.14 V, fast above 1.26 V.
.param ctrl_output_resistance = {vdd < 1.14 ? 4.32k : vdd > 1.26 ? 1.83k : 2.74k}

* Pins to digital
actrl_inputs
+ [rst_n cycle_done din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0
+ addr3 addr2 addr1 addr0 we ce clk]
+ [ctrl_rst_n ctrl_cycle_done ctrl_din15 ctrl_din14 ctrl_din13 ctrl_din12 ctrl_din11 ctrl_din10 ctrl_din9
+ ctrl_din8 ctrl_din7 ctrl_din6 ctrl_din5 ctrl_din4 ctrl_din3 ctrl_din2 ctrl_din1 ctrl_din0
+ ctrl_addr3 ctrl_addr2 ctrl_addr1 ctrl_addr0 ctrl_we ctrl_ce ctrl_clk]
+ ctrl_input_bridge
.model ctrl_input_bridge adc_bridge(
* mid-rail, the Liberty delay threshold (50 %)
+ in_low={vdd/2} in_high={vdd/2}
* 1 ps, so that the bridge adds next to nothing to the flop's delay
+ rise_delay=1p fall_delay=1p)

* Controller
* Vectors are listed MSB first: rst_n is in[24], clk is in[0], launch is out[0].
actrl
+ [ctrl_rst_n ctrl_cycle_done ctrl_din15 ctrl_din14 ctrl_din13 ctrl_din12 ctrl_din11 ctrl_din10 ctrl_din9
+ ctrl_din8 ctrl_din7 ctrl_din6 ctrl_din5 ctrl_din4 ctrl_din3 ctrl_din2 ctrl_din1 ctrl_din0
+ ctrl_addr3 ctrl_addr2 ctrl_addr1 ctrl_addr0 ctrl_we ctrl_ce ctrl_clk]
+ [ctrl_din_l15 ctrl_din_l14 ctrl_din_l13 ctrl_din_l12 ctrl_din_l11 ctrl_din_l10 ctrl_din_l9
+ ctrl_din_l8 ctrl_din_l7 ctrl_din_l6 ctrl_din_l5 ctrl_din_l4 ctrl_din_l3 ctrl_din_l2 ctrl_din_l1
+ ctrl_din_l0 ctrl_addr_l3 ctrl_addr_l2 ctrl_addr_l1 ctrl_addr_l0 ctrl_we_l ctrl_launch]
+ ctrl_cosim
* The stage runs to the launch pin at mid-rail. The bridge's ramp reaches
* mid-rail half a ramp after the delay, and the output resistance into the
* macro's load adds its RC on top, so both come off the stage.
.param ctrl_slot1_delay = {ctrl_slot1_stage - ctrl_slot1_rise/0.6/2 - ctrl_output_resistance*ctrl_slot1_load}
.param ctrl_slot2_delay = {ctrl_slot2_stage - ctrl_slot2_rise/0.6/2 - ctrl_output_resistance*ctrl_slot2_load}
.param ctrl_slot3_delay = {ctrl_slot3_stage - ctrl_slot3_rise/0.6/2 - ctrl_output_resistance*ctrl_slot3_load}
* 1 s where no slot has this temperature, which the check below stops at
.model ctrl_cosim d_cosim(simulation={controller_library}
+ delay={abs(temper - ctrl_slot1_temp) < 0.5 ? ctrl_slot1_delay
+ : abs(temper - ctrl_slot2_temp) < 0.5 ? ctrl_slot2_delay
+ : abs(temper - ctrl_slot3_temp) < 0.5 ? ctrl_slot3_delay : 1})

* Digital to pins
actrl_outputs
+ [ctrl_din_l15 ctrl_din_l14 ctrl_din_l13 ctrl_din_l12 ctrl_din_l11 ctrl_din_l10 ctrl_din_l9
+ ctrl_din_l8 ctrl_din_l7 ctrl_din_l6 ctrl_din_l5 ctrl_din_l4 ctrl_din_l3 ctrl_din_l2 ctrl_din_l1
+ ctrl_din_l0 ctrl_addr_l3 ctrl_addr_l2 ctrl_addr_l1 ctrl_addr_l0 ctrl_we_l ctrl_launch]
+ [ctrl_din_l15_drive ctrl_din_l14_drive ctrl_din_l13_drive ctrl_din_l12_drive
+ ctrl_din_l11_drive ctrl_din_l10_drive ctrl_din_l9_drive ctrl_din_l8_drive
+ ctrl_din_l7_drive ctrl_din_l6_drive ctrl_din_l5_drive ctrl_din_l4_drive ctrl_din_l3_drive
+ ctrl_din_l2_drive ctrl_din_l1_drive ctrl_din_l0_drive ctrl_addr_l3_drive
+ ctrl_addr_l2_drive ctrl_addr_l1_drive ctrl_addr_l0_drive ctrl_we_l_drive ctrl_launch_drive]
+ ctrl_output_bridge
* The bridge ramps linearly from rail to rail, so the stage's 20 to 80 % edges
* of launch are divided by 0.6.
.model ctrl_output_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise={abs(temper - ctrl_slot2_temp) < 0.5 ? ctrl_slot2_rise/0.6
+ : abs(temper - ctrl_slot3_temp) < 0.5 ? ctrl_slot3_rise/0.6 : ctrl_slot1_rise/0.6}
+ t_fall={abs(temper - ctrl_slot2_temp) < 0.5 ? ctrl_slot2_fall/0.6
+ : abs(temper - ctrl_slot3_temp) < 0.5 ? ctrl_slot3_fall/0.6 : ctrl_slot1_fall/0.6})

* Output resistors
rctrl_launch ctrl_launch_drive launch {ctrl_output_resistance}
rctrl_we_l ctrl_we_l_drive we_l {ctrl_output_resistance}
rctrl_addr_l0 ctrl_addr_l0_drive addr_l0 {ctrl_output_resistance}
rctrl_addr_l1 ctrl_addr_l1_drive addr_l1 {ctrl_output_resistance}
rctrl_addr_l2 ctrl_addr_l2_drive addr_l2 {ctrl_output_resistance}
rctrl_addr_l3 ctrl_addr_l3_drive addr_l3 {ctrl_output_resistance}
rctrl_din_l0 ctrl_din_l0_drive din_l0 {ctrl_output_resistance}
rctrl_din_l1 ctrl_din_l1_drive din_l1 {ctrl_output_resistance}
rctrl_din_l2 ctrl_din_l2_drive din_l2 {ctrl_output_resistance}
rctrl_din_l3 ctrl_din_l3_drive din_l3 {ctrl_output_resistance}
rctrl_din_l4 ctrl_din_l4_drive din_l4 {ctrl_output_resistance}
rctrl_din_l5 ctrl_din_l5_drive din_l5 {ctrl_output_resistance}
rctrl_din_l6 ctrl_din_l6_drive din_l6 {ctrl_output_resistance}
rctrl_din_l7 ctrl_din_l7_drive din_l7 {ctrl_output_resistance}
rctrl_din_l8 ctrl_din_l8_drive din_l8 {ctrl_output_resistance}
rctrl_din_l9 ctrl_din_l9_drive din_l9 {ctrl_output_resistance}
rctrl_din_l10 ctrl_din_l10_drive din_l10 {ctrl_output_resistance}
rctrl_din_l11 ctrl_din_l11_drive din_l11 {ctrl_output_resistance}
rctrl_din_l12 ctrl_din_l12_drive din_l12 {ctrl_output_resistance}
rctrl_din_l13 ctrl_din_l13_drive din_l13 {ctrl_output_resistance}
rctrl_din_l14 ctrl_din_l14_drive din_l14 {ctrl_output_resistance}
rctrl_din_l15 ctrl_din_l15_drive din_l15 {ctrl_output_resistance}

* Stop at a point that the stage table lacks
* The delay's temperature test holds only once an analysis has set the
* temperature, so we repeat it here on the run's .temp (27 C when none is given).
.csparam ctrl_check_slot1 = {ctrl_slot1_temp}
.csparam ctrl_check_slot2 = {ctrl_slot2_temp}
.csparam ctrl_check_slot3 = {ctrl_slot3_temp}
.control
let ctrl_run_temp = 27
if $?temp
  let ctrl_run_temp = $temp
end
if abs(ctrl_run_temp - ctrl_check_slot1) > 0.5 & abs(ctrl_run_temp - ctrl_check_slot2) > 0.5 & abs(ctrl_run_temp - ctrl_check_slot3) > 0.5
  echo Error: no row of benches/controller_stage.inc fits this corner library and vdd at this temperature
  quit 1
end
.endc
