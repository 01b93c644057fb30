* Offset search where the decision never flips in range

.param split = 0
.param builtin = 0.08
.param polarity = 1

* Comparator stand-in
vin in_drive 0 {split}
rin in_drive in 1k
cin in 0 10f
bcmp decision 0 v = {polarity} * tanh((v(in) - {builtin}) * 1e5)
rident ident 0 1k

.tran 10p 1n

.control
set offset_param = split
set offset_decision = "v(decision)"
set offset_identity = "@rident[resistance]"
set offset_swing = 0.5

* Offset above the range
source $ROOT/benches/measure/offset_search.ngs
if offset_valid
  echo "test offset_search_above_range: fail"
else
  echo "test offset_search_above_range: pass"
end

* Offset below the range
alterparam builtin = -0.08
source $ROOT/benches/measure/offset_search.ngs
if offset_valid
  echo "test offset_search_below_range: fail"
else
  echo "test offset_search_below_range: pass"
end

* Decision of the wrong sense, flipping at 5 mV
alterparam builtin = 0.005
alterparam polarity = -1
source $ROOT/benches/measure/offset_search.ngs
if offset_valid
  echo "test offset_search_reversed: fail"
else
  echo "test offset_search_reversed: pass"
end
.endc

.end
