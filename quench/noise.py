"""Post scripts of the start-up and jitter benches: Ibias with EN low, the first cycle and the period jitter."""

import argparse
import sys

import numpy as np

from quench import waves

STARTUP_WAVES = "startup.txt"
JITTER_WAVES = "jitter.txt"

# Ibias is averaged over the microsecond that ends 50 ns before EN's 50% point
OFF_WINDOW = 1e-6
OFF_GUARD = 50e-9

# periods are taken between rising crossings of VS at half of VREF, where the ramp is linear
# and interpolation between time points is exact
RAMP_LEVEL = 0.5
SETTLE = 6e-6
PERIODS = 20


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


def first_cycle(edge, pulses):
    """From the EN edge to the start of the second reset pulse after it."""
    after = np.asarray(pulses, dtype=float)
    after = after[after > edge]
    if len(after) < 2:
        raise NoiseError(f"{len(after)} reset pulse{'' if len(after) == 1 else 's'} after EN rises, "
                         "the first cycle needs two")
    return after[1] - edge


def periods_after(edges, start, count=PERIODS):
    """The first count whole periods between edges at or after start."""
    inside = np.asarray(edges, dtype=float)
    inside = inside[inside >= start]
    if len(inside) < count + 1:
        raise NoiseError(f"{max(len(inside) - 1, 0)} whole periods after {start * 1e6:.3f} us, "
                         f"the jitter needs {count}")
    return np.diff(inside[:count + 1])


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

def startup(folder):
    time, data = waves.read_wrdata(folder / STARTUP_WAVES, ["en", "vsw", "ibias", "vdd"])
    vdd = supply(data["vdd"])
    edge = enable_edge(time, data["en"], vdd)
    pulses = waves.crossings(time, data["vsw"], vdd / 2, "rise")
    cycle = first_cycle(edge, pulses)

    # IBIAS sources current into the DCO's mirror, so Vibias's current is positive when it flows out
    # of the port. The row holds the magnitude, and the sign is reported apart.
    current = off_current(time, data["ibias"], edge)
    sense = "sourced by" if current >= 0 else "sunk into"
    print(f"# EN rises at {edge * 1e6:.4f} us; with EN low, Ibias is {abs(current) * 1e12:.4g} pA {sense} the IBIAS port")
    print(f"first_cycle_us = {cycle * 1e6:.5g}")
    print(f"ibias_off_na = {abs(current) * 1e9:.5g}")


def jitter(folder):
    time, data = waves.read_wrdata(folder / JITTER_WAVES, ["vs", "en", "vdd"])
    vdd = supply(data["vdd"])
    edge = enable_edge(time, data["en"], vdd)
    edges = waves.crossings(time, data["vs"], RAMP_LEVEL, "rise")
    periods = periods_after(edges, edge + SETTLE)
    print(f"# {len(periods)} periods from {(edge + SETTLE) * 1e6:.3f} us, mean {periods.mean() * 1e9:.2f} ns, "
          f"deviation from {(periods.min() - periods.mean()) * 1e12:.0f} to {(periods.max() - periods.mean()) * 1e12:.0f} ps")
    print(f"period_jitter_pct = {period_jitter_pct(periods):.5g}")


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
