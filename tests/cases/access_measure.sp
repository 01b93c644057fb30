Read access from the clock edge on hand-made crossing times
vhold hold 0 1
rhold hold 0 1k

.control
op
let big = 1e300 * 1e300

* edge at 12 ns, bits valid 1.5 to 2.3 ns later
let access_clock = 12e-9
let access_cross = 13.5e-9 + vector(5) * 0.2e-9
source $ROOT/benches/measure/access.ngs
if abs(access_ns - 2.3) lt 1e-6
  echo "test access_known: pass"
else
  echo "test access_known: fail"
end

* the latest bit must win in either order
let access_cross = 14.3e-9 - vector(5) * 0.2e-9
source $ROOT/benches/measure/access.ngs
if abs(access_ns - 2.3) lt 1e-6
  echo "test access_latest_either_order: pass"
else
  echo "test access_latest_either_order: fail"
end

* a bit that moved before the edge (an earlier read) voids the figure
let access_cross[2] = 11.5e-9
source $ROOT/benches/measure/access.ngs
let early = access_ns
let access_cross = 14.3e-9 - vector(5) * 0.2e-9
source $ROOT/benches/measure/access.ngs
let access_cross[4] = big - big
source $ROOT/benches/measure/access.ngs
let with_nan = access_ns
let access_cross = 14.3e-9 - vector(5) * 0.2e-9
source $ROOT/benches/measure/access.ngs
unlet access_clock
source $ROOT/benches/measure/access.ngs
if early ne early and with_nan ne with_nan and access_ns ne access_ns
  echo "test access_garbled: pass"
else
  echo "test access_garbled: fail"
end
.endc
.end
