Quench oscillator at code 16 with the comparator's input noise on VREF, for its period jitter

* density_nv is the noise bench's density_nv at tt_25. A white trnoise of rms NA and sample time
* NT has a density of NA*sqrt(2 NT) below 1/(2 NT), so NA = density/sqrt(2 NT). A 2 ns sample keeps
* the source flat to 250 MHz, past the first stage's unity-gain frequency (139 MHz at tt_25), on
* the 2 ns time step of the other oscillating benches.
.param code=16 density_nv=99.7 sample=2n
Vsupply vdd 0 {vdd}
Iref iref 0 0.5u
Vquiet quiet 0 1.0
Vnoise vref quiet dc 0 trnoise({density_nv*1e-9/sqrt(2*sample)} {sample} 0 0)
* EN's corners sit half a sample off the noise's breakpoints, because a pwl corner on one of them
* stops ngspice with a time step too small
Ven en 0 pwl(0 0 100.5n 0 110.5n {vdd})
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
* 6 us of settling after EN, then 21 periods of up to 1.1 us (code 16 at ss with cap high, and
* the layout's wiring)
tran 2n 30u
let noise = v(vref) - v(quiet)
meas tran noise_rms rms noise from=6.11u to=30u
let supply = v(vdd)[0]
echo "point code 16 vdd $&supply V temp $temp C"
wrdata jitter.txt v(vs) v(en) v(vdd)
.endc
.end
