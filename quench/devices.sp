Devices of the quench oscillator, one at a time, at their bias
* The sizes come from quench/hand.py as .param lines. The ideal sources set each device's bias,
* so the deck is a characterisation bench, not part of the block.

* reference gate: one unit at its share of IREF
Iunit pref 0 {iu}
Xunit pref pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W={unit_w} L={unit_l} nf=1
Vsupply vdd 0 {vdd}

* bias mirrors at their drain voltages during the ramp: the tail node rides about one VSG above
* VS, the gain stage's output is low
Xtail tail_drain pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W={tail_w} L={tail_l} nf=1
Vtail_drain tail_drain 0 1.5
Vstage_drain stage_drain 0 0
Xstage stage_drain pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W={stage_w} L={stage_l} nf=1
Vbias_drain bias_drain 0 1.0
Xbias bias_drain pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W={bias_w} L={bias_l} nf=1
Vsink_bias_drain sink_bias_drain 0 1.0
Xsink_bias sink_bias_drain pref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W={sink_bias_w} L={sink_bias_l} nf=1

* input pair balanced at VREF, at the tail device's current
Fpair vdd pair_source Vtail_drain 1
Vpair_gate pair_gate 0 1.0
Vpair_drain pair_drain 0 0.9
Xpair_a pair_drain pair_gate pair_source pair_source sky130_fd_pr__pfet_g5v0d10v5 W={pair_w} L={pair_l} nf=1
Xpair_b pair_drain pair_gate pair_source pair_source sky130_fd_pr__pfet_g5v0d10v5 W={pair_w} L={pair_l} nf=1
Xpair_c pair_drain pair_gate pair_source pair_source sky130_fd_pr__pfet_g5v0d10v5 W={pair_w} L={pair_l} nf=1
Xpair_d pair_drain pair_gate pair_source pair_source sky130_fd_pr__pfet_g5v0d10v5 W={pair_w} L={pair_l} nf=1

* first-stage load at half the tail current
Fload 0 load Vpair_drain 0.5
Xload load load 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={load_w} L={load_l} nf=1

* reset switch on, 10 mV across
Vswitch_drain switch_drain 0 0.01
Vswitch_gate switch_gate 0 {vdd}
Xswitch switch_drain switch_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={switch_w} L={switch_l} nf=1

* pulse inverter pull-up at half swing
Vpulse_drain pulse_drain 0 {vdd / 2}
Xpulse pulse_drain 0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W={pulse_wp} L={pulse_lp} nf=1

* degeneration resistor, 1 V across
Vres res_top 0 1.0
Xres res_top 0 0 sky130_fd_pr__res_xhigh_po_0p69 l={res_l}

* transconductor source follower, swept in current
Igm 0 gm_source 1u
Xgm 0 0 gm_source gm_source sky130_fd_pr__pfet_g5v0d10v5 W={gm_w} L={gm_l} nf=1

.control
op
let unit_vsg = v(vdd) - v(pref)
let tail_ua = i(vtail_drain) * 1e6
let stage_ua = i(vstage_drain) * 1e6
let bias_ua = i(vbias_drain) * 1e6
let sink_bias_ua = i(vsink_bias_drain) * 1e6
let switch_ohm = -0.01 / i(vswitch_drain)
let pulse_ua = i(vpulse_drain) * 1e6
let res_kohm = -1 / i(vres) / 1e3
let pair_gm_us = 2 * @m.xpair_a.msky130_fd_pr__pfet_g5v0d10v5[gm] * 1e6
let load_gm_us = @m.xload.msky130_fd_pr__nfet_g5v0d10v5[gm] * 1e6
let load_vgs = v(load)
let pair_vsg = v(pair_source) - v(pair_gate)
echo "unit_vsg = $&unit_vsg"
echo "tail_ua = $&tail_ua"
echo "stage_ua = $&stage_ua"
echo "bias_ua = $&bias_ua"
echo "sink_bias_ua = $&sink_bias_ua"
echo "switch_ohm = $&switch_ohm"
echo "pulse_ua = $&pulse_ua"
echo "res_kohm = $&res_kohm"
echo "pair_gm_us = $&pair_gm_us"
echo "load_gm_us = $&load_gm_us"
echo "load_vgs = $&load_vgs"
echo "pair_vsg = $&pair_vsg"

* VSG of the transconductor device from 0.05 to 12.8 uA, doubling
set point = 0
foreach current 0.05e-6 0.1e-6 0.2e-6 0.4e-6 0.8e-6 1.6e-6 3.2e-6 6.4e-6 12.8e-6
  alter igm dc = $current
  op
  let vsg = v(gm_source)
  echo "gm_vsg_$point = $&vsg"
  let next = $point + 1
  set point = "$&next"
end
.endc
.end
