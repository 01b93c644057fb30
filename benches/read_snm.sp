read_snm: rotated butterfly SNM of 128 half-cell pairs in read

vsupply vdd 0 {vdd}

* read condition, bitlines precharged and the wordline open
vprecharge precharge 0 {vdd}
vwordline wordline_drive 0 {vdd}
rwordline wordline_drive wl 100

* every half cell input on one sweep
vsweep sweep_drive 0 0
rsweep sweep_drive sweep 100

.include $ROOT/benches/read_snm_cells.inc

.dc vsweep 0 {vdd} 5m

.control
run

* pair k: q(k) = f1(x) and qb(k) = f2(y)
let snm_x = v(sweep)
let pair_snm = vector(128)
let pair = 0
while pair lt 128
  let index = pair + 1
  let snm_f1 = v(q{$&index})
  let snm_f2 = v(qb{$&index})
  source $ROOT/benches/measure/butterfly_snm.ngs
  let pair_snm[pair] = snm_value
  let pair = pair + 1
end

let m4s_samples = pair_snm * 1000
source $ROOT/benches/measure/mean_4sigma.ngs

* A pair with one lobe loses its data on a read, and one such pair can still
* leave mean - 4 sigma above the limit, so the figure falls to that pair's
* margin, which is zero or below.
let stable_pairs = mean(pair_snm gt 0) * 128
let unstable_pairs = 128 - stable_pairs
let worst_pair = vecmin(pair_snm) * 1000
if unstable_pairs gt 0
  if worst_pair lt m4s_value
    let m4s_value = worst_pair
  end
end

* figures
if m4s_value eq m4s_value
  echo "snm_m4s_mv = $&m4s_value"
else
  echo "snm_m4s_mv = nan"
end
if m4s_mean eq m4s_mean
  echo "snm_mean_mv = $&m4s_mean"
  echo "snm_sigma_mv = $&m4s_sigma"
  echo "snm_worst_mv = $&worst_pair"
else
  echo "snm_mean_mv = nan"
  echo "snm_sigma_mv = nan"
  echo "snm_worst_mv = nan"
end
echo "snm_unstable_pairs = $&unstable_pairs"
.endc

.end
