Launch pin of the controller in d_cosim within 10 ps of the transistor stage, tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27
.param vdd = 1.2
.param controller_library = "$ROOT/build/sram_ctrl_cosim.so"
.options num_threads=1 reltol=1e-4 method=gear

.control
set launch_case = tt
.endc

.include $ROOT/tests/cases/controller_launch.inc

.end
