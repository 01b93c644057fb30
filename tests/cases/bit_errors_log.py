#!/usr/bin/env python3
"""bit_errors.ngs names the cycle, word, bit, expected and read value of each wrong sample in its log line."""
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# Write, read, write, read of 0x00ff, the reads from words 9 and 12. Bit 3
# is lost in the write of cycle 2 and bit 13 reads high in cycle 3.
DECK = f"""Error list log lines
vhold hold 0 1
rhold hold 0 1k
.control
op
let bits_vdd = 1.2
let bits_read = vector(4) * 0
let bits_read[1] = 1
let bits_read[3] = 1
let bits_word = vector(4) * 0 + 9
let bits_word[0] = -1
let bits_word[3] = 12
let bits_expect = vector(64) * 0
let index = 16
while index lt 64
  let bits_expect[index] = 1 - 2 * ((index - 16 * floor(index / 16)) gt 7)
  let index = index + 1
end
let bits_sample = 1.15 * (bits_expect gt 0) + 0.05 * (bits_expect lt 0)
let bits_sample[32 + 3] = 0.05
let bits_sample[48 + 13] = 1.15
source {ROOT}/benches/measure/bit_errors.ngs
echo "errors_count $&errors_count"
.endc
.end
"""

EXPECTED = [
    "wrong bit: cycle 2 word 9 bit 3 expected 1 read 0.05 V",
    "wrong bit: cycle 3 word 12 bit 13 expected 0 read 1.15 V",
]


def main():
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "run.sp"
        deck.write_text(DECK)
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    lines = [line.strip() for line in result.stdout.splitlines()]
    listed = [line for line in lines if line.startswith("wrong bit:")]
    ok = result.returncode == 0 and listed == EXPECTED
    print(f"test errors_log_lines: {'pass' if ok else 'fail'}")
    if not ok:
        print("\n".join(listed) or result.stdout[-2000:])
    counted = result.returncode == 0 and "errors_count 2" in lines
    print(f"test errors_log_count: {'pass' if counted else 'fail'}")


if __name__ == "__main__":
    main()
