Quench oscillator operating point at code 16 with VS held near VREF, for Ibias at the end of the ramp

* VS comes from the run's --param vs_held=V.
Vsupply vdd 0 {vdd}
Iref iref 0 0.5u
Vref vref 0 1.0
Ven en 0 {vdd}
Vtrim4 trim4 0 {vdd}
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0
Vvs vs 0 {vs_held}
Vibias ibias dco 0
Xdco dco dco 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=2 nf=1
Xdut vdd 0 iref vref en trim4 trim3 trim2 trim1 trim0 ibias vs quench_osc

.control
op
let ibias_ua = i(vibias) * 1e6
echo "ibias_ua = $&ibias_ua"
.endc
.end
