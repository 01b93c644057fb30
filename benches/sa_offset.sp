* Sense amplifier input offset

.param split = 0

* Supply and controls, precharge off
vdd vdd 0 {vdd}
vpre pre_drive 0 {vdd}
rpre pre_drive pre_b 500
vsae sae_drive 0 pulse(0 {vdd} 0.1n 100p 100p 10n)
rsae sae_drive sae 500

* Bitline split
* Each bitline is pulled to its level through 500 Ohm rather than discharged
* for a set time, so the split does not depend on the bitline capacitance.
* The levels hold from the operating point on, so the sense nodes carry the
* whole split, settled, when sae starts to rise.
vbl bl_drive 0 {vdd - max(0, -split)}
vblb blb_drive 0 {vdd - max(0, split)}
rbl bl_drive bl 500
rblb blb_drive blb 500

* Bitline load
* Cells and wire only, since the precharge adds about 1.3 fF and the sense
* node behind its isolation device about 20 fF, for about 35 fF in all
cbl bl 0 13f
cblb blb 0 13f
xpre bl blb pre_b vdd precharge

* Amplifier and its output latch
xdut bl blb sae sa sab vdd 0 sense_amp
xlatch sa sab sae dout vdd 0 dout_latch
cdout dout 0 10f

* The latch's keepers have a metastable operating point between the rails,
* so the operating point is steered to a held 0 as after a read. Every
* sample starts from the same held value, because the held value moves the
* offset of all samples alike.
.nodeset v(xlatch.hold)=0 v(xlatch.hold_b)={vdd}

* The search resolves 0.125 mV, far below what the step control watches at
* reltol 1e-3, so the step is capped. 10 ps gave the offsets of a 5 ps step
* to within one search step in 35 of 40 samples at tt and ss, where 20 ps
* pulled them towards zero.
.tran 10p 2.3n

.control
set offset_param = split
set offset_decision = "v(sa)-v(sab)"
set offset_identity = "@n.xdut.xnl.nsg13_lv_nmos[delvto]"
set offset_swing = 0.5
source $ROOT/benches/measure/offset_search.ngs
.endc

.end
