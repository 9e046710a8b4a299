"""Post script of the trim bench: the step from each code's frequency to the next one's."""

import sys

import numpy as np

from quench import crosscheck, hand, waves

CODES = 32
RAMP_LEVEL = 0.5
START_LEVEL = 0.1
WAVES = "trim.txt"


class TrimError(Exception):
    pass


def step_figures(values):
    """Smallest signed step and largest step magnitude, in %, from each code to the next."""
    values = np.asarray(values, dtype=float)
    if values.shape != (CODES,):
        raise TrimError(f"need one value for each of the {CODES} codes, not {values.size}")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise TrimError(f"every code's value must be positive, got {values.tolist()}")
    steps = np.diff(values) / values[:-1] * 100
    return {"min_step_pct": float(steps.min()), "max_step_pct": float(np.abs(steps).max())}


def code_windows(time, code, count=CODES):
    """Start and stop of each code's window, from the code that the TRIM bits spell."""
    levels = np.rint(code).astype(int)
    changes = np.nonzero(np.diff(levels))[0] + 1
    order = levels[np.r_[0, changes]]
    if order.tolist() != list(range(count)):
        shown = " ".join(str(level) for level in order[:40])
        raise TrimError(f"the TRIM bits do not count 0 to {count - 1} upward once each: {shown}")
    bounds = np.r_[time[0], time[changes], np.inf]
    return list(zip(bounds[:-1], bounds[1:]))


def frequencies(time, vs, enable, code, count=CODES):
    """Each code's frequency from the last whole period before the next change, on ramps that
    start after the change."""
    low = np.nonzero(enable < 0.5)[0]
    if len(low):
        raise TrimError(f"EN is low at {time[low[0]] * 1e6:.3f} us; it must be high from the operating point on")
    # Periods run between crossings of the middle of the ramp, not of the reset edge: the ramp is
    # nearly straight between time points, so its crossing interpolates to far better than a
    # step, while the edge falls in about 1 ns. A code change kicks VS, so only a ramp that starts
    # after the change, as VS leaves ground, starts a period.
    edges = waves.crossings(time, vs, RAMP_LEVEL, "rise")
    starts = waves.crossings(time, vs, START_LEVEL, "rise")
    found = []
    for k, (start, stop) in enumerate(code_windows(time, code, count)):
        later = starts[starts > start]
        try:
            if not len(later):
                raise waves.WaveError(f"no ramp starts after {start * 1e6:.3f} us")
            period = waves.last_period(edges, later[0], stop)
        except waves.WaveError as error:
            raise TrimError(f"code {k}: {error}") from None
        found.append(1 / period)
    return np.array(found)


def main():
    try:
        folder = waves.run_folder()
        time, columns = waves.read_wrdata(folder / WAVES, ["vs", "enable", "code"])
        found = frequencies(time, columns["vs"], columns["enable"], columns["code"])
        figures = step_figures(found)
    except (TrimError, waves.WaveError) as error:
        print(f"trim bench post script failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    # each code's frequency, for the comparisons after sign-off
    for k, frequency in enumerate(found):
        print(f"freq_code{k}_mhz = {frequency / 1e6:.5f}")
    return 0


# Comparisons with the hand analysis and the hand bench, after sign-off

CROSS_CORNER = "tt_25"


def curve(figure, run=CROSS_CORNER):
    return [figure("trim", run, f"freq_code{code}_mhz") for code in range(CODES)]


def check_code_16_on_the_hand_bench(figure):
    """The hand bench runs code 16, so it lies nearest to code 16 of the sweep and within 2% of it."""
    hand_mhz = figure("hand", CROSS_CORNER, "freq_mhz")
    found = curve(figure)
    nearest = min(range(CODES), key=lambda code: abs(found[code] - hand_mhz))
    # a neighbour lies 1.5% away, so 2% still catches a factor of 2 and the nearest code must be 16
    if nearest != 16:
        raise crosscheck.CrossError(f"the hand bench's {hand_mhz:.5f} MHz lies nearest to code {nearest} of the "
                                    f"trim sweep at {CROSS_CORNER}, not code 16")
    return crosscheck.compare(f"trim code 16 at {CROSS_CORNER} against the hand bench", found[16], hand_mhz, 0.02)


def check_steps_on_the_unit_count(figure):
    """IS = Iu (N0 + code), so the largest step is about 1/N0 at code 0 and the smallest 1/(N0 + 30)."""
    n0 = hand.load_design()["trim"]["n0"]
    # The comparator delay and reset take about 7% of the period off each IS step, and one period
    # moves by up to a time step, so these bounds are loose, but they still catch a doubled figure
    # or min and max swapped.
    return "; ".join([
        crosscheck.between(f"trim max_step_pct at {CROSS_CORNER}", figure("trim", CROSS_CORNER, "max_step_pct"),
                           0.75 * 100 / n0, 1.3 * 100 / n0),
        crosscheck.between(f"trim min_step_pct at {CROSS_CORNER}", figure("trim", CROSS_CORNER, "min_step_pct"),
                           0.6 * 100 / (n0 + 30), 1.35 * 100 / (n0 + 30)),
    ])


CROSSCHECKS = [check_code_16_on_the_hand_bench, check_steps_on_the_unit_count]


if __name__ == "__main__":
    sys.exit(main())
