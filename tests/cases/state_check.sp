Cell state check on hand-made cell vectors
vhold hold 0 1
rhold hold 0 1k

.control
op
let big = 1e300 * 1e300
let state_vdd = 1.2
let state_expect = 1 - 2 * ((vector(256) - 2 * floor(vector(256) / 2)))

* every cell at full swing the right way
let cell_q = 1.1 * state_expect
source $ROOT/benches/measure/state_check.ngs
if state_ok eq 1
  echo "test state_all_held: pass"
else
  echo "test state_all_held: fail"
end

* one cell flipped, first and last place
let cell_q = 1.1 * state_expect
let cell_q[0] = -1.1 * state_expect[0]
source $ROOT/benches/measure/state_check.ngs
let first = state_ok
let cell_q = 1.1 * state_expect
let cell_q[255] = -1.1 * state_expect[255]
source $ROOT/benches/measure/state_check.ngs
if first eq 0 and state_ok eq 0
  echo "test state_one_flipped: pass"
else
  echo "test state_one_flipped: fail"
end

* a cell near its balance point (0.5 V apart, below half the supply)
let cell_q = 1.1 * state_expect
let cell_q[100] = 0.5 * state_expect[100]
source $ROOT/benches/measure/state_check.ngs
if state_ok eq 0
  echo "test state_balanced_cell: pass"
else
  echo "test state_balanced_cell: fail"
end

* garbled inputs give nan, each after a good call
let cell_q = 1.1 * state_expect
source $ROOT/benches/measure/state_check.ngs
let cell_q = vector(255)
source $ROOT/benches/measure/state_check.ngs
let short = state_ok
let cell_q = 1.1 * state_expect
source $ROOT/benches/measure/state_check.ngs
let cell_q[7] = big - big
source $ROOT/benches/measure/state_check.ngs
let with_nan = state_ok
let cell_q = 1.1 * state_expect
source $ROOT/benches/measure/state_check.ngs
unlet cell_q
source $ROOT/benches/measure/state_check.ngs
if short ne short and with_nan ne with_nan and state_ok ne state_ok
  echo "test state_garbled: pass"
else
  echo "test state_garbled: fail"
end
.endc
.end
