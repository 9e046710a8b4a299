"""Post script of the standby bench: VDD current held with EN low, with and without IREF, and PREF's wake-up."""

import math
import re
import sys
from pathlib import Path

import numpy as np

from quench import waves

WAVES = "standby.txt"
CODES = tuple(range(32))
IREF = 0.5e-6

SUPPLY_TOLERANCE = 1e-3
TEMP_TOLERANCE = 0.01
CURRENT_TOLERANCE = 0.01

# PREF counts as settled within 0.5 mV of its hold value, which moves IS by about 0.6% at tt_25
# (0.8 mV per % of IREF), under half the trim step. It must then stay there for the rest of the
# run, and at least SETTLED_FOR of the run must be left.
SETTLE_BAND = 0.5e-3
SETTLED_FOR = 5e-6

POINT = re.compile(r"^point code (?P<code>\S+) trim (?P<trim>\S+) vdd (?P<vdd>\S+) V en (?P<en>\S+) V "
                   r"iref (?P<iref>\S+) A temp (?P<temp>\S+) C idd (?P<idd>\S+) A pref (?P<pref>\S+) V\s*$")
WAKE = re.compile(r"^wake trim (?P<trim>\S+)\s*$")


class StandbyError(Exception):
    pass


def read_log(log):
    """The point lines, and the code that the wake-up ran at."""
    log = Path(log)
    if not log.is_file():
        raise StandbyError(f"no bench output {log}")
    points, wake = [], []
    for line in log.read_text().splitlines():
        if line.startswith("point"):
            match = POINT.match(line)
            if not match:
                raise StandbyError(f"{log}: a point line does not parse: {line.strip()!r}")
            points.append({key: waves.number(match[key], key, line) for key in POINT.groupindex})
        elif line.startswith("wake"):
            match = WAKE.match(line)
            if not match:
                raise StandbyError(f"{log}: the wake line does not parse: {line.strip()!r}")
            wake.append(waves.number(match["trim"], "trim", line))
    if not points:
        raise StandbyError(f"{log} holds no point line")
    if len(wake) != 1:
        raise StandbyError(f"{log} holds {len(wake)} wake lines, not one")
    return points, wake[0]


def state(point):
    """hold with IREF flowing, off with it removed."""
    if abs(point["iref"] - IREF) <= CURRENT_TOLERANCE * IREF:
        return "hold"
    if abs(point["iref"]) <= CURRENT_TOLERANCE * IREF:
        return "off"
    raise StandbyError(f"code {point['code']:g} ran with {point['iref'] * 1e6:.4g} uA on IREF, "
                       f"neither {IREF * 1e6:g} uA nor none")


def arrange(points, vdd, temp):
    """Points by (state, code), exactly one for each, every one at the corner's supply and
    temperature with EN low and the TRIM pins at its code."""
    arranged = {}
    for point in points:
        label = f"code {point['code']:g}"
        if point["code"] not in CODES:
            raise StandbyError(f"{label}: the bench runs codes 0 to 31 only")
        if abs(point["trim"] - point["code"]) > 0.01:
            raise StandbyError(f"{label}: the TRIM pins read code {point['trim']:.3f}")
        if abs(point["vdd"] - vdd) > SUPPLY_TOLERANCE:
            raise StandbyError(f"{label} ran at {point['vdd']:.4f} V, not at the {vdd:g} V that sign-off set")
        if abs(point["temp"] - temp) > TEMP_TOLERANCE:
            raise StandbyError(f"{label} ran at {point['temp']:g} C, not at the corner's {temp:g} C")
        if abs(point["en"]) > SUPPLY_TOLERANCE:
            raise StandbyError(f"{label}: EN sits at {point['en']:.4f} V, not low")
        place = (state(point), int(point["code"]))
        if place in arranged:
            raise StandbyError(f"code {place[1]} ran twice with IREF {'flowing' if place[0] == 'hold' else 'removed'}")
        arranged[place] = point
    missing = [f"code {code} {kind}" for kind in ("hold", "off") for code in CODES if (kind, code) not in arranged]
    if missing:
        raise StandbyError(f"no point for {', '.join(missing)}")
    return arranged


def worst(currents):
    """The code with the largest current, and that current."""
    if not currents:
        raise StandbyError("no code to pick from")
    code = max(currents, key=lambda key: currents[key])
    return code, currents[code]


def settle_time(time, pref, iref, target, band=SETTLE_BAND, settled_for=SETTLED_FOR):
    """From IREF's return (half way up) until PREF last enters the band around its hold value."""
    returns = waves.crossings(time, iref, IREF / 2, "rise")
    if len(returns) != 1:
        raise StandbyError(f"IREF returns {len(returns)} times in the wake-up run, not once")
    after = time >= returns[0]
    if not np.any(after):
        raise StandbyError("the wake-up run ends as IREF returns")
    outside = np.nonzero(after & (np.abs(pref - target) > band))[0]
    if not len(outside):
        raise StandbyError(f"PREF never leaves {band * 1e3:g} mV of its hold value {target:.5f} V, "
                           "so the run did not start from power-down")
    last = outside[-1]
    if last + 1 >= len(time):
        raise StandbyError(f"PREF is still {abs(pref[-1] - target) * 1e3:.3g} mV from its hold value "
                           f"at the end of the run")
    # interpolate where PREF enters the band between the last sample outside and the next
    edge = target + math.copysign(band, pref[last] - target)
    fraction = (edge - pref[last]) / (pref[last + 1] - pref[last])
    entered = time[last] + fraction * (time[last + 1] - time[last])
    if time[-1] - entered < settled_for:
        raise StandbyError(f"PREF settles {(time[-1] - entered) * 1e6:.3g} us before the run ends, "
                           f"under the {settled_for * 1e6:g} us it must then hold")
    return entered - returns[0]


def measure(folder, vdd, temp):
    points, wake = read_log(Path(folder, "run.log"))
    arranged = arrange(points, vdd, temp)
    hold_code, hold = worst({code: arranged["hold", code]["idd"] for code in CODES})
    off_code, off = worst({code: arranged["off", code]["idd"] for code in CODES})

    wake_code = round(wake)
    if abs(wake - wake_code) > 0.01 or wake_code not in CODES:
        raise StandbyError(f"the wake-up ran with the TRIM pins at code {wake:.3f}")
    time, data = waves.read_wrdata(Path(folder, WAVES), ["pref", "iref"])
    settle = settle_time(time, data["pref"], data["iref"], arranged["hold", wake_code]["pref"])
    return dict(hold_code=hold_code, idd_hold_ua=hold * 1e6, off_code=off_code, idd_off_na=off * 1e9,
                wake_code=wake_code, pref_settle_us=settle * 1e6,
                pref_hold=arranged["hold", wake_code]["pref"])


def main():
    try:
        found = measure(waves.run_folder(), waves.corner_value("SIGNOFF_VDD"), waves.corner_value("SIGNOFF_TEMP"))
    except (StandbyError, waves.WaveError) as error:
        print(f"standby bench post script failed: {error}", file=sys.stderr)
        return 1
    print(f"# EN low: worst code {found['hold_code']} with IREF flowing, {found['off_code']} with it removed")
    print(f"# wake-up at code {found['wake_code']}: PREF within {SETTLE_BAND * 1e3:g} mV of {found['pref_hold']:.5f} V")
    print(f"idd_hold_ua = {found['idd_hold_ua']:.5g}")
    print(f"idd_off_na = {found['idd_off_na']:.5g}")
    print(f"pref_settle_us = {found['pref_settle_us']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
