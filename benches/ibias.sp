Quench oscillator at code 16, for the shape of Ibias over the ramp

* EN is high from the operating point, which holds VS at the comparator's trip with the reset
* switch half on, so the first reset comes at once and the periods after it are settled.
.param code=16
Vsupply vdd 0 {vdd}
Iref iref 0 0.5u
Vref vref 0 1.0
Ven en 0 {vdd}
Vtrim4 trim4 0 {vdd*floor(code/16)}
Vtrim3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vtrim2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vtrim0 trim0 0 {vdd*(code-2*floor(code/2))}
Vibias ibias dco 0
Xdco dco dco 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=2 nf=1
Xdut vdd 0 iref vref en trim4 trim3 trim2 trim1 trim0 ibias vs quench_osc

* the simulator's temperature as a node, to print what the run used
Btemp temp 0 v=temper

* The comparator's trip time sets each period, and the default truncation tolerance lets it
* wander by a time step from one period to the next; a tighter one costs no run time.
.option trtol=1

.control
* eight periods of code 16 at ss with cap high and the layout's wiring (1.1 us), so that six
* whole cycles lie between resets after the first one; Ibias moves fastest just after a reset,
* so 1 ns steps
tran 1n 8.9u
let last = length(time) - 1
let vdd_used = v(vdd)[last]
let temp_used = v(temp)[last]
echo "point code 16 vdd $&vdd_used V temp $&temp_used C"
wrdata ibias.txt v(vs) i(vibias) v(xdut.vsw) v(vdd)
.endc
.end
