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
| rst_n | in | Reset, active low. Clears the registered inputs at the next rising edge. An access that has started may still finish after rst_n falls, so dout after a read and the word of a write that a reset cuts are undefined. Hold it low across one rising edge after power-up |
| ce | in | Chip enable, registered on the rising edge. Low means no operation |
| we | in | Write enable, registered on the rising edge |
| addr[3:0] | in | Word address, registered on the rising edge |
| din[15:0] | in | Write data, registered on the rising edge |
| dout[15:0] | out | Read data, held until the next read, through writes too |
| vdd, vss | supply | 1.08 to 1.32 V |

## Results

The macro's datasheet, for a chip integrator, is [doc/datasheet.rst](doc/datasheet.rst).

All figures below come from one CI run: `.ci/run` on a clean clone of
commit 2c23177 with an empty HOME and the locked limits beside it,
started 2026-12-26 18:07 UTC on a machine's 8 cores with nothing else
running. The CI runs of 036ce44 and 62e9274 on a second machine
(2026-12-27) gave every row the same figure, and the reset_cut row comes
from the run of 62e9274. The macro benches simulate
the drawn array as extracted by Magic (capacitance only) under the
schematic periphery, with the controller in d_cosim. The cell,
sense-amplifier and offset benches simulate those blocks' schematics,
which carry no wiring beyond the kit's junctions. The model row compares
the timed model with one transistor read at each corner, and the
controller rows come from Icarus and the stock flow.

| Row | Limit | Result | Worst corner | Source |
|---|---|---|---|---|
| Read access, clock edge to valid data | at most 4.0 ns | 2.51 ns | ss, 1.08 V, -20 C | extracted array |
| Read SNM, mean minus 4 sigma | at least 50 mV | 114.6 mV | ff, 1.08 V, 100 C, sample 4 | schematic cell |
| Write margin, mean minus 4 sigma | at least 100 mV | 215.2 mV | ss, 1.08 V, -20 C, sample 4 | schematic cell |
| Bitline split at sae, worst sample | at least 80 mV | 360.7 mV | sf, 1.08 V, -20 C, sample 5 | extracted array |
| Sense-amplifier offset sigma, on the output latch's load | at most 12 mV | 5.40 mV | ff, 20 samples | schematic amplifier |
| Array standby leakage | at most 5 uA | 0.74 uA | ff, 1.32 V, 100 C | extracted array, in both configurations |
| Read energy per access | at most 4 pJ | 2.61 pJ | tt, 1.2 V, 27 C | extracted array |
| All 16 words, checkerboard and inverse | 512 bits | 512 | tt | extracted array |
| Words 0, 5, 10 and 15 at every corner | 128 bits | 128 | all five corners | extracted array |
| Stretch: words 0, 5, 10 and 15 at 0.9 V | 128 bits | 128 | tt, 0.9 V | extracted array |
| Timed model against transistors, read access | at most 10% | 0.53% | sf | model and extracted array |
| Controller bench, failures | 0 | 0 | | RTL and model in Icarus |
| Controller reset, unknown output bits | 0 | 0 | | RTL in Icarus |
| Controller routing violations | 0 | 0 | | stock flow |
| Controller slack, slow library, 5% derate | at least 0 ns | 0.163 ns | setup | stock flow |
| Controller slack, fast library, 5% derate | at least 0 ns | 0.195 ns | hold | stock flow |
| Sense-node split at sae, worst sample (own row) | at least 60 mV | 255.2 mV | sf, 1.08 V, -20 C, sample 5 | extracted array |
| Write pulse less mean plus 4 sigma flip time (own row) | at least 0 ps | 1047.6 ps | sf, 1.08 V, -20 C, sample 1 | extracted array |
| Rise and fall access apart (own row) | at most 15% | 2.46% | ss, 1.08 V, 100 C | extracted array |
| Access hazards, bits read correctly (own row) | 192 bits | 192 | ss and ff, -20 C | extracted array |
| Held dout movement over the access hazards (own row) | at most 10% of vdd | 0.30% | ff, 1.32 V, -20 C | extracted array |
| Lowest selected bitline in a read (own row) | at least 500 mV | 600 mV | tt, 1.2 V, 27 C | extracted array |
| Timed model after a reset inside a read and a write, wrong bits (own row) | 0 | 0 | tt, 1.2 V, 27 C | model and extracted array |

The same run gave read access of 2.51 ns at ss, 100 C too (2.5096
against 2.5120 ns at -20 C). In its second read at ss, -20 C the
wordline fell 232 ps after done and 1 ps before sae, the replica's
discharge was 37.8% of the wordline pulse and the selected bitline
stopped at 535 mV (600 mV at tt). All five planted faults were caught:
the cell's pull-down and access widths swapped took the read SNM to
-12.2 mV at ff, 100 C; rbl without its via failed lvs; the address
register loading while ce is low gave 2924 failures in controller_bench;
sae and cycle_done swapped at the timing block's instance in
sram_periphery put the transistor access 31.3 to 33.8% away from the
model, so model_agreement failed at every corner; and the detector's
pull-up written 1.30 um long took the lowest selected bitline at tt to
11.1 mV against bitline_floor's 500 mV, with the model's own access
moving with the macro's (design notes, Circuit fault that moves the
model). The tests printed 229 passed, 0 failed. The verdicts were
`SIGNOFF PASS` for both configurations, with the lock check passing.
In the CI run of 62e9274 the tests printed 247 passed, 0 failed, both
verdicts were `SIGNOFF PASS` with the lock check passing, and the same
faults were caught. signoff/pending holds the column slice with its
locked row, which no row judges yet, the four design targets of the read
timing that were missed after their recorded attempts (replica share,
wordline stop after done, read energy and access), and the growth of the
simulation total (Run time, below).

### Run time

Wall time of each bench's runs in the CI run of commit 62e9274
(2026-12-27 06:59 UTC, a clean clone with the locked limits beside it,
nothing else running), seven macro runs at a time on 8 cores beside one
for the array, from each run's deck or command to its log (printed by
scripts/run_times.py at the end of CI). This machine is about 2.2 times
slower than the one of the runs above, and the previous landing, 036ce44,
ran on a clean clone just before it:

| Configuration | Bench | Runs | Mean a run, 036ce44 | Mean a run, 62e9274 | Longest run, 62e9274 |
|---|---|---|---|---|---|
| sram16x16 | macro_function | 1 | 2478 s | 2600 s | 2600 s |
| sram16x16 | access_hazard | 2 | 519 s | 626 s | 634 s |
| sram16x16 | macro_corners | 6 | 535 s | 575 s | 590 s |
| sram16x16 | write_pulse | 8 | 243 s | 268 s | 291 s |
| sram16x16 | timed_model | 5 | 205 s | 213 s | 232 s |
| sram16x16 | timed_model, fault rerun | 5 | 416 s | 353 s | 419 s |
| sram16x16 | read_cycle | 3 | 121 s | 134 s | 140 s |
| sram16x16 | read_cycle, fault rerun | 1 | 186 s | 129 s | 129 s |
| sram16x16 | controller_flow | 1 | 125 s | 137 s | 137 s |
| sram16x16 | reset_cut | 1 | | 99 s | 99 s |
| sram16x16 | bitline_split | 40 | 42 s | 40 s | 43 s |
| sram16x16 | standby_leakage | 1 | 42 s | 43 s | 43 s |
| sram16x16 | write_margin | 4 | 22 s | 26 s | 31 s |
| sram16x16 | read_snm | 40 | 11 s | 12 s | 14 s |
| sram16x16 | read_snm, fault rerun | 40 | 27 s | 23 s | 39 s |
| sram16x16 | sa_offset | 100 | 5 s | 6 s | 7 s |
| sram16x16 | controller_bench, controller_reset, and the bench's fault rerun | 1 each | 1 s | 1 s | 1 s |
| sram_array | standby_leakage | 1 | 29 s | 46 s | 46 s |

The simulation runs of 62e9274 add up to 281 minutes (16,836 s), and
259 minutes (15,531 s) from each log's creation, against 272 minutes
(16,293 s) and 247 minutes (14,805 s) for 036ce44, so the total grew by
543 s and 726 s. `make check` took 72.4 minutes, and the whole CI run 72
minutes by its own clock. The largest process peaked at 591 MB resident
(GNU time over `make check`, which reports the largest single
descendant). macro_function, one run of 64 cycles on a single core, sets
the wall time. The job counts follow `nproc`.

The two benches that this step changed are reset_cut, 99 s more, and
bitline_split, 97 s less (1,602 against 1,699 s). Every bench that did
not change and that ran in 036ce44's run before 06:25 UTC took 2 to 22%
longer in the second run (59% for the array's one short leakage run),
916 s in all (10%), so the machine itself ran slower. From 06:25 to the end of 036ce44's run at 06:49, its
macro_function's last minutes and its four faults' reruns shared the
machine with reset_cut and bitline_split runs of this step, which is why
those reruns took longer there than in 62e9274's run. A copy of one
bitline_split deck (ss, sample 1) took 0.82 of the old deck's time, the
median of three runs of each side by side. Scaled by the 10% drift,
bitline_split's saving (about 250 s) pays for reset_cut's run (about
90 s).

The CI run of commit 8662653 (the same benches with documents, started
08:20 UTC, nothing else running) passed in 63 minutes with every figure
the same, and its simulation total was 230 minutes (13,781 s), 211
minutes (12,687 s) from each log's creation, 2,511 s and 2,118 s under
036ce44's. There the unchanged benches ran 12% faster than in 036ce44's
run, bitline_split took 355 s less and reset_cut 70 s. Runs of the same
benches on this machine thus spread by 22% in total, far more than what
this step changed, so signoff/pending keeps the item.

The landing after it, 06c2e3a, has the benches of 8662653 (it only moved
the stimulus generator's pin levels into one function, every generated
file unchanged). The CI run of the next commit, a7ca980, which changes
documents alone (2026-12-27 10:42 UTC, nothing else running), passed in
59 minutes with a simulation total of 226 minutes, 208 minutes (12,453 s)
from each log's creation.

On the first machine, the totals of the earlier landings were these,
each from a CI run on a clean clone with nothing else running:

| Commit | What it is | Simulation total | CI run |
|---|---|---|---|
| 1f97796 | the finished macro on the first drawn array | 116.5 min (6,988 s) | 31.7 min |
| 0e6096d | the final array | 104.5 min (6,272 s) | 27.5 min |
| 4b121c5 | read_cycle's 500 ps step cap and trapezoidal integration in macro_corners | 95.1 min (5,704 s) | 26.9 min |
| a3a84b0 | a landing, the benches of 4b121c5 | 95.9 min (5,752 s) | 25.8 min |
| 2c23177 | the read timing rebuilt, with the access-hazard rows and the detector fault | 117.6 min (7,058 s) | 31.6 min |
| 72f4b79 | the same benches with the faults' longest reruns first, and documents | 110.3 min (6,616 s) | 29.3 min |

From each log's creation, a3a84b0 took 5,744 s, 2c23177 6,533 s and
72f4b79 6,124 s there. With four faults signoff runs each fault's reruns
one after the other while it has already written the next one's deck or
command, so by the deck-to-log measure each rerun's wait for its
predecessor counts as its own time, and the creation measure leaves it
out (GNU stat's birth time, printed by scripts/run_times.py since commit
b510516).

On 2 cores, `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean
clone of commit 1d48a8d (the benches of 4b121c5 with the documents of its
run), with the locked limits beside it, started 2026-12-26 13:23 UTC and
passed in 51.4 minutes (3,083 s). The other six cores were idle but for
two single-core ngspice runs that ended in its first three minutes,
during the build. Its simulation total was 103.2 minutes, more than on 8
cores, because the faults' reruns ran four at a time on the two cores,
as the runs' file times show (the periphery fault's timed_model reruns
took 153 s each against 86 s).

### Schematic against extracted array

`make compare` runs read_cycle and bitline_split (no mismatch) on the
schematic array with its estimated wire loads and on the extracted array,
under the same schematic periphery. The table is from `make compare
CORES=2` at commit a71f83a, the final drawn array, which took 5.9 minutes
with three other simulations on the machine.

| Figure | Condition | Schematic | Extracted | Extracted less schematic |
|---|---|---|---|---|
| vdd current at idle | tt, 1.2 V, 27 C | 22.86 nA | 22.58 nA | -0.28 nA |
| Split at sae | tt, 1.2 V, 27 C | 601.4 mV | 621.5 mV | +20.1 mV |
| Lowest selected bitline | tt, 1.2 V, 27 C | 39.1 mV | 22.4 mV | -16.7 mV |
| Read access | tt, 1.2 V, 27 C | 1.579 ns | 1.577 ns | -0.002 ns |
| vdd current at idle | ss, 1.08 V, -20 C | 1.146 nA | 1.115 nA | -0.031 nA |
| Split at sae | ss, 1.08 V, -20 C | 538.9 mV | 552.8 mV | +13.9 mV |
| Lowest selected bitline | ss, 1.08 V, -20 C | 32.1 mV | 17.7 mV | -14.5 mV |
| Read access | ss, 1.08 V, -20 C | 2.547 ns | 2.542 ns | -0.005 ns |

The idle current and the access agree within 3% and 0.2%. The wire
estimate now takes each net's capacitance from the extraction of the same
array (scripts/gen_array.py), so what is left is the difference between a
lumped capacitor to vss and the extraction's coupling to the neighbouring
nets. The extracted bitlines split 14 to 20 mV more at sae and fall about
15 mV further, so in a read the drawn bitline acts a little lighter than
its lumped estimate.

### Controller in Icarus

controller_bench runs the RTL controller inside the timed model
(model/sram16x16_model.sv) in Icarus and compares every cycle with a
reference memory. It takes a reset edge with every other pin unknown,
writes and reads the checkerboard and its inverse, reads through ce-low
cycles and writes, resets two writes in flight, and then runs 4,000
random cycles from a fixed seed. The inputs for an edge arrive either
0.1 ns after the previous edge or 0.5 ns before their own, in which case
other values sit on the pins for most of the cycle. In ce-low cycles the
pins carry random or unknown values.

| Check | When |
|---|---|
| dout equals the reference word of the last read | At the access time and three more times in the cycle. dout moves at no other time |
| we_l, addr_l and din_l equal what the last edge registered, or zero after an edge in reset | Four times a cycle. They move only at a rising edge |
| launch is high after an enabled edge and low after any other | Just after each edge |
| launch and cycle_done are low, and cycle_done rose in an enabled cycle | 0.6 ns before the next edge |
| launch falls at once when rst_n falls | At each reset |

A reset falls halfway between the write's wordline and its end in the
model, and is either released before the next edge or held across it
with a write on the pins that must be ignored. The bench then treats
that word as unknown until it is written again. controller_reset holds
rst_n low across one edge with every other pin unknown, releases it
between edges with known pins, and then counts the controller's output
bits (launch, we_l, addr_l, din_l) seen unknown or floating at any
change and every 100 ps over the next 40 cycles.

In the CI run above, controller_bench checked 1,490 reads, 1,826 writes, 771 ce-low cycles
and 83 resets inside a write over 4,133 clock edges, with the
model's default (typical) figures, and found no failure. controller_reset
found no unknown output bit in 4,258 samples. Under the planted
fault address_load_ce_low the bench counted 2924 failures.

## Timed model

`model/sram16x16_model.sv` stands in for the macro in the chip's own
simulations. It holds the RTL controller, so the pins, the input
registers and launch behave as in the macro, and from launch on it is a
behavioural memory. A read puts the word on dout one access time after the
clock edge, and the access is the sum of four stage delays measured at the
same corner, each between two crossings of half the supply:

| Parameter | From | To | Measured in |
|---|---|---|---|
| CONTROLLER_NS | clk pin | launch pin | the controller stage run |
| LAUNCH_TO_WORDLINE_NS | launch | selected wordline | the timing run |
| WORDLINE_TO_SAE_NS | selected wordline | sae | the timing run |
| SAE_TO_DOUT_NS | sae | last dout bit of a read that turns it over | the column run |

cycle_done rises LAUNCH_TO_READ_DONE_NS or LAUNCH_TO_WRITE_DONE_NS after
launch, when a write is stored, and stays high for CLEAR_TO_DONE_LOW_NS.
dout holds through writes and ce-low cycles and is unknown until the
first read. When rst_n falls between an enabled clock edge and the end of
that access (cycle_done rising), the model makes the access's outcome
unknown: dout after a read, and the addressed word after a write. In the
macro rst_n reaches launch only through the controller, and once the
replica bitline has started to fall the access ends whether launch has
cleared or not, so a read or a write that a reset cuts may still take
place. A reset outside an access changes neither dout nor the array.
Each cycle adds READ_ENERGY_PJ or WRITE_ENERGY_PJ
to the model's `energy_pj`. Without a parameter file the model takes the
typical corner's figures, and a build names a corner's file with
`-DSRAM16X16_CORNER="file"`.

The timed_model bench (scripts/timed_model.py, decks in
benches/timed_model/) makes these figures at each corner. The timing run
holds replica_timing, the predecoder and all 17 row drivers under the
d_cosim controller, with row 0 and the replica column cut from the drawn
array's extraction and the 16 data columns as loads. It reads word 0 and
then writes it. The column run holds columns 0 and 1 of the drawn array,
each with its precharge, write driver, sense amplifier and output latch
into 10 fF, and replays the timing run's pre_b, wden, sae, wordline and
data waveforms. The read energy is the timing run's plus 16 times a
column's, and the same for a write. No block run contains the top-level
hookup of sram_periphery. The bench then writes the corner's parameter
file, reads the model in Icarus with it, and reads word 0 on the whole
macro with every dout bit starting opposite.

The table comes from the CI run above (build/signoff/sram16x16/spec/timed_model).
Edges are in ns after the clock edge.

| Corner | Model access | Macro access | Error | Model launch, wordline, sae | Macro launch, wordline, sae | Model read energy | Macro read energy | Model write energy |
|---|---|---|---|---|---|---|---|---|
| tt | 1.571 ns | 1.565 ns | 0.38% | 0.474, 0.980, 1.333 | 0.474, 0.976, 1.327 | 2.591 pJ | 2.579 pJ | 2.089 pJ |
| ss | 2.538 ns | 2.528 ns | 0.41% | 0.747, 1.559, 2.133 | 0.746, 1.553, 2.123 | 1.996 pJ | 1.991 pJ | 1.429 pJ |
| ff | 1.130 ns | 1.128 ns | 0.15% | 0.341, 0.709, 0.967 | 0.342, 0.707, 0.964 | 3.428 pJ | 3.422 pJ | 3.174 pJ |
| sf | 2.019 ns | 2.008 ns | 0.53% | 0.590, 1.247, 1.706 | 0.586, 1.240, 1.697 | 2.038 pJ | 2.031 pJ | 1.594 pJ |
| fs | 2.010 ns | 2.001 ns | 0.44% | 0.598, 1.251, 1.704 | 0.596, 1.244, 1.695 | 2.124 pJ | 2.120 pJ | 1.641 pJ |

On the final array rwl rises within about 2 ps of the selected wordline
(read_cycle in the CI run above: 0.977 against 0.978 ns at tt and 1.549
against 1.552 ns at ss, -20 C). On the array before it was made final,
read from the waveforms of a timed_model run at commit a028803, sae rose
over 141 ps (tt) to 200 ps (ss) from 10 to 90% into its 16 amplifiers and
latches, the block runs reproduced that edge (140 and 200 ps), and the
falling dout bits came last, 52 ps after the rising ones at tt and 84 ps
at ss, so they set SAE_TO_DOUT_NS.

The planted fault periphery_timing_slip swaps sae and cycle_done in the
port list of the timing block's instance in sram_periphery, which hangs
the 16 sense amplifiers and output latches on the small cycle_done
inverter. In the CI run the macro read then took 2.339 ns at tt, 3.837 ns
at ss, 1.645 ns at ff, 2.966 ns at sf and 2.983 ns at fs while the model
did not move, and model_agreement failed at all five corners. The fault
detector_pullup_length, a 1.30 um long pull-up in rbl_detector, is in a
block that the timing run holds, so it moves the model with the macro:
on a copy of commit dee74de the model's access at tt went from 1.565 to
2.138 ns and the macro's from 1.560 to 2.135 ns. bitline_floor catches
it in one read_cycle run.

The reset_cut bench (scripts/reset_cut.py, benches/reset_cut/) holds the
model to the macro after a reset inside an access. It runs the whole
macro at tt from the half_inverse pattern with dout holding 0x5555. In a
read of word 0 (0xAAAA) rst_n falls at its pin 0.85 ns after the clk pin,
and in a write of 0x5555 over word 15 (0xAAAA) 0.75 ns after it. The
model runs in Icarus with its typical figures and the same pin times. The
row counts the dout bits late in the read and the array's bits at the end
that the model gives as 0 or 1 where the transistors differ or sit
between levels. On transistors both accesses finish, dout takes 0xAAAA
and word 15 takes 0x5555, and the model gives both as unknown (design
notes, Timed model after a reset inside an access).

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
gets one line from the controller at each of the run's 65 clock edges (the
reset edge and 64 cycles), so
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
| `make rules` | Measures LU.a, LU.b and the wide-metal spacing rules on that GDS (layout/rules.py) |
| `make compare` | read_cycle and bitline_split on the schematic and the extracted array, side by side |
| `make crossings` | Each block's shortest bench at the supply and temperature crossings, table in the design notes (Crossings) |
| `make plots` | The datasheet's plots in doc/plots, from fresh runs under build/plots |
| `make datasheet-runs` | The datasheet's read cycle and leakage table at the corners and the library conditions |
| `make generate` | The generated netlist, cell states and stimulus |
| `make controller_bench` | The controller's bench in Icarus, log in build/controller_bench.log |
| `make controller_reset` | The controller's reset test in Icarus, log in build/controller_reset.log |
| `make flow` | The controller through the stock OpenROAD flow on ihp-sg13g2, into build/flow |
| `make controller-stage` | The flow, then the controller stage netlist from its result and the stage table from runs at every bench point |

## Drawn array

The bit cell is 3.52 by 1.27 um (4.47 um2), drawn by layout/sram_bitcell.py
with klayout.db. It is a point-symmetric thin cell with the device sizes of
spice/sram_halfcell.spice and no tie of its own. The kit's own cell is
2.81 by 1.07 um (3.01 um2), also with 0.13 um devices. layout/sram_array.py
places 16 rows of 16 cells with the replica column at the left, between
where the row drivers will sit and column 0, and a dummy row at the bottom.
Rows are mirrored in pairs so that neighbours share their supply and
bitline contacts, and rows 8 to 15 start on the bitline edge, 0.51 um above
row 7, so that bl and blb each get seven shared contacts and two of their
own. rwl enters at the left edge at the dummy row, crosses 32 dummy
devices (0.185 um wide, no contact to any bitline, source and drain on
vdd) and turns up the replica column to its four cells. Substrate and
N-well ties sit in the rows above row 15 and in the dummy row and tie row
below row 0. A prBoundary keeps every shape at least half its layer's space
rule inside, so a neighbour can abut without spacing of its own.

| Ports | Layer | Where |
|---|---|---|
| wl0 to wl15, rwl | Metal3 | left edge, one a row, rwl at the dummy row |
| bl0 to bl15, blb0 to blb15, rbl | Metal2 | bottom edge, at the column pitch, rbl in the replica column |
| vdd | Metal3 strap | across the top, to both side edges |
| vss | Metal1 strap | across the bottom, to both side edges, and a strap across the top |

The array measures 60.62 by 24.06 um (1,458.5 um2 inside its boundary,
against 2,272.9 um2 before) and passes signoff's drc, lvs and pex
(`signoff run signoff/sram_array.toml`). layout/rules.py gives LU.a 10.67 um
and LU.b 11.36 um against 20 um. On the extracted array at tt
(scripts/array_loads.py), the bitlines carry 11.62 to 11.68 fF with blb
within 0.29% of bl in every column, and rwl carries 30.99 fF against 29.75
to 32.41 fF on the data wordlines, within 4.4% of each. The picture below
is written by scripts/plot_layout.py.

![The drawn array](doc/plots/sram_array_layout.png)

## Controller

rtl/sram_ctrl.sv goes through the stock OpenROAD flow on ihp-sg13g2 by one
script, flow/run.sh (`make flow`). The flow loads the slow (1.08 V, 125 C)
and fast (1.32 V, -40 C) libraries together, times a 10 ns clock with 5%
early and late derates, and repairs timing once the clock tree is built and
propagated. flow/sram_ctrl.sdc gives the port budgets and their reasons:
the inputs leave the core's flops with 60% of the period used, cycle_done
may fall up to 7 ns after the edge, and every output must settle within
1 ns of it. The controller_flow bench prints the flow's figures:

| Figure | slow | fast |
|---|---|---|
| Worst setup or hold slack | 0.163 ns (setup) | 0.195 ns (hold) |
| Power at 100 MHz, the flow's default activity | 140 uW | 214 uW |

It routed with no violation. These come from `signoff sim
signoff/sram16x16.toml controller_flow --corner tt` at commit d09671b,
which also prints each input's setup and hold time at the pins (in the
datasheet), and the CI run above gave the same slacks.

In the macro benches the controller runs in d_cosim, and its delay comes
from the routed clk pin to launch pin path in transistors
(benches/controller_stage.sp), run at every point where a macro bench runs
by `make controller-stage`. The stage is 474 ps at tt and 747 ps at ss,
-20 C (benches/controller_stage.inc). The d_cosim delay is the stage less
the output bridge's half ramp and the launch net's RC, and the clock's
edges carry a point at mid-rail, so launch crosses mid-rail within 2 ps of
the stage in read_cycle at tt and ss (tests/cases/controller_launch_tt.sp
and controller_launch_ss.sp hold it within 10 ps).

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | One subcircuit a block. sram_array is generated by scripts/gen_array.py |
| layout/ | The array's drawing script (`make layout` writes build/layout/sram_array.gds) |
| rtl/ | The controller and its d_cosim wrapper |
| flow/ | The controller's flow script, its configuration and constraints |
| model/ | The timed model, timed by the timed_model bench |
| benches/ | ngspice decks, one a bench, with their includes, and the controller's Icarus benches with their runner |
| benches/measure/ | Measurements the benches use (access, split, SNM, mean minus 4 sigma, offset search and more) |
| benches/state/, benches/stimulus/ | Cell states and pin stimulus, generated by scripts/ |
| tests/ | `tests/run` and its cases, one ngspice deck or Python script each, and the planted faults |
| signoff/ | The two sign-off configurations, the locked limits and the pending list |
| doc/ | Design review, design notes and the layout picture (`make plots`) |
