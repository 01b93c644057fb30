Rise and fall access from the clock edge on hand-made crossing times
vhold hold 0 1
rhold hold 0 1k

.control
op
let big = 1e300 * 1e300

* edge at 12 ns, four bits, rising bits valid 2.0 and 2.2 ns after it,
* falling bits 2.5 and 2.3 ns after it
let access_clock = 12e-9
let access_sense = vector(4) * 0 + 1
let access_sense[1] = -1
let access_sense[3] = -1
let access_cross = vector(4) * 0
let access_cross[0] = 14.0e-9
let access_cross[1] = 14.5e-9
let access_cross[2] = 14.2e-9
let access_cross[3] = 14.3e-9
source $ROOT/benches/measure/access_edges.ngs
let skew = 100 * 0.3 / 2.5
if abs(access_rise_ns - 2.2) lt 1e-6 and abs(access_fall_ns - 2.5) lt 1e-6 and abs(access_skew_pct - skew) lt 1e-6
  echo "test access_edges_known: pass"
else
  echo "test access_edges_known: fail"
end

* the same bits with the rising edge the slower one, so the skew is taken
* against the rise
let access_cross[0] = 14.9e-9
source $ROOT/benches/measure/access_edges.ngs
let skew = 100 * 0.4 / 2.9
if abs(access_rise_ns - 2.9) lt 1e-6 and abs(access_fall_ns - 2.5) lt 1e-6 and abs(access_skew_pct - skew) lt 1e-6
  echo "test access_edges_either_order: pass"
else
  echo "test access_edges_either_order: fail"
end

* directions swapped, so the figures trade places
let access_sense = -1 * access_sense
source $ROOT/benches/measure/access_edges.ngs
if abs(access_rise_ns - 2.5) lt 1e-6 and abs(access_fall_ns - 2.9) lt 1e-6
  echo "test access_edges_direction: pass"
else
  echo "test access_edges_direction: fail"
end

* garbled inputs give nan, each after a good call
let access_sense = vector(4) * 0 + 1
source $ROOT/benches/measure/access_edges.ngs
let one_way = access_fall_ns
let access_sense[1] = -1
let access_sense[3] = -1
source $ROOT/benches/measure/access_edges.ngs
let access_cross[2] = 11.5e-9
source $ROOT/benches/measure/access_edges.ngs
let early = access_rise_ns
let access_cross[2] = 14.2e-9
source $ROOT/benches/measure/access_edges.ngs
let access_cross[3] = big - big
source $ROOT/benches/measure/access_edges.ngs
let with_nan = access_fall_ns
let access_cross[3] = 14.3e-9
source $ROOT/benches/measure/access_edges.ngs
let access_sense = vector(3) * 0 + 1
source $ROOT/benches/measure/access_edges.ngs
let short = access_skew_pct
let access_sense = vector(4) * 0 + 1
let access_sense[1] = -1
let access_sense[3] = -1
source $ROOT/benches/measure/access_edges.ngs
let access_sense[2] = 0
source $ROOT/benches/measure/access_edges.ngs
let unsigned = access_rise_ns
let access_sense[2] = 1
source $ROOT/benches/measure/access_edges.ngs
unlet access_sense
source $ROOT/benches/measure/access_edges.ngs
let missing = access_rise_ns
let access_sense = vector(4) * 0 + 1
let access_sense[1] = -1
let access_sense[3] = -1
source $ROOT/benches/measure/access_edges.ngs
unlet access_clock
source $ROOT/benches/measure/access_edges.ngs
if one_way ne one_way and early ne early and with_nan ne with_nan and short ne short and unsigned ne unsigned and missing ne missing and access_fall_ns ne access_fall_ns
  echo "test access_edges_garbled: pass"
else
  echo "test access_edges_garbled: fail"
end
.endc
.end
