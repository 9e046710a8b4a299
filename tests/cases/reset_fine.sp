Quench oscillator at one code with a 0.05 ns step, for the reset floor that the calib bench reads

* The code comes from the run's --param code=K. The run ends after the second reset pulse, the
* first that follows a ramp, for codes near 11 at tt_25 (periods of about 1 us).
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

.option trtol=1

.control
tran 0.05n 1.3u
let half = v(vdd)[0] / 2
meas tran reset_end when v(xdut.vsw)=$&half fall=2
let window_end = reset_end + 20n
meas tran vs_dip min v(vs) from=$&reset_end to=$&window_end
let dip_mv = vs_dip * 1e3
echo "dip_mv = $&dip_mv"
.endc
.end
