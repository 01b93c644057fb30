Lowest falling bitline of a read on hand-made bitline minima
vhold hold 0 1
rhold hold 0 1k

.control
op
let big = 1e300 * 1e300

* four columns reading 1 0 1 0, so blb falls in columns 0 and 2 and bl in
* 1 and 3, to 420, 260, 610 and 330 mV. The bitline that stays high dips a
* little, never below the falling one.
let low_expect = vector(4)
let low_expect[0] = 1
let low_expect[1] = -1
let low_expect[2] = 1
let low_expect[3] = -1
let low_bl = vector(4) * 0 + 1.18
let low_blb = vector(4) * 0 + 1.15
let low_blb[0] = 0.42
let low_bl[1] = 0.26
let low_blb[2] = 0.61
let low_bl[3] = 0.33
source $ROOT/benches/measure/bitline_low.ngs
if abs(bitline_low_mv - 260) lt 1e-6
  echo "test bitline_low_known: pass"
else
  echo "test bitline_low_known: fail"
end

* the lowest must win on either side and in either order
let low_bl[1] = 0.52
let low_blb[2] = 0.13
source $ROOT/benches/measure/bitline_low.ngs
let on_blb = bitline_low_mv
let low_blb[2] = 0.61
let low_bl[3] = 0.21
source $ROOT/benches/measure/bitline_low.ngs
if abs(on_blb - 130) lt 1e-6 and abs(bitline_low_mv - 210) lt 1e-6
  echo "test bitline_low_either_order: pass"
else
  echo "test bitline_low_either_order: fail"
end

* with the read data inverted the high bitlines are taken
let low_expect = -1 * low_expect
source $ROOT/benches/measure/bitline_low.ngs
if abs(bitline_low_mv - 1150) lt 1e-6
  echo "test bitline_low_side: pass"
else
  echo "test bitline_low_side: fail"
end

* garbled inputs give nan, each after a good call
let low_expect = -1 * low_expect
source $ROOT/benches/measure/bitline_low.ngs
let low_bl = vector(3)
source $ROOT/benches/measure/bitline_low.ngs
let short = bitline_low_mv
let low_bl = vector(4) * 0 + 1.18
source $ROOT/benches/measure/bitline_low.ngs
let low_blb[1] = big - big
source $ROOT/benches/measure/bitline_low.ngs
let with_nan = bitline_low_mv
let low_blb[1] = 1.15
source $ROOT/benches/measure/bitline_low.ngs
let low_expect[2] = 0
source $ROOT/benches/measure/bitline_low.ngs
let unsigned = bitline_low_mv
let low_expect[2] = 1
source $ROOT/benches/measure/bitline_low.ngs
unlet low_blb
source $ROOT/benches/measure/bitline_low.ngs
let missing = bitline_low_mv
let low_blb = vector(4) * 0 + 1.15
source $ROOT/benches/measure/bitline_low.ngs
unlet low_expect
source $ROOT/benches/measure/bitline_low.ngs
if short ne short and with_nan ne with_nan and unsigned ne unsigned and missing ne missing and bitline_low_mv ne bitline_low_mv
  echo "test bitline_low_garbled: pass"
else
  echo "test bitline_low_garbled: fail"
end
.endc
.end
