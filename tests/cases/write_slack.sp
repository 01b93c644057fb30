Write pulse slack on hand-made flip times and pulse widths
vhold hold 0 1
rhold hold 0 1k

.control
op
set project_root = $ROOT
let big = 1e300 * 1e300

* Half the cells flip in 250 ps and half in 350 ps: mean 300, sample deviation
* 50 sqrt(128/127) = 50.1965, so mean + 4 sigma = 500.786. Shortest pulse 650 ps.
let slack_flip = 250e-12 + 100e-12 * (vector(128) gt 63)
let slack_pulse = 1e-12 * (vector(8) * 0 + 900)
let slack_pulse[3] = 650e-12
let slack_pulse[5] = 700e-12
source $ROOT/benches/measure/write_slack.ngs
if abs(slack_ps - 149.214) lt 0.01 and abs(slack_flip_mean_ps - 300) lt 1e-6 and abs(slack_flip_sigma_ps - 50.1965) lt 1e-3 and abs(slack_pulse_min_ps - 650) lt 1e-6 and abs(slack_flip_max_ps - 350) lt 1e-6
  echo "test slack_known: pass"
else
  echo "test slack_known: fail"
end

* flips twice as slow, so the slack goes negative: 650 - 1001.57
let slack_flip = 2 * slack_flip
source $ROOT/benches/measure/write_slack.ngs
if abs(slack_ps + 351.57) lt 0.01
  echo "test slack_negative: pass"
else
  echo "test slack_negative: fail"
end

* shortest pulse and slowest cell first, then last
let slack_flip = 350e-12 - 100e-12 * (vector(128) gt 0)
let slack_pulse = 1e-12 * (vector(8) * 0 + 900)
let slack_pulse[0] = 640e-12
source $ROOT/benches/measure/write_slack.ngs
let first_min = slack_pulse_min_ps
let first_max = slack_flip_max_ps
let slack_flip = 250e-12 + 100e-12 * (vector(128) gt 126)
let slack_pulse = 1e-12 * (vector(8) * 0 + 900)
let slack_pulse[7] = 630e-12
source $ROOT/benches/measure/write_slack.ngs
if abs(first_min - 640) lt 1e-6 and abs(first_max - 350) lt 1e-6 and abs(slack_pulse_min_ps - 630) lt 1e-6 and abs(slack_flip_max_ps - 350) lt 1e-6
  echo "test slack_worst_either_order: pass"
else
  echo "test slack_worst_either_order: fail"
end

* bad inputs give nan in every output, each after a good call
let slack_flip = 250e-12 + 100e-12 * (vector(128) gt 63)
let slack_pulse = 1e-12 * (vector(8) * 0 + 900)
source $ROOT/benches/measure/write_slack.ngs
let slack_flip[17] = big - big
source $ROOT/benches/measure/write_slack.ngs
if slack_ps ne slack_ps and slack_flip_mean_ps ne slack_flip_mean_ps and slack_flip_sigma_ps ne slack_flip_sigma_ps and slack_pulse_min_ps ne slack_pulse_min_ps and slack_flip_max_ps ne slack_flip_max_ps
  echo "test slack_cell_never_flipped: pass"
else
  echo "test slack_cell_never_flipped: fail"
end

let slack_flip = 250e-12 + 100e-12 * (vector(128) gt 63)
source $ROOT/benches/measure/write_slack.ngs
let slack_flip = 250e-12 + 100e-12 * (vector(127) gt 63)
source $ROOT/benches/measure/write_slack.ngs
let short_flip = slack_ps
let slack_flip = 250e-12 + 100e-12 * (vector(128) gt 63)
source $ROOT/benches/measure/write_slack.ngs
let slack_pulse = 1e-12 * (vector(9) * 0 + 900)
source $ROOT/benches/measure/write_slack.ngs
let long_pulse = slack_ps
let slack_pulse = 1e-12 * (vector(8) * 0 + 900)
source $ROOT/benches/measure/write_slack.ngs
let slack_pulse[2] = big
source $ROOT/benches/measure/write_slack.ngs
let infinite_pulse = slack_ps
let slack_pulse = 1e-12 * (vector(8) * 0 + 900)
source $ROOT/benches/measure/write_slack.ngs
let slack_flip[40] = -20e-12
source $ROOT/benches/measure/write_slack.ngs
let negative_flip = slack_ps
let slack_flip = 250e-12 + 100e-12 * (vector(128) gt 63)
source $ROOT/benches/measure/write_slack.ngs
unlet slack_pulse
source $ROOT/benches/measure/write_slack.ngs
if short_flip ne short_flip and long_pulse ne long_pulse and infinite_pulse ne infinite_pulse and negative_flip ne negative_flip and slack_ps ne slack_ps
  echo "test slack_garbled: pass"
else
  echo "test slack_garbled: fail"
end
.endc
.end
