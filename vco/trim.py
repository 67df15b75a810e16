"""Production band trim from tester counts."""

import math
import re
import sys
from typing import NamedTuple

# The tester counts the output divided by 16 in a 1 ms gate.
DIVIDER = 16
GATE_S = 1e-3
CODES = range(16)
VTUNES = (0.3, 1.5)
BAND_MHZ = (2400, 2480)

# Worst drift of the picked code's edges from the tester reading to the supply and temperature
# extremes, over the locked corners, the process and passive crossings and the eight mismatch
# samples (make guards), on the extracted core with the tail current following the band code and
# each merged device drawing the mismatch of its whole area. The lower edge rises most at ss with res
# and cap high, from 27 C and 1.8 V to 1.98 V and -40 C; the upper edge falls most at ff with res and
# cap high, to 1.62 V and 125 C. Each guard is that drift and a margin, so a die whose edge reads just
# inside its guard still covers the band when the edge drifts by that much.
DRIFT_LOW_MHZ = 66.3
DRIFT_HIGH_MHZ = 15.2
GUARD_MARGIN_MHZ = 4
GUARD_LOW_MHZ = round(DRIFT_LOW_MHZ + GUARD_MARGIN_MHZ)
GUARD_HIGH_MHZ = round(DRIFT_HIGH_MHZ + GUARD_MARGIN_MHZ)


class Trim(NamedTuple):
    code: int
    margin_low_mhz: float
    margin_high_mhz: float


def count_from_frequency(f_hz):
    """Tester count of an output frequency."""
    if not math.isfinite(f_hz) or f_hz < 0:
        raise ValueError(f"frequency {f_hz} Hz cannot be counted")
    return math.floor(f_hz / (DIVIDER / GATE_S))


def frequency_mhz(count):
    return count * DIVIDER / GATE_S * 1e-6


def read_counts(path):
    """Counts of a tester file as {code: {vtune: count}}."""
    counts = {}
    with open(path) as file:
        for number, line in enumerate(file, 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            where = f"{path}, line {number}"

            # parse one measurement
            words = text.split()
            if len(words) != 3 or not re.fullmatch(r"\d+", words[0]):
                raise ValueError(f"{where}: expected 'code vtune count', read {text!r}")
            code = int(words[0])
            if code not in CODES:
                raise ValueError(f"{where}: code {code} is outside 0 to 15")
            try:
                vtune = float(words[1])
            except ValueError:
                raise ValueError(f"{where}: tuning voltage {words[1]!r} is not a number") from None
            vtune = next((known for known in VTUNES if abs(vtune - known) < 1e-9), None)
            if vtune is None:
                raise ValueError(f"{where}: tuning voltage {words[1]} is neither 0.3 nor 1.5 V")
            if not re.fullmatch(r"[+-]?\d+", words[2]) or int(words[2]) <= 0:
                raise ValueError(f"{where}: count {words[2]!r} is not a positive integer")

            # store it once
            if vtune in counts.setdefault(code, {}):
                raise ValueError(f"{where}: code {code} at {vtune} V is counted twice")
            counts[code][vtune] = int(words[2])

    # check completeness
    for code in CODES:
        if code not in counts:
            raise ValueError(f"{path}: code {code} has no counts")
        for vtune in VTUNES:
            if vtune not in counts[code]:
                raise ValueError(f"{path}: code {code} has no count at {vtune} V")
    return counts


def pick_code(counts, guard_low_mhz=GUARD_LOW_MHZ, guard_high_mhz=GUARD_HIGH_MHZ, band=BAND_MHZ):
    """Code with the largest smaller edge margin after the guard bands.

    Either tuning sign works, since a code's band runs from the lower to the
    higher of its two counts. Of equal margins the lowest code wins.
    """
    best, covered = None, False
    for code in CODES:
        if code not in counts or any(vtune not in counts[code] for vtune in VTUNES):
            raise ValueError(f"code {code} lacks a count at 0.3 or 1.5 V")
        edges = [frequency_mhz(counts[code][vtune]) for vtune in VTUNES]
        low, high = min(edges), max(edges)
        covered = covered or (low <= band[0] and high >= band[1])

        # margins after the guards
        margin_low = band[0] - (low + guard_low_mhz)
        margin_high = (high - guard_high_mhz) - band[1]
        if best is None or min(margin_low, margin_high) > min(best.margin_low_mhz, best.margin_high_mhz):
            best = Trim(code, margin_low, margin_high)
    if not covered:
        raise ValueError(f"no code covers {band[0]} to {band[1]} MHz even without guard bands")
    return best


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m vco.trim COUNTS_FILE", file=sys.stderr)
        return 2
    try:
        trim = pick_code(read_counts(arguments[0]))
    except (ValueError, OSError) as error:
        print(f"error: trim: {error}")
        return 1
    print(f"code = {trim.code}")
    print(f"margin_low_mhz = {trim.margin_low_mhz:.3f}")
    print(f"margin_high_mhz = {trim.margin_high_mhz:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
