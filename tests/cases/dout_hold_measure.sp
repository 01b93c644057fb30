Held dout movement on hand-made waveforms
vhold hold 0 1
rhold hold 0 1k

.control
op
let big = 1e300 * 1e300

* 4 cycles from 2 ns at 10 ns, samples at 11.5, 21.5, 31.5 and 41.5 ns, on a
* 0.25 ns grid to 45 ns. The bit reads 1 twice, then 0 twice, falling at 24 ns.
let hold_time = vector(181) * 0.25e-9
let hold_first = 2e-9
let hold_period = 10e-9
let hold_sample = 9.5e-9
let hold_vdd = 1.2
let hold_expect = vector(4) * 0 + 1
let hold_expect[2] = -1
let hold_expect[3] = -1
let base = 1.2 * (vector(181) lt 96)

* a 0.12 V dip at 15 ns on the held high bit
let hold_wave = base
let hold_wave[60] = 1.08
source $ROOT/benches/measure/dout_hold.ngs
if abs(hold_move_pct - 10) lt 1e-6
  echo "test hold_known_dip: pass"
else
  echo "test hold_known_dip: fail"
end

* on the held low bit a 0.06 V bump at 32 ns counts; 0.3 V at 31 ns, inside
* the read that turns the bit over, and at 42 ns, after the last sample, do not
let hold_wave = base
let hold_wave[124] = 0.3
let hold_wave[128] = 0.06
let hold_wave[168] = 0.3
source $ROOT/benches/measure/dout_hold.ngs
if abs(hold_move_pct - 5) lt 1e-6
  echo "test hold_window_edges: pass"
else
  echo "test hold_window_edges: fail"
end

* the larger movement wins in either order
let hold_wave = base
let hold_wave[60] = 1.08
let hold_wave[128] = 0.06
source $ROOT/benches/measure/dout_hold.ngs
let first = hold_move_pct
let hold_wave = base
let hold_wave[60] = 1.14
let hold_wave[128] = 0.12
source $ROOT/benches/measure/dout_hold.ngs
if abs(first - 10) lt 1e-6 and abs(hold_move_pct - 10) lt 1e-6
  echo "test hold_either_order: pass"
else
  echo "test hold_either_order: fail"
end

* a drift of 0.06 V over two held cycles in a row is one movement, not two
let hold_expect[2] = 1
let drift = (hold_time - 11.5e-9) / 18e-9
let drift = drift * (drift gt 0)
let drift = drift - (drift - 1) * (drift gt 1)
let hold_wave = (1.2 - 0.06 * drift) * (vector(181) lt 136)
source $ROOT/benches/measure/dout_hold.ngs
if abs(hold_move_pct - 5) lt 1e-6
  echo "test hold_drift_over_run: pass"
else
  echo "test hold_drift_over_run: fail"
end

* no held cycle, before the first read or between changes, gives 0
let hold_expect = vector(4) * 0
let hold_expect[2] = 1
let hold_expect[3] = -1
let hold_wave = base
let hold_wave[20] = 0.6
let hold_wave[60] = 0.6
source $ROOT/benches/measure/dout_hold.ngs
if hold_move_pct eq 0
  echo "test hold_none_held: pass"
else
  echo "test hold_none_held: fail"
end

* garbled inputs give nan, each after a good call
let hold_expect = vector(4) * 0 + 1
let hold_wave = base
source $ROOT/benches/measure/dout_hold.ngs
let hold_wave = vector(180) * 0
source $ROOT/benches/measure/dout_hold.ngs
let short = hold_move_pct
let hold_wave = base
source $ROOT/benches/measure/dout_hold.ngs
let hold_wave[30] = big - big
source $ROOT/benches/measure/dout_hold.ngs
let with_nan = hold_move_pct
let hold_wave = base
source $ROOT/benches/measure/dout_hold.ngs
let hold_expect[1] = 0.5
source $ROOT/benches/measure/dout_hold.ngs
let half_level = hold_move_pct
let hold_expect[1] = 1
source $ROOT/benches/measure/dout_hold.ngs
let hold_time = vector(181) * 0.2e-9
source $ROOT/benches/measure/dout_hold.ngs
let ends_early = hold_move_pct
let hold_time = vector(181) * 0.25e-9
source $ROOT/benches/measure/dout_hold.ngs
let hold_vdd = 0
source $ROOT/benches/measure/dout_hold.ngs
let no_supply = hold_move_pct
let hold_vdd = 1.2
source $ROOT/benches/measure/dout_hold.ngs
unlet hold_expect
source $ROOT/benches/measure/dout_hold.ngs
if short ne short and with_nan ne with_nan and half_level ne half_level and ends_early ne ends_early and no_supply ne no_supply and hold_move_pct ne hold_move_pct
  echo "test hold_garbled: pass"
else
  echo "test hold_garbled: fail"
end
.endc
.end
