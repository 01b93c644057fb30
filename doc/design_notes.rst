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
