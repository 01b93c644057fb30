* Output latch, set and reset by the sense amplifier while sae is high
.subckt dout_latch sa sab sae dout vdd vss
* The sense nodes start high and one falls, so each side listens through an
* inverter. Both inverter outputs are low until the amplifier resolves, and
* the latch takes nothing while the sense nodes are still equal. The
* inverters trip low, near 0.4 vdd, because the node that ends high dips to
* about 0.5 vdd while the amplifier resolves.
xnsa saf sa vss vss sg13_lv_nmos w=0.50u l=0.13u
xpsa saf sa vdd vdd sg13_lv_pmos w=0.20u l=0.13u
xnsab sabf sab vss vss sg13_lv_nmos w=0.50u l=0.13u
xpsab sabf sab vdd vdd sg13_lv_pmos w=0.20u l=0.13u

* Set (sab fell, bl was high) pulls hold_b low and hold high, reset the
* reverse. Each node is driven on both edges, so dout rises and falls
* alike. A 0.4 um pull-up is ample for a node of a few fF, and its gate
* comes from a minimum NAND of the stack's inputs, which moves in only one
* half of the latch a read.
xnset1 hold_b sabf set vss sg13_lv_nmos w=0.80u l=0.13u
xnset2 set sae vss vss sg13_lv_nmos w=0.80u l=0.13u
xnsg1 setb sabf nsg vss sg13_lv_nmos w=0.15u l=0.13u
xnsg2 nsg sae vss vss sg13_lv_nmos w=0.15u l=0.13u
xpsg1 setb sabf vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpsg2 setb sae vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpset hold setb vdd vdd sg13_lv_pmos w=0.40u l=0.13u

xnrst1 hold saf rst vss sg13_lv_nmos w=0.80u l=0.13u
xnrst2 rst sae vss vss sg13_lv_nmos w=0.80u l=0.13u
xnrg1 rstb saf nrg vss sg13_lv_nmos w=0.15u l=0.13u
xnrg2 nrg sae vss vss sg13_lv_nmos w=0.15u l=0.13u
xprg1 rstb saf vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xprg2 rstb sae vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xprst hold_b rstb vdd vdd sg13_lv_pmos w=0.40u l=0.13u

* weak keeper, 0.3 um long pull-ups so the set and reset stacks win easily at ss
xnk1 hold hold_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xpk1 hold hold_b vdd vdd sg13_lv_pmos w=0.15u l=0.30u
xnk2 hold_b hold vss vss sg13_lv_nmos w=0.15u l=0.13u
xpk2 hold_b hold vdd vdd sg13_lv_pmos w=0.15u l=0.30u

* output buffer for 10 fF and the pin wire
xnb dout hold_b vss vss sg13_lv_nmos w=0.80u l=0.13u
xpb dout hold_b vdd vdd sg13_lv_pmos w=1.60u l=0.13u
.ends dout_latch
