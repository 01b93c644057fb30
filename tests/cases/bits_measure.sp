Function bench bit count on hand-made dout samples
vhold hold 0 1
rhold hold 0 1k

.control
op
let big = 1e300 * 1e300
let bits_vdd = 1.2

* write, read, write, read of 0x00ff
let bits_read = vector(4) * 0
let bits_read[1] = 1
let bits_read[3] = 1
let bits_expect = vector(64) * 0
let index = 16
while index lt 64
  let bits_expect[index] = 1 - 2 * ((index - 16 * floor(index / 16)) gt 7)
  let index = index + 1
end
let good = 1.15 * (bits_expect gt 0) + 0.05 * (bits_expect lt 0)
let bits_sample = good
source $ROOT/benches/measure/bits.ngs
if bits_correct eq 32
  echo "test bits_all_right: pass"
else
  echo "test bits_all_right: fail"
end

* a bit lost during the write after a read costs that read's bit only
let bits_sample = good
let bits_sample[32 + 3] = 0.05
source $ROOT/benches/measure/bits.ngs
if bits_correct eq 31
  echo "test bits_lost_in_write: pass"
else
  echo "test bits_lost_in_write: fail"
end

* a wrong bit in the last read, and a level between the thresholds
let bits_sample = good
let bits_sample[48 + 12] = 1.15
let bits_sample[16 + 0] = 0.6
source $ROOT/benches/measure/bits.ngs
if bits_correct eq 30
  echo "test bits_wrong_and_mid_level: pass"
else
  echo "test bits_wrong_and_mid_level: fail"
end

* garbled inputs give nan, each after a good call
let bits_sample = good
source $ROOT/benches/measure/bits.ngs
let bits_sample = vector(63)
source $ROOT/benches/measure/bits.ngs
let short = bits_correct
let bits_sample = good
source $ROOT/benches/measure/bits.ngs
let bits_sample[20] = big - big
source $ROOT/benches/measure/bits.ngs
let with_nan = bits_correct
let bits_sample = good
source $ROOT/benches/measure/bits.ngs
let bits_expect[16] = 0
source $ROOT/benches/measure/bits.ngs
let read_unknown = bits_correct
let bits_expect[16] = 1
source $ROOT/benches/measure/bits.ngs
unlet bits_read
source $ROOT/benches/measure/bits.ngs
if short ne short and with_nan ne with_nan and read_unknown ne read_unknown and bits_correct ne bits_correct
  echo "test bits_garbled: pass"
else
  echo "test bits_garbled: fail"
end
.endc
.end
