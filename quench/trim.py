"""Post script of the trim bench: the step from each code's frequency to the next one's."""

import sys

import numpy as np

from quench import waves

CODES = 32
RAMP_LEVEL = 0.5
# the reference gate settles for about 3 us after EN rises, so earlier periods run short
SETTLE_S = 4e-6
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


def code_windows(time, code):
    """Start and stop of each code's window, from the code that the TRIM bits spell."""
    levels = np.rint(code).astype(int)
    changes = np.nonzero(np.diff(levels))[0] + 1
    order = levels[np.r_[0, changes]]
    if order.tolist() != list(range(CODES)):
        shown = " ".join(str(level) for level in order[:40])
        raise TrimError(f"the TRIM bits do not count 0 to {CODES - 1} upward once each: {shown}")
    bounds = np.r_[time[0], time[changes], np.inf]
    return list(zip(bounds[:-1], bounds[1:]))


def frequencies(time, vs, enable, code):
    """Each code's frequency from the last whole period before the next change."""
    rising = waves.crossings(time, enable, 0.5, "rise")
    if len(rising) != 1:
        raise TrimError(f"EN rises {len(rising)} times, not once")
    # Periods run between crossings of the ramp, not of the reset edge: the ramp is nearly
    # straight between 2 ns time points, so its crossing interpolates to far better than a step,
    # while the edge falls in about 1 ns.
    edges = waves.crossings(time, vs, RAMP_LEVEL, "rise")
    found = []
    for k, (start, stop) in enumerate(code_windows(time, code)):
        try:
            period = waves.last_period(edges, max(start, rising[0] + SETTLE_S), stop)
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
    for k, frequency in enumerate(found):
        print(f"point code {k} period {1e6 / frequency:.5f} us freq {frequency / 1e6:.5f} MHz")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"freq16_mhz = {found[16] / 1e6:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
