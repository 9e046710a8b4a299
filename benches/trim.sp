Quench oscillator stepped through all 32 trim codes in one transient

* A code change kicks VS by a few millivolts, so a period is measured only from a ramp that starts
* after the change. The first reset after it comes up to a period later, the next ramp crosses
* the middle half a period after that and one whole period must follow, so each code is held for
* two and a half periods of code 0 at ss with cap high (1.38 us on the schematic, about 1.45 us
* with the wiring that the layout adds to VS) and a twentieth more. Code 0 is held one period
* longer, for the reset out of the operating point.
.param settle=1.65u hold=3.8u edge=5n

Vsupply vdd 0 {vdd}
Iref iref 0 0.5u
Vref vref 0 1.0
* EN is high from the operating point, which holds VS at the comparator's trip with the reset
* switch half on, so the first reset comes at once and the reference gate never moves.
Ven en 0 {vdd}
Vibias ibias dco 0
Xdco dco dco 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=2 nf=1
Xdut vdd 0 iref vref en trim4 trim3 trim2 trim1 trim0 ibias vs quench_osc

* code k from settle + k*hold, each bit switching at a window edge
Vtrim0 trim0 0 pulse(0 {vdd} {settle+hold} {edge} {edge} {hold-edge} {2*hold})
Vtrim1 trim1 0 pulse(0 {vdd} {settle+2*hold} {edge} {edge} {2*hold-edge} {4*hold})
Vtrim2 trim2 0 pulse(0 {vdd} {settle+4*hold} {edge} {edge} {4*hold-edge} {8*hold})
Vtrim3 trim3 0 pulse(0 {vdd} {settle+8*hold} {edge} {edge} {8*hold-edge} {16*hold})
Vtrim4 trim4 0 pulse(0 {vdd} {settle+16*hold} {edge} {edge} {16*hold-edge} {32*hold})

* The comparator's trip time sets each period, and the default truncation tolerance lets it
* wander by a time step from one period to the next; a tighter one costs no run time.
.option trtol=1

.control
save v(vs) v(en) v(vdd) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
* settle plus 32 holds
tran 2n 123.25u
let code = (16*v(trim4) + 8*v(trim3) + 4*v(trim2) + 2*v(trim1) + v(trim0)) / v(vdd)
let enable = v(en) / v(vdd)
let supply = v(vdd)[0]
echo "point vdd $&supply V temp $temp C"
wrdata trim.txt v(vs) enable code
.endc
.end
