* sram16x16 function: words 0, 5, 10 and 15, checkerboard then its inverse, with the controller
.param controller_library = "$ROOT/build/sram_ctrl_cosim.so"
vvdd vdd 0 {vdd}
vvss vss 0 0

* sram_periphery and the array wire estimate are no leaf cells of the library,
* so the deck reads them
.include $ROOT/spice/sram_periphery.spice
.include $ROOT/spice/sram_array_wires.spice
.include $ROOT/benches/macro.inc
.include $ROOT/benches/controller.inc
.include $ROOT/benches/pins.inc
.include $ROOT/benches/stimulus/corners.inc
.include $ROOT/benches/state/inverse.ic
.include $ROOT/benches/state/outputs.ic
.include $ROOT/benches/state/cells_probe.inc

* Plain Newton does not find the operating point of the whole macro with its
* cells held, so the run starts with gmin stepping
.option noopiter

* Trapezoidal integration takes a fifth fewer Newton iterations here than
* gear, with the same bits and the wordline peak inside the spread that
* reltol=5e-4 gives. The other macro decks keep gear, because trap moved
* their lowest bitline, read energy or wordline peak by more than that.
.option method=trap

.control
set project_root = $ROOT
set stimulus_file = $ROOT/benches/stimulus/corners.ngs
* Between cycles nothing moves, so the step may grow to 1 ns there
tran 50p 172n 0 1n
source $project_root/benches/function_report.ngs
.endc
.end
