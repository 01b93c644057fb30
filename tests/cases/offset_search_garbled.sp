* Offset search with missing or garbled inputs

.param split = 0
.param builtin = 0.007
.param gain = 1e5

* Comparator stand-in
vin in_drive 0 {split}
rin in_drive in 1k
cin in 0 10f
bcmp decision 0 v = tanh((v(in) - {builtin}) * {gain})
rident ident 0 1k

.tran 10p 1n

.control
set offset_identity = "@rident[resistance]"
set offset_swing = 0.5

* Decision on a node that does not exist
set offset_param = split
set offset_decision = "v(nowhere)"
source $ROOT/benches/measure/offset_search.ngs
if offset_valid
  echo "test offset_search_missing_node: fail"
else
  echo "test offset_search_missing_node: pass"
end

* No decision given
unset offset_decision
source $ROOT/benches/measure/offset_search.ngs
if offset_valid
  echo "test offset_search_no_decision: fail"
else
  echo "test offset_search_no_decision: pass"
end

* Input parameter misspelt, so every step sees the same input
set offset_param = spilt
set offset_decision = "v(decision)"
source $ROOT/benches/measure/offset_search.ngs
if offset_valid
  echo "test offset_search_wrong_param: fail"
else
  echo "test offset_search_wrong_param: pass"
end

* Decision too weak to count as resolved
set offset_param = split
alterparam gain = 2
source $ROOT/benches/measure/offset_search.ngs
if offset_valid
  echo "test offset_search_unresolved: fail"
else
  echo "test offset_search_unresolved: pass"
end
.endc

.end
