Quench oscillator at code 0 started by EN, for its first cycle and Ibias while it is off

* EN is held low for 2 us, so Ibias is read with VS held at ground by the block itself.
* The run ends 6 us after EN rises, past the 5 us limit and two periods at ss (2.7 us).
.param code=0
Vsupply vdd 0 {vdd}
Iref iref 0 0.5u
Vref vref 0 1.0
Ven en 0 pwl(0 0 2u 0 2.01u {vdd})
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
tran 2n 8u
meas tran vs_off avg v(vs) from=0.955u to=1.955u
let supply = v(vdd)[0]
echo "point code 0 vdd $&supply V temp $temp C"
wrdata startup.txt v(en) v(xdut.vsw) i(vibias) v(vdd)
.endc
.end
