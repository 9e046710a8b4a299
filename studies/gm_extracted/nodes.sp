Capacitance on the transconductor's loop nodes, with VS held

* VS is held by a source, so the coupling capacitors see it as ground. A 1 A AC current goes
* into one node at a time, and at 1 GHz the node's admittance is its capacitance to within the
* loop's conductances (about 20 uS against 1.3 mS for 200 fF).
.param code=16 vs_dc=0.05
Vsupply vdd 0 {vdd}
Iref iref 0 0.5u
Vref vref 0 1.0
Ven en 0 {vdd}
Vtrim4 trim4 0 {vdd*floor(code/16)}
Vtrim3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vtrim2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vtrim0 trim0 0 {vdd*(code-2*floor(code/2))}
Vvs vs 0 {vs_dc}
Vibias ibias dco 0
Xdco dco dco 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=2 nf=1
Xdut vdd 0 iref vref en trim4 trim3 trim2 trim1 trim0 ibias vs quench_osc
Isense 0 xdut.xgm.sense dc 0 ac 0
Ilift 0 xdut.xgm.lift dc 0 ac 0
Iupper 0 xdut.xgm.upper dc 0 ac 0
Ilower 0 xdut.xgm.lower dc 0 ac 0

.control
set freq = 1e9
foreach node sense lift upper lower
  alter Isense ac = 0
  alter Ilift ac = 0
  alter Iupper ac = 0
  alter Ilower ac = 0
  alter I$node ac = 1
  ac lin 1 $freq $freq
  let y = 1 / v(xdut.xgm.$node)
  let c_ff = imag(y) / (2 * pi * $freq) * 1e15
  let g_us = real(y) * 1e6
  echo "c_$node = $&c_ff"
  echo "g_$node = $&g_us"
  destroy all
end
op
let i_ua = i(vibias) * 1e6
echo "ibias_ua = $&i_ua"
.endc
.end
