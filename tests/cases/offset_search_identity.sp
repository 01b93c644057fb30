* Offset search identity guard

.param split = 0
.param builtin = 0.007
.param drift = 0

* Comparator stand-in
vin in_drive 0 {split}
rin in_drive in 1k
cin in 0 10f
bcmp decision 0 v = tanh((v(in) - {builtin}) * 1e5)

* Identity quantity
* The resistor follows the input when drift is 1, as a redrawn mismatch
* sample would change between steps.
rident ident 0 {1k * (1 + drift * split)}

.tran 10p 1n

.control
set offset_param = split
set offset_decision = "v(decision)"
set offset_identity = "@rident[resistance]"
set offset_swing = 0.5

* Quantity held
source $ROOT/benches/measure/offset_search.ngs
if offset_valid
  echo "test offset_identity_held: pass"
else
  echo "test offset_identity_held: fail"
end

* Quantity changed between the first and the last step
* The input is set to 0 first, which no search step uses, so the first
* and the last reading must differ.
alterparam drift = 1
alterparam split = 0
reset
source $ROOT/benches/measure/offset_search.ngs
if offset_valid
  echo "test offset_identity_changed: fail"
else
  echo "test offset_identity_changed: pass"
end

* No quantity given
alterparam drift = 0
reset
unset offset_identity
source $ROOT/benches/measure/offset_search.ngs
if offset_valid
  echo "test offset_identity_missing: fail"
else
  echo "test offset_identity_missing: pass"
end
.endc

.end
