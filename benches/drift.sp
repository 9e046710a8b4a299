Quench oscillator at codes 0, 16 and 31 over 25, 35 and 45 C, for the temperature drift

.param code=16
Vsupply vdd 0 {vdd}
Iref iref 0 0.5u
Vref vref 0 1.0
* EN is high from the operating point, which holds VS at the comparator's trip with the reset
* switch half on, so the first reset comes at once and the reference gate never moves: the
* periods are settled from the first one. EN rising from low would step the reference gate by
* about 50 mV and cost 4 us of settling per point.
Ven en 0 {vdd}
Vtrim4 trim4 0 {vdd*floor(code/16)}
Vtrim3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vtrim2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vtrim0 trim0 0 {vdd*(code-2*floor(code/2))}
Vibias ibias dco 0
Xdco dco dco 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=2 nf=1
Xdut vdd 0 iref vref en trim4 trim3 trim2 trim1 trim0 ibias vs quench_osc

* the simulator's temperature as a node, to print what each point ran at
Btemp temp 0 v=temper

* The comparator's trip time sets each period, and the default truncation tolerance lets it
* wander by a time step from one period to the next; a tighter one costs no run time.
.option trtol=1

* The time step stays at 2 ns: at 5 ns the drift at ff_25 moved by 0.07% of frequency from its
* value at 1 ns, against 0.006% at 2 ns, and the figure itself is under 0.1% (doc/ci.rst).

.control
foreach code 0 16 31
  foreach celsius 25 35 45
    alterparam code=$code
    reset
    * a temperature set before the reset would fall back to the corner's
    option temp=$celsius

    * One whole period after the reset out of the operating point, so two periods at the slowest
    * corner (ss); 0.1 us of each covers the delay, which does not scale with the code
    let stop = 0.2u + 2 * (0.1u + 1.45u * 46 / (46 + $code))
    tran 2n $&stop

    * what the circuit ran at, read back at the last time point
    let last = length(time) - 1
    let vdd_used = v(vdd)[last]
    let en_used = v(en)[last]
    let trim_used = (16 * v(trim4)[last] + 8 * v(trim3)[last] + 4 * v(trim2)[last] + 2 * v(trim1)[last] + v(trim0)[last]) / vdd_used
    let temp_used = v(temp)[last]
    wrdata drift-{$code}-{$celsius}.txt v(vs)
    echo "point code $code trim $&trim_used vdd $&vdd_used V en $&en_used V temp $&temp_used C wave drift-{$code}-{$celsius}.txt"
    destroy all
  end
end
.endc
.end
