sram16x16 datasheet
===================

sram16x16 is a 16-word by 16-bit single-port 6T SRAM macro on IHP SG13G2,
built from sg13_lv devices for a 1.08 to 1.32 V supply over -20 to 100 C
and a 100 MHz clock. It has no column multiplexer, so every read senses all
16 columns at once. The inputs are registered on the rising clock edge, a
replica bitline times each read and write, and dout holds the last word
read until the next read.

Every figure below names the run that made it and what was simulated:
the drawn array as extracted by Magic (capacitance only) under the
schematic periphery ("extracted"), a schematic block ("schematic"), the
timed model ("model"), or the stock OpenROAD flow ("flow"). The controller
runs in ngspice through d_cosim, so the transistor runs draw no
controller current. The runs are:

.. list-table::
   :header-rows: 1
   :widths: 8 60 32

   * - Run
     - Command
     - Commit
   * - R1
     - ``scripts/datasheet_runs.py -j 4`` (read_cycle and standby_leakage,
       no mismatch, at each point of the tables below)
     - 2c23177
   * - R2
     - ``signoff sim signoff/sram16x16.toml controller_flow --corner tt``
     - d09671b
   * - R3
     - ``signoff sim signoff/sram16x16.toml sa_noise --corner tt,ss,ff,sf,fs``
     - c92b68e
   * - R4
     - ``.ci/run`` on a clean clone with an empty HOME (CI), which runs ``signoff run`` on both configurations
     - 2c23177
   * - R5
     - ``make plots``
     - 02cc1e8 for the margin plots, the read plot rerun at c92b68e, the
       supply plot at a87c732 and the layout plot at 6eab8bf

Block diagram
-------------

::

   clk rst_n ce we addr[3:0] din[15:0]
    |    |   |  |     |         |
  +-v----v---v--v-----v---------v--+
  | sram_ctrl: input registers,    |<-----------------------------+
  | launch flop                    |                              |
  +--+------+--------+---------+---+                              |
   launch  we_l  addr_l[3:0] din_l[15:0]                     cycle_done
     |      |        |           |                                |
  +--v------v-+  +---v--------+  |                                |
  | replica   |  | predecoder |  |                                |
  | timing    |  +---+--------+  |                                |
  +-+-+-+-+-+-+      | 8 lines   |                                |
    | | | | +------------------------------------------------------+
    | | | +-->| wl_driver x17 |==wl, rwl==>| 16 x 16 cells            |
    | | | wlen+---------------+            | + replica column (rbl)   |
    | | +-- pre_b -------------------------> precharge x17            |
    | +---- wden ---------------------------> write_driver x16        |
    +------ sae ----------------------------> sense_amp x16           |
           ^ done (detector on rbl)          | dout_latch x16          |
                                             +-----------+------------+
                                                         v dout[15:0]

The controller (rtl/sram_ctrl.sv) is synthesised and routed from
sg13g2_stdcell. Everything from launch to dout is transistors. When launch
rises, precharge turns off and the selected wordline and the replica
wordline rise together. Four replica cells pull the replica bitline down
about four times faster than a cell pulls a data bitline, and a detector
on it raises done. In a read, done ends the wordline through a stop input
of every row driver and, at the same moment, fires the 16 sense
amplifiers, whose output latches drive dout. The selected bitline stops
about halfway down. In a write, done delayed by an inverter chain ends the
write pulse. cycle_done then clears
launch, and precharge restores the bitlines for the next cycle.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Pin
     - Direction
     - Description
   * - clk
     - in
     - Clock, 100 MHz. A cycle starts on its rising edge
   * - rst_n
     - in
     - Reset, active low. Clears the registered inputs at the next rising
       edge. An access that has started may still finish after rst_n falls,
       so dout after a read and the word of a write that a reset cuts are
       undefined. Hold it low across one rising edge after power-up
   * - ce
     - in
     - Chip enable, registered on the rising edge. Low means no operation
   * - we
     - in
     - Write enable, registered on the rising edge
   * - addr[3:0]
     - in
     - Word address, registered on the rising edge
   * - din[15:0]
     - in
     - Write data, registered on the rising edge
   * - dout[15:0]
     - out
     - Read data, valid one access time after the edge and held until the
       next read, through writes and disabled cycles. Each bit drives 10 fF
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

Operation
---------

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 70

   * - rst_n
     - ce
     - we
     - Operation at the rising edge
   * - 0
     - x
     - x
     - Reset. No access, launch stays low, we_l, addr_l and din_l clear.
       dout and the cells hold
   * - 1
     - 0
     - x
     - No operation. dout holds
   * - 1
     - 1
     - 0
     - Read of word addr. dout takes it within the access time
   * - 1
     - 1
     - 1
     - Write of din to word addr. dout holds

After power-up the cells and dout are undefined until the first write and
read. A reset that falls during an access does not stop it at once, so
dout after a read and the word of a write that it cuts are undefined.

Timing diagram
--------------

::

              |<-------------- 10 ns cycle --------------->|
              ____________________                         ______
   clk   ____/                    \_______________________/
           ->|  |<- hold
       setup |  |
   ce, we ==X====X================================================
   addr, din  valid
              |<-- access -->|
   dout  ====================X====================================
          previous word        word read

A read's access counts from the clock pin crossing half the supply to the
last dout bit crossing half the supply. Inputs must be valid a setup time
before the edge and stay a hold time after it. The macro finishes its own
cycle, launch to cycle_done falling, well inside the 10 ns period.

Timing
------

Access and the end of a read cycle, clock edge to the last dout bit and to
cycle_done falling, in the extracted array with no mismatch (R1). The
first six rows are the specification's corners and temperature ends, the
last three the standard-cell library conditions, which are also the
conditions of the kit's compiled SRAM datasheets.

.. list-table::
   :header-rows: 1
   :widths: 26 10 10 12 14 14 14

   * - Condition
     - Process
     - Supply
     - Temperature
     - Access, rising dout
     - Access, falling dout
     - Read cycle end
   * - Typical corner
     - tt
     - 1.2 V
     - 27 C
     - 1.524 ns
     - 1.562 ns
     - 2.86 ns
   * - Slow corner, cold
     - ss
     - 1.08 V
     - -20 C
     - 2.453 ns
     - 2.512 ns
     - 4.43 ns
   * - Slow corner, hot
     - ss
     - 1.08 V
     - 100 C
     - 2.448 ns
     - 2.510 ns
     - 4.55 ns
   * - Fast corner
     - ff
     - 1.32 V
     - 100 C
     - 1.103 ns
     - 1.129 ns
     - 2.15 ns
   * - Slow n, fast p
     - sf
     - 1.08 V
     - -20 C
     - 1.952 ns
     - 1.998 ns
     - 3.57 ns
   * - Fast n, slow p
     - fs
     - 1.08 V
     - 100 C
     - 1.953 ns
     - 2.000 ns
     - 3.65 ns
   * - Slow library
     - ss
     - 1.08 V
     - 125 C
     - 2.443 ns
     - 2.505 ns
     - 4.55 ns
   * - Typical library
     - tt
     - 1.2 V
     - 25 C
     - 1.523 ns
     - 1.561 ns
     - 2.86 ns
   * - Fast library
     - ff
     - 1.32 V
     - -40 C
     - 1.015 ns
     - 1.039 ns
     - 1.91 ns

The specification's limit is 4.0 ns at the slow corner, 1.08 V, at both
temperature ends. A write ends later than a read, because done is delayed
by the write chain: in the timed model's block runs at ss (R4) cycle_done
falls 4.97 ns after the edge. The cycle time is 10 ns, the
specified clock. Shorter cycles were not simulated.

Setup and hold times at the pins come from the routed controller's timing
in the flow (R2), with its clock tree propagated, 5% early and late
derates, the slow library (ss, 1.08 V, 125 C) and the fast library (ff,
1.32 V, -40 C). A negative hold time means the input may change that long
before the edge.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Input
     - Setup, slow
     - Hold, slow
     - Setup, fast
     - Hold, fast
   * - ce
     - 1.076 ns
     - -0.151 ns
     - 0.419 ns
     - -0.056 ns
   * - we
     - 0.275 ns
     - -0.060 ns
     - 0.106 ns
     - -0.025 ns
   * - addr[3:0]
     - 0.286 ns
     - -0.052 ns
     - 0.112 ns
     - -0.022 ns
   * - din[15:0]
     - 0.285 ns
     - -0.049 ns
     - 0.110 ns
     - -0.021 ns
   * - rst_n
     - 0.591 ns
     - -0.021 ns
     - 0.229 ns
     - -0.005 ns

The clk pin to launch stage of the routed controller (two clock-tree
buffers, the launch flop and its output buffer, with the routed wire
loads) runs in transistors from the kit's standard-cell netlists at every
point of the tables above. It takes 474 ps at tt and 747 ps at ss, -20 C
(benches/controller_stage.inc).

Energy
------

Read energy is the charge drawn from vdd over one read cycle times the
supply, in the extracted array with no mismatch (R1). It includes the
leakage over the 10 ns cycle and the 10 fF loads of dout, and leaves out
the controller, which runs in d_cosim. Write energy comes from the timed
model's block runs (R4), a timing run and a data-column run counted 16
times, at the specification's corners. The controller's power is the
flow's estimate at 100 MHz with its default switching activity (R2).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Condition
     - Read, extracted
     - Read, model
     - Write, model
     - Controller, flow
   * - tt, 1.2 V, 27 C
     - 2.605 pJ
     - 2.591 pJ
     - 2.089 pJ
     -
   * - ss, 1.08 V, -20 C
     - 2.006 pJ
     - 1.996 pJ
     - 1.429 pJ
     -
   * - ff, 1.32 V, 100 C
     - 3.465 pJ
     - 3.428 pJ
     - 3.174 pJ
     -
   * - sf, 1.08 V, -20 C
     - 2.048 pJ
     - 2.038 pJ
     - 1.594 pJ
     -
   * - fs, 1.08 V, 100 C
     - 2.144 pJ
     - 2.124 pJ
     - 1.641 pJ
     -
   * - Slow library, ss, 1.08 V, 125 C
     - 2.057 pJ
     -
     -
     - 140 uW, 1.40 pJ a cycle
   * - Typical library, tt, 1.2 V, 25 C
     - 2.603 pJ
     -
     -
     -
   * - Fast library, ff, 1.32 V, -40 C
     - 3.286 pJ
     -
     -
     - 214 uW, 2.14 pJ a cycle

The specification's limit is 4 pJ a read at tt, 1.2 V, 27 C. The
controller's figure is of the same order as the macro's and is an
estimate: it takes OpenSTA's default switching activity on the inputs,
not a scratchpad's workload, and its clock tree runs every cycle whether
ce is high or not.

Standby current
---------------

The whole macro's idle current is the current from vdd over 1 ns between
clock edges before the first access, once rst_n is released (read_cycle,
R1). It is the leakage of the array and the periphery. The array alone, with its wordlines low and
bitlines precharged, is what the specification limits (5 uA at ff,
1.32 V, 100 C).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Array alone
     - Whole macro, idle
   * - tt, 1.2 V, 27 C
     - 8.1 nA
     - 25.6 nA
   * - ss, 1.08 V, -20 C
     - 0.41 nA
     - 1.3 nA
   * - ss, 1.08 V, 100 C
     - 11.1 nA
     - 38.7 nA
   * - ff, 1.32 V, 100 C
     - 741 nA
     - 2,221 nA
   * - sf, 1.08 V, -20 C
     - 1.2 nA
     - 6.1 nA
   * - fs, 1.08 V, 100 C
     - 235 nA
     - 452 nA
   * - Slow library, ss, 1.08 V, 125 C
     - 34.2 nA
     - 121 nA
   * - Typical library, tt, 1.2 V, 25 C
     - 7.6 nA
     - 24.1 nA
   * - Fast library, ff, 1.32 V, -40 C
     - 16.9 nA
     - 51.8 nA

Margins under mismatch
----------------------

Each figure is the worst over the corners and mismatch samples that the
specification names, from the CI run (R4). Mismatch uses the kit's
mismatch models with fixed seeds.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 34

   * - Figure
     - Limit
     - Result
     - Worst case, source
   * - Read SNM, mean minus 4 sigma, 1.08 V
     - at least 50 mV
     - 114.6 mV
     - ff, 100 C, sample 4 of 4, schematic cell
   * - Write margin, mean minus 4 sigma
     - at least 100 mV
     - 215.2 mV
     - ss, 1.08 V, -20 C, sample 4 of 4, schematic cell
   * - Write pulse less the mean plus 4 sigma flip time (own row)
     - at least 0 ps
     - 1047.6 ps
     - sf, 1.08 V, -20 C, sample 1 of 4, extracted
   * - Bitline split at sae, worst sample
     - at least 80 mV
     - 360.7 mV
     - sf, 1.08 V, -20 C, sample 5 of 8, extracted
   * - Sense-node split at sae, worst sample (own row)
     - at least 60 mV
     - 255.2 mV
     - sf, 1.08 V, -20 C, sample 5 of 8, extracted
   * - Sense amplifier offset sigma, untrimmed, on the output latch's load
     - at most 12 mV
     - 5.40 mV
     - ff, 20 samples, schematic amplifier

The distributions behind the read SNM and the write margin are plotted
below (R5). The sense amplifier's input-referred noise is an estimate from
.noise, because ngspice has no periodic noise analysis and its devices are
silent in transient. We freeze the amplifier just before sae rises
(isolation on, tail off) and integrate the differential noise on its
sense nodes from 1 kHz to 100 GHz, referred to the bitline pair by the
gain at 100 MHz (R3, schematic). It leaves out the latch devices' own
noise while it regenerates.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - tt
     - ss
     - ff
     - sf
     - fs
   * - Input-referred noise, rms
     - 0.69 mV
     - 0.64 mV
     - 0.77 mV
     - 0.63 mV
     - 0.77 mV

Almost all of it is the kT/C of the floating bitlines, and it is about a
seventh of the offset sigma and under 1% of the smallest sense-node split.

Area
----

The drawn array, 16 by 16 bit cells, the replica column and the dummy row
with their substrate and well ties, measures 60.62 by 24.06 um, 1,458.5 um2
inside its cell boundary (layout/sram_array.py, signoff's area figure). The
bit cell is 3.52 by 1.27 um (4.47 um2) against the kit's 2.81 by 1.07 um
(3.01 um2), both with 0.13 um devices. Ours keeps a 0.30 um pull-up length
and a 0.50 um pull-down for its write and read margins. The periphery and
the controller are not drawn yet, so the macro's area is not known. The controller's routed die in the
flow is 111 by 111 um at 30% utilisation (R2), far larger than the cells
it holds.

.. image:: plots/sram_array_layout.png
   :alt: The drawn array

Limits of use
-------------

The macro is specified for 1.08 to 1.32 V and -20 to 100 C at a 100 MHz
clock. At 0.9 V and tt, outside that range, the checkerboard and its
inverse still read correctly on words 0, 5, 10 and 15 (the stretch row,
R4), and a read takes 3.27 ns (R5).

Timed model
-----------

model/sram16x16_model.sv stands in for the macro in a chip's simulations.
It holds the RTL controller and, from launch on, a behavioural memory whose
read access is the sum of four stage delays measured in block runs at the
same corner: the controller stage, launch to wordline, wordline to sae and
sae to dout. Without a parameter file it takes the typical corner's
figures. The timed_model bench writes each corner's file
(sram16x16_corner.svh in its run folder), which a build names with
``-DSRAM16X16_CORNER="file"``. Its access against one read of the whole
macro on transistors, from the CI run (R4):

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Model
     - Transistors, extracted
     - Error
     - Limit
   * - tt
     - 1.571 ns
     - 1.565 ns
     - 0.38%
     - 10%
   * - ss
     - 2.538 ns
     - 2.528 ns
     - 0.41%
     - 10%
   * - ff
     - 1.130 ns
     - 1.128 ns
     - 0.15%
     - 10%
   * - sf
     - 2.019 ns
     - 2.008 ns
     - 0.53%
     - 10%
   * - fs
     - 2.010 ns
     - 2.001 ns
     - 0.44%
     - 10%

Comparison with the kit's compiled SRAM
---------------------------------------

The kit's smallest compiled macro is the single-port 256-word by 8-bit
one (2,048 bits), whose datasheet is in the kit's SRAM library. It gives its figures at 1.08 V, 125 C and at 1.2 V,
25 C, which are the slow and typical library conditions above. Per bit,
our energy counts the 16 bits of a read and the kit's the 8 bits of its
word, and our leakage is the whole macro's idle current times the supply.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - sram16x16, 1.08 V, 125 C
     - Kit 256 x 8, 1.08 V, 125 C
     - sram16x16, 1.2 V, 25 C
     - Kit 256 x 8, 1.2 V, 25 C
   * - Clock to dout
     - 2.51 ns
     - 5.03 ns
     - 1.56 ns
     - 3.00 ns
   * - Energy a bit read
     - 0.129 pJ
     - 1.38 pJ
     - 0.163 pJ
     - 1.66 pJ
   * - Leakage a bit
     - 0.51 nW
     - 0.080 nW
     - 0.113 nW
     - 0.012 nW
   * - Area a bit
     - 5.7 um2, array only
     - 8.6 um2, whole macro
     - 5.7 um2, array only
     - 8.6 um2, whole macro

The kit's figures are typed in from its datasheet (clock to data out 5.03
and 3.00 ns, 11.06 and 13.29 pJ a cycle, 163.3 and 24.75 nW of leakage,
17,546.88 um2). Ours leave out the controller's energy and area. The short
wordlines and bitlines of a 16 by 16 array make our access and energy far
smaller. Our leakage a bit is six to nine times the kit's. The array
alone is two to three times the kit's whole macro a bit, as the design
review found, because the cell's pull-down and access devices are at the
minimum length of 0.13 um, and the periphery's wide drivers for only 256
bits more than double it.

Plots
-----

Made by ``make plots`` (R5), each from fresh runs under build/plots, with
the script and run named in its footer.

.. image:: plots/read_cycle_ss.png
   :alt: Read at ss, 1.08 V, -20 C

.. image:: plots/read_snm.png
   :alt: Butterfly curves and the read SNM distribution

.. image:: plots/write_margin.png
   :alt: Write margin distribution

.. image:: plots/supply_tt.png
   :alt: Access and energy against supply at tt
