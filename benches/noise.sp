Comparator of the quench oscillator alone at its trip point, for its input-referred noise

* The comparator is qo_comp alone, so that no reset switch or other fully-on nfet_g5v0d10v5 (whose
* thermal noise the kit makes negative) lies in the noise path. Its bias gate comes from a copy of
* the block's reference (25 units of 1.4/20 um and the 4/1 um cascode pair on 0.5 uA), so the bench
* needs no cell but qo_comp, and runs on its extracted netlist once the layout exists.
Vsupply vdd 0 {vdd}
Vref vref 0 1.0

* reference
Iref iref 0 0.5u
XMref0 pref pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1.4 L=20 nf=1
XMref1 pref pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1.4 L=20 nf=1
XMref2 pref pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1.4 L=20 nf=1
XMref3 pref pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1.4 L=20 nf=1
XMref4 pref pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1.4 L=20 nf=1
XMref5 pref pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1.4 L=20 nf=1
XMref6 pref pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1.4 L=20 nf=1
XMref7 pref pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1.4 L=20 nf=1
XMref8 pref pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1.4 L=20 nf=1
XMref9 pref pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1.4 L=20 nf=1
XMref10 pref pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1.4 L=20 nf=1
XMref11 pref pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1.4 L=20 nf=1
XMref12 pref pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1.4 L=20 nf=1
XMref13 pref pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1.4 L=20 nf=1
XMref14 pref pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1.4 L=20 nf=1
XMref15 pref pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1.4 L=20 nf=1
XMref16 pref pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1.4 L=20 nf=1
XMref17 pref pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1.4 L=20 nf=1
XMref18 pref pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1.4 L=20 nf=1
XMref19 pref pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1.4 L=20 nf=1
XMref20 pref pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1.4 L=20 nf=1
XMref21 pref pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1.4 L=20 nf=1
XMref22 pref pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1.4 L=20 nf=1
XMref23 pref pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1.4 L=20 nf=1
XMref24 pref pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1.4 L=20 nf=1
XMrefc0 iref iref pref vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 nf=1
XMrefc1 iref iref pref vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 nf=1

* comparator, the VS input swept and then held at the trip point
Vvs vin 0 dc 1.0 ac 1
Venb enb 0 0
Xcomp vdd 0 vin vref pref enb cmp qo_comp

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
