Quench oscillator at code 16, for the hand analysis's period

Vsupply vdd 0 {vdd}
Iref iref 0 0.5u
Vref vref 0 1.0
* EN is high from the operating point, which holds VS at the comparator's trip with the reset
* switch half on, so the first reset comes at once and the periods after it are settled.
Ven en 0 {vdd}
Vtrim4 trim4 0 {vdd}
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0
Vibias ibias dco 0
Xdco dco dco 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=2 nf=1
Xdut vdd 0 iref vref en trim4 trim3 trim2 trim1 trim0 ibias vs quench_osc

* The comparator's trip time sets each period, and the default truncation tolerance lets it
* wander by a time step from one period to the next; a tighter one costs no run time.
.option trtol=1

.control
save v(vs)
* One whole period between reset edges after the reset out of the operating point. The third
* edge comes two periods after that reset, each at most the period of code 16 at ss with cap
* high and the layout's wiring (1.08 us), and a tenth more covers the delay.
tran 2n 2.6u
meas tran first when v(vs)=0.5 fall=2
meas tran last when v(vs)=0.5 fall=3
let freq_mhz = 1 / (last - first) / 1e6
echo "freq_mhz = $&freq_mhz"
.endc
.end
