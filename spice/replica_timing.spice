* Self-timing from the replica bitline
.subckt replica_timing launch we_l rbl wlen pre_b sae wden cycle_done vdd vss
* launch input and precharge release. pre_b leaves from the first stage so the
* bitlines float before any wordline rises.
xnl1 launch1b launch vss vss sg13_lv_nmos w=0.50u l=0.13u
xpl1 launch1b launch vdd vdd sg13_lv_pmos w=1.00u l=0.13u
* 17 precharge blocks, 43 um of PMOS gate and 40 um of wire, about 55 fF
xnpre pre_b launch1b vss vss sg13_lv_nmos w=2.00u l=0.13u
xppre pre_b launch1b vdd vdd sg13_lv_pmos w=4.00u l=0.13u

* Three more stages before the row enable keep the launch edge behind the
* predecoded lines, so no row of the old address opens while they settle.
xnl2 launch2 launch1b vss vss sg13_lv_nmos w=0.30u l=0.13u
xpl2 launch2 launch1b vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xnl3 launch3b launch2 vss vss sg13_lv_nmos w=0.30u l=0.13u
xpl3 launch3b launch2 vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xnl4 launch4 launch3b vss vss sg13_lv_nmos w=0.50u l=0.13u
xpl4 launch4 launch3b vdd vdd sg13_lv_pmos w=1.00u l=0.13u

* write enable buffer
xnw1 web we_l vss vss sg13_lv_nmos w=0.30u l=0.13u
xpw1 web we_l vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xnw2 wei web vss vss sg13_lv_nmos w=0.30u l=0.13u
xpw2 wei web vdd vdd sg13_lv_pmos w=0.60u l=0.13u

* Detector. rbl carries its own column, so the trip tracks the cell current
* and the bitline load.
xdetector rbl done vdd vss rbl_detector

* Sense enable, done and not write, in the two stages that the polarity
* allows. Only the rising edge is timed, so the widths sit in the NAND's
* pull-down and the driver's pull-up.
xnsa1 saeb done nsa1 vss sg13_lv_nmos w=2.40u l=0.13u
xnsa2 nsa1 web vss vss sg13_lv_nmos w=2.40u l=0.13u
xpsa1 saeb done vdd vdd sg13_lv_pmos w=1.00u l=0.13u
xpsa2 saeb web vdd vdd sg13_lv_pmos w=1.00u l=0.13u
* 16 tails, 32 isolation gates, 16 output latches and 9 fF of wire, about 250 fF
xnsa3 sae saeb vss vss sg13_lv_nmos w=5.00u l=0.13u
xpsa3 sae saeb vdd vdd sg13_lv_pmos w=18.0u l=0.13u

* Write pulse extension. Long devices delay done by about 0.6 ns at sf, -20 C,
* time for a cell there to flip once its bitline is low. The shortest
* pulse under mismatch must outlast the mean plus 4 sigma flip time of a
* mismatched cell at sf and ss, 1.08 V, -20 C.
xnd1 doned1 done vss vss sg13_lv_nmos w=0.30u l=0.50u
xpd1 doned1 done vdd vdd sg13_lv_pmos w=0.60u l=0.50u
xnd2 doned2 doned1 vss vss sg13_lv_nmos w=0.30u l=0.50u
xpd2 doned2 doned1 vdd vdd sg13_lv_pmos w=0.60u l=0.50u
xnd3 doned3 doned2 vss vss sg13_lv_nmos w=0.30u l=0.50u
xpd3 doned3 doned2 vdd vdd sg13_lv_pmos w=0.60u l=0.50u
xnd4 done_w doned3 vss vss sg13_lv_nmos w=0.30u l=0.50u
xpd4 done_w doned3 vdd vdd sg13_lv_pmos w=0.60u l=0.50u

* stop is done in a read and done_w in a write. The read wordline ends at
* done itself, five gates before the wordline falls.
xnst1 stopb done nst1 vss sg13_lv_nmos w=0.80u l=0.13u
xnst2 nst1 web vss vss sg13_lv_nmos w=0.80u l=0.13u
xnst3 stopb done_w vss vss sg13_lv_nmos w=0.40u l=0.13u
xpst1 nst2 done vdd vdd sg13_lv_pmos w=1.20u l=0.13u
xpst2 nst2 web vdd vdd sg13_lv_pmos w=1.20u l=0.13u
xpst3 stopb done_w nst2 vdd sg13_lv_pmos w=1.20u l=0.13u

* row enable, launch and not stop, into 17 NAND3 inputs and 30 um of wire
xnen1 wlenb stopb nen1 vss sg13_lv_nmos w=0.80u l=0.13u
xnen2 nen1 launch4 vss vss sg13_lv_nmos w=0.80u l=0.13u
xpen1 wlenb stopb vdd vdd sg13_lv_pmos w=0.80u l=0.13u
xpen2 wlenb launch4 vdd vdd sg13_lv_pmos w=0.80u l=0.13u
xnen3 wlen wlenb vss vss sg13_lv_nmos w=2.00u l=0.13u
xpen3 wlen wlenb vdd vdd sg13_lv_pmos w=4.00u l=0.13u

* write driver enable into 32 pull-down gates of 1.5 um, about 60 fF
xnwd1 wdenb stopb nwd1 vss sg13_lv_nmos w=0.90u l=0.13u
xnwd2 nwd1 wei nwd2 vss sg13_lv_nmos w=0.90u l=0.13u
xnwd3 nwd2 launch4 vss vss sg13_lv_nmos w=0.90u l=0.13u
xpwd1 wdenb stopb vdd vdd sg13_lv_pmos w=0.80u l=0.13u
xpwd2 wdenb wei vdd vdd sg13_lv_pmos w=0.80u l=0.13u
xpwd3 wdenb launch4 vdd vdd sg13_lv_pmos w=0.80u l=0.13u
xnwd4 wden wdenb vss vss sg13_lv_nmos w=3.00u l=0.13u
xpwd4 wden wdenb vdd vdd sg13_lv_pmos w=6.00u l=0.13u

* cycle_done back to the controller's input bridge
xncd cycle_done stopb vss vss sg13_lv_nmos w=0.50u l=0.13u
xpcd cycle_done stopb vdd vdd sg13_lv_pmos w=1.00u l=0.13u
.ends replica_timing
