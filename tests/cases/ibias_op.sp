Quench oscillator operating point with VS held at ground, for the hand value of the Ibias peak

Vsupply vdd 0 {vdd}
Iref iref 0 0.5u
Vref vref 0 1.0
Ven en 0 {vdd}
Vtrim4 trim4 0 {vdd}
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0
Vvs vs 0 0
Vibias ibias dco 0
Xdco dco dco 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=2 nf=1
Xdut vdd 0 iref vref en trim4 trim3 trim2 trim1 trim0 ibias vs quench_osc

.control
op
let upper = v(xdut.xgm.upper)
let lower = v(xdut.xgm.lower)
let replica_vsg = v(xdut.xgm.upper) - v(vref)
let gm_vsg = v(xdut.xgm.lower) - v(vs)
let ibias_ua = i(vibias) * 1e6
echo "replica_vsg = $&replica_vsg"
echo "gm_vsg = $&gm_vsg"
echo "ibias_ua = $&ibias_ua"
.endc
.end
