* Two 2-to-4 address predecoders with input buffers
.subckt predecoder addr_l0 addr_l1 addr_l2 addr_l3 p0_0 p0_1 p0_2 p0_3 p1_0 p1_1 p1_2 p1_3 vdd vss
* input buffers
xbuf0 addr_l0 a0 a0b vdd vss predecoder_buffer
xbuf1 addr_l1 a1 a1b vdd vss predecoder_buffer
xbuf2 addr_l2 a2 a2b vdd vss predecoder_buffer
xbuf3 addr_l3 a3 a3b vdd vss predecoder_buffer

* low pair to p0, high pair to p1
xg0_0 a0b a1b p0_0 vdd vss predecoder_gate
xg0_1 a0 a1b p0_1 vdd vss predecoder_gate
xg0_2 a0b a1 p0_2 vdd vss predecoder_gate
xg0_3 a0 a1 p0_3 vdd vss predecoder_gate
xg1_0 a2b a3b p1_0 vdd vss predecoder_gate
xg1_1 a2 a3b p1_1 vdd vss predecoder_gate
xg1_2 a2b a3 p1_2 vdd vss predecoder_gate
xg1_3 a2 a3 p1_3 vdd vss predecoder_gate
.ends predecoder

* True and complement of one address bit
.subckt predecoder_buffer in true comp vdd vss
* small first stage keeps the controller's load near one gate
xn1 comp in vss vss sg13_lv_nmos w=0.30u l=0.13u
xp1 comp in vdd vdd sg13_lv_pmos w=0.60u l=0.13u
* drives two NAND2 inputs and about 10 um of wire
xn2 true comp vss vss sg13_lv_nmos w=0.50u l=0.13u
xp2 true comp vdd vdd sg13_lv_pmos w=1.00u l=0.13u
.ends predecoder_buffer

* NAND2 and inverter, active-high predecoded line
.subckt predecoder_gate a b out vdd vss
* series pair doubled to match the inverter's pull-down
xna mid a vss vss sg13_lv_nmos w=0.60u l=0.13u
xnb outb b mid vss sg13_lv_nmos w=0.60u l=0.13u
xpa outb a vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xpb outb b vdd vdd sg13_lv_pmos w=0.60u l=0.13u
* line feeds four row NAND3 inputs and 25 um of wire, about 8 fF
xni out outb vss vss sg13_lv_nmos w=0.50u l=0.13u
xpi out outb vdd vdd sg13_lv_pmos w=1.00u l=0.13u
.ends predecoder_gate
