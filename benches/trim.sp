Quench oscillator stepped through all 32 trim codes in one transient

Vsupply vdd 0 {vdd}
Iref iref 0 0.5u
Vref vref 0 1.0
* EN is high from the operating point, which holds VS at the comparator's trip with the reset
* switch half on, so the first reset comes at once and the reference gate never moves.
Ven en 0 {vdd}
Vibias ibias dco 0
Xdco dco dco 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=2 nf=1
Xdut vdd 0 iref vref en trim4 trim3 trim2 trim1 trim0 ibias vs quench_osc

* The code is a counter of resets, so every code holds the same number of periods at every
* corner. It steps at every third reset, while the switch holds VS at ground against the kick
* that the TRIM edges give it, so the next ramp is the code's first. The period measured runs
* from the second ramp's crossing to the third's, because the first period after a change can
* run up to 0.1% short. The counter stops at code 31.
Areset [vs] [vs_high] sense
Aclock vs_high reset invert
* two flip-flops count 0, 1, 2 and again, and the second rises once in three resets
Athird_next [third0 third1] third_next nor2
Athird0 third_next reset NULL NULL third0 NULL hold
Athird1 third0 reset NULL NULL third1 NULL hold

* Code 0 holds until the counter is let go at 3.6 us, after the second reset at ss with cap high
* and the layout's wiring (code 0 runs 1.45 us there) and before the fifth at ff (1.07 us), so it
* holds three whole periods after the reset out of the operating point.
Vstart start_level 0 pwl(0 0 3.6u 0 3.601u 1)
Astart [start_level] [started] sense

* synchronous count, all bits at the same edge
Afull [bit0 bit1 bit2 bit3 bit4] not_full nand5
Astep0 [started not_full] step0 and2
Astep1 [step0 bit0] step1 and2
Astep2 [step1 bit1] step2 and2
Astep3 [step2 bit2] step3 and2
Astep4 [step3 bit3] step4 and2
Abit0 step0 third1 NULL NULL bit0 NULL toggle
Abit1 step1 third1 NULL NULL bit1 NULL toggle
Abit2 step2 third1 NULL NULL bit2 NULL toggle
Abit3 step3 third1 NULL NULL bit3 NULL toggle
Abit4 step4 third1 NULL NULL bit4 NULL toggle
Atrim [bit0 bit1 bit2 bit3 bit4] [trim0 trim1 trim2 trim3 trim4] drive

* code 31 ends where the counter would step again, and the run stops there
Alast [bit0 bit1 bit2 bit3 bit4] last and5
Adone last third1 NULL NULL done NULL toggle
Adone_level [done] [done_level] drive

.model sense adc_bridge(in_low=0.4 in_high=0.6)
.model invert d_inverter(rise_delay=100p fall_delay=100p)
.model toggle d_tff(clk_delay=100p rise_delay=100p fall_delay=100p)
.model hold d_dff(clk_delay=100p rise_delay=100p fall_delay=100p)
.model nor2 d_nor(rise_delay=100p fall_delay=100p)
.model and2 d_and(rise_delay=100p fall_delay=100p)
.model and5 d_and(rise_delay=100p fall_delay=100p)
.model nand5 d_nand(rise_delay=100p fall_delay=100p)
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

* The comparator's trip time sets each period, and the default truncation tolerance lets it
* wander by a time step from one period to the next; a tighter one costs no run time.
.option trtol=1

* A tenfold tighter relative tolerance holds each period here, in place of a 2 ns cap on the
* step: with it and steps of up to 10 ns, both figures lie within 0.015% of frequency of those at
* 1 ns on every corner, nearer than at 2 ns, in two thirds of the time (doc/ci.rst). The same
* step in the supply and drift benches, which measure one period after an operating point,
* scatters by a percent, so they keep their caps.
.option reltol=1e-4

.control
save v(vs) v(en) v(vdd) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(done_level)
stop when v(done_level) > 1
* At most code 0 until the fifth reset and three periods of each code after it, at the slowest
* corner: 5.85 us, three times the 36.2 us of codes 1 to 30 and two and a half periods of code 31,
* and a twentieth more. The run stops sooner where the periods are shorter.
tran 10n 123u
let code = (16*v(trim4) + 8*v(trim3) + 4*v(trim2) + 2*v(trim1) + v(trim0)) / v(vdd)
let enable = v(en) / v(vdd)
let supply = v(vdd)[0]
echo "point vdd $&supply V temp $temp C"
wrdata trim.txt v(vs) enable code
.endc
.end
