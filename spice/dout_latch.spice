* Output latch, set and reset by the sense amplifier while sae is high
.subckt dout_latch sa sab sae dout vdd vss
* The sense nodes start high and one falls, so each side listens through an
* inverter. Both inverter outputs are low until the amplifier resolves, and
* the latch takes nothing while the sense nodes are still equal. The
* inverters trip at 0.49 vdd at tt and at ss, -20 C (DC sweep of a copy),
* and the node that ends high dips to 0.66 vdd while the amplifier
* resolves at ss, -20 C and 0.63 vdd at ff, 1.32 V, -20 C (read_cycle). Equal inverters on both nodes load the
* amplifier alike whatever the latch holds.
xnsa saf sa vss vss sg13_lv_nmos w=0.50u l=0.13u
xpsa saf sa vdd vdd sg13_lv_pmos w=0.50u l=0.13u
xnsab sabf sab vss vss sg13_lv_nmos w=0.50u l=0.13u
xpsab sabf sab vdd vdd sg13_lv_pmos w=0.50u l=0.13u

* Set (sab fell, bl was high) pulls hold_b low and hold high, reset the
* reverse. Each node is driven on both edges, so dout rises and falls
* alike. Each pull-up's gate comes from a NAND of the stack's inputs, which
* moves in only one half of the latch a read.
xnset1 hold_b sabf set vss sg13_lv_nmos w=0.80u l=0.13u
xnset2 set sae vss vss sg13_lv_nmos w=0.80u l=0.13u
xnsg1 setb sabf nsg vss sg13_lv_nmos w=0.30u l=0.13u
xnsg2 nsg sae vss vss sg13_lv_nmos w=0.30u l=0.13u
xpsg1 setb sabf vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpsg2 setb sae vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpset hold setb vdd vdd sg13_lv_pmos w=0.80u l=0.13u

xnrst1 hold saf rst vss sg13_lv_nmos w=0.80u l=0.13u
xnrst2 rst sae vss vss sg13_lv_nmos w=0.80u l=0.13u
xnrg1 rstb saf nrg vss sg13_lv_nmos w=0.30u l=0.13u
xnrg2 nrg sae vss vss sg13_lv_nmos w=0.30u l=0.13u
xprg1 rstb saf vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xprg2 rstb sae vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xprst hold_b rstb vdd vdd sg13_lv_pmos w=0.80u l=0.13u

* weak keeper, 0.3 um long pull-ups so the set and reset stacks win easily at ss
xnk1 hold hold_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xpk1 hold hold_b vdd vdd sg13_lv_pmos w=0.15u l=0.30u
xnk2 hold_b hold vss vss sg13_lv_nmos w=0.15u l=0.13u
xpk2 hold_b hold vdd vdd sg13_lv_pmos w=0.15u l=0.30u

* output buffer for 10 fF and the pin wire
xnb dout hold_b vss vss sg13_lv_nmos w=1.20u l=0.13u
xpb dout hold_b vdd vdd sg13_lv_pmos w=2.40u l=0.13u
.ends dout_latch
