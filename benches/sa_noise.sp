* Sense amplifier input-referred noise at the moment sae rises, an estimate from .noise

* ngspice has no periodic noise analysis, so we take the amplifier frozen just
* before sae rises (isolation on, tail off) and integrate the noise that the
* sense nodes carry into the latch. The latch devices' own noise while it
* regenerates is not in this figure.

* Supply and controls, precharge off and sae low as in a read
vdd vdd 0 {vdd}
vpre pre_drive 0 {vdd}
rpre pre_drive pre_b 500
vsae sae_drive 0 0
rsae sae_drive sae 500

* Bitlines near the precharge level, with a differential input for the gain.
* Each feed puts the bitline's own kT/C on it whatever its value, and 100k
* keeps that noise above 10 MHz, clear of the slow loop that the latch's
* leakage closes when hot.
.param bitline_level = {vdd - 0.05}
vcommon common 0 {bitline_level}
vinput input 0 dc 0 ac 1
ebl bl_drive common input 0 0.5
eblb blb_drive common input 0 -0.5
rbl bl_drive bl 100k
rblb blb_drive blb 100k

* Bitline load, as in the offset bench
cbl bl 0 13f
cblb blb 0 13f
xpre bl blb pre_b vdd precharge

* Amplifier and its output latch
xdut bl blb sae sa sab vdd 0 sense_amp
xlatch sa sab sae dout vdd 0 dout_latch
cdout dout 0 10f

* The latch's keepers have a metastable operating point between the rails,
* so the operating point is steered to a held 0 as after a read.
.nodeset v(xlatch.hold)=0 v(xlatch.hold_b)={vdd}

* KLU breaks .noise, so this deck goes back to the sparse solver
.options sparse

.control
op

* Gain from the bitline pair to the sense nodes at 100 MHz, carried to the
* noise plot as a shell variable. At 1 kHz the latch's leakage paths already
* close a slow positive loop when hot (gain 4.3 at ff), which no 10 ns cycle
* sees.
ac lin 1 100meg 100meg
let noise_gain = abs(v(sa) - v(sab)) / abs(v(bl) - v(blb))
let noise_gain_value = mean(noise_gain)
set noise_gain_text = "$&noise_gain_value"

* The spectrum is integrated here rather than taken from onoise_total, which
* came out near 158 V^2, nearly all of it put on the isolation devices, for a
* spectrum that stays under 1 uV/rtHz.
noise v(sa, sab) vinput dec 20 1k 100g
setplot noise1
let noise_gain_value = $noise_gain_text
let noise_density = onoise_spectrum * onoise_spectrum
let noise_area = integ(noise_density)
let noise_output_uv = sqrt(noise_area[length(noise_area) - 1]) * 1e6
let noise_input_uv = noise_output_uv / noise_gain_value

if noise_gain_value gt 0.5
  echo "noise_gain = $&noise_gain_value"
  echo "noise_input_uv = $&noise_input_uv"
else
  echo "noise_gain = $&noise_gain_value"
  echo "noise_input_uv = nan"
end
.endc

.end
