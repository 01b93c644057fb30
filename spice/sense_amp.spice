* Latch sense amplifier with PMOS bitline isolation
.subckt sense_amp bl blb sae sa sab vdd vss

* Isolation
* 1 um at minimum length lets the 20 fF sense node follow its bitline with a
* 75 ps time constant at ss and keeps each gate on sae near 2 fF
xisol bl sae sa vdd sg13_lv_pmos w=1.0u l=0.13u
xisor blb sae sab vdd sg13_lv_pmos w=1.0u l=0.13u

* Cross-coupled latch
* Pull-downs of 1.2 um2 each give the pair about 5 mV of offset sigma, and
* 0.3 um of length keeps the 2 nm length mismatch of the kit under 1 %
xnl sa sab tail vss sg13_lv_nmos w=4.0u l=0.3u
xnr sab sa tail vss sg13_lv_nmos w=4.0u l=0.3u
* Pull-ups of 3 um bring the split to 90 % of the supply about 30 ps sooner
* at ss than 2 um does. They turn on only after the pull-downs have opened
* the split, so their mismatch adds little to the offset.
xpl sa sab vdd vdd sg13_lv_pmos w=3.0u l=0.3u
xpr sab sa vdd vdd sg13_lv_pmos w=3.0u l=0.3u

* Tail
* Minimum length for the sae load. Resolve is set by the sae edge and the
* latch, so going from 2 um to 4 um saved only about 10 ps at ss.
xtail tail sae vss vss sg13_lv_nmos w=3.0u l=0.13u

.ends sense_amp
