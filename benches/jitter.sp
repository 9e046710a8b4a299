Quench oscillator at code 16 with the comparator's input noise on VREF, for its period jitter

* density_nv is copied from the noise bench's density_nv at tt_25. tests/test_noise_bench.py holds
* the two equal on the schematic, and `make crosscheck` holds it to sign-off's noise run. A white
* trnoise of rms NA and sample time NT has a density of NA*sqrt(2 NT) below 1/(2 NT), so
* NA = density/sqrt(2 NT). trnoise joins its samples by straight lines, so with a 2 ns sample the
* source is within 3 dB up to about 160 MHz, past the first stage's unity-gain frequency (139 MHz at
* tt_25), on a 2 ns time step as in the start-up and hand benches. ngspice 45 gives trnoise no
* fixed seed (doc/hand_analysis.rst), so the figures differ from run to run.
.param code=16 density_nv=99.7 sample=2n
Vsupply vdd 0 {vdd}
Iref iref 0 0.5u
Vquiet quiet 0 1.0
Vnoise vref quiet dc 0 trnoise({density_nv*1e-9/sqrt(2*sample)} {sample} 0 0)
* EN is high from the operating point, which holds VS at the comparator's trip with the reset
* switch half on, so the first reset comes at once and the reference gate is settled from the start.
Ven en 0 {vdd}
Vtrim4 trim4 0 {vdd*floor(code/16)}
Vtrim3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vtrim2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vtrim0 trim0 0 {vdd*(code-2*floor(code/2))}
Vibias ibias dco 0
Xdco dco dco 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=2 nf=1
Xdut vdd 0 iref vref en trim4 trim3 trim2 trim1 trim0 ibias vs quench_osc

* The comparator's trip time sets each period, and the default truncation tolerance lets it
* wander by a time step from one period to the next; a tighter one costs no run time.
.option trtol=1

.control
* The first period after the operating point runs about 1% short, so it is skipped: the first
* reset, 21 periods of up to 1.1 us (code 16 at ss with cap high and the layout's wiring) and the
* ramp to 0.5 V that closes the last one
tran 2n 24u
let noise = v(vref) - v(quiet)
meas tran noise_rms rms noise from=0.5u to=24u
let supply = v(vdd)[0]
echo "point code 16 vdd $&supply V temp $temp C"
wrdata jitter.txt v(vs)
.endc
.end
