Quench oscillator held with EN low, for its VDD current with and without IREF and the reference's wake-up

* A hold lasts far longer than the milliseconds that the open nodes (the comparator's first stage,
* the trim array's summing and dump nodes) take to drift to their leakage balance, so both currents
* are taken from operating points. Every code is run, because the code steers the binary units
* between the two opened paths and a path left running would show at some codes only.
Vsupply vdd 0 {vdd}
Vmeter iref irefsink 0
Iref irefsink 0 dc 0.5u pwl(0 0 100n 0 110n 0.5u)
Vref vref 0 1.0
Ven en 0 0
Vtrim4 trim4 0 0
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0
Vibias ibias dco 0
Xdco dco dco 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=2 nf=1
Xdut vdd 0 iref vref en trim4 trim3 trim2 trim1 trim0 ibias vs quench_osc

Btemp temp 0 v=temper

.control
* hold (IREF flowing) and power-down (IREF removed) at every code. There is no reset between the
* points, so the alters hold.
op
let high = v(vdd)
set high = "$&high"
destroy all
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let bits = $code
  let level4 = $high * floor(bits / 16)
  let level3 = $high * (floor(bits / 8) - 2 * floor(bits / 16))
  let level2 = $high * (floor(bits / 4) - 2 * floor(bits / 8))
  let level1 = $high * (floor(bits / 2) - 2 * floor(bits / 4))
  let level0 = $high * (bits - 2 * floor(bits / 2))
  alter vtrim4 dc = $&level4
  alter vtrim3 dc = $&level3
  alter vtrim2 dc = $&level2
  alter vtrim1 dc = $&level1
  alter vtrim0 dc = $&level0
  foreach current 0.5u 0
    alter iref dc = $current
    op
    let trim_used = (16 * v(trim4) + 8 * v(trim3) + 4 * v(trim2) + 2 * v(trim1) + v(trim0)) / v(vdd)
    let vdd_used = v(vdd)
    let en_used = v(en)
    let iref_used = i(vmeter)
    let idd = -i(vsupply)
    let pref = v(xdut.pref)
    let temp_used = v(temp)
    echo "point code $code trim $&trim_used vdd $&vdd_used V en $&en_used V iref $&iref_used A temp $&temp_used C idd $&idd A pref $&pref V"
    destroy all
  end
end

* wake-up: IREF returns at 100 ns with EN still low, from the power-down point. PREF slews about
* 1 V on 0.5 uA into the unit gates, so 40 us leaves room to settle at every corner.
tran 20n 40u
let last = length(time) - 1
let trim_used = (16 * v(trim4)[last] + 8 * v(trim3)[last] + 4 * v(trim2)[last] + 2 * v(trim1)[last] + v(trim0)[last]) / v(vdd)[last]
echo "wake trim $&trim_used"
wrdata standby.txt v(xdut.pref) i(vmeter)
.endc
.end
