"""Hand analysis of the sawtooth quench oscillator, and the sizes that it writes for the generator."""

import argparse
import math
import os
import re
import sys
import tomllib
from pathlib import Path

from quench import bench

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design/quench_osc.toml"
LIMITS = ROOT / "signoff/quench_osc.limits.toml"
DEVICES = Path(__file__).with_name("devices.sp")

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
COX = 3.9 * 8.854e-12 / 11.6e-9 * 1e-12            # F/um2 of the 11.6 nm thick oxide
JUNCTION_F_PER_UM = 0.6e-15                        # drain junction and overlap, per um of width
VT_MISMATCH_MV_UM = 8.2                           # nfet_g5v0d10v5 in the kit, taken for both types

# design point and plan
VREF = 1.0
IREF_UA = 0.5
TARGET_MHZ = 1.0
FLOOR_MV = 20.0
VS_LOAD_PF = 0.2
WIRING_PF = 0.050
# the largest IS step under mismatch over the nominal one (2.42% over 1.90% at N0 = 50, 30 samples,
# third review), and the smallest N0 considered
STEP_MISMATCH_GROWTH = 1.27
SMALLEST_N0 = 40
STEP_LIMIT_PCT = 3.0
CORNERS = ("tt_25", "tt_45", "ss_25", "ss_45", "ff_25", "ff_45")

# every device of the block, by schematic block; counts are separate instances
SIZES = {
    "unit": dict(w=1.4, l=20),
    "cascode": dict(w=4, l=1),
    "cascode_reference": 2, "cascode_is": 5, "cascode_dump": 3,
    "steer": dict(w=1, l=0.5),
    "logic_n": dict(w=0.42, l=0.5), "logic_p": dict(w=0.42, l=0.5), "enable_p": dict(w=0.84, l=0.5),
    "tail": dict(w=3, l=1), "stage": dict(w=3, l=1),
    "pair": dict(w=5, l=2), "load": dict(w=1, l=1), "gain": dict(w=2, l=1),
    "pulse_p": dict(w=0.42, l=2), "pulse_n": dict(w=1, l=0.5), "pulse_cap": dict(w=4, l=4),
    "nand": dict(w=1, l=0.5),
    "switch": dict(w=4, l=0.5),
    "bias": dict(w=1, l=2), "sink": dict(w=2, l=4),
    "gm": dict(w=10, l=1), "follower": dict(w=2, l=4),
    "resistor": dict(w=0.69, l=36),
    "sink_bias": dict(w=2, l=2), "replica": dict(w=40, l=1),
    "sense_cap_ff": 100.0, "fast_cap_ff": 25.0, "lift_cap_ff": 5.0,
    "cs_unit_um": 11.0, "cs_units": 4,
}


class HandError(Exception):
    pass


# Period

def first_order_mhz(is_ua, cs_pf, vref=VREF):
    return is_ua / (cs_pf * vref)


def period_ns(is_ua, c_pf, vref=VREF, offset=0.0, floor=0.0, compare_ns=0.0, reset_ns=0.0):
    if is_ua <= 0 or c_pf <= 0:
        raise HandError(f"IS and C must be positive (IS {is_ua} uA, C {c_pf} pF)")
    return c_pf * (vref + offset - floor) / is_ua * 1e3 + compare_ns + reset_ns


# Capacitor

def kit_mim(cap_corner):
    """Capacitance per area (F/um2) and dw (um) of cap_mim_m3_1 at the kit's cap corner."""
    name = {"typ": "nom", "low": "low", "high": "high"}[cap_corner]
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise HandError("PDK_ROOT is not set")
    path = Path(pdk, "sky130A/libs.tech/combined/continuous", f"parameters_cap_{name}.spice")
    if not path.is_file():
        raise HandError(f"no kit file {path}")
    text = path.read_text()
    values = {}
    for key in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        found = re.search(rf"\.param\s+{key}\s*=\s*\{{([-+0-9.eE]+)\+corner_factor\*([-+0-9.eE]+)\}}", text)
        if not found:
            raise HandError(f"{path} has no {key} line that this analysis can read")
        values[key] = float(found[1]) + float(found[2])
    return values["sw_cap_mim_ca"], values["sw_cap_mim_dw"] * 1e6


def mim_pf(side_um, units, cap_corner="typ"):
    per_area, dw = kit_mim(cap_corner)
    return units * per_area * (side_um + dw) ** 2 * 1e12


def mim_side_um(c_ff, cap_corner="typ"):
    per_area, dw = kit_mim(cap_corner)
    return round(math.sqrt(c_ff * 1e-15 / per_area) - dw, 2)


# Devices

def gate_ff(size, count=1):
    return count * size["w"] * size["l"] * COX * 1e15


def drain_ff(size, count=1):
    return count * size["w"] * JUNCTION_F_PER_UM * 1e15


def characterise(corner, sizes=SIZES, nref=28, run_dir=None):
    """Currents, transconductances and VSG of the block's devices at their bias, from the kit's models."""
    params = dict(iu=IREF_UA * 1e-6 / nref, unit_w=sizes["unit"]["w"], unit_l=sizes["unit"]["l"],
                  tail_w=sizes["tail"]["w"], tail_l=sizes["tail"]["l"],
                  stage_w=sizes["stage"]["w"], stage_l=sizes["stage"]["l"],
                  bias_w=sizes["bias"]["w"], bias_l=sizes["bias"]["l"],
                  sink_bias_w=sizes["sink_bias"]["w"], sink_bias_l=sizes["sink_bias"]["l"],
                  pair_w=sizes["pair"]["w"], pair_l=sizes["pair"]["l"],
                  load_w=sizes["load"]["w"], load_l=sizes["load"]["l"],
                  switch_w=sizes["switch"]["w"], switch_l=sizes["switch"]["l"],
                  pulse_wp=sizes["pulse_p"]["w"], pulse_lp=sizes["pulse_p"]["l"],
                  res_w=sizes["resistor"]["w"], res_l=sizes["resistor"]["l"],
                  gm_w=sizes["gm"]["w"], gm_l=sizes["gm"]["l"])
    run_dir = run_dir or ROOT / "build/runs/hand" / corner
    copy = bench.prepare(DEVICES, corner, run_dir, limits=LIMITS, params=params)
    found = bench.figures(bench.simulate(copy))
    needed = ["unit_vsg", "tail_ua", "stage_ua", "bias_ua", "sink_bias_ua", "switch_ohm", "pulse_ua", "res_kohm",
              "pair_gm_us", "load_gm_us", "load_vgs", "pair_vsg"] + [f"gm_vsg_{point}" for point in range(9)]
    missing = [name for name in needed if name not in found]
    if missing:
        raise HandError(f"{copy} printed no {', '.join(missing)}")
    found = {name: abs(value) for name, value in found.items()}
    found["gm_currents_ua"] = [0.05 * 2 ** point for point in range(9)]
    found["gm_vsg"] = [found[f"gm_vsg_{point}"] for point in range(9)]
    return found


def vsg_at(device, current_ua):
    """VSG of the transconductor device at a current, interpolated in log current."""
    currents, vsg = device["gm_currents_ua"], device["gm_vsg"]
    current_ua = min(max(current_ua, currents[0] / 4), currents[-1] * 2)
    position = math.log2(current_ua / currents[0])
    index = min(max(int(math.floor(position)), 0), len(currents) - 2)
    fraction = position - index
    return vsg[index] + fraction * (vsg[index + 1] - vsg[index])


def ibias_ua(device, vs, vref=VREF, sizes=SIZES):
    """Ibias from (VREF - VS - (VSG(Ibias) - VSG(replica))) / R, solved by bisection. The replica is
    wider than the transconductor, so its VSG is the transconductor's at a current smaller by the
    ratio of their widths."""
    replica = vsg_at(device, device["sink_bias_ua"] * sizes["gm"]["w"] / sizes["replica"]["w"])
    r_kohm = device["res_kohm"]

    def excess(current):
        return current * r_kohm * 1e-3 - (vref - vs - (vsg_at(device, current) - replica))

    low, high = 1e-4, 100.0
    if excess(low) > 0:
        return low
    for _ in range(60):
        middle = math.sqrt(low * high)
        if excess(middle) > 0:
            high = middle
        else:
            low = middle
    return low


# Comparator and reset

def node_caps_ff(sizes=SIZES):
    first = gate_ff(sizes["gain"]) + drain_ff(sizes["pair"], 2) + drain_ff(sizes["load"])
    second = (gate_ff(sizes["pulse_p"]) + gate_ff(sizes["pulse_n"]) + drain_ff(sizes["gain"])
              + drain_ff(sizes["stage"]))
    pulse = (gate_ff(sizes["pulse_cap"]) + 2 * gate_ff(sizes["nand"]) + drain_ff(sizes["pulse_p"])
             + drain_ff(sizes["pulse_n"]))
    gate = gate_ff(sizes["switch"]) + 3 * drain_ff(sizes["nand"])
    # the pair's tail, the transconductor's source and the loop's nodes ride with VS, so their
    # gate and coupling capacitance barely loads it; junctions do
    vs = (drain_ff(sizes["switch"]) + drain_ff(sizes["steer"])
          + 0.1 * (gate_ff(sizes["pair"], 2) + gate_ff(sizes["gm"]) + sizes["fast_cap_ff"] + sizes["lift_cap_ff"]))
    return dict(first=first, second=second, pulse=pulse, gate=gate, vs=vs)


def first_stage_s(device, slope_v_per_us, sizes=SIZES):
    """Time for the pair's growing difference current to pull the first stage's output from the
    tail node down to the gain stage's threshold."""
    gm = device["pair_gm_us"] * 1e-6
    swing = VREF + device["pair_vsg"] - device["load_vgs"]
    return math.sqrt(2 * node_caps_ff(sizes)["first"] * 1e-15 * swing / (gm * slope_v_per_us * 1e6))


def compare_ns(device, slope_v_per_us, vdd, sizes=SIZES):
    """Delay from VS crossing VREF to the switch turning on, for a ramp input.

    Before the crossing the first stage's output sits near the tail node, because the VS side takes
    the whole tail current. After it, the pair's difference current gm * slope * t pulls that node
    down to the gain stage's threshold (the load's VGS). The gain stage then charges its node to the
    inverter's threshold, about a third of VDD because the inverter's pull-down is strong.
    """
    caps = node_caps_ff(sizes)
    first = first_stage_s(device, slope_v_per_us, sizes)
    second = caps["second"] * 1e-15 * (vdd / 3) / (device["stage_ua"] * 1e-6)
    gate = caps["gate"] * 1e-15 * (vdd / 2) / 50e-6
    return (first + second + gate) * 1e9


def reset_ns(device, vdd, sizes=SIZES):
    """Pulse width: the slow pull-up of the pulse node to the NAND's threshold."""
    caps = node_caps_ff(sizes)
    return caps["pulse"] * 1e-15 * (vdd / 2) / (device["pulse_ua"] * 1e-6) * 1e9 + 1.0


def floor_mv(c_pf, vdd, sizes=SIZES):
    """Charge that the opening switch leaves on VS: half its channel plus its gate overlap."""
    channel = sizes["switch"]["w"] * sizes["switch"]["l"] * COX * (vdd - 0.75)
    overlap = drain_ff(sizes["switch"]) * 1e-15 * 0.3 * vdd
    return -(channel / 2 + overlap) / (c_pf * 1e-12) * 1e3


def offset_sigma_mv(device, sizes=SIZES):
    pair = VT_MISMATCH_MV_UM / math.sqrt(2 * sizes["pair"]["w"] * sizes["pair"]["l"])
    load = VT_MISMATCH_MV_UM / math.sqrt(sizes["load"]["w"] * sizes["load"]["l"])
    ratio = device["load_gm_us"] / device["pair_gm_us"]
    return math.sqrt(pair ** 2 + (ratio * load) ** 2)


def noise_jitter(device, slope_v_per_us, period, temp_c, sizes=SIZES):
    """Comparator input noise, and the crossing jitter that the ramp's slope makes of it.

    The small-signal noise bandwidth of the first stage is gm/4C. The crossing, though, is decided
    while the first stage is still recovering from the tail node, so the noise that moves it is
    the noise averaged over that recovery time, a bandwidth of 1/(2 t).
    """
    kt = BOLTZMANN * (273.15 + temp_c)
    gm = device["pair_gm_us"] * 1e-6
    ratio = device["load_gm_us"] / device["pair_gm_us"]
    density = 2 * 4 * kt * 0.75 / gm * (1 + ratio)          # V2/Hz, both sides, weak inversion
    bandwidth = gm / (4 * node_caps_ff(sizes)["first"] * 1e-15)
    decision = 1 / (2 * first_stage_s(device, slope_v_per_us, sizes))
    rms = math.sqrt(density * bandwidth)
    decision_rms = math.sqrt(density * decision)
    crossing_ns = decision_rms / (slope_v_per_us * 1e6) * 1e9
    return dict(density_nv=math.sqrt(density) * 1e9, bandwidth_mhz=bandwidth / 1e6,
                rms_uv=rms * 1e6, decision_mhz=decision / 1e6, decision_rms_uv=decision_rms * 1e6,
                crossing_ns=crossing_ns, period_jitter_pct=math.sqrt(2) * crossing_ns / period * 100)


# Oscillator at one corner

def corner_entry(name):
    return bench.corner(name, LIMITS)


def oscillator(device, entry, code, n0, iu_na, extra_pf=0.0, sizes=SIZES):
    c_pf = (mim_pf(sizes["cs_unit_um"], sizes["cs_units"], entry["cap"])
            + node_caps_ff(sizes)["vs"] * 1e-3 + extra_pf)
    is_ua = (n0 + code) * iu_na * 1e-3
    slope = is_ua / c_pf
    vdd = entry["vdd"]
    compare = compare_ns(device, slope, vdd, sizes)
    reset = reset_ns(device, vdd, sizes)
    floor = floor_mv(c_pf, vdd, sizes) * 1e-3
    period = period_ns(is_ua, c_pf, VREF, 0.0, floor, compare, reset)
    return dict(c_pf=c_pf, is_ua=is_ua, slope=slope, compare_ns=compare, reset_ns=reset,
                floor_mv=floor * 1e3, period_ns=period, freq_mhz=1e3 / period)


def frequency_limits():
    rows = [row for row in tomllib.loads(LIMITS.read_text()).get("spec", []) if row.get("name") == "freq_trimmed"]
    if not rows or "min" not in rows[0] or "max" not in rows[0]:
        raise HandError(f"{LIMITS} has no freq_trimmed row with min and max")
    return rows[0]["min"], rows[0]["max"]


def choose_trim(devices, sizes=SIZES, nrefs=range(18, 41)):
    """N0 and the reference count with the widest worst margin. Code 31 must reach the row's lower
    limit at ss with cap high, the wiring and the full VS load, code 0 must stay under its upper limit
    at ff with cap low on the bare schematic, and the largest step under mismatch under 3%."""
    lowest, highest = frequency_limits()
    best = None
    for n0 in range(SMALLEST_N0, 65):
        step_margin = 1 - STEP_MISMATCH_GROWTH * 100 / n0 / STEP_LIMIT_PCT
        for nref in nrefs:
            iu = IREF_UA / nref * 1e3
            slow = min(oscillator(devices[name], corner_entry(name), 31, n0, iu,
                                  WIRING_PF + VS_LOAD_PF, sizes)["freq_mhz"]
                       for name in devices if name.startswith("ss"))
            fast = max(oscillator(devices[name], corner_entry(name), 0, n0, iu, 0.0, sizes)["freq_mhz"]
                       for name in devices if name.startswith("ff"))
            range_margin = min(slow / lowest - 1, 1 - fast / highest)
            margin = min(range_margin, step_margin)
            if best is None or margin > best[0]:
                best = (margin, n0, nref, slow, fast, range_margin, step_margin)
    return dict(margin_pct=best[0] * 100, n0=best[1], nref=best[2], iu_na=IREF_UA / best[2] * 1e3,
                code31_slow_mhz=best[3], code0_fast_mhz=best[4], range_margin_pct=best[5] * 100,
                step_margin_pct=best[6] * 100)


def settle_trim(corners=CORNERS, sizes=SIZES, nref=28):
    """The reference gate, and so every bias, depends on the unit current that the trim choice sets,
    so the devices are characterised again at each new reference count until the choice holds."""
    visited = {}
    while nref not in visited:
        devices = {name: characterise(name, sizes, nref) for name in corners}
        visited[nref] = devices
        trim = choose_trim(devices, sizes)
        if trim["nref"] == nref:
            return trim, devices
        nref = trim["nref"]
    # a cycle: take the best count, each judged on its own characterisation
    choices = [(choose_trim(devices, sizes, [count]), devices) for count, devices in visited.items()]
    return max(choices, key=lambda choice: choice[0]["margin_pct"])


def nearest_code(device, entry, n0, iu_na, extra_pf, sizes=SIZES):
    freqs = [oscillator(device, entry, code, n0, iu_na, extra_pf, sizes)["freq_mhz"] for code in range(32)]
    return min(range(32), key=lambda code: abs(freqs[code] - TARGET_MHZ)), freqs


def ibias_mean_ua(device, osc, points=200):
    ramp = osc["period_ns"] - osc["compare_ns"] - osc["reset_ns"]
    total = 0.0
    for index in range(points):
        vs = osc["floor_mv"] * 1e-3 + (index + 0.5) / points * (VREF - osc["floor_mv"] * 1e-3)
        total += ibias_ua(device, vs)
    during_ramp = total / points * ramp
    during_rest = ibias_ua(device, VREF) * osc["compare_ns"] + ibias_ua(device, 0.0) * osc["reset_ns"]
    return (during_ramp + during_rest) / osc["period_ns"]


def branches(device, entry, n0, iu_na, sizes=SIZES):
    """Average VDD current at code 31, branch by branch, in uA."""
    osc = oscillator(device, entry, 31, n0, iu_na, 0.0, sizes)
    vdd = entry["vdd"]
    caps = node_caps_ff(sizes)
    switched_ff = caps["second"] + caps["pulse"] + caps["gate"]
    crowbar = 0.5 * device["pulse_ua"] * (osc["compare_ns"] / 2) / osc["period_ns"]
    lines = {
        "reference": IREF_UA,
        "is_array": (n0 + 31) * iu_na * 1e-3,
        "is_cascode_bias": 0.0,
        "comparator": device["tail_ua"] + device["stage_ua"],
        "delay_chain_and_logic": switched_ff * 1e-15 * vdd / (osc["period_ns"] * 1e-9) * 1e6 + crowbar,
        "transconductor_bias": device["bias_ua"] + 2 * device["sink_bias_ua"],
        "ibias_mean": ibias_mean_ua(device, osc),
    }
    lines["total"] = sum(lines.values())
    return lines


# Design file

def design_tables(trim, sizes=SIZES):
    """The sizes that the generator draws, as TOML tables."""
    unit, nref, n0 = sizes["unit"], trim["nref"], trim["n0"]
    devices = [
        ("qo_trim", "reference units", "pfet", unit, nref),
        ("qo_trim", "reference cascode", "pfet", sizes["cascode"], sizes["cascode_reference"]),
        ("qo_trim", "always-on units", "pfet", unit, n0),
        ("qo_trim", "binary units, 1+2+4+8+16", "pfet", unit, 31),
        ("qo_trim", "dummy units", "pfet", unit, 2),
        ("qo_trim", "IS cascode", "pfet", sizes["cascode"], sizes["cascode_is"]),
        ("qo_trim", "dump cascode", "pfet", sizes["cascode"], sizes["cascode_dump"]),
        ("qo_trim", "steering and enable switches", "pfet", sizes["steer"], 12),
        ("qo_trim", "bit inverters, p", "pfet", sizes["logic_p"], 5),
        ("qo_trim", "bit inverters, n", "nfet", sizes["logic_n"], 5),
        ("qo_comp", "tail", "pfet", sizes["tail"], 1),
        ("qo_comp", "tail enable switch", "pfet", sizes["steer"], 1),
        ("qo_comp", "input pair ABBA and dummies", "pfet", sizes["pair"], 6),
        ("qo_comp", "mirror load", "nfet", sizes["load"], 2),
        ("qo_comp", "gain stage", "nfet", sizes["gain"], 1),
        ("qo_comp", "gain stage load", "pfet", sizes["stage"], 1),
        ("qo_reset", "pulse inverter, p", "pfet", sizes["pulse_p"], 1),
        ("qo_reset", "pulse inverter, n", "nfet", sizes["pulse_n"], 1),
        ("qo_reset", "pulse capacitor", "nfet", sizes["pulse_cap"], 1),
        ("qo_reset", "NAND, p", "pfet", sizes["nand"], 2),
        ("qo_reset", "NAND, n", "nfet", sizes["nand"], 2),
        ("qo_reset", "reset switch", "nfet", sizes["switch"], 1),
        ("qo_enable", "enable inverter, p", "pfet", sizes["enable_p"], 1),
        ("qo_enable", "enable inverter, n", "nfet", sizes["logic_n"], 1),
        ("qo_gm", "follower bias", "pfet", sizes["bias"], 1),
        ("qo_gm", "sink bias", "pfet", sizes["sink_bias"], 1),
        ("qo_gm", "bias enable switches", "pfet", sizes["steer"], 2),
        ("qo_gm", "sink diode and sink", "nfet", sizes["sink"], 2),
        ("qo_gm", "sink off switch and follower drain switch", "nfet", sizes["logic_n"], 2),
        ("qo_gm", "follower off switch", "pfet", sizes["logic_p"], 1),
        ("qo_gm", "transconductor", "pfet", sizes["gm"], 1),
        ("qo_gm", "replica", "pfet", sizes["replica"], 1),
        ("qo_gm", "follower", "pfet", sizes["follower"], 1),
        ("qo_gm", "shunt", "pfet", sizes["gm"], 1),
    ]
    lines = []
    for block, role, kind, size, count in devices:
        lines += ["[[device]]", f'block = "{block}"', f'role = "{role}"', f'type = "{kind}"',
                  f"w = {size['w']}", f"l = {size['l']}", f"count = {count}", ""]
    capacitors = [("qo_gm", "sense to VSS", sizes["sense_cap_ff"]), ("qo_gm", "VS to sense", sizes["fast_cap_ff"]),
                  ("qo_gm", "VS to follower source", sizes["lift_cap_ff"])]
    for block, role, c_ff in capacitors:
        side = mim_side_um(c_ff)
        lines += ["[[capacitor]]", f'block = "{block}"', f'role = "{role}"', f"w = {side}", f"l = {side}",
                  "count = 1", ""]
    lines += ["[[capacitor]]", 'block = "qo_cs"', 'role = "CS"', f"w = {sizes['cs_unit_um']}",
              f"l = {sizes['cs_unit_um']}", f"count = {sizes['cs_units']}", ""]
    lines += ["[[resistor]]", 'block = "qo_gm"', 'role = "degeneration"', f"w = {sizes['resistor']['w']}",
              f"l = {sizes['resistor']['l']}", "count = 1", ""]
    return lines


def write_design(path, trim, prediction, sizes=SIZES):
    head = [
        "# Written by `python3 -m quench.hand --write` from quench/hand.py; change the sizes there.",
        "# The generator draws these sizes, and tests/test_schematic.py holds the schematic to them.",
        "",
        "[trim]",
        f"n0 = {trim['n0']}",
        f"nref = {trim['nref']}",
        f"iu_na = {trim['iu_na']:.3f}",
        f"iref_ua = {IREF_UA}",
        "",
        "[prediction]",
        f"freq_code16_tt_25_mhz = {prediction:.4f}",
        "",
    ]
    text = "\n".join(head + design_tables(trim, sizes))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".tmp")
    temporary.write_text(text)
    temporary.replace(path)


def load_design(path=DESIGN):
    path = Path(path)
    if not path.is_file():
        raise HandError(f"no design file {path}; run python3 -m quench.hand --write")
    try:
        design = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise HandError(f"{path} does not parse: {error}") from None
    for table, keys in (("trim", ("n0", "nref", "iu_na", "iref_ua")), ("prediction", ("freq_code16_tt_25_mhz",))):
        if not isinstance(design.get(table), dict):
            raise HandError(f"{path} has no [{table}] table")
        for key in keys:
            value = design[table].get(key)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
                raise HandError(f"{path}: [{table}] {key} must be a positive number, not {value!r}")
    entries = design.get("device")
    if not isinstance(entries, list) or not entries:
        raise HandError(f"{path} lists no [[device]]")
    for entry in entries + design.get("capacitor", []) + design.get("resistor", []):
        for key in ("block", "w", "l", "count"):
            if key not in entry:
                raise HandError(f"{path}: an entry lacks {key}: {entry}")
    return design


# Report

def analyse(corners=CORNERS, sizes=SIZES):
    trim, devices = settle_trim(corners, sizes)
    n0, iu = trim["n0"], trim["iu_na"]
    report = {"trim": trim, "corners": {}}
    for name in corners:
        entry = corner_entry(name)
        device = devices[name]
        osc16 = oscillator(device, entry, 16, n0, iu, 0.0, sizes)
        codes = {}
        for label, extra in (("schematic", 0.0), ("extracted", WIRING_PF), ("loaded", WIRING_PF + VS_LOAD_PF)):
            code, freqs = nearest_code(device, entry, n0, iu, extra, sizes)
            codes[label] = dict(code=code, freqs=freqs)
        freqs = codes["extracted"]["freqs"]
        steps = [(freqs[code + 1] - freqs[code]) / freqs[code] * 100 for code in range(31)]
        start = oscillator(device, entry, 0, n0, iu, 0.0, sizes)
        c_total = start["c_pf"]
        tau_ns = device["switch_ohm"] * c_total * 1e-3
        report["corners"][name] = dict(
            device=device, code16=osc16, codes=codes, steps=steps,
            range_mhz=(freqs[0], freqs[31]),
            tau_ns=tau_ns, settle_ns=tau_ns * math.log(1.1 / (FLOOR_MV * 1e-3)),
            startup_us=(2 * start["period_ns"]) * 1e-3,
            jitter=noise_jitter(device, osc16["slope"], osc16["period_ns"], entry["temp"], sizes),
            offset_sigma_mv=offset_sigma_mv(device, sizes),
            branches=branches(device, entry, n0, iu, sizes),
        )
    return report


def print_report(report, out=sys.stdout):
    trim = report["trim"]
    print(f"n0 = {trim['n0']}", file=out)
    print(f"nref = {trim['nref']}", file=out)
    print(f"iu_na = {trim['iu_na']:.4g}", file=out)
    print(f"range_margin_pct = {trim['range_margin_pct']:.3g}", file=out)
    print(f"step_margin_pct = {trim['step_margin_pct']:.3g}", file=out)
    print(f"code31_ss_loaded_mhz = {trim['code31_slow_mhz']:.4g}", file=out)
    print(f"code0_ff_unloaded_mhz = {trim['code0_fast_mhz']:.4g}", file=out)
    for name, result in report["corners"].items():
        osc = result["code16"]
        print(f"# {name}", file=out)
        for key in ("c_pf", "is_ua", "compare_ns", "reset_ns", "floor_mv", "period_ns", "freq_mhz"):
            print(f"{name}_code16_{key} = {osc[key]:.4g}", file=out)
        first = first_order_mhz(osc["is_ua"], osc["c_pf"])
        print(f"{name}_code16_first_order_mhz = {first:.4g}", file=out)
        for label, found in result["codes"].items():
            print(f"{name}_{label}_code = {found['code']}", file=out)
        for label in ("schematic", "extracted", "loaded"):
            freqs = " ".join(f"{value:.4f}" for value in result["codes"][label]["freqs"])
            print(f"# {name} {label}, codes 0 to 31 (MHz): {freqs}", file=out)
        low, high = result["range_mhz"]
        print(f"{name}_extracted_range_mhz = {low:.4g} to {high:.4g}", file=out)
        print(f"{name}_extracted_step_max_pct = {max(result['steps']):.3g}", file=out)
        print(f"{name}_extracted_step_min_pct = {min(result['steps']):.3g}", file=out)
        print(f"{name}_reset_tau_ns = {result['tau_ns']:.3g}", file=out)
        print(f"{name}_reset_settle_ns = {result['settle_ns']:.3g}", file=out)
        print(f"{name}_startup_us = {result['startup_us']:.3g}", file=out)
        print(f"{name}_offset_sigma_mv = {result['offset_sigma_mv']:.3g}", file=out)
        for key, value in result["jitter"].items():
            print(f"{name}_jitter_{key} = {value:.4g}", file=out)
        for key, value in result["branches"].items():
            print(f"{name}_idd_{key}_ua = {value:.4g}", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m quench.hand", description=__doc__)
    parser.add_argument("--write", action="store_true", help=f"write the sizes to {DESIGN.relative_to(ROOT)}")
    arguments = parser.parse_args(argv)
    try:
        report = analyse()
        print_report(report)
        if arguments.write:
            write_design(DESIGN, report["trim"], report["corners"]["tt_25"]["code16"]["freq_mhz"])
    except (HandError, bench.BenchError) as error:
        print(f"hand analysis failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
