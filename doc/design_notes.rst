Design notes
============

Each design failure met while building the macro, with its cause and fix.
Figures name the run that gave them.

Bitline split far above its target
----------------------------------

The plan aims for a nominal split of 150 to 250 mV at sense enable. The
first read at tt (bitline_split deck, plain ngspice, no mismatch) split the
bitlines by 980 mV with a minimum-size stand-in amplifier and by 796 mV with
the real sense_amp, and by 734 mV at ss, -20 C. The cause is the delay from
the detector to sae, about 240 ps through the four stages that drive 16
tails and isolation gates. The bitline falls at about 3 V/ns at tt, so that
delay alone is worth some 0.7 V of split, whatever k is. A large split is
no failure (the limit is a minimum of 80 mV) and costs about 0.5 pJ a read,
so we keep it for now. Ending the wordline at done instead of at the first
sae stage, or a faster sae tree, would bring it down.

Deck could not find sram_periphery under signoff
------------------------------------------------

The first signoff run of macro_corners stopped with "unknown subckt" for
xperiphery. signoff supplies only the listed leaf cells, and sram_periphery
is deliberately not listed so that a listed parent never hides a drawn
child. Every macro deck now includes spice/sram_periphery.spice itself.

Library path inside an included file
------------------------------------

ngspice reads an included file as it is, so a $ROOT written in
benches/controller.inc reached d_cosim unexpanded. d_cosim then printed
only that it could not load the library and held every output low, with no
ngspice error. Each deck now sets the library path as a parameter in its
own text, where $ROOT is replaced, and controller.inc reads the parameter.

Stale values in the measurement scripts
---------------------------------------

A ``let`` whose right-hand side names a missing vector fails and leaves the
old value in place. The first versions of the bit count and the wordline
peak took their lengths that way, so a missing input after a good call
gave the old, plausible answer. The tests caught both. Each script now
checks that its inputs exist before it reads their length.

In the function report, ``$stimulus.ngs`` was read as a variable named
stimulus.ngs, and vectors made before ``linearize`` were out of reach after
it. The report now takes the file name whole and linearizes first.

Macro transient speed
---------------------

With reltol=1e-4 one read of the macro took 27 s of transient time on top
of about 40 s of loading and operating point. reltol=1e-3 with gear
integration took 12 s for the same read, with the sae time within 10 ps
and the bitlines at sae within 12 mV (plain ngspice, tt, one read). Both
configurations now use reltol=1e-3.

Output latch input threshold
----------------------------

While the sense amplifier resolves, the node that ends high dips to about
half the supply (0.53 V at fs, 100 C with an 80 mV split, from the
amplifier's own runs). The output latch listens through an inverter on
each sense node and takes nothing while both are high, so an inverter that
tripped at mid-rail could see both sides low for a moment. The inverters
were skewed to trip near 0.4 vdd before any macro run showed a fault.

A DC sweep of a copy of the latch later put those inverters (0.50 um n,
0.20 um p) at 0.45 vdd at tt and 0.47 vdd at ss, -20 C, not 0.4 vdd. Once
the read wordline ended from done, the sense nodes no longer followed the
bitlines towards ground, and the node that ends high dipped only to
0.66 vdd at ss, -20 C and 0.63 vdd at ff, 1.32 V, -20 C (read_cycle). The
inverters became 0.50 and 0.50 um, which trip at 0.49 vdd at tt and at
ss, -20 C, for a quicker rise into the latch.

Write margin sweep in DC gave optimistic figures
------------------------------------------------

The first write_margin bench swept the wordline of 128 cells with ``.dc``.
When Newton failed at one cell's flip, ngspice restarted the point from
scratch and every cell still holding 1 fell into the written state. In one
draw 113 of 128 cells seemed to flip at the same wordline voltage, which
read as a mean of 340 mV and a sigma of 4.6 mV against a true 315 mV and
18.6 mV. A shared wordline node also let one flip kick its neighbours over.
Each cell now has its own wordline resistor, and the wordline is ramped over
200 ns in a transient with .ic holding the stored 1. On the same draw this
reads each flip 6.8 mV (plus or minus 0.6 mV) later than a clean DC sweep,
which errs on the safe side. A clean DC sweep with ngspice's restarts turned
off took 33 to 142 s a run, against 10 to 13 s for the ramp.

Operating point lost under mismatch
-----------------------------------

In the first full sign-off run, 8 of the 40 bitline_split runs (samples 1
at tt, 1, 4 and 6 at ss, 4 and 6 at sf, 2 and 7 at fs) gave no value within
their 5 minutes. Sample 1 at tt, rerun alone from its sign-off deck, was
still in true gmin stepping after dynamic gmin stepping had failed. The
others took about a minute each.

We first suspected nodes with no DC path but junction leakage, such as the
node between the two off devices of each write driver stack or the tail of
each sense amplifier while sae is low. rshunt=1e12 (1 Tohm from every node
to ground) let sample 1 at tt converge, but not sample 1 at ss, -20 C,
which needed rshunt=1e9. In the next full run with rshunt=1e9, samples 2,
3, 6, 7 and 8 at ss still failed, and three others had not converged when
the run was stopped. On sample 2 at ss, nodesets on the sense tails and
write driver nodes, nodesets instead of .ic on the cells, and gmin=1e-10
were all still stepping after two minutes, while the same deck with its .ic
lines removed converged in 60 s. The trouble is the operating point of the
whole macro with its 512 storage nodes held under mismatch, not one block.

bitline_split therefore starts from a stated idle state with ``uic``: the
cells from their state file, the bitlines and rbl at vdd, every wordline
low and its driver's input high (benches/state/idle.ic, generated with the
array). Every other node starts at 0 V and settles within the first
nanosecond, and launch rises at 2 ns. All 40 runs then gave a value, 520 to
760 mV, in 18 s of CPU each, and rshunt was taken out again. The split
bench keeps 10 minutes a run, because the runs stretch to 3 to 4 minutes
when seven share the machine. The other macro benches have no mismatch, or
(write_pulse) converged in every run, and keep their operating point.

Cell probes lost on the extracted array
---------------------------------------

Magic writes the drawn array flat, so the storage node that the schematic
calls ``xarray.xr0c0.q`` is ``xarray.xr0c0_q`` in the extracted netlist.
signoff renames such paths in the deck's own lines and in files that the
deck includes, but not in files that ``.control`` reads with ``source``.
The state check read each cell through such a file, found no vector and
voided every figure of the first extracted run of read_cycle. gen_array.py
now writes benches/state/cells_probe.inc, a top-level behavioural source
per cell (``cell_r0c0`` = q - qb) that the decks include, so the paths are
renamed and ``.control`` reads the same probe names on both views.

Extracted runs timed out
------------------------

The extracted array adds 5,590 capacitors, most of them between
neighbouring nets. With ngspice's default sparse solver, read_cycle at tt
on the extracted array (commit 8d416ad) took 306 s at 100 C and had not
finished within its 10 minutes at 27 C and -20 C, against 187 to 236 s for
the schematic with its estimated wires. The operating point was not the
trouble: alone, it converged in 20 s of analysis after dynamic gmin
stepping. The time went into factoring the denser matrix at every step.
The same sign-off deck at 27 C with ``.option klu`` added, run in plain
ngspice, finished in 103 s, 83 s of it in device evaluation. Both
configurations now use KLU. Nothing in the project runs a noise analysis,
which KLU does not support here.

Output latches started at their balance point
---------------------------------------------

The first idle current from read_cycle was 216 uA at tt (extracted, commit
3919a5d before the fix below), where the array alone leaks about 8 nA. The
operating point had left every output latch, which has no mismatch in
these runs, at its balance point. dout0 sat at 1.16 V, each output buffer
drew about 13 uA of crossbar current, and the latches drifted off only
near 1.9 ns. gen_array.py now also writes benches/state/outputs.ic, which
starts every output latch with dout low, and every macro deck includes it.
The same run then gave 0.022 uA. Access is measured on the second read, so
the starting value of dout does not set any figure.

Crossings
---------

Each corner ties its process to one supply and one temperature, so sign-off
never visits some points inside the specification's ranges. ``make
crossings`` runs the shortest bench of each block once at five of them: ff,
ss and sf at 1.08 V and 100 C, fs at 1.08 V and -20 C, and ff at 1.32 V
and -20 C (the last added with the rebuilt read timing, below). It calls
``signoff sim signoff/sram16x16.toml BENCH --corner C --at vdd=V --at
temp=T --out build/crossings/BENCH_C_T`` for each pair, at most ``-j`` at
once, and prints every figure with signoff's own verdict on its row. It
returns nonzero when any run leaves a figure missing. It is not part of
``make check``. The kit's resistors and capacitors have corners of their
own, which could cross with the MOS corners, but the macro uses no kit
resistor or capacitor (only sg13_lv_nmos and sg13_lv_pmos), so there is no
such crossing to run.

Two of these points are already sign-off points. The read_snm row runs
every corner at 1.08 V and both temperature ends, and the read_access row
runs ss at 100 C. The crossing runs include them anyway, so that every
block is seen at every crossing.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Samples
     - Why this bench
   * - Bit cell, read
     - read_snm
     - 4
     - 128 half-cell pairs a run with mean minus 4 sigma in the deck, 10 s a run
   * - Bit cell, write
     - write_margin
     - 4
     - 128 cells a run, the only writability bench on the cell alone
   * - Sense amplifier
     - sa_offset
     - 20
     - The row is a sigma over runs, so it keeps the row's 20 samples
   * - Read path
     - bitline_split
     - 8
     - One read on the extracted array without the controller, split at sae and the lowest bitline
   * - Write path
     - write_pulse
     - 2
     - The only bench of the write pulse against the cell flip. At 6 to 7 min a run here, it takes the fewest samples signoff allows
   * - Array
     - standby_leakage
     - none
     - The array with its drivers held idle, one transient
   * - Controller and macro
     - read_cycle
     - none
     - Two reads with the controller in d_cosim, the shortest bench with the controller

The table below comes from ``make crossings CORES=5`` at commit 404bf78,
with both read-path repairs below, KLU and the output latches' starting
state (run folders ``build/crossings/BENCH_C_T``, 14 minutes). Every run
is at 1.08 V, and signoff's status for each row with a limit reads "met on
the schematic". In the macro benches the periphery is schematic and the
array is extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ff, 100 C
     - ss, 100 C
     - sf, 100 C
     - fs, -20 C
   * - read_snm.snm_m4s_mv, worst of 4
     - at least 50 mV
     - 114.6
     - 179.8
     - 171.6
     - 171.6
   * - write_margin.wm_m4s_mv, worst of 4
     - at least 100 mV
     - 378.5
     - 279.4
     - 284.1
     - 304.8
   * - sa_offset.offset_mv, sigma of 20
     - at most 12 mV
     - 5.02
     - 4.77
     - 4.88
     - 4.65
   * - bitline_split.split_mv, worst of 8
     - at least 80 mV
     - 394.1
     - 368.4
     - 337.5
     - 446.0
   * - bitline_split.bitline_low_mv, range of 8
     - none
     - 24.3 to 44.5
     - 3.8 to 26.9
     - 39.9 to 76.8
     - -27.6 to -18.9
   * - write_pulse.write_slack_ps, worst of 2
     - at least 0 ps
     - 1094.5
     - 1534.8
     - 1288.4
     - 1124.7
   * - read_cycle.access_ns
     - at most 4 ns
     - 1.644
     - 2.273
     - 1.927
     - 1.909
   * - read_cycle rise and fall access, ns
     - none
     - 1.594, 1.644
     - 2.182, 2.273
     - 1.858, 1.927
     - 1.848, 1.909
   * - read_cycle.energy_pj
     - at most 4 pJ (tt only)
     - 2.197
     - 2.012
     - 2.076
     - 2.037
   * - standby_leakage.leakage_ua
     - at most 5 uA
     - 0.643
     - 0.0111
     - 0.0685
     - 0.0033

Every figure was measured and meets its limit. The read_energy row is set
at tt only, so its crossing values are given for comparison.

The first run, ``make crossings CORES=2`` at commit 9189504 (before the
repairs, with the sparse solver and no starting state for the output
latches), left ten figures missing for the two reasons below. Both went
away with the solver and the latch state, as the rerun shows.

**Operating point at fs, -20 C.** read_cycle and standby_leakage gave no
value within their 10 minutes. In both, dynamic gmin stepping failed and
true gmin stepping was still running when signoff stopped the run.
Sample 1 of write_pulse found its operating point only by source stepping
and its transient had not ended after 20 minutes. bitline_split, which
starts from the stated idle state with ``uic``, gave all 8 values. The
same read_cycle on the schematic array also failed both gmin methods, and
a copy of the extracted deck with ``.option rshunt=1e9`` converged in
about 5 minutes, so the trouble was the operating point and the matrix
solution of the whole macro rather than the extraction. On commit 3c6833e
(KLU, output latches started from outputs.ic, circuits not yet repaired)
the same read_cycle and standby_leakage runs converged by dynamic gmin
stepping within 2 minutes and gave 2.279 ns and 0.0033 uA (``signoff sim
... --corner fs --at vdd=1.08 --at temp=-20 --out build/xdiag/BENCH_fs``).

**Time step at ff, 100 C.** Sample 4 of write_margin stopped with
"Timestep too small" at 117.9 ns of the wordline ramp, at node xcell17.q.
A copy of that run's deck with reltol=1e-4 finished and read 379.0 mV. On
commit 3c6833e, with KLU and reltol still 1e-3, all four samples finished
and the worst read 378.5 mV (``build/xdiag/write_margin_ff``).

Fast and cold
~~~~~~~~~~~~~

ff at 1.32 V and -20 C, where the end of a read is fastest against the
write delay and the restore of the row stop, is the fifth crossing of
``make crossings`` since commit 2265190, and benches/controller_stage.inc
has its row (stage 323.1 ps). Every macro bench was run there once on the
rebuilt timing, without mismatch, by ``signoff sim signoff/sram16x16.toml
macro_function macro_corners read_cycle bitline_split standby_leakage
write_pulse access_hazard --corner ff --at temp=-20 --samples 0`` at
commit 745a5eb (run folders under build/fastcold2).

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures at ff, 1.32 V, -20 C
     - Row limit where one applies
   * - macro_function
     - 512 bits, unselected wordline peak 18 mV
     - 512 bits (the row is at tt)
   * - macro_corners
     - 128 bits, unselected wordline peak 14 mV
     - 128 bits
   * - read_cycle
     - access 1.049 ns (rise 1.025 ns), skew 2.31%, energy 3.297 pJ,
       lowest selected bitline 665 mV, replica share 36.3%, wordline
       down 101 ps after done, idle current 0.069 uA
     - access 4 ns, skew 15%, energy 4 pJ (at tt), floor 500 mV (at tt)
   * - bitline_split
     - split 604.3 mV, sense-node split 363.9 mV, lowest bitline 672.3 mV
     - 80 mV and 60 mV
   * - standby_leakage
     - 0.0223 uA
     - 5 uA (at 100 C)
   * - write_pulse
     - slack 665.5 ps, shortest pulse 752.8 ps, slowest flip 86.6 ps
     - 0 ps (at sf and ss)
   * - access_hazard
     - 192 bits, held dout movement 0.30%
     - 192 bits and 10%

Every bench ran and every figure meets the limit of its row. The same
command also ran macro_corners at 0.9 V for the stretch row, which is set
at tt; at ff, 0.9 V, -20 C it stopped because the stage table has no row
there, a point outside the specification's supply range.

Output latch fell late
----------------------

In read_cycle at ss, -20 C, the second read returns word 1 over word 0,
so every dout bit moves. dout1 rose 2.24 ns after the clock edge and dout0
fell at 2.66 ns, and the access row took the falling bit. The reset stack
pulled ``hold`` low within 60 ps of the sense inverter, but ``hold_b``
then rose only through the 0.15/0.30 um keeper pull-up, with a 10 to 90 %
time of 620 ps. Set had the same fault on ``hold``, which dout does not
see. Edge times in this note and the next are from copies of the
read_cycle runs below, run again in their folders with a ``write`` of the
timing nodes added, and count from the clock edge.

Each half of the latch now drives both nodes. The set stack still pulls
``hold_b`` low, and a minimum NAND of the same inputs (``sabf`` and sae)
turns on a 0.4 um pull-up on ``hold``. Reset is the mirror image. Only the
half that fires moves its NAND output, so in a single-latch testbench with
ideal sense-node ramps the latch draws 1 to 2 fJ more a read than before.
The pull-up comes one gate after the pull-down, so dout still falls about
90 ps after it rises at ss, within 4 % of the access. While sae is low
both NAND outputs are high and the pull-ups are off, so dout holds through
writes and ce-low cycles as before. macro_corners checks this after every
cycle.

Both repairs went in together, so the two notes share their runs. Before
is commit 6f0bf9a and after is commit 73dbde1, each run on the schematic
with its estimated wires as ``signoff sim signoff/sram16x16.toml
read_cycle --corner CORNER --schematic --at wire_scale=1`` into
build/before_read_CORNER and build/after_read_CORNER. tt is 1.2 V, 27 C
and ss is 1.08 V, -20 C.

.. list-table::
   :header-rows: 1

   * - read_cycle
     - tt before
     - tt after
     - ss before
     - ss after
   * - access_ns
     - 1.736
     - 1.415
     - 2.659
     - 2.251
   * - access_rise_ns
     - 1.423
     - 1.363
     - 2.236
     - 2.165
   * - access_fall_ns
     - 1.736
     - 1.415
     - 2.659
     - 2.251
   * - access_skew_pct
     - 18.1
     - 3.7
     - 15.9
     - 3.8

The read_access row also runs ss at 100 C. That run did not finish within
its 10 minutes in either commit, still in true gmin stepping, while three
runs shared the machine. A copy of the after run's deck, run alone to the
end in 15 minutes, gave access_ns 2.232, access_rise_ns 2.142 and
access_skew_pct 4.0. Those runs used the sparse solver. With KLU and the
output latches' starting state, the same point (ss, 1.08 V, 100 C, on the
extracted array) finished within the crossings run of commit 404bf78 and
gave 2.273 ns, rise and fall 4.0% apart.

Read wordline ended late and sae came late
------------------------------------------

In the same read the wordline was on for 1.08 ns and the selected
bitline reached ground. ``stop`` was taken from the first sae stage, two
gates after ``done``, so seven gates lay between ``done`` and the
wordline's fall (870 ps at ss). sae itself came four gates and 380 ps
after ``done``.

``stopb`` is now an AOI21 of ``done`` with ``web`` and of ``done_w``, so a
read ends at ``done`` and a write still ends at ``done_w``. The sense
enable is a NAND of ``done`` and ``web`` into one driver, the two stages
that the polarity allows, and the detector is twice as wide to drive the
NAND. At ss, -20 C this brought sae to 233 ps after ``done`` and the
wordline's fall to 660 ps after it, with the wordline on for 884 ps.

The five gates from ``done`` to the wordline's fall still take 420 ps at
tt and 660 ps at ss, while the selected bitline falls at about 2.5 V/ns
and 1.5 V/ns. The bitline therefore still ends within 25 mV of ground at
tt, ss, sf and fs, and 26 to 60 mV above it at ff (bitline_split, 8
samples each). The read energy did not fall. It is 2.51 pJ at tt against
2.50 pJ before, since the new latch adds about 25 fJ over 16 bits, and
the 2.3 pJ target is still missed. Ending the wordline sooner would need
the stop to reach the row drivers in fewer gates.

Note that the sense nodes lag their bitlines. The isolation device
passes a falling bitline slowly once it is a few hundred mV down, and it
is turning off as sae rises. At sae, ss, -20 C, bl0 was at 560 mV and its
sense node at 844 mV, so the amplifier saw 241 mV of the 513 mV split on
the bitlines (308 of 665 mV before). The split row measures the bitlines,
so a split at its 120 mV target would leave the amplifier about half of
that, still far above its 5 mV offset sigma.

With the stop at ``done``, a read's ``stopb`` can rise as soon as
``done`` falls at the end of the cycle, and ``wlen`` would open again if
``launch4`` were still high. ``done_w`` rises during a long read and holds
the stop, but at ff only 40 ps before ``done`` falls. In the waveform
copies at ss and tt, and in the tt copy switched by hand to ff, 1.32 V,
100 C, ``launch4`` fell 200, 130 and 90 ps before ``done``, and ``wlen``
stayed below 3 mV after launch fell.

The table takes read_cycle from the runs of the previous note and
bitline_split from the same commits, run as ``signoff sim
signoff/sram16x16.toml bitline_split --corner CORNER --schematic --at
wire_scale=1`` into build/before_split_CORNER and build/after_split_CORNER.
Split and lowest bitline are the worst of its 8 mismatch samples.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - ss before
     - ss after
   * - read_cycle access_ns
     - 1.736
     - 1.415
     - 2.659
     - 2.251
   * - read_cycle energy_pj
     - 2.497
     - 2.506
     - 1.923
     - 1.930
   * - bitline_split split_mv
     - 649.5
     - 450.9
     - 555.2
     - 364.4
   * - bitline_split bitline_low_mv
     - -23.0
     - -10.3
     - -27.8
     - -19.8

After the change the worst split at the other corners was 502.1 mV at ff,
336.3 mV at sf and 453.3 mV at fs (the same command with ``--corner
ff,sf,fs`` into build/after_split_rest), against the 120 mV target.

Operating point lost in the write pulse bench
---------------------------------------------

After the read-path repairs (commit 73dbde1), write_pulse at sf, -20 C
lost its operating point for some mismatch draws. Added periphery devices
move the draw of every later instance, so each sample number now names a
new draw. In ``signoff sim signoff/sram16x16.toml write_pulse --corner sf
--schematic --at wire_scale=1``, sample 1 went through both kinds of gmin
stepping into source stepping and was still there when its 20 minutes ran
out, sample 4 was
still in dynamic gmin stepping when stopped after 15 minutes, and samples
2 and 3 gave 1115 and 1154 ps. On a copy of sample 1's deck, neither
rshunt=1e12 nor nodesets on the output latches got through within four
minutes. This is the trouble that bitline_split met, so write_pulse also
starts from the idle state with ``uic`` now, and the copy of sample 1 then
finished in under five minutes.

In the first nanosecond, while the rest of the periphery settles from
0 V, the wordlines rose to at most 0.14 V and each cell's stored
difference dipped to about 0.58 V before it came back (sample 1 at sf).
The search for each flip therefore starts 1 ns into its cycle, where no
dip can pass for a flip. A cell that really flipped would still fail the
state check at the end.

With commit 086bd33, the same command with ``--corner sf,ss`` into
build/after_pulse gave a worst write slack of 1119 ps at sf (sample 2)
and 1354 ps at ss (sample 2). Samples 2 and 3 at sf came within 4 ps of
their values from the operating point.

Controller stage from one flop at the wrong temperature
-------------------------------------------------------

The d_cosim delay used to be sg13g2_dfrbpq_1's Liberty clock-to-output
delay at the library corner picked from vdd (372 ps below 1.14 V). It left
out the routed controller's clock tree and output buffer, and the slow
library is at 125 C while ss and sf run at -20 C. The controller now goes
through the stock flow (``make flow``), and scripts/controller_stage.py
takes the clk pin to launch pin path from the routed result: two
sg13g2_buf_4 of the clock tree, the launch flop and the sg13g2_buf_1 port
buffer, with each net's extracted wire, every other cell on those nets as
a kit cell, and the macro's launch input stage behind the pin. That path
runs in transistors at each point where a macro bench runs, and
benches/controller_stage.inc holds the results, which controller.inc
reads. At ss, -20 C the stage is 747.3 ps and at tt 474.1 ps
(``make controller-stage CORES=2``, table committed in 28d0248). Read
access at ss went from 2.28 ns to 2.48 ns at -20 C and 2.46 ns at 100 C
(``signoff sim signoff/sram16x16.toml read_cycle --corner ss --samples 0``
at commit 28d0248).

Port report read the wrong units and a missing call
---------------------------------------------------

The first flow run stopped in our final-report hook (flow/ports.tcl) at
``sta::cmd_scene_or_corner``, which this OpenROAD build does not have. The
hook now takes the Total row of ``report_power -corner``. Its first slacks
read 163036004 instead of 0.163 ns, because ``get_property ... slack``
already gives the session's unit and the hook converted it a second time.
flow_figures.py now also checks that the hook's worst slacks over both
corners equal the flow's own combined ones within 1 ps, and prints nan
otherwise.

Routed netlist changed with the thread count
--------------------------------------------

The same flow run on two threads and on one gave different netlists (the
launch port's buffer was output49 on one and output66 on the other), so the
stage netlist would have depended on the machine's settings. flow/run.sh
always runs the flow on one thread, and two runs then gave the same
6_final.v. It takes about 70 s.

Temperature in the stage lookup
-------------------------------

ngspice knows ``temper`` neither in ``.param`` nor through a ``.func``
argument (the lookup silently fell through to its default). In a model
parameter it works, but only once an analysis has set the temperature. A
check in ``.control`` that read the d_cosim delay before the run saw it at
27 C and stopped ss, -20 C as a point without a row. The table therefore
resolves process and supply with ``.param``, leaves two temperature slots
to the model line, and the check compares the run's ``.temp`` with the
slots' temperatures, which ``.csparam`` hands to ``.control``.

Launch in read_cycle crosses later than the stage
-------------------------------------------------

With the new table, the cosim test deck (tests/cases/controller_launch_ss.sp,
1 ps steps) puts launch 744.4 ps after the clock pin against a stage of
747.4 ps. In read_cycle at ss, -20 C (a copy of the run above with the
launch crossings measured, build/launch_ss) launch crossed mid-rail
756.9 ps after the clock edge of the first read and 775.2 ps after that of
the second. The adc bridge sees the clock's threshold only at a time
point, and the bench took its first point past mid-rail 12 ps and 30 ps
after the crossing, which is the whole excess. With the routed
controller's clock input (sg13g2_buf_4 and 7.7 fF of wire) on the clock
pin of that copy (build/launch_ss2), the bench took finer steps at the
edge and launch crossed at 757.7 ps and 759.0 ps. Neither change is in
the benches at that point.

The fix is a point at mid-rail on every edge of the benches' clock
(scripts/gen_stimulus.py writes the clock as a PWL of three points an
edge), which is a breakpoint, so the simulator lands on the crossing that
the bridge samples. With it, read_cycle's launch crossed 474.0 ps after
the edge at tt against a stage of 474.1 ps, and 745.5 ps at ss, -20 C
against 747.3 ps (both reads of a copy of each run, commit b5f0706,
build/launch_check_tt and build/launch_check_ss). The timed_model run at
ss put the macro read's launch at 745.5 ps too (build/tm_check, commit
7799abc).

Timed model runs that voided themselves
---------------------------------------

Three early timed_model runs at tt printed nan, each stopped by one of the
bench's own checks. In the first, the timing run read word 0 as its
complement (dout1 rose and dout0 stayed low) because its deck never
included the initial states of row 0's cells, so they started from their
balance point. The deck now includes them. In the second, the write's
energy window ended at its clock edge plus 10 ns, just past the end of a
32 ns run, and the integral refused the window. The timing and column runs
now go to 33 ns. In the third, ngspice stopped with "indexing a scalar" on
the one-cycle expectations that scripts/gen_stimulus.py wrote for the
macro read, because ``vector(1)`` is a scalar there. The model's two
stimuli now come without expectations, and the bench checks the word read
from the dout waveforms itself.

Controller launch moves with the time step
------------------------------------------

The d_cosim controller's clk to launch, with the stimulus and launch load
of the macro read, came out at 0.543 ns at ss with a 50 ps step cap and
at 0.528 ns with the 100 ps cap of the macro decks, which is what the
macro read itself gave (timed_model at ss into build/tm_c1, then the same
deck rerun by hand with the macro's step). At tt and ff the two caps
differed by about 12 ps too, in either direction. The d_cosim launch is
therefore good to about 15 ps only, and a comparison of the launch pin
with a controller stage figure should run at the macro decks' step. The
mid-rail clock breakpoint above removed this dependence.

timed_model voided at fs on a recovered operating point
-------------------------------------------------------

In the first CI run with the routed controller's stage (clean clone of
commit 99f1e46), timed_model printed nan at fs. Its macro read had met a
singular matrix at rbl in the operating point, which dynamic gmin
stepping then got past, and the read itself was right (1.951 ns). The
bench's log check took any warning that named a node as a failure, and
the check meant for an initial state on a missing node never matched,
because ngspice writes that warning as "Warning : IC on non-existent
node". The check now looks for that text and no longer for a singular
matrix, and tests/cases/timed_model_test.py holds both lines.

Sense amplifier noise estimate read wrong twice
-----------------------------------------------

The first sa_noise deck took ngspice's onoise_total, which came out near
158 V^2 for a spectrum that stays under 1 uV/rtHz, nearly all of it put
on the isolation devices. The deck now integrates the output spectrum
itself (0.62 mV at tt). Its gain was then taken at 1 kHz through 10 Meg
feeds, which gave 4.3 at ff and 2.5 at fs, because the latch's leakage
closes a slow positive loop when hot, and referred 2.5 mV to the input at
ff. The gain is now taken from the bitline pair at 100 MHz and the feeds
are 100k, which keeps the bitlines' kT/C above that loop. The estimate is
0.58 to 0.71 mV at the five corners (signoff sim sa_noise, commit
9e4298b), close to the kT/C of the bitline and sense node.

Drawn array
-----------

The bit cell is 3.52 by 1.27 um (4.47 um2), the same point-symmetric thin
cell as before with the substrate tie taken out. Each half stacks its vss
contact, pull-down, node contact, access device and bitline contact in one
0.50 um strip, with the pull-up in the N-well towards the centre and each
inverter's gate poly running across both devices to a contact at the cell
centre. The device sizes are those of spice/sram_halfcell.spice. The
replica column sits at the left, between the row drivers and column 0,
and the dummy row at the bottom carries rwl across 32 dummy devices and up
the replica column to rows 0 to 3. Substrate ties run under the bottom
vss strap and between the N-wells above row 15, and every column has an
N-well tie in the dummy row and one above row 15.

The figures below are from the array as merged, with the dummy devices at
0.185 um (below). Capacitance is every extracted capacitor on the net
summed (``signoff extract signoff/sram_array.toml``). Loads are the charge
that each port's source draws at tt, a bitline falling from 1.2 to 0.6 V
or a wordline rising from 0 to 1.2 V, one at a time with every other port
held and the cells holding the checkerboard (``python3
scripts/array_loads.py build/extracted/sram_array.spice``, which
tests/cases/array_loads_test.py runs on every CI run).

=====================================  ==========================================
Figure                                 Value
=====================================  ==========================================
Cell pitch and area                    3.52 x 1.27 um, 4.47 um2
Array inside its prBoundary            60.62 x 24.06 um, 1,458.5 um2
LU.a, farthest P+ from its well tie    10.670 um (``make rules``)
LU.b, farthest N+ from a tie           11.363 um (``make rules``)
Bitline capacitance                    9.03 to 9.10 fF, rbl 9.08 fF
Junctions on each bitline              16, 1.146 um2, 14.16 um
Data wordline capacitance              23.4 to 26.1 fF, rwl 23.7 fF
Load, bitlines                         11.62 to 11.68 fF, rbl 11.67 fF
Load, blb against bl                   -0.29% (columns 0 and 15), -0.14% inside
Load, data wordlines                   29.75 (wl7) to 32.41 fF (wl5)
Load, rwl                              30.99 fF, 4.4% under wl5
=====================================  ==========================================

The data wordlines spread by 9% among themselves. Rows 0, 7, 8 and 15 have
a neighbouring wordline on one side only and carry about 2.4 fF less than
the inner rows, which see two.

Thin cell a column pitch too narrow
-----------------------------------

With 0.105 um from the column edge to the pull-down strip (half of Act.b),
the pull-down gate's end cap (0.18 um, SG13G2 Layout Rules, section 5.8)
reaches 0.075 um past the edge. The neighbouring column's half is this half
turned about the edge's midpoint, so its access gate, at the same height
within 0.09 um, ends 0.225 um beyond the edge on the other side, 0.15 um
from our end cap against 0.18 um of Gat.b. No choice of heights clears
it, because both gates sit about 0.3 um from their own cell's edges. The
strip now starts 0.12 um from the edge, which widens the cell from 3.49 to
3.52 um.

Cell height off the drawing grid
--------------------------------

The first draw at 1.275 um put the wordline at 0.6375 um, and the first
DRC run failed Metal2, Metal3 and Via2 on the 5 nm grid, with Metal3
enclosure and width errors that came from the rounding. The cell is now
1.27 um high. The same run failed Metal1 and Metal2 area at the small tie
pieces at the corners and the dummy jumpers, and Metal1 notch in the
replica cell, where the new vdd tie of the complement node left a 0.145 um
notch in its own net; each piece was grown.

One bitline had a contact more
------------------------------

Sixteen rows mirrored in pairs meet at 17 contact edges, which alternate
between blb and bl, so blb got nine bitline contacts and bl eight, and the
two at the array's ends each served one cell with a whole diffusion. No end
diffusion on bl can balance that in the extraction, because Magic gives
junction area only to devices. Rows 8 to 15 now start on the bitline edge
(row 8 is mirrored where the pattern would have it upright), so rows 7 and
8 meet vss edge to bitline edge, 0.51 um apart (Act.b between their
contact squares). Each bitline then has seven shared contacts and two of
its own, and every bl and blb carries 16 junctions of 1.146 um2 and
14.16 um. The row drivers must leave the same 0.51 um between rows 7 and 8.

Outer bitlines light at the array's sides
-----------------------------------------

After that, blb15 came out at 8.85 fF against 9.13 fF on bl15 (3.1%), while
inner columns matched within 0.07%. Magic's Metal2 sees the neighbouring
column's vss pads under the shared vss line up to 8 um away (sidehalo), and
the last column has none. Pads and vias of the missing neighbour on both
outer vss lines bring blb15 within 0.3% of bl15. At first bl0 was 0.6%
heavier than blb0, from the replica cells' tall Metal3 landings beside it,
so only the four cells on rwl have them now (below).

rwl heavier than a data wordline
--------------------------------

The first full draw, with 16 dummy devices on vss and 16 on vdd and jumpers
like the cells', gave rwl 37.7 fF against 29.8 to 31.2 fF on wl0, wl7 and
wl15. The replica column's part, four cells with their pieces beside the
data wordlines' crossings and the line up to them, is about 8 fF of it.
The rail of a dummy device moves less than expected: one device of access
size took 0.346 fF from the ramp with source and drain on vss and 0.246 fF
on vdd (a single-device ngspice deck), so 16 devices move rwl by 1.6 fF
at most. These steps brought rwl to 29.9 fF:

- every dummy device on vdd, its gate contact stacked straight up to rwl
  (37.7 to 34.3 fF with the next step),
- no vdd strap in Metal3 beside rwl at the bottom edge, because vdd has its
  strap at the top,
- rwl's line up the replica column in Metal4, and the four cells on rwl
  with their piece in Metal4 on short Metal3 landings (32.7 to 31.5 fF),
- the dummy devices at 0.15 um, the Activ minimum, instead of the access
  device's 0.20 um (31.5 to 30.0 fF).

At 0.15 um, putting both devices of two columns on vss moved rwl by
-0.03 fF, because a vss device's wire to the column edge is lighter than a
vdd device's, so all of them stay on vdd.

Those steps were judged against wl0, wl7 and wl15 only, which are among the
light rows. Against every data wordline (scripts/array_loads.py), rwl at
29.9 fF was 7.7% under wl5 at 32.4 fF. The gate load moves about 1 fF per
um of dummy width in all, so 0.185 um puts rwl at 31.0 fF, in the middle
of the spread and within 4.4% of every data wordline.

Read edges on the final array
-----------------------------

read_cycle now prints the edges of its second read (word 1 after word 0,
so every bit moves), in ns after the clock edge and each at mid-rail
except rbl, which is taken where it falls through the detector's own
switching point. A copy of rbl_detector with its input on its output sits
at that point, and read_cycle reads it at the corner (detector_trip_mv). The
copy has its own supply, so it adds nothing to the energy. The share is
the replica's discharge (rwl up to the trip) over the selected wordline's
pulse. benches/measure/read_edges.ngs makes these figures and
tests/cases/read_edges_measure.sp holds it to known edges.

The first column is the array before it was made final (``signoff sim
signoff/sram16x16.toml read_cycle --corner tt`` at commit 22fe4ce). The
others are the final array, tt from make compare at commit a71f83a and ss
from ``signoff sim signoff/sram16x16.toml read_cycle --corner ss`` at
commit 6eab8bf, both extracted.

.. list-table::
   :header-rows: 1

   * - read_cycle
     - tt, before
     - tt
     - ss, -20 C
     - ss, 100 C
   * - rwl up
     - 0.918
     - 0.951
     - 1.515
     - 1.503
   * - Selected wordline up
     - 0.948
     - 0.951
     - 1.516
     - 1.504
   * - rbl at the detector's trip
     - 1.013
     - 1.072
     - 1.717
     - 1.709
   * - done
     - 1.083
     - 1.144
     - 1.838
     - 1.829
   * - sae
     - 1.237
     - 1.297
     - 2.072
     - 2.067
   * - Selected wordline down
     - 1.514
     - 1.579
     - 2.522
     - 2.515
   * - Access
     - 1.521
     - 1.577
     - 2.542
     - 2.542
   * - Detector trip, mV
     - 617
     - 617
     - 547
     - 553
   * - Replica share of the wordline pulse, %
     - 16.7
     - 19.3
     - 20.1
     - 20.4
   * - Wordline down after done, ps
     - 430
     - 435
     - 684
     - 686
   * - Lowest selected bitline, mV
     - 35.4
     - 29.6
     - 18.3
     - 48.5
   * - Read energy, pJ
     - 2.562
     - 2.625
     - 2.023
     - 2.061

rwl now rises with the selected wordline instead of 30 to 40 ps ahead of
it, and the replica column's heavier rwl and rbl (31.0 and 11.7 fF against
9.6 and 10.1 fF before) slow the replica's discharge from 95 to 121 ps at
tt and to 202 ps at ss. Access grows by 56 ps at tt and by about 90 ps at
ss (2.45 ns before, the CI run of commit 1f97796). Gate delays still set
four fifths of the wordline pulse, and the wordline still falls about
0.7 ns after done at ss, which is what the read timing step rebuilds.

Run cost of the macro benches
-----------------------------

CI's simulation time is almost all transistor evaluation. In a copy of
read_cycle's sign-off deck at tt (extracted array, commit 0e6096d, run with
``rusage all`` after the transient), 46.0 of 53.2 s of analysis went into
loading the matrix, that is, into evaluating the PSP103 devices, at 17.6 ms
a Newton iteration for 8,952 equations. Factoring took 4.5 s. Before the
analysis ngspice spends about 9 s reading the deck, because every instance
of the kit's sg13_lv_nmos and sg13_lv_pmos expands the kit's parameter file
(343,681 lines for the macro). A run therefore costs what its Newton
iterations cost, and a setting can only make it cheaper by taking fewer
steps or fewer iterations a step.

In the decks with the controller three things set the step count:

- ngspice lowers trtol from 7 to 1 for the whole circuit when XSPICE
  devices are present ("Reducing trtol to 1 for xspice 'A' devices" in
  every log), so the truncation error limits the step seven times more
  tightly than in bitline_split and write_pulse, which have no controller.
  These decks reject 12 to 22% of their steps (110 of 898 in read_cycle
  and 885 of 4,009 in macro_corners at tt), against under 2% without the
  controller (3 of 198 in bitline_split and 5 of 1,772 in write_pulse at
  ss).
- The step cap. Between its reads read_cycle stepped at its 100 ps cap,
  10 points a nanosecond, while each read took about 150 points.
- The clock edges. In macro_corners at tt each 10 ns cycle took about 147
  points in the 3.25 ns after its rising edge, 18 around its falling edge
  and 19 elsewhere.

The operating point of a deck with the controller takes 10 s at tt and 21
to 22 s at ss in dynamic gmin stepping.

Each trial changed one setting in a copy of a sign-off deck of commit
0e6096d and ran it in plain ngspice beside the unchanged copy, at tt and
at ss, -20 C, without mismatch. The timed model's trials ran through
``signoff sim`` in copies of the project with the setting in its decks. The iteration counts are exact. The run
times are not, because many trials shared the machine. A change was kept
only where every figure that the bench prints stayed within the spread
that reltol=5e-4 or a 1% longer step cap gives on the same deck. On
read_cycle that spread is 4.4 ps (tt) and 6.4 ps (ss) in access, 0.55 and
1.0 mV in the lowest bitline and 0.003 pJ in energy, and on macro_corners
1.20 mV (tt) and 0.52 mV (ss) in the unselected wordline's peak. The first
four rows were tried on the array as it was first made final, and their
figures are those that their commits give.

.. list-table::
   :header-rows: 1

   * - Trial
     - Bench
     - Newton iterations, share of before
     - Figures
     - Kept
   * - The 256 cell probes saved as node names instead of behavioural sources (8eabe68)
     - read_cycle, bitline_split, macro_corners
     - the same steps
     - the same
     - yes
   * - Operating point straight to gmin stepping (``.option noopiter``, d4c0e85)
     - read_cycle, timed_model
     - about 100 failing iterations fewer a run
     - the same
     - yes
   * - Step cap 1 ns in macro_corners and both leakage benches, 500 ps in the timed model's macro read, 100 ps in its column run (5e179a8)
     - those benches
     - not given
     - within the spread above
     - yes
   * - Step cap 1 ns in macro_function, with the rows above (3214828)
     - macro_function
     - 0.87 (tt), 0.90 (ss)
     - 512 bits, unselected wordline peak 0.002 and 0.07 mV apart
     - yes
   * - trtol held at 7, 4 or 2 for the XSPICE devices (``xtrtol``)
     - read_cycle
     - 0.74, 0.79, 0.88 (tt)
     - access 33, 17 and 6.1 ps later at tt, 61, 31 and 8.1 ps at ss
     - no
   * - chgtol=1e-13
     - read_cycle
     - 0.71 (tt), 0.69 (ss)
     - access 35 and 86 ps later
     - no
   * - vntol=1e-5, or itl4 at 20 or 40
     - read_cycle
     - 1.00
     - the same
     - no, nothing saved
   * - Step cap 200 ps, 500 ps or 1 ns instead of 100 ps
     - read_cycle
     - 0.89, 0.82, 0.78 (tt)
     - at 500 ps access within 0.4 ps, lowest bitline within 0.7 mV and energy within 0.0012 pJ at both corners; at 1 ns access_skew_pct 0.043 points lower at tt, where reltol=5e-4 moves it 0.005
     - 500 ps
   * - Trapezoidal integration
     - read_cycle
     - 0.90 (tt), 0.83 (ss)
     - access 1.0 and 6.3 ps earlier, lowest bitline 1.8 and 2.3 mV higher
     - no
   * - Trapezoidal integration
     - macro_corners
     - 0.80 (tt), 0.75 (ss)
     - 128 bits, unselected wordline peak 1.17 mV (tt) and 0.30 mV (ss) higher, where reltol=5e-4 moves it 1.20 and 0.52 mV higher
     - yes
   * - Trapezoidal integration
     - macro_function
     - 0.80 (tt), 0.75 (ss)
     - 512 bits, unselected wordline peak 1.06 mV (tt) and 0.15 mV (ss) higher, where reltol=5e-4 moves it 0.46 and 0.29 mV
     - no
   * - Trapezoidal integration
     - timed_model
     - not counted, about 0.9 of the run time
     - macro read energy 0.0038 pJ higher at tt, where reltol=5e-4 moves it 0.0001 pJ
     - no
   * - The clock's falling edge without its mid-rail point
     - read_cycle, macro_corners
     - 1.00, 0.99 (tt)
     - the same
     - no, nothing saved
   * - The idle state file and ``uic`` instead of the operating point
     - read_cycle
     - 0.95 (tt) and 0.83 (ss) of the analysis time
     - edges within 0.5 ps, but idle current 0.250 against 0.023 uA at tt and 0.206 against 0.0011 uA at ss
     - no
   * - The idle state as nodesets for the operating point
     - read_cycle
     - 116 against 211 iterations outside the transient at ss, with gmin stepping as long as before
     - the same
     - no, nothing saved
   * - Step cap 100, 200 or 500 ps instead of 50 ps
     - write_pulse (ss, sample 1)
     - 0.77, 0.71, 0.68
     - shortest pulse 43, 61 and 61 ps longer, where reltol=5e-4 moves it 0.6 ps
     - no
   * - trtol=1 with caps of 50, 200 or 500 ps
     - write_pulse (ss, sample 1)
     - 1.47, 1.38, 1.34
     - shortest pulse 15 ps shorter at every cap
     - no
   * - Trapezoidal integration
     - write_pulse and bitline_split (ss, sample 1)
     - 1.01, 0.99
     - shortest pulse 24 ps shorter
     - no
   * - Step cap 100 or 200 ps instead of 50 ps
     - bitline_split (ss, sample 1)
     - 0.87, 0.84
     - lowest bitline 4.0 and 4.2 mV lower, where reltol=5e-4 moves it 0.5 mV
     - no
   * - Step cap 5, 10 or 20 ps instead of the 1 ps that tstep sets
     - the timed model's controller stage
     - 0.23, 0.13, 0.08 (tt)
     - stage 0.96, 3.6 and 10.9 ps longer at tt (0.96, 3.5 and 4.5 ps with trtol=1), where reltol=5e-4 moves it 0.004 ps
     - no
   * - Launch falling at 4.5 instead of 6 ns and the run ending at 5.5 instead of 8 ns, on commit 036ce44 (62e9274)
     - bitline_split (ss, sample 1, and the whole bench)
     - not counted, 0.82 of the run time (median of three runs of each, side by side)
     - split_mv and sense_split_mv the same in all 40 runs; bitline_low_mv, which no row judges, within 0.82 mV at ff and fs, 100 C
     - yes
   * - Trapezoidal integration and a 1 ns step cap instead of gear and 500 ps, in the new reset_cut deck
     - reset_cut (tt)
     - not counted, 109 against 124 s of user time in one run each
     - the same words, every edge of the two accesses within 8 ps
     - yes
   * - Writes every 6 instead of 10 ns (launch high 4 ns, address and data 1 ns after launch falls) and the run ending at 49 instead of 80 ns, on commit 62e9274
     - write_pulse (the whole bench, 8 runs)
     - not compared side by side (the 8 runs took 1,550 s of user time)
     - write_slack_ps within 0.1 ps at sf, sample 1 (the row's worst), but the mean flip time 0.5 to 0.9 ps shorter at sf and 6 to 11 ps shorter at ss, where reltol=5e-4 moves the pulse 0.6 ps
     - no

Copies of macro_corners at ss, -20 C with gear and with trap were plotted
over each other from 110 to 146 ns, two writes and a read (clk, launch,
cycle_done, wl0, wl5, rwl, rbl, bl0, blb0, done, sae and dout0). Every
edge lies on its twin. On the held dout0 a write's end kicks a spike of
about 20 uV with gear and 24 uV with trap, which then rings by a few
microvolts for some 0.3 ns where gear settles at once.

In the CI run of commit 4b121c5, which has the two kept changes, trap
left every corner of macro_corners at 128 bits and moved the unselected
wordline's peak against the CI run of 0e6096d by +1.18 mV at tt, +0.30 mV
at ss, +0.16 mV at ff, +0.17 mV at sf, +1.83 mV at fs and -0.36 mV at tt,
0.9 V. The spread of reltol=5e-4 was measured at tt and ss only. The
simulation total came out at 95.1 minutes against 116.5 for 1f97796 and
104.5 for 0e6096d, three CI runs one after the other on the same 8 cores
(README, Run time). That is 0.82 of 1f97796's total, short of the aim of
0.7. What is left is device evaluation at the accuracy that every other
trial above moved: the decks' steps are set by the truncation error or by
their caps, and each looser setting shifted an edge or a level by more
than the spread. The parse of the kit's device wrapper, about 9 s in each
of the 70 runs that hold the whole array, is the kit's and was not changed.

Read wordline ended by gate delays
----------------------------------

On the final array the replica's own discharge was a fifth of the read
wordline pulse (20.1% at ss, -20 C), the wordline fell 684 ps after done
and the selected bitline reached 18 mV at ss and 30 mV at tt (Read edges
on the final array). done drove the sae gate, the stop gate and the write
delay, and the wordline's end went through five gates after done (stop
gate, row-enable NAND, wlen driver, the row NAND's 0.5 um pull-up and the
wordline inverter). Gate delays, not the replica, set most of the pulse,
and the bitlines swung to ground.

done now drives three gates: the sae NAND, a row stop gate and a small
buffer. The row stop (row_stop_b, done and not write, or done_w) goes
straight to a fourth input of every row driver, next to the output, so a
read ends three gates after done (the stop gate, the row NAND4's 2 um
pull-up and the wordline inverter's 3 um pull-down). wlen now only starts
the wordline, through inverters that keep it six gates from launch as
before, so the address margin at the row gate is unchanged (the predecoded
lines settle 188 ps ahead of wlen at ss, -20 C). The write delay chain and
the small stop gate that drives wden and cycle_done hang on the done
buffer. The detector grew to 1.5 and 3 um for its load of about 11 um of
gate. The sense amplifier's latch pull-ups went from 3.0 to 2.0 um and its
tail from 3 to 2 um, which takes charge off the sense nodes and off sae. The output latch's input inverters went from 0.5 and 0.2 um
to 0.5 and 0.5 um (see Output latch input threshold), its NAND gates from
0.15 to 0.3 um, its pull-ups from 0.4 to 0.8 um and its buffer from 0.8
and 1.6 to 1.2 and 2.4 um.

Edges of the second read of read_cycle in ns after the clock edge, each
at mid-rail except rbl at the detector's trip, from ``signoff run
signoff/sram16x16.toml`` in the checkout at commit 745a5eb (tt and ss) and
from ``signoff sim signoff/sram16x16.toml read_cycle --corner ff --at
temp=-20 --samples 0`` at the same commit (ff):

.. list-table::
   :header-rows: 1

   * - read_cycle
     - tt
     - ss, -20 C
     - ss, 100 C
     - ff, 1.32 V, -20 C
   * - rwl up
     - 0.977
     - 1.549
     - 1.546
     - 0.662
   * - Selected wordline up
     - 0.978
     - 1.552
     - 1.548
     - 0.663
   * - rbl at the detector's trip
     - 1.106
     - 1.764
     - 1.764
     - 0.747
   * - done
     - 1.179
     - 1.888
     - 1.887
     - 0.795
   * - sae
     - 1.327
     - 2.121
     - 2.121
     - 0.896
   * - Selected wordline down
     - 1.328
     - 2.119
     - 2.120
     - 0.895
   * - Access, rise and fall
     - 1.524, 1.562
     - 2.453, 2.512
     - 2.448, 2.510
     - 1.025, 1.049
   * - Replica share of the wordline pulse, %
     - 36.9
     - 37.8
     - 38.1
     - 36.3
   * - Wordline down after done, ps
     - 148
     - 232
     - 233
     - 101
   * - Lowest selected bitline, mV
     - 600
     - 535
     - 564
     - 665
   * - Read energy, pJ
     - 2.605
     - 2.006
     - 2.041
     - 3.297

The wordline now falls with sae (1 ps apart at ss, -20 C), so the
bitlines stop moving as the amplifier fires. The selected bitline stops
above 0.5 V at every corner instead of near ground, and the read energy at
tt fell from 2.63 to 2.61 pJ. Access at ss went from 2.54 to 2.51 ns.

bitline_split without mismatch gives the splits at sae before and after,
the first from a copy of commit a3a84b0 with the new bitline_split deck,
which prints the sense-node split, and the second at commit c5c148b
(``signoff sim signoff/sram16x16.toml bitline_split --samples 0``):

.. list-table::
   :header-rows: 1

   * - bitline_split, no mismatch
     - tt, before
     - tt, after
     - ss, -20 C, before
     - ss, -20 C, after
   * - Bitline split at sae, mV
     - 621.5
     - 549.5
     - 552.8
     - 515.0
   * - Sense-node split at sae, mV
     - 309.4
     - 333.1
     - 272.6
     - 296.8
   * - Lowest selected bitline, mV
     - 22.4
     - 611.7
     - 17.7
     - 526.8

The bitlines now stop where the sense nodes can follow them, so less of
their split is lost behind the isolation devices.

We looked at the second read's waveforms at ss, -20 C and at ff, 1.32 V,
-20 C (copies of those runs with a ``write`` of the timing nets, the
sense nodes and the output latch's nodes of column 0). At ss, sae rises
233 ps after done and 1 ps after the wordline's fall, sa0 falls through
mid-rail 83 ps after sae and dout0 falls 391 ps after it through the
latch's reset inverter, NAND, pull-up and buffer, which sets access. bl0
stops at 0.54 V and blb0 dips from 1.12 to 1.02 V as the latch kicks back
through the isolation device. The node that ends high (sab0) dips to
0.72 V (0.66 vdd). The predecoded lines of the old and new address settle
at 1.04 and 1.07 ns, 188 ps before wlen rises, and the old row stays below
11 mV. At the end of the cycle wlen falls 1.74 ns before row_stop_b is
restored, so the row cannot open again. At ff, 1.32 V, -20 C the wordline
falls 101 ps after done and with sae, bl0 stops at 0.67 V, sab0 dips to
0.83 V (0.63 vdd) and dout0 falls 153 ps after sae. The predecoded lines
settle 79 ps ahead of wlen there, the smallest margin seen, and the old
row stays below 19 mV. done falls only 5 ps after wlen at the end of that
cycle, but row_stop_b is restored 0.82 ns later, so the row stays shut.

The sense-node split is taken where sae crosses half the supply, the
instant at which bitline_split already takes the bitline split. There the
isolation device's gate is within about a threshold of its source on the
side that stays high, and on the side that falls its source is lower
still, so both devices have stopped passing the bitlines to the sense
nodes. The latch's tail is on by then, so the figure includes the first
few tens of picoseconds of regeneration. Without mismatch (``signoff sim
signoff/sram16x16.toml bitline_split --samples 0`` at commit c5c148b) the
sense nodes were 333, 297, 338, 296 and 298 mV apart at tt, ss, ff, sf and
fs, 1.14 from largest to smallest, against bitline splits of 450 to
549 mV. The isolation device cannot pass a bitline below about 0.8 V at
ss (the sense node trails by 41 ps at 1.0 V and 73 ps at 0.8 V, then
stops), which is what holds the sense-node split so even across corners. With mismatch the sense_split row's worst sample was
255.2 mV (sf, sample 5) in the same signoff run, and the bitline_split row's
360.7 mV (the same sample).

Targets
~~~~~~~

The targets of this step (architecture, Budgets), at ss, -20 C unless
named, with the best figure reached and the attempts that were run. Each
attempt is ``signoff sim signoff/sram16x16.toml read_cycle`` at tt and at
ss, -20 C on a copy of the working tree between commits a3a84b0 and
f5dec4f, with the sizes named.

.. list-table::
   :header-rows: 1

   * - Target
     - Kept design
     - Status
   * - Replica discharge at least 40% of the wordline pulse
     - 37.8%
     - Missed after seven attempts, best 38.3% (attempt 3)
   * - Wordline down within 150 ps of done
     - 232 ps (148 ps at tt)
     - Missed after seven attempts, best 217 ps (attempt 6)
   * - Lowest selected bitline in a read at least 0.5 V at tt
     - 600 mV
     - Met, and held by the own row bitline_floor
   * - Read energy 2.0 pJ at tt
     - 2.61 pJ
     - Missed after seven attempts, best 2.50 pJ (attempt 5, whose
       offset sigma was 6.1 mV at ff against the 6 mV target)
   * - Access 2.3 ns at ss
     - 2.51 ns
     - Missed, best 2.39 ns with an output latch that was not kept
       (Output latch driven from the sense nodes)
   * - Sense-node split without mismatch, largest over smallest
     - 1.14
     - Met
   * - Sense-amplifier offset sigma 6 mV at every corner, real latch load
     - 5.40 mV at ff
     - Met

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Wordline down after done, ps
     - Share, %
     - Access, ns
     - Lowest bitline at tt, mV
     - Energy at tt, pJ
   * - 1
     - Row enable as one gate, wlen = NOR(launch5b, done and (not write or done_w)), 6 um series pull-ups
     - 319
     - 30.7
     - 2.741
     - 450
     - 2.551
   * - 2
     - Row stop into a NAND4 in each row driver, wlen from inverters, done buffer
     - 259
     - 36.6
     - 2.499
     - 585
     - 2.694
   * - 3
     - 2 plus a 4 and 3 um wordline inverter, 2.5 um stop pull-up, 7 and 10 um row stop
     - 224
     - 38.3
     - 2.572
     - 629
     - 2.777
   * - 4
     - 2 plus a 3 and 2.5 um wordline inverter, 1.5 um NAND4 stack, 2 um stop pull-up, 7 and 10 um row stop, 2 um tail
     - 232
     - 37.9
     - 2.529
     - 619
     - 2.689
   * - 5
     - 4 plus a 3.0 and 2.0 um latch in the sense amplifier
     - 231
     - 37.6
     - 2.503
     - 586
     - 2.498
   * - 6
     - 5 with the latch of attempt f below, a 3.5 and 3 um wordline inverter, 1.8 um NAND4 stack, 2.5 um stop pull-up, 10 and 14 um row stop
     - 217
     - 36.7
     - 2.394
     - 620
     - 2.640
   * - 7 (kept)
     - 5 with the latch pull-downs back at 4 um
     - 232
     - 37.8
     - 2.512
     - 600
     - 2.605

Attempt 5's smaller latch left the amplifier's offset sigma at 6.1 mV at
ff on the output latch's load (sa_offset in ``signoff run`` at commit
dee74de), over the 6 mV target, and pull-downs of 4 um brought it to
5.4 mV for 0.11 pJ at tt, so attempt 7 was kept. Attempt 3 moved the
share up by loading the row NAND, so the wordline rose 53 ps later and
access grew. Attempt 6 shortened the pulse but also the
replica's discharge, because rwl rose faster. Each stage from done to the
wordline costs 67 to 86 ps at ss, -20 C (done to row_stop_b 86 ps, to wlb
78 ps, to the wordline 67 ps), with 17 row drivers on the stop net and
31 fF on the wordline, so the three stages come to about 230 ps and no
sizing of these three gates reached 150 ps. With that fall, a 40% share
needs a replica discharge of about 240 ps, which would add about 30 ps to
access. The energy is spread over the bitline and sense-node restore
(0.75 pJ), sae (0.41 pJ), the output latches with their 10 fF loads
(0.49 pJ), the row drivers (0.17 pJ) and the rest of the timing block
(0.5 pJ) and the sense amplifiers (0.23 pJ), from a copy of the tt run
of attempt 5 with latch f below (2.57 pJ in all), with each group of
blocks on its own supply. 2.0 pJ would need a smaller latch and sae load than the offset
and access targets allow.

Output latch driven from the sense nodes
----------------------------------------

The output latch takes about 300 ps of the 2.5 ns access at ss, because a
falling dout goes through four stages (reset inverter, NAND, pull-up,
buffer) and a rising one through three. Four faster latches were built and
dropped. Each was run in read_cycle at ss, -20 C, in access_hazard at ff,
1.32 V, -20 C, and in sa_offset at tt twice, with the latch started
holding 0 and holding 1 (copies of the working tree of attempt 5 above).

.. list-table::
   :header-rows: 1

   * - Latch
     - Access at ss, ns
     - Held dout movement at ff, % of vdd
     - Mean offset holding 0 and 1, mV
   * - f: dout as the latch node, pulled up straight by a PMOS on the falling sense node and an enable, down through the inverter and an enable
     - 2.398
     - 8.41 (5.67 at ss)
     - -2.91, 4.72
   * - p: f with the pull-down as one NMOS from a NOR of the sense node and the local inverse of sae
     - 2.428
     - 6.21
     - -2.26, 2.73
   * - q: p with the data device next to dout and the enable at the rail
     - 2.435
     - 10.87
     - -0.74, 3.51
   * - r: dout pulled down and up by single devices from NORs of each sense node and the inverse of sae, and an inverter
     - 2.454
     - 10.67
     - -0.60, -0.62
   * - Kept: inverters on both sense nodes, set and reset stacks on an inner latch, and a buffer
     - 2.503
     - 0.31
     - -0.16, -0.20

In f, p and q the sense node drives a PMOS gate whose drain is dout or its
complement, so the gate's capacitance and the charge on the stack's inner
node depend on the held value, and the amplifier's offset moved with the
bit that the latch held. The inner nodes of the stacks also shared their
charge with dout when the enable turned on, which moved a held bit by
69 mV at ff. In r the node that ends high dips to 0.68 vdd at ff while
the amplifier resolves, which half opens the NOR of that side and pulls
the held dout through its single driver. In the kept latch the sense nodes
see only two equal inverters and dout comes from a buffer, so neither the
offset nor a held bit moves.

Amplifier benches on an ideal load
----------------------------------

sa_offset and sa_noise loaded the amplifier with 2 fF capacitors, and
bitline_split and standby_leakage tied addr_l, din_l and we_l straight to
0 V sources. sa_offset and sa_noise now drive the output latch by name
with the 10 fF pin load. The offset search still holds each bitline at its
level through 500 Ohm, now from the operating point on, so the sense nodes
carry the whole split, settled, when sae rises, and the locked row still
measures the amplifier's own offset. Its identity check is unchanged. The
latch's keepers have a balance point between the rails, so a ``.nodeset``
starts every sample holding 0. The step is capped at 10 ps, which matched
a 5 ps step within one search step in 35 of 40 samples at tt and ss.
``farm-bench --vs`` of one sample's deck (12 search steps, seven pairs)
gave a median wall time 1.26 times the old deck's on the kept circuits,
mostly from the latch's parse on each ``reset``. On the committed circuits
before this step the new deck read 5.08 and 4.61 mV at tt and ss against
4.90 and 4.52 mV with the 2 fF load. bitline_split and standby_leakage
drive every pin through 2.7 kOhm, the controller's typical output
resistance, and standby leakage at ff read 0.74053 uA before and after.

Access hazards
--------------

The checkerboard and its inverse flip every dout bit on every read, so
access_hazard runs 20 cycles of our own from the inverse pattern with the
controller in d_cosim. It covers two reads of the same value, reads right
after a write of the same word and of its neighbours (words 7 and 8,
across an address where every bit flips, and words 6 and 7, which share
bitline contacts), three writes back to back with the last two to one
word, and two ce-low cycles with a write and a read of other data on the
pins. Reads return values that differ from the last read in all, half or
none of the bits, so every dout bit both moves and holds. The deck logs
each wrong bit with its cycle, word, bit, expected value and read level
(benches/measure/bit_errors.ngs), and the hold figure is the largest
peak-to-peak movement of a dout bit over each run of cycles in which it
keeps its value, each cycle counted from 0.5 ns before its edge to 0.5 ns
before the next (benches/measure/dout_hold.ngs). Both figures print nan
unless every cell holds its expected state at the end. The rows
hazard_bits and hazard_hold run it at ss and ff, both at -20 C.

Circuit fault that moves the model
----------------------------------

periphery_timing_slip moves the transistors and leaves the model, so a
second circuit fault had to sit in a block that the timed model's own runs
contain and be caught by a row on a short bench. Each candidate was
patched into a copy of the working tree and run before one was chosen,
the first three on the tree of attempt 5 (the third with latch f) and the
kept one on commit dee74de.

.. list-table::
   :header-rows: 1

   * - Slip
     - Run on the copy
     - Result
   * - Both latch pull-downs of the sense amplifier 0.3 um wide instead of 3.0 um
     - sa_offset at tt, timed_model at ss
     - Offset sigma 17.1 mV, caught by sa_offset, but the model's access
       moved only from 2.412 to 2.474 ns (2.6%)
   * - Both isolation devices 1.3 um long instead of 0.13 um
     - bitline_split at the five corners without mismatch
     - Sense-node split 113 to 166 mV, above the sense_split row's 60 mV
   * - The gate of dout's pull-up enable on sae instead of saeb (latch f)
     - read_cycle at ss
     - Access 2.66 ns and skew 9.5%, under access_skew's 15%
   * - The detector's pull-up 1.30 um long instead of 0.13 um (kept)
     - read_cycle at tt (signoff's fault run) and ss, timed_model at tt
     - Lowest selected bitline 6.9 mV at tt (11.1 mV in signoff's fault
       run at commit 745a5eb, with access 2.139 ns), caught by
       bitline_floor; the
       model's access moved from 1.565 to 2.138 ns (36.6%) and the
       transistors' from 1.560 to 2.135 ns; at ss, -20 C access 3.26 ns
       and the replica share 21.1%

The kept slip, detector_pullup_length, makes done rise slowly, so sae and
the row stop come late and the wordline stays on until the selected
bitline is near ground. bitline_floor holds the lowest selected bitline of
read_cycle at tt to at least 500 mV, the energy target's floor, and
catches it in one run of read_cycle. The first three slips were not
caught because the keeper and the long bitline split after done leave
margin on every row.

Timed model after a reset inside an access
------------------------------------------

The timed model cleared launch the instant rst_n fell, as the RTL's
asynchronous clear does, and judged the access from there: a read cut
before cycle_done kept dout, and a write cut before its wordline kept its
word. In the macro rst_n reaches launch only through the controller (the
d_cosim controller gives the clear the same delay as launch, 0.47 ns at
tt), and once the replica bitline has started to fall, done, sae and the
write's end come whether launch has fallen or not. So the model showed a
defined word that the macro does not give. controller_bench did not see
it, because its reference follows the model's own timing and it cuts only
writes, and no transistor run had cut an access with rst_n.

The bench reset_cut now runs the whole macro at tt from the half_inverse
pattern with dout holding word 5 (0x5555). rst_n falls at its pin 0.85 ns
after the clk pin in a read of word 0 (0xAAAA) and 0.75 ns after it in a
write of 0x5555 over word 15 (0xAAAA), and is back high with the next
inputs. The model runs in Icarus with its typical figures and the same
pin times (scripts/reset_cut.py writes both from one table), and the row
counts the dout and array bits that the model gives defined and the
transistors do not. On the old model (commit 45c58bf, ``signoff sim
signoff/sram16x16.toml reset_cut --corner tt``) it counted 32: the
transistors put 0xAAAA on dout and stored 0x5555 in word 15, where the
model kept 0x5555 and 0xAAAA.

The transistor deck is the same before and after the fix. Its waveforms,
read from a copy of the run at commit 1e86d8a with the bitlines, sense
nodes and timing nets saved, in ns after each edge:

.. list-table::
   :header-rows: 1

   * - Access
     - rst_n falls
     - launch rises, falls
     - Wordline up, down
     - done
     - sae or the cell's flip
     - cycle_done
   * - Read of word 0
     - 0.851
     - 0.476, 1.316
     - 0.975, 1.321
     - 1.178
     - sae 1.324, on a bitline split of 571 mV (sense nodes 338 mV)
     - 1.399
   * - Write of word 15
     - 0.751
     - 0.476, 1.216
     - 0.977, 1.759
     - 1.175
     - cell r15c0 crosses at 1.222, wden falls at 1.625
     - 1.867

Both accesses ran to their end. sae fired 1.324 ns after the read's edge,
against 1.327 ns in the timed_model bench's uncut macro read at tt (README,
Timed model), the lowest bitline stopped at 594 mV and dout turned over at
1.52 and 1.56 ns. The write's wordline stayed up for 0.78 ns.

The model now makes the outcome of any access that a reset cuts between
its enabled clock edge and cycle_done unknown, dout after a read and the
addressed word after a write, and reset_cut counts 0 wrong bits and 32
unknown ones (commit 1e86d8a, same command). A model that reproduces the
macro's windows instead was not built. The window depends on how fast
rst_n clears launch, which here is d_cosim's clock-to-launch delay and in
the routed controller is a reset path that no bench runs, and a reset
near the window's edge would let sae fire on part of the bitline split,
where no outcome is assured.
