* Self-timing from the replica bitline
.subckt replica_timing launch we_l rbl wlen row_stop_b pre_b sae wden cycle_done vdd vss
* launch input and precharge release. pre_b leaves from the first stage so the
* bitlines float before any wordline rises.
xnl1 launch1b launch vss vss sg13_lv_nmos w=0.50u l=0.13u
xpl1 launch1b launch vdd vdd sg13_lv_pmos w=1.00u l=0.13u
* 17 precharge blocks, 43 um of PMOS gate and 40 um of wire, about 55 fF
xnpre pre_b launch1b vss vss sg13_lv_nmos w=2.00u l=0.13u
xppre pre_b launch1b vdd vdd sg13_lv_pmos w=4.00u l=0.13u

* Five more stages keep the launch edge behind the predecoded lines, so no
* row of the old address opens while they settle. wlen is six gates from
* launch and only starts the wordline. The last stage takes 17 row inputs.
xnl2 launch2 launch1b vss vss sg13_lv_nmos w=0.30u l=0.13u
xpl2 launch2 launch1b vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xnl3 launch3b launch2 vss vss sg13_lv_nmos w=0.30u l=0.13u
xpl3 launch3b launch2 vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xnl4 launch4 launch3b vss vss sg13_lv_nmos w=0.50u l=0.13u
xpl4 launch4 launch3b vdd vdd sg13_lv_pmos w=1.00u l=0.13u
xnl5 wlenb launch4 vss vss sg13_lv_nmos w=0.50u l=0.13u
xpl5 wlenb launch4 vdd vdd sg13_lv_pmos w=1.00u l=0.13u
xnen wlen wlenb vss vss sg13_lv_nmos w=2.00u l=0.13u
xpen wlen wlenb vdd vdd sg13_lv_pmos w=4.00u l=0.13u

* write enable buffer
xnw1 web we_l vss vss sg13_lv_nmos w=0.30u l=0.13u
xpw1 web we_l vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xnw2 wei web vss vss sg13_lv_nmos w=0.30u l=0.13u
xpw2 wei web vdd vdd sg13_lv_pmos w=0.60u l=0.13u

* Detector. rbl carries its own column, so the trip tracks the cell current
* and the bitline load.
xdetector rbl done vdd vss rbl_detector

* done drives three gates only: the sense enable NAND, the row stop and a
* small buffer for everything that is not timed by the read.

* Sense enable, done and not write, in the two stages that the polarity
* allows. Only the rising edge is timed, so the widths sit in the NAND's
* pull-down and the driver's pull-up. web is static in a cycle, so it sits
* at the bottom of the stack and only its width counts, not its gate.
xnsa1 saeb done nsa1 vss sg13_lv_nmos w=3.00u l=0.13u
xnsa2 nsa1 web vss vss sg13_lv_nmos w=4.00u l=0.13u
xpsa1 saeb done vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xpsa2 saeb web vdd vdd sg13_lv_pmos w=0.60u l=0.13u
* 16 tails, 32 isolation gates, 16 output latches and 9 fF of wire. At ss,
* -20 C sae reaches mid-rail 233 ps after done, with the wordline's fall.
xnsa3 sae saeb vss vss sg13_lv_nmos w=5.00u l=0.13u
xpsa3 sae saeb vdd vdd sg13_lv_pmos w=24.0u l=0.13u

* Row stop, done and not write, or done_w. It goes straight to the stop
* input of every row driver, so a read ends three gates after done: this
* gate, the row NAND and the wordline inverter, 232 ps at ss, -20 C. The
* done stack pulls 60 um of row-driver gate and 30 um of wire. The pull-ups
* only restore the net once the cycle is over, and a slow restore keeps the
* row shut until wlen has fallen (1.7 ns apart at ss, -20 C).
xnrs1 row_stop_b done nrs1 vss sg13_lv_nmos w=7.00u l=0.13u
xnrs2 nrs1 web vss vss sg13_lv_nmos w=10.0u l=0.13u
xnrs3 row_stop_b done_w vss vss sg13_lv_nmos w=2.00u l=0.13u
xprs1 prs1 done vdd vdd sg13_lv_pmos w=1.00u l=0.13u
xprs2 prs1 web vdd vdd sg13_lv_pmos w=1.00u l=0.13u
xprs3 row_stop_b done_w prs1 vdd sg13_lv_pmos w=1.00u l=0.13u

* done buffer, the only load of done besides the two timed gates
xndb doneb done vss vss sg13_lv_nmos w=0.30u l=0.13u
xpdb doneb done vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xndc done_buf doneb vss vss sg13_lv_nmos w=0.30u l=0.13u
xpdc done_buf doneb vdd vdd sg13_lv_pmos w=0.60u l=0.13u

* Write pulse extension. The shortest pulse under mismatch must outlast the
* mean plus 4 sigma flip time of a mismatched cell at sf and ss, 1.08 V,
* -20 C. With these long devices it is 1.25 ns at sf against a flip time
* near 0.2 ns (write_pulse).
xnd1 doned1 doneb vss vss sg13_lv_nmos w=0.30u l=0.50u
xpd1 doned1 doneb vdd vdd sg13_lv_pmos w=0.60u l=0.50u
xnd2 doned2 doned1 vss vss sg13_lv_nmos w=0.30u l=0.50u
xpd2 doned2 doned1 vdd vdd sg13_lv_pmos w=0.60u l=0.50u
xnd3 done_w doned2 vss vss sg13_lv_nmos w=0.30u l=0.50u
xpd3 done_w doned2 vdd vdd sg13_lv_pmos w=0.60u l=0.50u

* stop for the write drivers and cycle_done, done_buf in a read and done_w
* in a write
xnst1 stopb done_buf nst1 vss sg13_lv_nmos w=0.40u l=0.13u
xnst2 nst1 web vss vss sg13_lv_nmos w=0.40u l=0.13u
xnst3 stopb done_w vss vss sg13_lv_nmos w=0.40u l=0.13u
xpst1 nst2 done_buf vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xpst2 nst2 web vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xpst3 stopb done_w nst2 vdd sg13_lv_pmos w=0.60u l=0.13u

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
