* Sense amplifier input offset

.param split = 0

* Supply and controls
vdd vdd 0 {vdd}
vpre pre_drive 0 pulse(0 {vdd} 0.4n 50p 50p 10n)
rpre pre_drive pre_b 500
vsae sae_drive 0 pulse(0 {vdd} 1.6n 100p 100p 10n)
rsae sae_drive sae 500

* Bitline split
* Each bitline is pulled to its level through 500 Ohm rather than discharged
* for a set time, so the split does not depend on the bitline capacitance.
* The sense nodes settle to within 1 uV of a 64 mV split before sae rises.
vbl bl_drive 0 pwl(0 {vdd} 0.5n {vdd} 0.7n {vdd - max(0, -split)})
vblb blb_drive 0 pwl(0 {vdd} 0.5n {vdd} 0.7n {vdd - max(0, split)})
rbl bl_drive bl 500
rblb blb_drive blb 500

* Bitline load
* Cells and wire only, since the precharge adds about 1.3 fF and the sense
* node behind its isolation device about 20 fF, for about 35 fF in all
cbl bl 0 13f
cblb blb 0 13f
xpre bl blb pre_b vdd precharge

* Amplifier and output latch inputs
xdut bl blb sae sa sab vdd 0 sense_amp
csa sa 0 2f
csab sab 0 2f

.tran 5p 3.8n

.control
set offset_param = split
set offset_decision = "v(sa)-v(sab)"
set offset_identity = "@n.xdut.xnl.nsg13_lv_nmos[delvto]"
set offset_swing = 0.5
source $ROOT/benches/measure/offset_search.ngs
.endc

.end
