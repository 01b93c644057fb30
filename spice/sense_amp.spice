* Latch sense amplifier with PMOS bitline isolation
.subckt sense_amp bl blb sae sa sab vdd vss

* Isolation
* At ss, -20 C the sense node trails its falling bitline by 41 ps at 1.0 V
* and 73 ps at 0.8 V, and stops near 0.8 V, where the gate drive of the
* device runs out. At sae mid-rail the sense nodes are 294 mV apart against
* 511 mV on the bitlines (read_cycle). 1 um keeps each gate on sae near 2 fF.
xisol bl sae sa vdd sg13_lv_pmos w=1.0u l=0.13u
xisor blb sae sab vdd sg13_lv_pmos w=1.0u l=0.13u

* Cross-coupled latch
* Pull-downs of 1.2 um2 each give an offset sigma of 5.4 mV at ff on the
* output latch's load, where 0.9 um2 gave 6.1 mV, and 0.3 um of length keeps
* the 2 nm length mismatch of the kit under 1 %.
xnl sa sab tail vss sg13_lv_nmos w=4.0u l=0.3u
xnr sab sa tail vss sg13_lv_nmos w=4.0u l=0.3u
* The pull-ups turn on only after the pull-downs have opened the split, so
* their mismatch adds little to the offset, and 2 um instead of 3 um takes
* charge off the sense nodes.
xpl sa sab vdd vdd sg13_lv_pmos w=2.0u l=0.3u
xpr sab sa vdd vdd sg13_lv_pmos w=2.0u l=0.3u

* Tail
* Minimum length for the sae load. Resolve is set by the sae edge and the
* latch, so going from 2 um to 4 um saved only about 10 ps at ss.
xtail tail sae vss vss sg13_lv_nmos w=2.0u l=0.13u

.ends sense_amp
