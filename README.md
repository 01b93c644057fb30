# sram16x16

sram16x16 is a 16-word by 16-bit single-port 6T SRAM macro on IHP SG13G2,
built from sg13_lv devices for a 1.08 to 1.32 V supply over -20 to 100 C. It
is the scratchpad of a small accelerator core and runs from a 100 MHz clock.
There is no column multiplexer, so each column is one data bit and every
read senses all 16 columns.

Reads and writes are self-timed by a replica bitline. A replica column,
loaded like a data column, is discharged by four hard-wired replica cells
whenever a wordline fires. A detector on it ends the wordline pulse and
fires sense enable, so the sense point follows bitline load and cell
current across corners. A small SystemVerilog controller registers the pins
on the rising clock edge and launches each cycle, and the macro tells it
when the cycle is done. Everything from the launch to dout is transistors.

## Block diagram

```
 clk ce we addr[3:0] din[15:0]
   |  |  |     |         |              sram_ctrl (SystemVerilog, run in
 +-v--v--v-----v---------v-----+        ngspice through d_cosim and Verilator)
 | input flops, launch flop    |<------------------------------+
 +--+-----+-------+--------+---+                               |
 launch  we_l  addr_l[3:0] din_l[15:0]                    cycle_done
    |     |       |            |                               |
 +--v-----v--+ +--v---------+  |                               |
 | replica   | | predecoder |  |                               |
 | timing    | +--+---------+  |                               |
 +-+-+-+-+-+-+    | 8 lines    |                               |
   | | | | +------------------------------------------------------+
   | | | +-->| wl_driver x17 |==wl, rwl==>| sram_array: 16 x 16 cells |
   | | | wlen+---------------+            | + replica column (rbl)    |
   | | +-- pre_b -------------------------> precharge x17             |
   | +---- wden ---------------------------> write_driver x16 <- din_l|
   +------ sae ----------------------------> sense_amp x16            |
          ^ done (detector on rbl)          | dout_latch x16          |
                                            +-----------+-------------+
                                                        v dout[15:0], 10 fF each
```

| Pin | Direction | Description |
|---|---|---|
| clk | in | A cycle starts on its rising edge |
| ce | in | Chip enable, registered on the rising edge. Low means no operation |
| we | in | Write enable, registered on the rising edge |
| addr[3:0] | in | Word address, registered on the rising edge |
| din[15:0] | in | Write data, registered on the rising edge |
| dout[15:0] | out | Read data, held until the next read, through writes too |
| vdd, vss | supply | 1.08 to 1.32 V |

## Results

All figures below come from one CI run: `.ci/run` on a clean clone of
commit 03ed159 with an empty HOME, started 2026-12-25 07:21 UTC. Every
figure is simulated on the schematic (transistors with estimated wire
loads). The array is not drawn yet, so no figure is from an extracted
layout, and the timed model does not exist yet. Rows marked by the
specification for the extracted array are therefore met on the schematic
only.

| Row | Limit | Result | Worst corner | Source |
|---|---|---|---|---|
| Read access, clock edge to valid data | at most 4.0 ns | 2.76 ns | ss, 1.08 V, 100 C | schematic |
| Read SNM, mean minus 4 sigma | at least 50 mV | 114.6 mV | ff, 1.08 V, 100 C, sample 4 | schematic |
| Write margin, mean minus 4 sigma | at least 100 mV | 215.2 mV | ss, 1.08 V, -20 C, sample 4 | schematic |
| Bitline split at sae, worst sample | at least 80 mV | 519.7 mV | sf, 1.08 V, -20 C, sample 5 | schematic |
| Sense-amplifier offset sigma | at most 12 mV | 5.35 mV | ff, 20 samples | schematic |
| Array standby leakage | at most 5 uA | 0.74 uA | ff, 1.32 V, 100 C | schematic |
| Read energy per access | at most 4 pJ | 2.46 pJ | tt, 1.2 V, 27 C | schematic |
| All 16 words, checkerboard and inverse | 512 bits | 512 | tt | schematic |
| Words 0, 5, 10 and 15 at every corner | 128 bits | 128 | all five corners | schematic |
| Stretch: words 0, 5, 10 and 15 at 0.9 V | 128 bits | 128 | tt, 0.9 V | schematic |
| Write pulse less mean plus 4 sigma flip time (own row) | at least 0 ps | 1090 ps | sf, 1.08 V, -20 C, sample 4 | schematic |
| Timed model agreement, controller bench, reset and flow | | not built | | pending |

The same run gave read access of 2.65 ns at ss, -20 C and 1.73 ns at tt,
and the highest voltage on an unselected wordline was 15 mV in
macro_function at tt and 20 mV in macro_corners at ff. The
tests printed 69 passed, 0 failed. Both sign-off verdicts were
`SIGNOFF OPEN`, with every open item in `signoff/pending`.

### Run time

Wall time of each bench's runs in that CI run, seven runs at a time on
8 cores, from each run's deck to its last output:

| Bench | Runs | Mean a run | Longest run |
|---|---|---|---|
| macro_function | 1 | 1196 s | 1196 s |
| macro_corners | 6 | 426 s | 754 s |
| read_cycle | 3 | 225 s | 467 s |
| write_pulse | 8 | 313 s | 569 s |
| bitline_split | 40 | 19 s | 22 s |
| read_snm | 40 | 4 s | 6 s |
| write_margin | 4 | 9 s | 12 s |
| sa_offset | 100 | 1 s | 3 s |
| standby_leakage (macro) | 1 | 69 s | 69 s |
| standby_leakage (array alone) | 1 | 12 s | 12 s |

`make check` took 23.6 minutes and the whole CI run 23 minutes by its own
clock, including package installation. The largest process of the run
peaked at 326 MB resident (GNU time over `make check`, which reports the
largest single descendant). macro_function took 19.9 minutes against its
budget of 18, because it shares the machine with six other runs and because
signoff starts it only after the rows listed before it in the limits.

### Schematic against extracted array

`make compare` runs read_cycle and bitline_split (no mismatch) on the
schematic array with its estimated wire loads and on the extracted array,
under the same schematic periphery. The table is from `make compare
CORES=2` at commit 798f926, which took 6.5 minutes.

| Figure | Condition | Schematic | Extracted | Extracted less schematic |
|---|---|---|---|---|
| vdd current at idle | tt, 1.2 V, 27 C | 22.85 nA | 22.57 nA | -0.28 nA |
| Split at sae | tt, 1.2 V, 27 C | 593.9 mV | 539.8 mV | -54.1 mV |
| Lowest selected bitline | tt, 1.2 V, 27 C | 14.1 mV | 29.6 mV | +15.5 mV |
| Read access | tt, 1.2 V, 27 C | 1.416 ns | 1.418 ns | +0.002 ns |
| vdd current at idle | ss, 1.08 V, -20 C | 1.14 nA | 1.11 nA | -0.03 nA |
| Split at sae | ss, 1.08 V, -20 C | 536.3 mV | 486.3 mV | -50.0 mV |
| Lowest selected bitline | ss, 1.08 V, -20 C | 5.5 mV | 23.5 mV | +18.0 mV |
| Read access | ss, 1.08 V, -20 C | 2.248 ns | 2.281 ns | +0.034 ns |

The idle current and the access agree within 3% and 1.5%. The extracted
bitlines split about 50 mV less at sae and stop some 15 mV higher, which
suggests that the drawn bitline is somewhat heavier than the schematic's
estimate. The
access does not move with it, because it is set by the replica column and
the sense timing, and the replica column carries the same drawn load.

## Getting started

The project needs ngspice 45 with XSPICE and d_cosim, Verilator with
ngspice's vlnggen, the IHP SG13G2 PDK under `$PDK_ROOT` (default /opt/pdk),
GNU make, Python 3 and `signoff`, the sign-off command that judges the
macro against its specification. Only a run whose last line is
`SIGNOFF PASS` is signed off. While rows stand in `signoff/pending`, the
verdict is `SIGNOFF OPEN`.

On a fresh machine, this builds the controller, draws the array and runs
the whole macro at the typical corner on the extracted array, printing its
figures:

    make typical

It takes about 25 minutes (run on commit 3919a5d, with five other runs on
the machine) and prints nothing until the end. ngspice's log,
build/signoff/sram16x16.sim.macro_function/spec/macro_function/tt/run.log,
gets one line from the controller at each of the run's 64 clock edges, so
`tail -f` on it shows how far the run has got.

This builds everything, draws the array, runs the rule script on it and
the measurement tests, and then `signoff run` on both configurations side
by side:

    make check

`.ci/run` installs the system packages first and then runs `make check`.
The other targets are outside CI:

| Target | Does |
|---|---|
| `make layout` | Draws the array into build/layout/sram_array.gds |
| `make rules` | Measures LU.b and the wide-metal spacing rules on that GDS (layout/rules.py) |
| `make compare` | read_cycle and bitline_split on the schematic and the extracted array, side by side |
| `make crossings` | Each block's shortest bench at the supply and temperature crossings, table in doc/design_notes.rst |
| `make plots` | doc/plots/sram_array_layout.png from the GDS |
| `make generate` | The generated netlist, cell states and stimulus |

## Drawn array

The bit cell is 4.0 by 1.8 um, drawn by layout/sram_array.py with
klayout.db. Rows are mirrored so that neighbours share their supply and
bitline contacts, the replica column sits beside column 15 with its
wordline cut at its edge, and rwl and vss run down that column. The
array with its ties measures 2,272.9 um2 and passes signoff's drc, lvs and
pex (`signoff run signoff/sram_array.toml`). The picture below is written
by scripts/plot_layout.py.

![The drawn array](doc/plots/sram_array_layout.png)

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | One subcircuit a block. sram_array is generated by scripts/gen_array.py |
| layout/ | The array's drawing script (`make layout` writes build/layout/sram_array.gds) |
| rtl/ | The controller and its d_cosim wrapper |
| benches/ | ngspice decks, one a bench, with their includes |
| benches/measure/ | Measurements the benches use (access, split, SNM, mean minus 4 sigma, offset search and more) |
| benches/state/, benches/stimulus/ | Cell states and pin stimulus, generated by scripts/ |
| tests/ | `tests/run` and its cases, one ngspice deck each |
| signoff/ | The two sign-off configurations, the locked limits and the pending list |
| doc/ | Design review, design notes and the layout picture (`make plots`) |
