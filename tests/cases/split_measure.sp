Bitline split at sense enable on hand-made bitline values
vhold hold 0 1
rhold hold 0 1k

.control
op
let big = 1e300 * 1e300

* four columns, 1 0 1 0, splits of 300, 200, 120 and 250 mV
let split_expect = vector(4)
let split_expect[0] = 1
let split_expect[1] = -1
let split_expect[2] = 1
let split_expect[3] = -1
let split_bl = vector(4) * 0 + 1.2
let split_blb = vector(4) * 0 + 1.2
let split_blb[0] = 0.9
let split_bl[1] = 1.0
let split_blb[2] = 1.08
let split_bl[3] = 0.95
source $ROOT/benches/measure/split.ngs
if abs(split_mv - 120) lt 1e-6
  echo "test split_known: pass"
else
  echo "test split_known: fail"
end

* the smallest split must win wherever it stands
let split_blb[0] = 1.1
let split_blb[2] = 0.7
source $ROOT/benches/measure/split.ngs
if abs(split_mv - 100) lt 1e-6
  echo "test split_worst_either_order: pass"
else
  echo "test split_worst_either_order: fail"
end

* a column that reads the wrong way gives a negative split
let split_bl[1] = 1.2
let split_blb[1] = 1.05
source $ROOT/benches/measure/split.ngs
if abs(split_mv + 150) lt 1e-6
  echo "test split_wrong_side: pass"
else
  echo "test split_wrong_side: fail"
end

* garbled inputs give nan, each after a good call
let split_blb[1] = 1.3
source $ROOT/benches/measure/split.ngs
let split_bl = vector(3)
source $ROOT/benches/measure/split.ngs
let short = split_mv
let split_bl = vector(4) * 0 + 1.2
source $ROOT/benches/measure/split.ngs
let split_blb[3] = big - big
source $ROOT/benches/measure/split.ngs
let with_nan = split_mv
let split_blb[3] = 1.0
source $ROOT/benches/measure/split.ngs
unlet split_blb
source $ROOT/benches/measure/split.ngs
let missing = split_mv
let split_blb = vector(4) * 0 + 1.0
source $ROOT/benches/measure/split.ngs
unlet split_expect
source $ROOT/benches/measure/split.ngs
if short ne short and with_nan ne with_nan and missing ne missing and split_mv ne split_mv
  echo "test split_garbled: pass"
else
  echo "test split_garbled: fail"
end
.endc
.end
