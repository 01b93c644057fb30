Per-bit, per-cycle error list on hand-made dout samples
vhold hold 0 1
rhold hold 0 1k

.control
op
let big = 1e300 * 1e300
let bits_vdd = 1.2

* write, read, write, read of 0x00ff in word 3
let bits_read = vector(4) * 0
let bits_read[1] = 1
let bits_read[3] = 1
let bits_word = vector(4) * 0 + 3
let bits_word[0] = -1
let bits_expect = vector(64) * 0
let index = 16
while index lt 64
  let bits_expect[index] = 1 - 2 * ((index - 16 * floor(index / 16)) gt 7)
  let index = index + 1
end
let good = 1.15 * (bits_expect gt 0) + 0.05 * (bits_expect lt 0)
let bits_sample = good
source $ROOT/benches/measure/bit_errors.ngs
if errors_count eq 0 and vecmax(errors_wrong) eq 0
  echo "test errors_none: pass"
else
  echo "test errors_none: fail"
end

* a bit lost during the write after a read is listed in the write's cycle
let bits_sample = good
let bits_sample[32 + 3] = 0.05
source $ROOT/benches/measure/bit_errors.ngs
if errors_count eq 1 and errors_wrong[35] eq 1
  echo "test errors_lost_in_write: pass"
else
  echo "test errors_lost_in_write: fail"
end

* a wrong bit in the last read and a level between the thresholds, while a
* wrong level before the first read is no error
let bits_sample = good
let bits_sample[48 + 12] = 1.15
let bits_sample[16 + 0] = 0.6
let bits_sample[5] = 0.6
source $ROOT/benches/measure/bit_errors.ngs
if errors_count eq 2 and errors_wrong[60] eq 1 and errors_wrong[16] eq 1 and errors_wrong[5] eq 0
  echo "test errors_wrong_and_mid_level: pass"
else
  echo "test errors_wrong_and_mid_level: fail"
end

* garbled inputs give nan, each after a good call
let bits_sample = good
source $ROOT/benches/measure/bit_errors.ngs
let bits_sample = vector(63)
source $ROOT/benches/measure/bit_errors.ngs
let short = errors_count
let bits_sample = good
source $ROOT/benches/measure/bit_errors.ngs
let bits_sample[20] = big - big
source $ROOT/benches/measure/bit_errors.ngs
let with_nan = errors_count
let bits_sample = good
source $ROOT/benches/measure/bit_errors.ngs
let bits_word = vector(3) + 3
source $ROOT/benches/measure/bit_errors.ngs
let short_words = errors_count
let bits_word = vector(4) * 0 + 3
source $ROOT/benches/measure/bit_errors.ngs
let bits_word[1] = -1
let bits_sample[16] = 0.05
source $ROOT/benches/measure/bit_errors.ngs
let no_word = errors_count
let bits_word[1] = 3
let bits_sample = good
source $ROOT/benches/measure/bit_errors.ngs
unlet bits_read
source $ROOT/benches/measure/bit_errors.ngs
if short ne short and with_nan ne with_nan and short_words ne short_words and no_word ne no_word and errors_count ne errors_count
  echo "test errors_garbled: pass"
else
  echo "test errors_garbled: fail"
end
.endc
.end
