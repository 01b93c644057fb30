Flip point of a swept curve
vhold hold 0 1
rhold hold 0 1k

.control
op
let x = vector(101) / 100

* falling ramp 1.2 - 2x through 0.333 at x = 0.4335
let flip_x = x
let flip_y = 1.2 - 2 * x
let flip_level = 0.333
let flip_sense = -1
source $ROOT/benches/measure/flip_point.ngs
if abs(flip_at - 0.4335) lt 1e-6
  echo "test flip_falling_ramp: pass"
else
  echo "test flip_falling_ramp: fail"
end

* rising ramp 2x - 0.2 through 0.5 at x = 0.35
let flip_y = 2 * x - 0.2
let flip_level = 0.5
let flip_sense = 1
source $ROOT/benches/measure/flip_point.ngs
if abs(flip_at - 0.35) lt 1e-6
  echo "test flip_rising_ramp: pass"
else
  echo "test flip_rising_ramp: fail"
end

* the falling ramp swept from 1 down to 0 rises through 0.333 at the same x
let flip_x = x[100, 0]
let flip_y = 1.2 - 2 * flip_x
let flip_level = 0.333
let flip_sense = 1
source $ROOT/benches/measure/flip_point.ngs
if abs(flip_at - 0.4335) lt 1e-6
  echo "test flip_downward_sweep: pass"
else
  echo "test flip_downward_sweep: fail"
end

* |2x - 1| falls through 0.5 at 0.25 going up and at 0.75 coming down
let flip_level = 0.5
let flip_sense = -1
let flip_x = x
let flip_y = abs(2 * flip_x - 1)
source $ROOT/benches/measure/flip_point.ngs
let first_up = flip_at
let flip_x = x[100, 0]
let flip_y = abs(2 * flip_x - 1)
source $ROOT/benches/measure/flip_point.ngs
if abs(first_up - 0.25) lt 1e-6 and abs(flip_at - 0.75) lt 1e-6
  echo "test flip_both_directions: pass"
else
  echo "test flip_both_directions: fail"
end

* a sawtooth falls through 0.5 at 0.25 and again at 0.75, the first one counts
let flip_x = x
let flip_y = 1 - 2 * (x - 0.5 * (x ge 0.5))
source $ROOT/benches/measure/flip_point.ngs
if abs(flip_at - 0.25) lt 1e-6
  echo "test flip_first_crossing: pass"
else
  echo "test flip_first_crossing: fail"
end

* bad inputs, each after a good call so that a stale result would show
let flip_x = x
let flip_y = 1.2 - 2 * x
let flip_level = 0.333
let flip_sense = -1
source $ROOT/benches/measure/flip_point.ngs
let flip_y = 1.2 - 0.1 * x
source $ROOT/benches/measure/flip_point.ngs
if flip_at eq flip_at
  echo "test flip_never_crosses: fail"
else
  echo "test flip_never_crosses: pass"
end

* starts below the level, rises, then falls through it at 0.8335
let flip_y = 1.2 - 2 * x
source $ROOT/benches/measure/flip_point.ngs
let flip_y = 1 - abs(2 * x - 1)
source $ROOT/benches/measure/flip_point.ngs
if flip_at eq flip_at
  echo "test flip_starts_past_level: fail"
else
  echo "test flip_starts_past_level: pass"
end

let flip_y = 1.2 - 2 * x
source $ROOT/benches/measure/flip_point.ngs
unlet flip_y
source $ROOT/benches/measure/flip_point.ngs
if flip_at eq flip_at
  echo "test flip_missing_curve: fail"
else
  echo "test flip_missing_curve: pass"
end

let flip_y = 1.2 - 2 * x
source $ROOT/benches/measure/flip_point.ngs
let flip_y = flip_y[0, 49]
source $ROOT/benches/measure/flip_point.ngs
if flip_at eq flip_at
  echo "test flip_wrong_length: fail"
else
  echo "test flip_wrong_length: pass"
end

let big = 1e300 * 1e300
let flip_y = 1.2 - 2 * x
source $ROOT/benches/measure/flip_point.ngs
let flip_y[10] = big - big
source $ROOT/benches/measure/flip_point.ngs
if flip_at eq flip_at
  echo "test flip_nan_point: fail"
else
  echo "test flip_nan_point: pass"
end

let flip_y = 1.2 - 2 * x
source $ROOT/benches/measure/flip_point.ngs
let flip_x[60] = 0.1
source $ROOT/benches/measure/flip_point.ngs
if flip_at eq flip_at
  echo "test flip_sweep_turns_back: fail"
else
  echo "test flip_sweep_turns_back: pass"
end
.endc

.end
