Design review
=============

The plan of the macro was reviewed before design work by working concrete
cases through it. The table keeps each fault that held, what was done about
it and the run or test that covers it. A second reading of the plan and the
specification added the three rows on the write pulse, the controller's
delay and the offset search. The review of the first transistor macro and
of the revised plan added the rows after those.

The review of the finished macro (commit 1f97796) reran it from a clean
clone and read its waveforms, sign-off, layout and documents. Its thirteen
faults are in the second table. Where a later step of the plan builds the
fix, the last column says so.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Replica cells with no fixed state: all k storing 1 on the rbl side
       means rbl never falls and every read is lost. A drawn replica cell
       on a data row would also sit on that row's wordline.
     - High
     - sram_replica_cell has its rbl-side node wired to hold 0, its
       wordline is rwl or vss, and rwl runs down the replica column.
     - macro_function and macro_corners, whose state files set the data
       cells only, and LVS of the drawn array with its replica column.
   * - Writes left open while the next cycle's inputs move: word 0 takes
       the data meant for word 1 at ss.
     - High
     - The controller registers ce, we, addr and din on the rising edge,
       launch is a flop cleared by cycle_done, and writes end at done_w.
     - macro_function, where every bit flips between consecutive writes of
       the checkerboard, and tests/cases/controller_cosim.sp for the hold
       of the registered inputs through ce-low cycles.
   * - dout follows a write because sae stays low and the output latch has
       no enable.
     - High
     - dout_latch listens only while sae is high, and sae = done & !we_l
       uses the registered we_l.
     - macro_function and macro_corners check dout after every cycle. The
       inverse writes follow the last read, so dout must hold through 16
       writes.
   * - Initial conditions cannot reach the drawn array through a
       subcircuit path below the top level.
     - High
     - benches/macro.inc instantiates sram_periphery and sram_array at the
       top of every macro deck, so every state path starts at xarray.
     - Every macro deck, which simulates the extracted array through the
       same top-level instance.
   * - Standby leakage measured on metastable, perfectly symmetric cells.
     - Medium
     - A generated state file sets every storage node by .ic, and every
       macro deck prints nan unless each cell holds its expected value by
       more than half the supply at the end.
     - standby_leakage in both configurations, and the same check in every
       macro deck (benches/measure/state_check.ngs with its tests).
   * - A fault in the replica path moves the model with it, so no row
       catches it.
     - Medium
     - The fault goes into the top-level hookup of the timing path, which
       no block run contains.
     - The fault periphery_timing_slip (sae and cycle_done swapped at the
       timing block's instance) under model_agreement, 30.7 to 35.1% at
       the five corners against 0.02 to 0.20% without it (README, Timed
       model).
   * - CI takes about 35 minutes with the fault reruns.
     - Medium
     - bitline_split has its own short deck, the cell fault moves to
       write_margin and the two configurations run side by side.
     - The CI time recorded in the README, from the run that made it.
   * - The planned logic fault (latches on the wrong clock phase) passes
       the controller's bench.
     - Medium
     - The logic fault becomes an address register that loads while ce is
       low.
     - controller_bench, through the fault entry address_load_ce_low
       (2924 failures). Before the bench existed, the same slip tried on
       a copy of the controller failed the hold test of
       tests/cases/controller_cosim.sp.
   * - No bench writes a mismatched cell within the real write pulse. The
       write_margin sweep gives the cell unlimited time, and the function
       benches use nominal cells.
     - High
     - The write_pulse bench writes 128 mismatched cells through the real
       drivers, bitline load and self-timed pulse at sf and ss, 1.08 V,
       -20 C, and the project's own row holds the shortest pulse above the
       mean plus 4 sigma flip time. The first runs gave more than 1 ns of
       slack at both corners, so no circuit changed.
     - write_pulse row, 4 samples at sf and ss, and
       tests/cases/write_slack.sp.
   * - Read access leaves out the routed controller's clock tree and
       output buffers, which can add 0.3 to 0.5 ns at ss.
     - Medium
     - The d_cosim delay must come from the routed controller's slow-corner
       timing, clk pin to launch pin with propagated clock, and the timed
       model must use the same figure.
     - Built for the benches. The controller goes through the stock flow
       (controller_flow), and the d_cosim delay comes from the routed clk
       pin to launch pin path in transistors at every corner (next row).
       Read access at ss rose from 2.28 to 2.48 ns. The timed model must
       still take the same stage.
   * - The offset search could draw a new amplifier at every reset, which
       pulls the reported sigma low.
     - High
     - The search reads the delvto of one latch device before the first
       step and after the last and voids the figure unless they are
       identical. In plain ngspice each reset draws anew unless a seed is
       set. Runs under signoff carry a fixed seed and kept the same
       amplifier in every one of more than 300 runs.
     - sa_offset at every corner, and tests/cases/offset_search_identity.sp.
   * - dout falls late: after the reset stack pulls hold low, hold_b
       rises only through the 0.15/0.30 um keeper, so at ss, -20 C dout
       falls 420 ps after it rises and the access row takes the slow bit.
     - Medium
     - Each half of dout_latch drives both nodes. A minimum NAND of the
       stack's inputs turns on a pull-up on the opposite node, and both
       NAND outputs stay high while sae is low.
     - read_cycle's access_skew_pct at ss (15.9 % before, 3.8 % after),
       and macro_corners, which checks dout after every write and read.
   * - Reads swing the bitlines to the rail: stop came from the first sae
       stage, seven gates before the wordline's fall, and sae came four
       gates and 380 ps after done.
     - Medium
     - stop is done in a read and done_w in a write, through one AOI21,
       and sae is a NAND of done and web into one driver. The bitline
       still reaches ground, since five gates remain before the wordline
       falls, and the read energy is unchanged.
     - read_cycle (access, energy) and bitline_split (worst split, lowest
       bitline) before and after at tt and ss, bitline_split at every
       corner, and the write_pulse row at sf and ss.
   * - The controller has no reset, so every output is unknown in Icarus
       until the first enabled edge. A reset that cleared the input
       registers at once would drop we_l inside a write and fire sae on
       bitlines that the write drivers still hold low.
     - Medium
     - rst_n clears launch at once and the input registers at the next
       rising edge, and the macro benches hold it low across one edge.
     - controller_reset (no unknown output bit after a reset edge taken with
       every other pin unknown), and controller_bench, which resets writes
       in flight. A copy of the controller whose registers clear at once on
       rst_n gave 920 failures in controller_bench.
   * - The launch in the macro benches crosses later than the flop's
       Liberty delay, which is also taken at the wrong temperature for the
       ss and sf corners, so a model starting from Liberty would be short
       by about 6% of access.
     - Medium
     - The controller stage must be a transistor run of the routed
       clk-to-launch path at each corner, with the bridge's half ramp and
       the launch net's RC taken off the d_cosim delay.
     - benches/controller_stage.sp and its table, written by
       scripts/controller_stage.py, and tests/cases/controller_launch_tt.sp
       and controller_launch_ss.sp (launch within 3 ps of the stage).
       tests/cases/controller_stage_table.py checks each row's pick and the
       stop at a point without one. A point at mid-rail on each clock edge
       of the macro benches puts launch within 2 ps of the stage in
       read_cycle at tt and ss (design notes), and model_agreement holds
       the model to the macro read at every corner.
   * - Drawing the array would strip the estimated wire loads from every
       schematic run, so a comparison would count all wiring as extraction
       error.
     - Medium
     - gen_array.py writes the loads as the subcircuit sram_array_wires,
       which benches/macro.inc instantiates at a scale of 0 by default and
       1 in the schematic runs of make compare.
     - make compare's table in the README.
   * - The model's energy misses the data columns, which swing 16
       bitlines in every read and write.
     - Low
     - The timed model must add a data-column run for a read and a write
       at each corner, counted 16 times.
     - timed_model prints the model's read energy beside the macro read's.
       They agree within 0.3% at every corner (README, Timed model).
   * - Leakage per bit is two to three times that of the kit's compiled
       SRAM at its own conditions, though the limit is met by far.
     - Low
     - None in this revision. The cell's device lengths are weighed against
       read current and SNM in a later one.
     - standby_leakage in both configurations, and the comparison with
       the kit's compiled SRAM in the datasheet.
   * - The planned cell fault (pull-up and access widths swapped) leaves
       write_margin met, because the long pull-up is weak either way.
     - Medium
     - The cell fault swaps the pull-down and access widths instead, which
       drives the read SNM negative.
     - The cell_pulldown_access_swap fault, rerun by signoff's faults check
       on read_snm.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The replica sets a tenth of the read wordline pulse at ss, -20 C
       (102 of 907 ps from wl1), and gate delays set the rest. The
       wordline falls 678 ps after done and the selected bitline reaches
       26 mV.
     - High
     - done drives only the sae gate and a short stop path to the row
       drivers, the wordline's end is timed from done, and the write delay
       and cycle_done hang on a buffer of done.
     - read_cycle's edges at every corner it runs and the own row
       bitline_floor (lowest selected bitline at tt at least 500 mV, 600 mV
       in CI). The wordline now falls 232 ps after done at ss, -20 C and
       with sae, the replica's share is 37.8% and the selected bitline
       stops at 0.53 V; the 40% and 150 ps targets are missed after seven
       recorded attempts (design notes, Read wordline ended by gate
       delays).
   * - The split row measures the bitlines, while the amplifier sees its
       sense nodes, which lag them by 125 to 145 ps (465 against 228 mV at
       sae, ss, -20 C).
     - High
     - An own row on the sense-node split when isolation turns off, a
       shorter lag, and sa_offset on the real output latch with its
       bitlines settled.
     - The own row sense_split (bitline_split, worst of 8 samples at
       every corner, at least 60 mV; 255.2 mV at sf in CI), and sa_offset on
       the output latch with its bitlines settled (5.40 mV at ff in CI).
       Without mismatch the sense-node split spreads 1.14 across the five
       corners (design notes, Read wordline ended by gate delays).
   * - sa_offset and sa_noise load the amplifier with ideal 2 fF
       capacitors, bitline_split and standby_leakage tie addr_l, din_l
       and we_l to ideal sources, and ff never runs cold.
     - Medium
     - Every block loaded with its next stage, every pin through a source
       impedance, and ff at 1.32 V, -20 C in the stage table and the
       crossings.
     - sa_offset and sa_noise on dout_latch with the 10 fF pin load, every
       pin of bitline_split and standby_leakage through 2.7 kOhm, an ff,
       1.32 V, -20 C row in benches/controller_stage.inc (checked by
       tests/cases/controller_stage_table.py), fast-cold in make
       crossings, and every macro bench run there once (design notes,
       Crossings).
   * - Every controller output arrives at once in d_cosim, so the start of
       a cycle rests on about two gates of margin and the routed skew
       between address and launch is in no run.
     - Medium
     - Each output takes its own routed delay, and a run with the address
       at its latest arrival shows that no old row opens.
     - Not built yet (the controller outputs step).
   * - The array's edges are not ready for the periphery: rwl and rbl pins
       64 um from their drivers, supply stubs inside the edge, no cell
       boundary, bitlines on Metal3 stubs.
     - High
     - The replica column sits beside the row drivers, rwl is pinned on
       Metal3 at the left edge, the bitlines and rbl on Metal2 at the
       bottom edge, the supplies as straps to a prBoundary with half-rule
       margins.
     - signoff's drc and lvs of sram_array. The periphery's abutment
       comes with the drawn periphery.
   * - rwl carries a third of a data wordline's load (9.6 against 28.3 to
       29.3 fF), so it rises about 40 ps early at ss.
     - Medium
     - A 17th row driver drives rwl across a dummy row of 32 access gates
       with no bitline contact and up the replica column.
     - tests/cases/array_loads_test.py, which holds rwl within 5% of
       every data wordline on the extracted array (scripts/array_loads.py).
   * - Every complement bitline is 1.8 to 2.7% heavier than its true
       bitline, a fixed offset of about 9 mV.
     - Medium
     - Both bitlines get the same contacts, end diffusions and pin stubs.
     - tests/cases/array_loads_test.py, which holds bl and blb of every
       column within 0.5% on the extracted array.
   * - The cell is 2.4 times the kit's (7.2 against 3.01 um2), with a
       substrate tie in every half cell and LU.a checked by nothing.
     - Medium
     - The cell shrinks to at most 4.5 um2 with its device sizes kept,
       ties move to rows at the array's edges, and layout/rules.py
       measures LU.a.
     - signoff's drc, lvs and area of sram_array, and make rules with its
       tests in tests/cases/rules_test.py.
   * - The datasheet misquotes the kit's SRAM and lacks the views, pulse
       widths, output transition, input slew and write energy that an
       integrator needs.
     - Medium
     - The figures corrected and the missing items added from runs, with
       setup, hold and width checks in the timed model.
     - Not built yet (the datasheet step).
   * - A case file can drop its own results without failing: a vvp crash
       removes eight results of model_cycle_test.py and the run stays
       green.
     - Medium
     - Each case file states how many results it prints, tests/run fails
       on any other count, and every tool's exit status is checked.
     - Not built yet (the test runner step).
   * - No circuit fault moves a figure of the model. The output buffer's
       pull-up at a tenth of its width moved access_skew only to 7.3%.
     - Medium
     - A fault in a block that the model's runs characterise, caught by a
       row on a short bench.
     - The fault detector_pullup_length (the detector's pull-up 1.30 um
       long), caught by bitline_floor in one read_cycle run at tt. On a
       copy it moved the model's access at tt from 1.565 to 2.138 ns
       (36.6%); three other slips that were tried are in the design notes
       (Circuit fault that moves the model).
   * - CI has little room left on a slow machine with two cores (47.9
       minutes on 2 cores of one machine, about 100 minutes on a machine
       twice as slow).
     - Medium
     - The macro runs made cheaper without touching a row, a pattern or a
       limit, each trial recorded, and the simulation total compared with
       1f97796's on the same machine.
     - The simulation total that scripts/run_times.py prints at the end of
       CI, recorded for both commits in the README: 95.1 against 116.5
       minutes on the same 8 cores (0.82, short of the 0.7 aim), with each
       trial in the design notes (Run cost of the macro benches).
   * - The function benches exercise one kind of access, and no
       transistor run can fail a setup or hold figure.
     - Medium
     - A short sequence of access hazards at ss and at ff, -20 C with a
       per-bit report, and setup and hold checks in the timed model.
     - access_hazard with the own rows hazard_bits (192 bits at ss and ff,
       -20 C) and hazard_hold (held dout movement at most 10% of vdd,
       0.30% at ff, -20 C in CI). The setup and hold checks in the timed model
       and the datasheet's statement come with the datasheet step.
   * - A reset inside an access: the model kept the old word where the
       macro finished the access.
     - High
     - The model leaves dout or the word unknown after such a reset.
     - reset_cut at tt: 0 wrong bits against transistors (32 before).
   * - The pin tables said rst_n ends any cycle at once.
     - Medium
     - The pin tables and the Operation section say an access may finish
       and leave its result undefined.
     - reset_cut at tt on 45c58bf: dout took 0xAAAA and word 15 0x5555.
