Edges of a read from the clock edge on hand-made crossing times
vhold hold 0 1
rhold hold 0 1k

.control
op
let big = 1e300 * 1e300

* clock at 10 ns; rwl 1.50, wordline 1.54, trip 1.65, done 1.77, sae 2.00
* and wordline down 2.44 ns after it
let edge_clock = 10e-9
let edge_times = vector(6)
let edge_times[0] = 11.50e-9
let edge_times[1] = 11.54e-9
let edge_times[2] = 11.65e-9
let edge_times[3] = 11.77e-9
let edge_times[4] = 12.00e-9
let edge_times[5] = 12.44e-9
source $ROOT/benches/measure/read_edges.ngs
let edge_ok = 1
if abs(rwl_up_ns - 1.50) gt 1e-6 or abs(wl_up_ns - 1.54) gt 1e-6 or abs(rbl_trip_ns - 1.65) gt 1e-6
  let edge_ok = 0
end
if abs(done_ns - 1.77) gt 1e-6 or abs(sae_ns - 2.00) gt 1e-6 or abs(wl_down_ns - 2.44) gt 1e-6
  let edge_ok = 0
end
if abs(replica_share_pct - 100 * 0.15 / 0.90) gt 1e-6 or abs(wl_down_after_done_ps - 670) gt 1e-6
  let edge_ok = 0
end
if edge_ok eq 1
  echo "test read_edges_known: pass"
else
  echo "test read_edges_known: fail"
end

* rwl after the wordline: the share still counts from rwl
let edge_times[0] = 11.60e-9
source $ROOT/benches/measure/read_edges.ngs
if abs(rwl_up_ns - 1.60) lt 1e-6 and abs(replica_share_pct - 100 * 0.05 / 0.90) lt 1e-6
  echo "test read_edges_rwl_late: pass"
else
  echo "test read_edges_rwl_late: fail"
end

* each input that must void every figure, each after a good call: rwl
* ahead of the clock, the trip ahead of rwl, done ahead of the trip, sae
* ahead of done, the wordline down before it rose, a missing edge and a
* short vector
let edge_times[0] = 11.50e-9
let edge_good = edge_times
let edge_bad = 0
let edge_case = 0
while edge_case lt 7
  let edge_times = edge_good
  source $ROOT/benches/measure/read_edges.ngs
  if edge_case eq 0
    let edge_times[0] = 9.9e-9
  end
  if edge_case eq 1
    let edge_times[2] = 11.49e-9
  end
  if edge_case eq 2
    let edge_times[3] = 11.64e-9
  end
  if edge_case eq 3
    let edge_times[4] = 11.76e-9
  end
  if edge_case eq 4
    let edge_times[5] = 11.53e-9
  end
  if edge_case eq 5
    let edge_times[5] = big - big
  end
  if edge_case eq 6
    let edge_times = vector(5) * 1e-9 + 11e-9
  end
  source $ROOT/benches/measure/read_edges.ngs
  if rwl_up_ns eq rwl_up_ns or replica_share_pct eq replica_share_pct or done_ns eq done_ns
    let edge_bad = edge_bad + 1
  end
  let edge_case = edge_case + 1
end
if edge_bad eq 0
  echo "test read_edges_garbled: pass"
else
  echo "test read_edges_garbled: fail"
end
.endc
.end
