Comparator of the quench oscillator alone at its trip point, for its input-referred noise

* The comparator and its reference are the schematic's qo_comp and qo_bias, so that no reset
* switch or other fully-on nfet_g5v0d10v5 (whose thermal noise the kit makes negative) lies in
* the noise path. Xdut is the whole block, idle with EN low and fed from its own IREF source, so
* that sign-off supplies the netlist that defines the two subcircuits; it reaches the
* comparator's output through ideal sources only.
Vsupply vdd 0 {vdd}
Vref vref 0 1.0

* comparator alone, the VS input swept and then held at the trip point
Icomp icomp 0 0.5u
Vvs vin 0 dc 1.0 ac 1
Venb enb 0 0
Xbias vdd icomp bias qo_bias
Xcomp vdd 0 vin vref bias enb cmp qo_comp

* idle block
Iref iref 0 0.5u
Ven en 0 0
Vtrim4 trim4 0 0
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0
Vibias ibias dco 0
Xdco dco dco 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=2 nf=1
Xdut vdd 0 iref vref en trim4 trim3 trim2 trim1 trim0 ibias vs quench_osc

.control
* trip point, where the second stage's output crosses VDD/2, found coarsely and then within
* 10 uV. Sign-off's HSPICE mode spends about 20 ms on each point of a DC sweep here, so the
* sweeps are kept short.
dc vvs 0.9 1.1 2m
let half = v(vdd)[0] / 2
meas dc coarse when v(cmp)=$&half
let low = coarse - 2m
let high = coarse + 2m
dc vvs $&low $&high 10u
let half = v(vdd)[0] / 2
meas dc trip when v(cmp)=$&half
set trip = "$&trip"
alter @vvs[dc] = $trip
op
let supply = v(vdd)
let output = v(cmp)
echo "point vdd $&supply V temp $temp C trip $trip V output $&output V"

* first stage's unity-gain frequency; the noise is integrated over (pi/2) times it, the noise
* bandwidth of one pole there, from 10 kHz, below which flicker noise is a steady offset over the
* jitter bench's 40 periods
ac dec 20 1k 10G
meas ac unity when vm(xcomp.o1)=1 fall=1
let bandwidth = 1.5708 * unity
let bandwidth_mhz = bandwidth / 1e6
set bandwidth = "$&bandwidth"
echo "bandwidth_mhz = $&bandwidth_mhz"

noise v(cmp) vvs lin 1 1meg 1meg
let density_nv = inoise_spectrum * 1e9
echo "density_nv = $&density_nv"

noise v(cmp) vvs dec 20 10k $bandwidth
let rms_uv = inoise_total * 1e6
echo "rms_uv = $&rms_uv"
.endc
.end
