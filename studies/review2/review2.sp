Second review of the quench oscillator plan: Ibias over supply and the load on VS

* Models, .temp and the parameters below come from run.py:
* shifted_rlen, replica_rlen (um), size_here (1 sizes both resistors at this corner), peak_target (A)
.csparam size_here={size_here}
.csparam peak_target={peak_target}
.csparam shifted_rlen={shifted_rlen}
.csparam replica_rlen={replica_rlen}

* Level-shifted transconductor of the plan
* A pMOS follower lifts VS by one VSG, and a pMOS degenerated to VDD turns the lifted
* voltage into Ibias. Every n-well is tied to VDD, as the plan draws its pMOS groups.
.subckt shifted_gm vdd vs ibias
Iref gate 0 0.5u
Xref1 gate gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4
Xref2 gate gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4
Xref3 gate gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4
Xref4 gate gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4
Xbias1 lifted gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4
Xbias2 lifted gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4
Xbias3 lifted gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4
Xbias4 lifted gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4
Xfollow 0 vs lifted vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4
Xgm ibias lifted source vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1
Xres vdd source 0 sky130_fd_pr__res_xhigh_po w=0.69 l={shifted_rlen}
.ends

* Replica-referenced transconductor
* Xgm takes VS on its gate and Xreplica takes VREF on its own, at the same size and each in
* its own n-well, so the resistor sees VREF - VS plus the small VSG difference of the two.
* Xreplica runs at a fixed 0.125 uA inside a flipped follower (Xlift, Xshunt), which sources
* the resistor current from VDD. VDD appears nowhere in Ibias.
.subckt replica_gm vdd vs vref ibias
Iref gate 0 0.5u
Xref1 gate gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4
Xref2 gate gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4
Xref3 gate gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4
Xref4 gate gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4
Xlift_bias lift gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4
Xsink_bias nbias gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4
Xsink_diode nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4
Xsink sense nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4
Xreplica sense vref upper upper sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1
Xlift 0 sense lift lift sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4
Xshunt upper lift vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1
Xres upper lower 0 sky130_fd_pr__res_xhigh_po w=0.69 l={replica_rlen}
Xgm ibias vs lower lower sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1
.ends

* DCO mirror input
.subckt dco_diode ibias
Xdiode ibias ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=2
.ends

Vvs vs 0 0
Vvref vref 0 1.0

* Level-shifted copies at 2.8, 3.3 and 3.6 V
Vsupply_shifted_2v8 vdd_shifted_2v8 0 2.8
Vsupply_shifted_3v3 vdd_shifted_3v3 0 3.3
Vsupply_shifted_3v6 vdd_shifted_3v6 0 3.6
Xshifted_2v8 vdd_shifted_2v8 vs out_shifted_2v8 shifted_gm
Xshifted_3v3 vdd_shifted_3v3 vs out_shifted_3v3 shifted_gm
Xshifted_3v6 vdd_shifted_3v6 vs out_shifted_3v6 shifted_gm
Vibias_shifted_2v8 out_shifted_2v8 load_shifted_2v8 0
Vibias_shifted_3v3 out_shifted_3v3 load_shifted_3v3 0
Vibias_shifted_3v6 out_shifted_3v6 load_shifted_3v6 0
Xload_shifted_2v8 load_shifted_2v8 dco_diode
Xload_shifted_3v3 load_shifted_3v3 dco_diode
Xload_shifted_3v6 load_shifted_3v6 dco_diode

* Replica-referenced copies at 2.8, 3.3 and 3.6 V
Vsupply_replica_2v8 vdd_replica_2v8 0 2.8
Vsupply_replica_3v3 vdd_replica_3v3 0 3.3
Vsupply_replica_3v6 vdd_replica_3v6 0 3.6
Xreplica_2v8 vdd_replica_2v8 vs vref out_replica_2v8 replica_gm
Xreplica_3v3 vdd_replica_3v3 vs vref out_replica_3v3 replica_gm
Xreplica_3v6 vdd_replica_3v6 vs vref out_replica_3v6 replica_gm
Vibias_replica_2v8 out_replica_2v8 load_replica_2v8 0
Vibias_replica_3v3 out_replica_3v3 load_replica_3v3 0
Vibias_replica_3v6 out_replica_3v6 load_replica_3v6 0
Xload_replica_2v8 load_replica_2v8 dco_diode
Xload_replica_3v3 load_replica_3v3 dco_diode
Xload_replica_3v6 load_replica_3v6 dco_diode

* Capacitor array, ten 10 um units of the kit's MiM, charged by an ideal 2 uA
* The 1 Tohm path only gives the operating point a DC path to ground.
Icharge 0 cs pwl(0 0 1n 2u)
Rpath cs 0 1T
Xunit1 cs 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xunit2 cs 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xunit3 cs 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xunit4 cs 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xunit5 cs 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xunit6 cs 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xunit7 cs 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xunit8 cs 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xunit9 cs 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xunit10 cs 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.control
set num_threads=1

* Resistor sizing
* The peak current is close to inverse in the length, so each pass scales the length by
* the current it found and converges within a few passes.
set shifted_len = "$&shifted_rlen"
set replica_len = "$&replica_rlen"
if size_here > 0.5
  repeat 8
    alterparam shifted_rlen = $shifted_len
    alterparam replica_rlen = $replica_len
    reset
    op
    let next_shifted = $shifted_len * i(vibias_shifted_3v3) / peak_target
    let next_replica = $replica_len * i(vibias_replica_3v3) / peak_target
    set shifted_len = "$&next_shifted"
    set replica_len = "$&next_replica"
  end
  alterparam shifted_rlen = $shifted_len
  alterparam replica_rlen = $replica_len
  reset
end
echo "rlen_um_shifted = $shifted_len"
echo "rlen_um_replica = $replica_len"

* Ibias over the ramp
dc vvs 0 1 0.01
foreach copy shifted_2v8 shifted_3v3 shifted_3v6 replica_2v8 replica_3v3 replica_3v6
  let current = i(vibias_$copy) * 1e6
  let peak = current[0]
  let middle = current[50]
  let last = current[100]
  let average = mean(current)
  let rise = vecmax(current[1,100] - current[0,99])
  echo "peak_ua_$copy = $&peak"
  echo "mid_ua_$copy = $&middle"
  echo "end_ua_$copy = $&last"
  echo "mean_ua_$copy = $&average"
  echo "rise_ua_$copy = $&rise"
end

* Supply current besides Ibias, reference included, at 3.3 V
let shifted_rest = mean(-i(vsupply_shifted_3v3) - i(vibias_shifted_3v3)) * 1e6
let replica_rest = mean(-i(vsupply_replica_3v3) - i(vibias_replica_3v3)) * 1e6
echo "rest_ua_shifted = $&shifted_rest"
echo "rest_ua_replica = $&replica_rest"

* Resistor value at this corner, from the first point of the sweep
let shifted_r = (3.3 - v(xshifted_3v3.source)[0]) / i(vibias_shifted_3v3)[0] / 1e3
let replica_r = (v(xreplica_3v3.upper)[0] - v(xreplica_3v3.lower)[0]) / i(vibias_replica_3v3)[0] / 1e3
echo "r_kohm_shifted = $&shifted_r"
echo "r_kohm_replica = $&replica_r"

* Capacitor array
tran 1n 1.4u
meas tran ramp_from when v(cs)=0.2 rise=1
meas tran ramp_to when v(cs)=0.8 rise=1
let array = 2e-6 * (ramp_to - ramp_from) / 0.6 * 1e12
echo "array_pf = $&array"
.endc
.end
