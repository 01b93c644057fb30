Mean minus 4 sigma of a sample vector
vhold hold 0 1
rhold hold 0 1k

.control
op

* 100 to 140 in steps of 10: mean 120, sample deviation sqrt(250) = 15.811, so 56.754
let m4s_samples = 100 + 10 * vector(5)
source $ROOT/benches/measure/mean_4sigma.ngs
if abs(m4s_mean - 120) lt 1e-9 and abs(m4s_sigma - 15.8114) lt 1e-3 and abs(m4s_value - 56.7544) lt 1e-3
  echo "test m4s_known_vector: pass"
else
  echo "test m4s_known_vector: fail"
end

* bad inputs, each after a good call so that a stale result would show
unlet m4s_samples
source $ROOT/benches/measure/mean_4sigma.ngs
if m4s_value eq m4s_value
  echo "test m4s_missing: fail"
else
  echo "test m4s_missing: pass"
end

let m4s_samples = 100 + 10 * vector(5)
source $ROOT/benches/measure/mean_4sigma.ngs
let m4s_samples = vector(1) + 120
source $ROOT/benches/measure/mean_4sigma.ngs
if m4s_value eq m4s_value
  echo "test m4s_one_sample: fail"
else
  echo "test m4s_one_sample: pass"
end

let big = 1e300 * 1e300
let m4s_samples = 100 + 10 * vector(5)
source $ROOT/benches/measure/mean_4sigma.ngs
let m4s_samples[2] = big - big
source $ROOT/benches/measure/mean_4sigma.ngs
if m4s_value eq m4s_value
  echo "test m4s_nan_sample: fail"
else
  echo "test m4s_nan_sample: pass"
end

let m4s_samples = 100 + 10 * vector(5)
source $ROOT/benches/measure/mean_4sigma.ngs
let m4s_samples[4] = big
source $ROOT/benches/measure/mean_4sigma.ngs
if m4s_value eq m4s_value
  echo "test m4s_infinite_sample: fail"
else
  echo "test m4s_infinite_sample: pass"
end
.endc

.end
