Diode-connected nfet_g5v0d10v5 under the drift bench's loop

.param code=16
Vsupply vdd 0 {vdd}
Ven en 0 pwl(0 0 100n 0 110n {vdd})
Vtrim4 trim4 0 {vdd*floor(code/16)}
Vtrim3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vtrim2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vtrim0 trim0 0 {vdd*(code-2*floor(code/2))}

* One diode carries a fixed current that the code sets, as IS is set (20 nA per unit); its
* gate is written in place of VS. The other is fed from the supply through a resistor, so
* the supply current is its current.
Iforce 0 vs {20n*(46+code)}
Xforced vs vs 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=2 nf=1
Rfeed vdd fed 200k
Xfed fed fed 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=2 nf=1

* the simulator's temperature as a node, to print what each point ran at
Btemp temp 0 v=temper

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
