"""Post script of the trim_dc bench: the steps of IS from the per-code lines of run.log."""

import math
import re
import sys
from pathlib import Path

from quench import waves
from quench.trim import CODES, TrimError, step_figures

POINT = re.compile(r"^\s*point code (\S+) read (\S+) is (\S+) uA\b")


def currents(log):
    """IS of every code in uA, in code order, from the deck's 'point code' lines."""
    log = Path(log)
    if not log.is_file():
        raise TrimError(f"no bench output {log}")
    found = {}
    for line in log.read_text().splitlines():
        if not line.lstrip().startswith("point code"):
            continue
        match = POINT.match(line)
        if not match:
            raise TrimError(f"{log}: a point line does not parse: {line.strip()!r}")
        try:
            code, read, current = (float(text) for text in match.groups())
        except ValueError:
            raise TrimError(f"{log}: a point line does not parse: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in (code, read, current)):
            raise TrimError(f"{log}: a point line holds a value that is not a number: {line.strip()!r}")

        # the TRIM sources must spell the code that alterparam set
        if code != int(code) or abs(read - code) > 0.01:
            raise TrimError(f"{log}: code {code:g} reads {read:g} on the TRIM bits")
        if int(code) in found:
            raise TrimError(f"{log}: code {int(code)} appears twice")
        found[int(code)] = current
    missing = [code for code in range(CODES) if code not in found]
    if missing:
        raise TrimError(f"{log}: no point for code{'s' if len(missing) > 1 else ''} "
                        f"{', '.join(map(str, missing))}")
    if len(found) != CODES:
        raise TrimError(f"{log}: codes outside 0 to {CODES - 1}: {sorted(set(found) - set(range(CODES)))}")
    return [found[code] for code in range(CODES)]


def main():
    try:
        figures = step_figures(currents(waves.run_folder() / "run.log"))
    except (TrimError, waves.WaveError) as error:
        print(f"trim_dc bench post script failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
