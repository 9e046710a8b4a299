Quench oscillator at code 0 started by EN, for its first cycle, its first period and Ibias while it is off

* The first run starts from the operating point with EN low, so Ibias is read over the 0.2 us
* before EN rises with VS held at ground by the block itself. It ends 5.1 us after EN, so that a
* first cycle up to the row's 5 us is still measured; that is 3.5 periods of code 0 at ss with cap
* high and the layout's wiring (1.45 us).
.param code=0
Vsupply vdd 0 {vdd}
Iref iref 0 0.5u
Vref vref 0 1.0
Ven en 0 pwl(0 0 0.3u 0 0.31u {vdd})
Vtrim4 trim4 0 {vdd*floor(code/16)}
Vtrim3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vtrim2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vtrim0 trim0 0 {vdd*(code-2*floor(code/2))}
Vibias ibias dco 0
Xdco dco dco 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=2 nf=1
Xdut vdd 0 iref vref en trim4 trim3 trim2 trim1 trim0 ibias vs quench_osc

* The comparator's trip time sets each period, and the default truncation tolerance lets it
* wander by a time step from one period to the next; a tighter one costs no run time.
.option trtol=1

.control
tran 2n 5.4u
let supply = v(vdd)[0]
set supply = "$&supply"
echo "point code 0 vdd $supply V temp $temp C"
wrdata startup.txt v(en) v(xdut.vsw) v(vs) i(vibias) v(vdd)
destroy all

* The running period at the same code, from the operating point with EN high, where the reference
* gate sits at its running value. The first reset comes at once and its period runs about 1% short,
* so the second whole period is taken: 3.1 us holds it at ss with cap high and the layout's wiring.
alter @ven[pwl] = [ 0 $supply 1u $supply ]
tran 2n 3.1u
wrdata running.txt v(en) v(xdut.vsw)
.endc
.end
