"""Post scripts of the start-up and jitter benches, and their figures against the hand analysis after sign-off."""

import argparse
import functools
import math
import re
import sys
from pathlib import Path

import numpy as np

from quench import waves
from quench import crosscheck
from quench.crosscheck import CrossError, within

ROOT = Path(__file__).resolve().parents[1]
JITTER_DECK = ROOT / "benches/jitter.sp"

STARTUP_WAVES = "startup.txt"
RUNNING_WAVES = "running.txt"
JITTER_WAVES = "jitter.txt"

# Ibias is averaged over the 0.2 us that end 50 ns before EN's 50% point
OFF_WINDOW = 0.2e-6
OFF_GUARD = 50e-9

# A reset pulse starts a cycle only once VS has ramped through half of VREF since the last one (or
# since EN), so a glitch on VSW right after EN, with VS still at ground, is not a cycle.
RAMP_LEVEL = 0.5

# EN is high from the operating point in the jitter bench, and the first period after the first
# reset runs about 1% short, so the periods are counted from the second rising crossing of VS.
SKIP_EDGES = 1
PERIODS = 20

# the running period is the second whole period after the operating point
RUNNING_PERIOD = 2


class NoiseError(Exception):
    pass


def enable_edge(time, enable, vdd):
    edges = waves.crossings(time, enable, vdd / 2, "rise")
    if len(edges) != 1:
        raise NoiseError(f"EN rises {len(edges)} times through VDD/2, not once")
    return edges[0]


def off_current(time, current, edge, window=OFF_WINDOW, guard=OFF_GUARD):
    """Mean of the current over the window that ends guard before the EN edge."""
    stop = edge - guard
    start = stop - window
    if start < time[0]:
        raise NoiseError(f"the off window starts at {start * 1e6:.3f} us, before the run ({time[0] * 1e6:.3f} us)")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    return np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)) / window


def reset_starts(time, vsw, vs, vdd, after):
    """Rises of VSW through VDD/2 after `after`, each counted only once VS has risen through
    RAMP_LEVEL since the one before (or since `after`)."""
    pulses = waves.crossings(time, vsw, vdd / 2, "rise")
    ramps = waves.crossings(time, vs, RAMP_LEVEL, "rise")
    found, since = [], after
    for pulse in pulses[pulses > after]:
        if np.any((ramps > since) & (ramps < pulse)):
            found.append(pulse)
            since = pulse
    return np.array(found)


def first_cycle(edge, pulses):
    """From the EN edge to the start of the second reset pulse after it."""
    after = np.asarray(pulses, dtype=float)
    after = after[after > edge]
    if len(after) < 2:
        raise NoiseError(f"{len(after)} reset pulse{'' if len(after) == 1 else 's'} after EN rises, "
                         "the first cycle needs two")
    return after[1] - edge


def running_period(pulses, which=RUNNING_PERIOD):
    """The given whole period (1 for the first) between reset pulses of a run started with EN high."""
    pulses = np.asarray(pulses, dtype=float)
    if len(pulses) < which + 1:
        raise NoiseError(f"{len(pulses)} reset pulses in the running run, period {which} needs {which + 1}")
    return pulses[which] - pulses[which - 1]


def periods_after(edges, skip=SKIP_EDGES, count=PERIODS):
    """The first count whole periods between edges, after the first skip edges."""
    edges = np.asarray(edges, dtype=float)[skip:]
    if len(edges) < count + 1:
        raise NoiseError(f"{max(len(edges) - 1, 0)} whole periods after the first {skip} edge"
                         f"{'' if skip == 1 else 's'}, the jitter needs {count}")
    return np.diff(edges[:count + 1])


def period_jitter_pct(periods, least=PERIODS):
    """RMS deviation of the periods from their mean, over the mean, in %."""
    periods = np.asarray(periods, dtype=float)
    if periods.ndim != 1 or len(periods) < least:
        raise NoiseError(f"{periods.size} periods, the jitter needs at least {least}")
    if not np.all(np.isfinite(periods)) or np.any(periods <= 0):
        raise NoiseError("a period is not a positive number")
    mean = periods.mean()
    return np.sqrt(np.mean((periods - mean) ** 2)) / mean * 100


def supply(values):
    vdd = float(np.median(values))
    if not vdd > 0:
        raise NoiseError(f"VDD reads {vdd} V")
    return vdd


# Post scripts

def startup_figures(folder):
    time, data = waves.read_wrdata(folder / STARTUP_WAVES, ["en", "vsw", "vs", "ibias", "vdd"])
    vdd = supply(data["vdd"])
    edge = enable_edge(time, data["en"], vdd)
    pulses = reset_starts(time, data["vsw"], data["vs"], vdd, edge)
    cycle = first_cycle(edge, pulses)

    running_time, running = waves.read_wrdata(folder / RUNNING_WAVES, ["en", "vsw"])
    if running["en"].min() < vdd / 2:
        raise NoiseError(f"EN falls to {running['en'].min():.3f} V in the running run, which must hold it high")
    steady = running_period(waves.crossings(running_time, running["vsw"], vdd / 2, "rise"))
    first = pulses[1] - pulses[0]

    # IBIAS sources current into the DCO's mirror, so Vibias's current is positive when it flows out
    # of the port. The row holds the magnitude, and the sign is reported apart.
    current = off_current(time, data["ibias"], edge)
    return dict(edge=edge, current=current, first_cycle_us=cycle * 1e6, first_ramp_us=(pulses[0] - edge) * 1e6,
                first_period_us=first * 1e6, running_period_us=steady * 1e6,
                first_period_pct=(first / steady - 1) * 100, ibias_off_na=abs(current) * 1e9)


def startup(folder):
    found = startup_figures(folder)
    sense = "sourced by" if found["current"] >= 0 else "sunk into"
    print(f"# EN rises at {found['edge'] * 1e6:.4f} us; with EN low, Ibias is {abs(found['current']) * 1e12:.4g} pA "
          f"{sense} the IBIAS port")
    print("# the first cycle is the first ramp (EN to the first reset) and the first whole period")
    for name, digits in (("first_cycle_us", 5), ("ibias_off_na", 5), ("first_ramp_us", 5), ("first_period_us", 5),
                         ("running_period_us", 6), ("first_period_pct", 4)):
        print(f"{name} = {found[name]:.{digits}g}")


def jitter(folder):
    time, data = waves.read_wrdata(folder / JITTER_WAVES, ["vs"])
    edges = waves.crossings(time, data["vs"], RAMP_LEVEL, "rise")
    periods = periods_after(edges)
    print(f"# {len(periods)} periods from {edges[SKIP_EDGES] * 1e6:.3f} us, mean {periods.mean() * 1e9:.2f} ns, "
          f"deviation from {(periods.min() - periods.mean()) * 1e12:.0f} to {(periods.max() - periods.mean()) * 1e12:.0f} ps")
    print(f"period_jitter_pct = {period_jitter_pct(periods):.5g}")


# Figures of sign-off's runs against the hand analysis, for `make crosscheck`

FIRST_CYCLE_TOLERANCE = 0.25
RUNNING_PERIOD_TOLERANCE = 0.10
DENSITY_PARAM_TOLERANCE = 0.005
NOISE_SOURCE_TOLERANCE = 0.10
# a factor of sqrt(2) either way, so that a doubled or halved figure fails
TWOFOLD = math.sqrt(2)
# the corner of the hand analysis, where the jitter comparison runs its seeded deck
SEEDED_CORNER = "tt_25"


@functools.lru_cache(maxsize=1)
def hand_estimate():
    from quench import hand

    design = hand.load_design()
    trim = design["trim"]
    device = hand.characterise("tt_25", nref=trim["nref"])
    entry = hand.corner_entry("tt_25")
    code16 = hand.oscillator(device, entry, 16, trim["n0"], trim["iu_na"])
    code0 = hand.oscillator(device, entry, 0, trim["n0"], trim["iu_na"])
    jitter_figures = hand.noise_jitter(device, code16["slope"], code16["period_ns"], entry["temp"])
    return dict(jitter_figures, period0_us=code0["period_ns"] * 1e-3, startup_us=2 * code0["period_ns"] * 1e-3)


def deck_params(deck=JITTER_DECK):
    """density_nv and the sample time in ns from the jitter deck's .param line."""
    text = Path(deck).read_text()
    density = re.search(r"(?m)^\.param\b.*\bdensity_nv=([0-9.eE+-]+)", text)
    sample = re.search(r"(?m)^\.param\b.*\bsample=([0-9.]+)n\b", text)
    if not density or not sample:
        raise CrossError(f"{deck} has no .param line with density_nv and sample in ns")
    return float(density[1]), float(sample[1])


def relative(simulated, expected, tolerance, what, unit):
    if not within(simulated, expected, tolerance):
        raise CrossError(f"{what} is {simulated:.5g} {unit}, {(simulated / expected - 1) * 100:+.1f}% from "
                         f"{expected:.5g} {unit}, outside {tolerance * 100:g}%")
    return f"{what}: {simulated:.5g} {unit} against {expected:.5g} {unit} ({(simulated / expected - 1) * 100:+.1f}%)"


def twofold(simulated, expected, what, unit):
    if not (math.isfinite(simulated) and math.isfinite(expected) and expected > 0):
        raise CrossError(f"cannot compare {simulated} with {expected}")
    if not 1 / TWOFOLD < simulated / expected < TWOFOLD:
        raise CrossError(f"{what} is {simulated:.5g} {unit}, {simulated / expected:.3g} times the hand analysis's "
                         f"{expected:.5g} {unit}, outside a factor of sqrt(2)")
    return f"{what}: {simulated:.5g} {unit} against the hand analysis's {expected:.5g} {unit} ({simulated / expected:.3g} times)"


def check_first_cycle(figure, estimate=None):
    estimate = estimate or hand_estimate()
    return relative(figure("startup", "tt_25", "first_cycle_us"), estimate["startup_us"], FIRST_CYCLE_TOLERANCE,
                    "startup first_cycle_us at tt_25 against two hand periods at code 0", "us")


def check_running_period(figure, estimate=None):
    estimate = estimate or hand_estimate()
    return relative(figure("startup", "tt_25", "running_period_us"), estimate["period0_us"],
                    RUNNING_PERIOD_TOLERANCE, "startup running_period_us at tt_25 against the hand period at code 0",
                    "us")


def seeded_deck(text):
    """The jitter deck with its trnoise source swapped for a trrandom source of the same density:
    Gaussian samples held for the same sample time, which the runner's `.option seed` fixes where
    ngspice 45 gives trnoise no seed."""
    pattern = re.compile(r"trnoise\((\{[^}]*\})\s+(\{sample\})\s+0\s+0\)")
    found = pattern.findall(text)
    if len(found) != 1:
        raise CrossError(f"the jitter deck has {len(found)} trnoise sources of the form trnoise({{NA}} {{sample}} 0 0), not one")
    return pattern.sub(lambda match: f"trrandom(2 {match[2]} 0 {match[1]} 0)", text)


def seeded_jitter(figure, deck=JITTER_DECK, out=crosscheck.OUT):
    """The jitter deck at SEEDED_CORNER with a seeded trrandom source, on the cells of sign-off's
    jitter run there; its figures. Two comparisons read them, so the run is made once."""
    return seeded_run(str(figure.netlist("jitter", SEEDED_CORNER)), str(deck), str(out))


@functools.lru_cache(maxsize=4)
def seeded_run(netlist, deck, out):
    folder = Path(out, "jitter_seeded")
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / "jitter_seeded.sp"
    copy.write_text(seeded_deck(Path(deck).read_text()))
    return crosscheck.second_run(copy, SEEDED_CORNER, "jitter_seeded/run", netlist, out,
                                 post_command=f"{sys.executable} -m quench.noise jitter")


def check_jitter(figure, estimate=None, deck=JITTER_DECK, seeded=seeded_jitter):
    # Sign-off's trnoise differs from run to run, and the RMS of one run's 20 periods scatters by
    # about 16%, so the comparison runs the deck again with a seeded trrandom source of the same
    # density. The source is the deck's density_nv, the noise bench's figure, not the hand's, so
    # the hand's jitter is scaled by the ratio of the two (jitter grows as the noise voltage) and
    # the comparison judges the hand's step from input noise to period jitter alone.
    estimate = estimate or hand_estimate()
    signed_off = figure("jitter", SEEDED_CORNER, "period_jitter_pct")
    density, _ = deck_params(deck)
    expected = estimate["period_jitter_pct"] * density / estimate["density_nv"]
    return twofold(seeded(figure, deck)["period_jitter_pct"], expected,
                   f"jitter period_jitter_pct at {SEEDED_CORNER} with a seeded trrandom source (sign-off's trnoise "
                   f"run {signed_off:.5g} %), against the hand analysis at the deck's {density:.4g} nV/rtHz", "%")


def check_seeded_source(figure, deck=JITTER_DECK, seeded=seeded_jitter):
    # a held Gaussian sample has the source's whole variance as its power, where trnoise has 2/3
    figure("jitter", SEEDED_CORNER, "noise_rms")
    density, sample = deck_params(deck)
    amplitude = density * 1e-9 / math.sqrt(2 * sample * 1e-9)
    return relative(seeded(figure, deck)["noise_rms"] * 1e6, amplitude * 1e6, NOISE_SOURCE_TOLERANCE,
                    f"the seeded jitter run's noise_rms at {SEEDED_CORNER} against its trrandom source", "uV")


def check_density(figure, estimate=None):
    # the simulated density at 1 MHz carries some flicker noise on top of the hand's thermal noise
    estimate = estimate or hand_estimate()
    return twofold(figure("noise", "tt_25", "density_nv"), estimate["density_nv"],
                   "noise density_nv at tt_25", "nV/rtHz")


def check_rms(figure, estimate=None):
    # both are taken over the noise bandwidth of one pole at the first stage's unity-gain frequency
    estimate = estimate or hand_estimate()
    lines = [twofold(figure("noise", "tt_25", "bandwidth_mhz"), estimate["bandwidth_mhz"],
                     "noise bandwidth_mhz at tt_25", "MHz"),
             twofold(figure("noise", "tt_25", "rms_uv"), estimate["rms_uv"], "noise rms_uv at tt_25", "uV")]
    return "; ".join(lines)


def check_density_param(figure, deck=JITTER_DECK):
    density, _ = deck_params(deck)
    return relative(density, figure("noise", "tt_25", "density_nv"), DENSITY_PARAM_TOLERANCE,
                    f"density_nv of {Path(deck).name} against the noise bench's at tt_25", "nV/rtHz")


def check_noise_source(figure, deck=JITTER_DECK):
    # NA = density / sqrt(2 NT), and a linearly interpolated trnoise has 2/3 of NA^2 as its power
    # averaged over time
    density, sample = deck_params(deck)
    amplitude = density * 1e-9 / math.sqrt(2 * sample * 1e-9)
    return relative(figure("jitter", "tt_25", "noise_rms") * 1e6, amplitude * math.sqrt(2 / 3) * 1e6,
                    NOISE_SOURCE_TOLERANCE, "jitter noise_rms at tt_25 against its trnoise source", "uV")


# The hand analysis takes the first cycle as two settled periods at code 0 and leaves out the
# step that EN rising puts on PREF, deeper since the dump path opens with EN too. Nor does it
# count the comparator's wiring, which the noise bench sees since it runs on the extracted cell.
# Its step from input noise to period jitter gives about 1.5 times the seeded run's jitter.
CROSSCHECK_MISSES = {"check_jitter": "the hand analysis takes the noise that moves the crossing as the noise "
                                     "averaged over the first stage's recovery (about 52 ns, 9.6 MHz at tt_25), "
                                     "which gives about 1.5 times the jitter that the seeded run finds for the "
                                     "same input noise (doc/hand_analysis.rst)",
                     "check_first_cycle": "the hand analysis leaves out the EN step on PREF, which shortens the "
                                          "first cycle by about 27% at tt_25 (doc/design_review.rst, row 25)",
                     "check_rms": "the noise bench runs on the extracted qo_comp, whose wiring puts about 7 fF on "
                                  "the first stage's output o1, which the hand analysis leaves out; the noise "
                                  "bandwidth falls from 218 MHz on the schematic to about 92 MHz (doc/layout.rst)"}

CROSSCHECKS = [check_first_cycle, check_running_period, check_jitter, check_density, check_rms,
               check_density_param, check_noise_source, check_seeded_source]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m quench.noise", description=__doc__)
    parser.add_argument("bench", choices=["startup", "jitter"])
    arguments = parser.parse_args(argv)
    try:
        folder = waves.run_folder()
        {"startup": startup, "jitter": jitter}[arguments.bench](folder)
    except (NoiseError, waves.WaveError) as error:
        print(f"{arguments.bench} post script failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
