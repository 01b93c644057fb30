Rotated butterfly SNM on hand-made transfer curves
vhold hold 0 1
rhold hold 0 1k

.control
op
let x = vector(1001) / 1000

* ideal inverters of gain 4 about 0.5 V, SNM = VIL = 0.5 - 0.5 / 4 = 0.375 V
let curve = 0.5 - 4 * (x - 0.5)
let curve = curve * (curve gt 0)
let curve = curve - (curve - 1) * (curve gt 1)
let snm_x = x
let snm_f1 = curve
let snm_f2 = curve
source $ROOT/benches/measure/butterfly_snm.ngs
if abs(snm_value - 0.375) lt 2e-3 and abs(snm_lobe1 - 0.375) lt 2e-3 and abs(snm_lobe2 - 0.375) lt 2e-3
  echo "test snm_symmetric: pass"
else
  echo "test snm_symmetric: fail"
end

* steps at 0.6 V and 0.5 V, so the lobes are 0.6 x 0.5 and 0.4 x 0.5 rectangles
let step_high = x lt 0.6
let step_low = x lt 0.5
let snm_f1 = step_high
let snm_f2 = step_low
source $ROOT/benches/measure/butterfly_snm.ngs
if abs(snm_lobe1 - 0.5) lt 3e-3 and abs(snm_lobe2 - 0.4) lt 3e-3 and abs(snm_value - 0.4) lt 3e-3
  echo "test snm_unequal_lobes: pass"
else
  echo "test snm_unequal_lobes: fail"
end

* same pair the other way round, the small lobe moves to the other side
let snm_f1 = step_low
let snm_f2 = step_high
source $ROOT/benches/measure/butterfly_snm.ngs
if abs(snm_lobe1 - 0.4) lt 3e-3 and abs(snm_lobe2 - 0.5) lt 3e-3 and abs(snm_value - 0.4) lt 3e-3
  echo "test snm_unequal_lobes_swapped: pass"
else
  echo "test snm_unequal_lobes_swapped: fail"
end

* parallel lines y = 1 - x and x = 0.8 - y leave one lobe, 0.1 V wide, so SNM = -0.1 V
let snm_f1 = 1 - x
let snm_f2 = 0.8 - x
source $ROOT/benches/measure/butterfly_snm.ngs
if abs(snm_lobe1 - 0.1) lt 1e-3 and abs(snm_value + 0.1) lt 1e-3
  echo "test snm_one_lobe: pass"
else
  echo "test snm_one_lobe: fail"
end

* bad inputs, each after a good call so that a stale result would show
let snm_f1 = curve
let snm_f2 = curve
source $ROOT/benches/measure/butterfly_snm.ngs
unlet snm_f2
source $ROOT/benches/measure/butterfly_snm.ngs
if snm_value eq snm_value
  echo "test snm_missing_curve: fail"
else
  echo "test snm_missing_curve: pass"
end

let snm_f2 = curve
source $ROOT/benches/measure/butterfly_snm.ngs
let snm_f2 = curve[0, 499]
source $ROOT/benches/measure/butterfly_snm.ngs
if snm_value eq snm_value
  echo "test snm_wrong_length: fail"
else
  echo "test snm_wrong_length: pass"
end

let snm_f2 = curve
source $ROOT/benches/measure/butterfly_snm.ngs
let longer = 0.5 - 4 * (vector(1002) / 1001 - 0.5)
let longer = longer * (longer gt 0)
let snm_f2 = longer - (longer - 1) * (longer gt 1)
source $ROOT/benches/measure/butterfly_snm.ngs
if snm_value eq snm_value
  echo "test snm_long_curve: fail"
else
  echo "test snm_long_curve: pass"
end

* a 0.3 V step up at 0.3 V folds the rotated curve back on itself
let snm_f2 = curve
source $ROOT/benches/measure/butterfly_snm.ngs
let snm_f1 = curve + 0.3 * (x ge 0.3)
source $ROOT/benches/measure/butterfly_snm.ngs
if snm_value eq snm_value
  echo "test snm_curve_turns_back: fail"
else
  echo "test snm_curve_turns_back: pass"
end

let big = 1e300 * 1e300
let snm_f1 = curve
let snm_f2 = curve
source $ROOT/benches/measure/butterfly_snm.ngs
let snm_f2[300] = big - big
source $ROOT/benches/measure/butterfly_snm.ngs
if snm_value eq snm_value
  echo "test snm_nan_point: fail"
else
  echo "test snm_nan_point: pass"
end

* an output stuck at 0.4 V never falls through the middle of the sweep
let snm_f2 = curve
source $ROOT/benches/measure/butterfly_snm.ngs
let snm_f1 = x * 0 + 0.4
source $ROOT/benches/measure/butterfly_snm.ngs
if snm_value eq snm_value
  echo "test snm_no_crossing: fail"
else
  echo "test snm_no_crossing: pass"
end

let snm_f1 = curve
source $ROOT/benches/measure/butterfly_snm.ngs
let snm_x = x[1000, 0]
let snm_f1 = curve[1000, 0]
let snm_f2 = curve[1000, 0]
source $ROOT/benches/measure/butterfly_snm.ngs
if snm_value eq snm_value
  echo "test snm_reversed_sweep: fail"
else
  echo "test snm_reversed_sweep: pass"
end
.endc

.end
