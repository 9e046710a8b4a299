"""Post script of the Ibias bench: the peak after each reset, the current left at the end of the ramp and any rise on the way."""

import re
import sys
from pathlib import Path

import numpy as np

from quench import crosscheck, hand, waves

WAVES = "ibias.txt"
PEAK_UNTIL = 0.1
END_FROM = 0.9
VREF = 1.0
CYCLES = 6
SUPPLY_TOLERANCE = 1e-3

POINT = re.compile(r"^point code (?P<code>\S+) vdd (?P<vdd>\S+) V temp (?P<temp>\S+) C\s*$")


class IbiasError(Exception):
    pass


def cycles(time, vs, vsw, vdd, least=CYCLES):
    """Whole cycles, from the end of one reset pulse to the start of the next. The first pulse
    comes out of the operating point and may leave VS well above ground, so its cycle is start-up
    and not counted."""
    half = vdd / 2
    ends = waves.crossings(time, vsw, half, "fall")[1:]
    starts = waves.crossings(time, vsw, half, "rise")
    found = []
    for end in ends:
        later = starts[starts > end]
        if len(later):
            found.append((end, later[0]))
    if len(found) < least:
        raise IbiasError(f"{len(found)} whole cycles between reset pulses, {least} needed")
    return found


def cycle_figures(time, vs, current):
    """Peak, end and rise of one cycle's Ibias in uA, the cycle running from one pulse's end to the next's start."""
    peak_window = np.nonzero(vs >= PEAK_UNTIL)[0]
    end_window = np.nonzero(vs >= END_FROM)[0]
    vref_reached = np.nonzero(vs >= VREF)[0]
    if not len(peak_window) or not len(end_window):
        raise IbiasError(f"VS never reaches {END_FROM} V in the cycle from {time[0] * 1e6:.3f} us")
    low = peak_window[0]
    climb = current[low:(vref_reached[0] if len(vref_reached) else len(current))]
    if low == 0 or not len(climb):
        raise IbiasError(f"the cycle from {time[0] * 1e6:.3f} us holds no sample before VS reaches {PEAK_UNTIL} V")
    return {"peak_ua": float(current[:low].min()),
            "end_ua": float(current[end_window[0]:].max()),
            "rise_ua": float(np.max(climb - np.minimum.accumulate(climb)))}


def figures(time, vs, current, vsw, vdd, least=CYCLES):
    """The worst of every whole cycle: the smallest peak, the largest end current and the largest rise."""
    found = []
    for start, stop in cycles(time, vs, vsw, vdd, least):
        inside = (time >= start) & (time <= stop)
        found.append(cycle_figures(time[inside], vs[inside], current[inside]))
    return {"peak_ua": min(cycle["peak_ua"] for cycle in found),
            "end_ua": max(cycle["end_ua"] for cycle in found),
            "rise_ua": max(cycle["rise_ua"] for cycle in found)}, len(found)


def printed_supply(log):
    """The supply that the deck's point line says the run used."""
    log = Path(log)
    if not log.is_file():
        raise IbiasError(f"no bench output {log}")
    lines = [line for line in log.read_text().splitlines() if line.startswith("point")]
    if len(lines) != 1:
        raise IbiasError(f"{log} holds {len(lines)} point lines, not one")
    match = POINT.match(lines[0])
    if not match:
        raise IbiasError(f"{log}: the point line does not parse: {lines[0].strip()!r}")
    return waves.number(match["vdd"], f"{log}: vdd", lines[0])


def check_supply(wave, printed, asked):
    """The waveform's supply, the deck's printed one and the run's own must agree within 1 mV,
    because the rows sweep the supply and a run left at another would pass blind."""
    if np.abs(wave - asked).max() > SUPPLY_TOLERANCE:
        raise IbiasError(f"VDD runs from {wave.min():.4f} to {wave.max():.4f} V, not at the run's {asked:g} V")
    if abs(printed - asked) > SUPPLY_TOLERANCE:
        raise IbiasError(f"the deck printed {printed:g} V, not the run's {asked:g} V")
    return asked


def main():
    try:
        folder = waves.run_folder()
        time, columns = waves.read_wrdata(folder / WAVES, ["vs", "current", "vsw", "vdd"])
        vdd = check_supply(columns["vdd"], printed_supply(folder / "run.log"), waves.corner_value("SIGNOFF_VDD"))
        found, count = figures(time, columns["vs"], columns["current"] * 1e6, columns["vsw"], vdd)
    except (IbiasError, waves.WaveError) as error:
        print(f"ibias bench post script failed: {error}", file=sys.stderr)
        return 1
    print(f"# {count} whole cycles at {vdd:.2f} V")
    for name, value in found.items():
        print(f"{name} = {value:.5g}")
    return 0


# Comparisons with the hand analysis and operating points, after sign-off

# the rows run the bench at three supplies, and the corner's own is the one to compare
CROSS_CORNER = "tt_25"
CROSS_RUN = "tt_25_vdd_3.3"


def hand_peak_ua(figure, out=crosscheck.OUT):
    """(VREF - VS - dVSG) / R at VS = 0, with dVSG from an operating point and R from the kit's
    resistor at its drawn length."""
    netlist = figure.netlist("ibias", CROSS_RUN)
    op = crosscheck.second_run(crosscheck.CASES / "ibias_op.sp", CROSS_CORNER, "ibias_op", netlist, out)
    device = hand.characterise(CROSS_CORNER, nref=hand.load_design()["trim"]["nref"], run_dir=Path(out, "devices"))
    return (VREF - 0.0 - (op["gm_vsg"] - op["replica_vsg"])) / (device["res_kohm"] * 1e3) * 1e6


def check_peak_on_the_hand_value(figure):
    """The bench's smallest peak against the hand value: at most 2% over it, and a factor of 2 under it fails."""
    expected = hand_peak_ua(figure)
    return crosscheck.between(f"ibias peak_ua at {CROSS_RUN} (hand value {expected:.4g} uA)",
                              figure("ibias", CROSS_RUN, "peak_ua"), 0.7 * expected, 1.02 * expected)


def check_end_on_the_operating_point(figure):
    """The current left at the end of the ramp against the operating point with VS held at END_FROM."""
    netlist = figure.netlist("ibias", CROSS_RUN)
    held = crosscheck.second_run(crosscheck.CASES / "ibias_end_op.sp", CROSS_CORNER, "ibias_end_op", netlist,
                                 vs_held=END_FROM)["ibias_ua"]
    if not held > 0:
        raise crosscheck.CrossError(f"the operating point with VS at {END_FROM:g} V gives {held:g} uA of Ibias")
    return crosscheck.compare(f"ibias end_ua at {CROSS_RUN} against the operating point at VS = {END_FROM:g} V",
                              figure("ibias", CROSS_RUN, "end_ua"), held, 0.25)


CROSSCHECKS = [check_peak_on_the_hand_value, check_end_on_the_operating_point]


if __name__ == "__main__":
    sys.exit(main())
