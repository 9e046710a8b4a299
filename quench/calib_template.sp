@TITLE@
@GENERATED@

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
@LOAD@

* the simulator's temperature as a node, to print what each point ran at
Btemp temp 0 v=temper

* The comparator's trip time sets each period, and the default truncation tolerance lets it
* wander by a time step from one period to the next; a tighter one costs no run time.
.option trtol=1

* The time step is held to 5 ns, which the ramp does not need: the truncation error shortens it
* at every reset. A period scatters by about 0.02% with the step, and at 5 ns the figures stay
* within that scatter of those at 1 ns, as they did at 2 ns (doc/ci.rst).

.control
* Successive approximation from the MSB: a set bit is kept while the point runs at or under
* 1.00 MHz, since a higher code runs faster. The last kept trial is the found code and the last
* dropped one is the code above it, so both frequencies are known at the end. Code 0 is never a
* trial, and is run in the extra step 0 only when every trial was dropped. Each decision is taken
* on the printed frequency, so the post script can replay it from the log. A frequency of -1
* stands for a point not run yet.
set found = 0
set below = -1
set above = -1
foreach bit 16 8 4 2 1 0
  let trial = $found + $bit
  set trial = "$&trial"
  set run = 1
  if $bit = 0
    if $below >= 0
      set run = 0
    end
  end
  if $run = 1
    alterparam code=$trial
    reset

    * One whole period between reset edges after the reset out of the operating point, which
    * ends two periods in, each at most the slowest period of this code and a tenth more for the
    * delay, which does not scale with the code. That first reset starts with the switch half on,
    * and under mismatch it can leave more than 0.5 V on CS, so that VS does not fall through
    * 0.5 V there; the next reset then comes within half a period and the measured period starts
    * there instead, ending within two and a half periods: the run allows for that.
    let slowest = @SLOWEST@ * @N0@ / (@N0@ + $trial)
    let stop = 0.2u + 2.6 * slowest
    tran 5n $&stop
    meas tran reset_first when v(vs)=0.5 fall=2
    meas tran reset_last when v(vs)=0.5 fall=3
    let point_mhz = 1 / (reset_last - reset_first) / 1e6

    * what the circuit ran at, read back at the last time point
    let last = length(time) - 1
    let vdd_used = v(vdd)[last]
    let trim_used = (16 * v(trim4)[last] + 8 * v(trim3)[last] + 4 * v(trim2)[last] + 2 * v(trim1)[last] + v(trim0)[last]) / vdd_used
    let temp_used = v(temp)[last]
    set mhz = "$&point_mhz"
    echo "point code $trial trim $&trim_used vdd $&vdd_used V temp $&temp_used C freq $mhz MHz"
    if $bit = 0
      set below = $mhz
    else
      if $mhz <= 1.0
        set found = $trial
        set below = $mhz
      else
        set above = $mhz
      end
    end
    destroy all
  end
end

* the nearer of the found code and the one above it; code 31 has none above
set chosen = $found
if $above >= 0
  let miss_below = abs($below - 1.0)
  let miss_above = abs($above - 1.0)
  if miss_above < miss_below
    let next = $found + 1
    set chosen = "$&next"
  end
end
echo "search found code $found, chose code $chosen"

* The figures at the chosen code come from a longer run that the post script reads, with three
* whole cycles after the first reset and a period to spare.
alterparam code=$chosen
reset
let slowest = @SLOWEST@ * @N0@ / (@N0@ + $chosen)
let stop = 0.2u + 5 * slowest
tran 5n $&stop
let last = length(time) - 1
let vdd_used = v(vdd)[last]
let trim_used = (16 * v(trim4)[last] + 8 * v(trim3)[last] + 4 * v(trim2)[last] + 2 * v(trim1)[last] + v(trim0)[last]) / vdd_used
let temp_used = v(temp)[last]
echo "final code $chosen trim $&trim_used vdd $&vdd_used V temp $&temp_used C wave calib.txt"
wrdata calib.txt v(vs) v(xdut.vsw) i(vibias) v(vdd)
echo "code = $chosen"
.endc
.end
