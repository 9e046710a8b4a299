"""Post script of the hand bench: the hand analysis's frequency against the simulated one."""

import math
import os
import re
import sys
from pathlib import Path

from quench import bench, hand


def error_pct(simulated_mhz, predicted_mhz):
    if not simulated_mhz > 0 or not predicted_mhz > 0:
        raise hand.HandError(f"frequencies must be positive (simulated {simulated_mhz}, hand {predicted_mhz})")
    return abs(predicted_mhz - simulated_mhz) / simulated_mhz * 100


def simulated_mhz(log):
    log = Path(log)
    if not log.is_file():
        raise hand.HandError(f"no bench output {log}")
    lines = [line for line in log.read_text().splitlines() if re.match(r"\s*freq_mhz\s*=", line)]
    if not lines:
        raise hand.HandError(f"{log} holds no freq_mhz line")
    value = lines[-1].split("=", 1)[1].split()
    try:
        number = float(value[0])
    except (IndexError, ValueError):
        raise hand.HandError(f"{log}: the freq_mhz line does not parse: {lines[-1].strip()!r}") from None
    if not math.isfinite(number):
        raise hand.HandError(f"{log}: freq_mhz is {number}")
    return number


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise hand.HandError("SIGNOFF_DIR is not set")
        simulated = simulated_mhz(Path(folder, "run.log"))
        predicted = hand.load_design()["prediction"]["freq_code16_tt_25_mhz"]
        print(f"error_pct = {error_pct(simulated, predicted):.4g}")
    except (hand.HandError, bench.BenchError) as error:
        print(f"hand bench post script failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
