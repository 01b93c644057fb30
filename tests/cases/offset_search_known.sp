* Offset search against comparators of known offset

.param split = 0
.param builtin = 0.007

* Comparator stand-in
* Its decision is high once the input exceeds the built-in offset, with
* enough gain to resolve within the search's 0.125 mV step.
vin in_drive 0 {split}
rin in_drive in 1k
cin in 0 10f
bcmp decision 0 v = tanh((v(in) - {builtin}) * 1e5)
rdecision decision decision_load 1k
cdecision decision_load 0 10f
rident ident 0 1k

.tran 10p 1n

.control
set offset_param = split
set offset_decision = "v(decision_load)"
set offset_identity = "@rident[resistance]"
set offset_swing = 0.5

* Positive offset
source $ROOT/benches/measure/offset_search.ngs
if offset_valid
  if abs(offset_mv - 7) < 0.07
    echo "test offset_search_plus7: pass"
  else
    echo "test offset_search_plus7: fail"
  end
else
  echo "test offset_search_plus7: fail"
end

* Negative offset
alterparam builtin = -0.023
source $ROOT/benches/measure/offset_search.ngs
if offset_valid
  if abs(offset_mv + 23) < 0.07
    echo "test offset_search_minus23: pass"
  else
    echo "test offset_search_minus23: fail"
  end
else
  echo "test offset_search_minus23: fail"
end
.endc

.end
