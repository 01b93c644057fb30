* Bitline precharge and equalizer
.subckt precharge bl blb pre_b vdd
* 1 um pull-ups restore a full-swing 35 fF bitline within about 0.5 ns at ss
xpbl bl pre_b vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xpblb blb pre_b vdd vdd sg13_lv_pmos w=1.0u l=0.13u
* equalizer smaller, it only evens out what the pull-ups leave
xeq bl pre_b blb vdd sg13_lv_pmos w=0.5u l=0.13u
.ends precharge
