Controller stage figures from hand-made crossing times
vhold hold 0 1
rhold hold 0 1k

.control
op
let big = 1e300 * 1e300

* clock at 1.05 ns, launch 474 ps later, 45 ps rise, 36 ps fall, 7 fF at 1.2 V
let stage_clock = 1.05e-9
let stage_launch = 1.524e-9
let stage_rise = vector(2)
let stage_rise[0] = 1.50e-9
let stage_rise[1] = 1.545e-9
let stage_fall = vector(2)
let stage_fall[0] = 3.20e-9
let stage_fall[1] = 3.236e-9
let stage_charge = 8.4e-15
let stage_supply = 1.2
source $ROOT/benches/measure/stage_delay.ngs
if abs(stage_ps - 474) lt 1e-6 and abs(launch_rise_ps - 45) lt 1e-6 and abs(launch_fall_ps - 36) lt 1e-6 and abs(launch_load_ff - 7) lt 1e-6
  echo "test stage_delay_known: pass"
else
  echo "test stage_delay_known: fail"
end

* launch ahead of its clock edge (an edge swapped for the other)
let stage_launch = 0.9e-9
source $ROOT/benches/measure/stage_delay.ngs
let swapped = stage_ps
let stage_launch = 1.524e-9

* a fall whose 20 % comes before its 80 %
let stage_fall[1] = 3.1e-9
source $ROOT/benches/measure/stage_delay.ngs
let backwards = launch_fall_ps
let stage_fall[1] = 3.236e-9

* a failed meas that kept its start value of 1 s
let stage_launch = 1
source $ROOT/benches/measure/stage_delay.ngs
let failed = stage_ps
let stage_launch = 1.524e-9

* no charge measured, and a missing input
let stage_charge = 0
source $ROOT/benches/measure/stage_delay.ngs
let no_charge = launch_load_ff
let stage_charge = 8.4e-15
unlet stage_supply
source $ROOT/benches/measure/stage_delay.ngs
if swapped ne swapped and backwards ne backwards and failed ne failed and no_charge ne no_charge and stage_ps ne stage_ps
  echo "test stage_delay_garbled: pass"
else
  echo "test stage_delay_garbled: fail"
end
.endc
.end
