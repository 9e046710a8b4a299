Quench oscillator at codes 0, 16 and 31 over 2.8 to 3.6 V, for the supply sensitivity and current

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

* The time step is held to 5 ns, which the ramp does not need: the truncation error shortens it
* at every reset. A period scatters by about 0.02% with the step, and at 5 ns the figures stay
* within that scatter of those at 1 ns, as they did at 2 ns (doc/ci.rst).

.control
* The supply goes in as the parameter vdd, so EN and TRIM follow it as VDD logic. An alter of
* Vsupply would be lost at the next reset, while alterparam is applied by it.
foreach code 0 16 31
  foreach supply 2.8 3.0 3.3 3.6
    alterparam code=$code
    alterparam vdd=$supply
    reset

    * One whole period after the reset out of the operating point, so two periods at the slowest
    * corner (ss, 2.8 V); 0.1 us of each covers the delay, which does not scale with the code
    let stop = 0.2u + 2 * (0.1u + 1.45u * 46 / (46 + $code))
    tran 5n $&stop

    * what the circuit ran at, read back at the last time point
    let last = length(time) - 1
    let vdd_used = v(vdd)[last]
    let en_used = v(en)[last]
    let trim_used = (16 * v(trim4)[last] + 8 * v(trim3)[last] + 4 * v(trim2)[last] + 2 * v(trim1)[last] + v(trim0)[last]) / vdd_used
    let temp_used = v(temp)[last]
    wrdata supply-{$code}-{$supply}.txt v(vs)
    echo "point code $code trim $&trim_used vdd $&vdd_used V en $&en_used V temp $&temp_used C wave supply-{$code}-{$supply}.txt"

    * the supply current row is read at code 31 and 3.3 V only
    if $code = 31
      if $supply = 3.3
        wrdata supply-current.txt v(vs) i(vsupply)
      end
    end
    destroy all
  end
end
.endc
.end
