write_margin: slow wordline ramp writing 0 into 128 bit cells that store 1

vsupply vdd 0 {vdd}

* write drivers, bl low and blb high
vlow bl_drive 0 0
vhigh blb_drive 0 {vdd}

* The wordline is ramped in a transient, not swept by .dc. Through 128 write
* trips a DC sweep sometimes missed one, restarted from zero and dropped every
* cell still holding 1, which bunched the flip points. At 200 ns the ramp reads
* the trip about 7 mV later than a clean DC sweep does, on the safe side.
vramp wordline_drive 0 pwl(0 0 200n {vdd})

.include $ROOT/benches/write_margin_cells.inc

* trtol=1 keeps a time step from jumping across a flip
.options trtol=1 noinit
.tran 0.1n 200n 0 2n

.control
run

* cell k flips where q falls through vdd/2
let vdd_level = v(vdd)[0]
let flip_x = v(wordline_drive)
let flip_level = vdd_level / 2
let flip_sense = -1
let cell_margin = vector(128)
let cell = 0
while cell lt 128
  let index = cell + 1
  let flip_y = v(xcell{$&index}.q)
  source $ROOT/benches/measure/flip_point.ngs
  let cell_margin[cell] = (vdd_level - flip_at) * 1000
  let cell = cell + 1
end

* A cell that lost its 1 before the ramp or still holds it at full wordline
* gets a nan margin, so mean - 4 sigma is nan too. A margin of 0 in its place
* could still leave the figure above the limit with a failed write.
let failed_cells = 128 - mean(cell_margin eq cell_margin) * 128
let m4s_samples = cell_margin
source $ROOT/benches/measure/mean_4sigma.ngs

* figures
if m4s_value eq m4s_value
  let worst_cell = vecmin(cell_margin)
  echo "wm_m4s_mv = $&m4s_value"
  echo "wm_mean_mv = $&m4s_mean"
  echo "wm_sigma_mv = $&m4s_sigma"
  echo "wm_worst_mv = $&worst_cell"
else
  echo "wm_m4s_mv = nan"
  echo "wm_mean_mv = nan"
  echo "wm_sigma_mv = nan"
  echo "wm_worst_mv = nan"
end
echo "wm_failed_cells = $&failed_cells"
.endc

.end
