Quench oscillator operating point at code 31 with VS held at 0.5 V, for the hand analysis's branches

Vsupply vdd 0 {vdd}
Iref iref 0 0.5u
Vref vref 0 1.0
Ven en 0 {vdd}
Vtrim4 trim4 0 {vdd}
Vtrim3 trim3 0 {vdd}
Vtrim2 trim2 0 {vdd}
Vtrim1 trim1 0 {vdd}
Vtrim0 trim0 0 {vdd}
Vvs vs 0 0.5
Vibias ibias dco 0
Xdco dco dco 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=2 nf=1
Xdut vdd 0 iref vref en trim4 trim3 trim2 trim1 trim0 ibias vs quench_osc

.control
op
let idd_ua = -i(vsupply) * 1e6
let is_array_ua = i(vvs) * 1e6
let tail_ua = @m.xdut.xcomp.xmtail.msky130_fd_pr__pfet_g5v0d10v5[id] * 1e6
let stage_ua = @m.xdut.xcomp.xmld2.msky130_fd_pr__pfet_g5v0d10v5[id] * 1e6
let follower_bias_ua = @m.xdut.xgm.xmliftb.msky130_fd_pr__pfet_g5v0d10v5[id] * 1e6
let sink_bias_ua = @m.xdut.xgm.xmsinkb.msky130_fd_pr__pfet_g5v0d10v5[id] * 1e6
let sink_ua = @m.xdut.xgm.xmsink.msky130_fd_pr__nfet_g5v0d10v5[id] * 1e6
let ibias_ua = i(vibias) * 1e6
let pref_vsg = v(vdd) - v(xdut.pref)
echo "pref_vsg = $&pref_vsg"
echo "idd_ua = $&idd_ua"
echo "is_array_ua = $&is_array_ua"
echo "tail_ua = $&tail_ua"
echo "stage_ua = $&stage_ua"
echo "follower_bias_ua = $&follower_bias_ua"
echo "sink_bias_ua = $&sink_bias_ua"
echo "sink_ua = $&sink_ua"
echo "ibias_ua = $&ibias_ua"
.endc
.end
