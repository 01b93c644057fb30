Peak of an unselected wordline on a hand-made waveform
vhold hold 0 1
rhold hold 0 1k

.control
op
let big = 1e300 * 1e300

* 4 cycles of 10 samples after a 5-sample lead, a 1.2 V pulse in cycle 1 and
* a 0.3 V bump in cycle 3
let peak_step = 1e-9
let peak_start = 5e-9
let peak_period = 10e-9
let peak_wave = vector(45) * 0
let peak_wave[18] = 1.2
let peak_wave[38] = 0.3
let peak_unselected = vector(4) * 0 + 1
let peak_unselected[1] = 0
source $ROOT/benches/measure/wordline_peak.ngs
if abs(peak_v - 0.3) lt 1e-9
  echo "test peak_known: pass"
else
  echo "test peak_known: fail"
end

* the larger bump wins in either order
let peak_wave[8] = 0.5
source $ROOT/benches/measure/wordline_peak.ngs
let first = peak_v
let peak_wave[8] = 0.2
let peak_wave[38] = 0.5
let peak_wave[28] = 0.3
source $ROOT/benches/measure/wordline_peak.ngs
if abs(first - 0.5) lt 1e-9 and abs(peak_v - 0.5) lt 1e-9
  echo "test peak_either_order: pass"
else
  echo "test peak_either_order: fail"
end

* the selected cycle is left out, and a lead-in pulse before the first edge too
let peak_wave[2] = 1.0
source $ROOT/benches/measure/wordline_peak.ngs
if abs(peak_v - 0.5) lt 1e-9
  echo "test peak_selected_left_out: pass"
else
  echo "test peak_selected_left_out: fail"
end

* garbled inputs give nan, each after a good call
let peak_wave = vector(30) * 0
source $ROOT/benches/measure/wordline_peak.ngs
let short = peak_v
let peak_wave = vector(45) * 0
source $ROOT/benches/measure/wordline_peak.ngs
let peak_wave[30] = big - big
source $ROOT/benches/measure/wordline_peak.ngs
let with_nan = peak_v
let peak_wave = vector(45) * 0
source $ROOT/benches/measure/wordline_peak.ngs
unlet peak_unselected
source $ROOT/benches/measure/wordline_peak.ngs
if short ne short and with_nan ne with_nan and peak_v ne peak_v
  echo "test peak_garbled: pass"
else
  echo "test peak_garbled: fail"
end
.endc
.end
