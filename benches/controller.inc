* sram_ctrl in d_cosim between the deck's pins and the macro's control nets
*
* The including deck must set the library's path, for example
*   .param controller_library = "$ROOT/build/sram_ctrl_cosim.so"
* ngspice reads an included file as it is, so a $ROOT written here would reach
* d_cosim unexpanded. d_cosim then only prints a message and holds every output low.
*
* Timing comes from the kit's standard-cell Liberty, sg13g2_dfrbpq_1 (the flop that
* synthesis maps every register to), CLK to Q arc, 96.6 ps clock slew, 20 fF load
* interpolated between the 1 fF and 23.4 fF columns. The corner follows vdd: slow
* (1.08 V, 125 C) below 1.14 V, fast (1.32 V, -40 C) above 1.26 V, typical (1.2 V, 25 C)
* in between. Figures below are given as slow / typical / fast.
*
* The delay stands for one flop only. The routed controller's clock tree and port
* buffers are not in it yet. Once the controller is routed, the delay must be its
* slow-corner clk pin to launch pin delay with propagated clock, and the timed
* model must use the same figure.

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
.model ctrl_cosim d_cosim(simulation={controller_library}
* cell_rise 372 / 250 / 171 ps, the larger edge (cell_fall 361 / 238 / 166 ps)
+ delay={vdd < 1.14 ? 372p : vdd > 1.26 ? 171p : 250p})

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
* The bridge ramps linearly over t_rise and t_fall from rail to rail, so the Liberty
* 20 to 80 % transitions are divided by 0.6.
.model ctrl_output_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
* rise_transition 139 / 90 / 58 ps
+ t_rise={vdd < 1.14 ? 232p : vdd > 1.26 ? 97p : 150p}
* fall_transition 114 / 69 / 47 ps
+ t_fall={vdd < 1.14 ? 189p : vdd > 1.26 ? 79p : 115p})

* Output resistance
* slope of cell_rise and cell_fall from 1 fF to 23.4 fF, mean of the two edges
* (rise 4.57 / 2.94 / 1.89 kohm, fall 4.03 / 2.45 / 1.65 kohm)
.param ctrl_output_resistance = {vdd < 1.14 ? 4.30k : vdd > 1.26 ? 1.77k : 2.70k}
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
