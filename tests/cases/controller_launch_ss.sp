Launch pin of the controller in d_cosim within 10 ps of the transistor stage, ss
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.temp -20
.param vdd = 1.08
.param controller_library = "$ROOT/build/sram_ctrl_cosim.so"
.options num_threads=1 reltol=1e-4 method=gear

.control
set launch_case = ss
.endc

.include $ROOT/tests/cases/controller_launch.inc

.end
