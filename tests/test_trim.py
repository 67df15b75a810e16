"""Band trim tests."""

import subprocess
import sys
from pathlib import Path

import pytest

from vco import trim

ROOT = Path(__file__).resolve().parents[1]


def counts_of(bands, negative=True):
    """Tester counts from {code: (low MHz, high MHz)}; negative Kvco puts the low edge at 1.5 V."""
    counts = {}
    for code, (low, high) in bands.items():
        low_count, high_count = (trim.count_from_frequency(edge * 1e6) for edge in (low, high))
        counts[code] = {1.5: low_count, 0.3: high_count} if negative else {0.3: low_count, 1.5: high_count}
    return counts


def ladder(top=2700, step=23, span=200):
    """Codes stepping down by one LSB each, code 15 lowest."""
    return {code: (top - step * code - span, top - step * code) for code in range(16)}


def write_counts(path, counts, extra=""):
    lines = ["# code vtune count"]
    lines += [f"{code} {vtune} {count}  # band {code}" for code, row in counts.items() for vtune, count in row.items()]
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


# tester count

def test_count_from_frequency():
    assert trim.count_from_frequency(2.44e9) == 152500
    assert trim.count_from_frequency(2.44e9 - 1) == 152499
    assert trim.count_from_frequency(2.44e9 + 15999) == 152500
    assert trim.frequency_mhz(152500) == pytest.approx(2440.0)
    with pytest.raises(ValueError):
        trim.count_from_frequency(-1.0)


# code choice

def test_pick_on_ladder_with_plan_guards():
    result = trim.pick_code(counts_of(ladder()), 55, 5)
    print("picked", result)
    # code 8 spans 2316 to 2516 MHz: 29 MHz below after 55 of guard, 31 above after 5
    assert result.code == 8
    assert result.margin_low_mhz == pytest.approx(29, abs=0.02)
    assert result.margin_high_mhz == pytest.approx(31, abs=0.02)


@pytest.mark.parametrize("guard_low, guard_high, code", [(55, 5, 8), (5, 55, 6)])
def test_unequal_guards_move_the_pick(guard_low, guard_high, code):
    result = trim.pick_code(counts_of(ladder()), guard_low, guard_high)
    print(f"guards {guard_low}/{guard_high}: {result}")
    assert result.code == code


@pytest.mark.parametrize("first, second, code", [((2330, 2530), (2360, 2500), 4), ((2360, 2500), (2330, 2530), 11)])
def test_unequal_counts_in_both_orders(first, second, code):
    bands = {number: (3000, 3200) for number in range(16)}
    bands[4], bands[11] = first, second
    result = trim.pick_code(counts_of(bands), 10, 10)
    print(f"code 4 {first}, code 11 {second}: {result}")
    assert result.code == code
    assert result.margin_low_mhz == pytest.approx(60, abs=0.02)


@pytest.mark.parametrize("negative", [True, False])
def test_either_tuning_sign(negative):
    result = trim.pick_code(counts_of(ladder(), negative), 55, 5)
    print("negative Kvco" if negative else "positive Kvco", result)
    assert result.code == 8
    assert result.margin_low_mhz == pytest.approx(29, abs=0.02)


def test_tie_goes_to_lowest_code():
    bands = {number: (3000, 3200) for number in range(16)}
    bands[9] = bands[12] = (2350, 2530)
    assert trim.pick_code(counts_of(bands), 0, 0).code == 9


def test_no_code_covers_band():
    bands = {code: (2410 - 5 * code, 2470 - 5 * code) for code in range(16)}
    with pytest.raises(ValueError, match="no code covers"):
        trim.pick_code(counts_of(bands), 0, 0)


def test_covered_only_without_guards_still_picks():
    bands = {number: (3000, 3200) for number in range(16)}
    bands[3] = (2390, 2490)
    result = trim.pick_code(counts_of(bands), 55, 5)
    assert result.code == 3
    assert result.margin_low_mhz == pytest.approx(-45, abs=0.02)


# tester file

def test_read_counts_round_trip(tmp_path):
    counts = counts_of(ladder())
    path = write_counts(tmp_path / "counts.txt", counts, "\n# end of file\n")
    assert trim.read_counts(path) == counts


@pytest.mark.parametrize("fault, message", [
    ("missing code", "code 5"),
    ("missing vtune", "code 5 has no count at 1.5"),
    ("duplicate", "twice"),
    ("garbled count", "line"),
    ("zero count", "positive"),
    ("negative count", "positive"),
    ("fractional count", "positive"),
    ("short line", "expected"),
    ("other vtune", "neither"),
    ("code 16", "outside"),
])
def test_bad_counts_fail(tmp_path, fault, message):
    counts = counts_of(ladder())
    extra = ""
    if fault == "missing code":
        del counts[5]
    elif fault == "missing vtune":
        del counts[5][1.5]
    elif fault == "duplicate":
        extra = "7 0.3 150000\n"
    elif fault == "garbled count":
        extra = "7 0.3 15x000\n"
        del counts[7][0.3]
    elif fault in ("zero count", "negative count", "fractional count"):
        counts[7][0.3] = {"zero count": "0", "negative count": "-150000", "fractional count": "150000.5"}[fault]
    elif fault == "short line":
        extra = "7 0.3\n"
    elif fault == "other vtune":
        extra = "7 0.9 150000\n"
    else:
        extra = "16 0.3 150000\n"
    path = write_counts(tmp_path / "counts.txt", counts, extra)
    print("count fault:", fault)
    with pytest.raises(ValueError, match=message):
        trim.read_counts(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        trim.read_counts(tmp_path / "absent.txt")


# command line

def test_cli(tmp_path):
    path = write_counts(tmp_path / "counts.txt", counts_of(ladder()))
    done = subprocess.run([sys.executable, "-m", "vco.trim", str(path)], cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(done.stdout)
    assert done.returncode == 0
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert figures["code"] == "8"
    # code 8 spans 2316 to 2516 MHz, each edge less its guard
    assert float(figures["margin_low_mhz"]) == pytest.approx(2400 - 2316 - trim.GUARD_LOW_MHZ, abs=0.02)
    assert float(figures["margin_high_mhz"]) == pytest.approx(2516 - trim.GUARD_HIGH_MHZ - 2480, abs=0.02)


def test_cli_bad_file_fails(tmp_path):
    counts = counts_of(ladder())
    del counts[0]
    path = write_counts(tmp_path / "counts.txt", counts)
    done = subprocess.run([sys.executable, "-m", "vco.trim", str(path)], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert done.stdout.startswith("error:")


# guards against the characterised drift

def single_cover(low, high, code=9):
    """Bands where only one code reaches both ends of the band."""
    bands = {other: (2500 + 10 * other, 2700 + 10 * other) for other in range(16)}
    bands[code] = (low, high)
    return counts_of(bands)


@pytest.mark.parametrize("edge", ["lower", "upper"])
def test_die_just_inside_a_guard_still_covers_after_drift(edge):
    # the edge reads 0.5 MHz inside its guard, the other edge 30 MHz clear of its own
    low = 2400 - trim.GUARD_LOW_MHZ - (0.5 if edge == "lower" else 30)
    high = 2480 + trim.GUARD_HIGH_MHZ + (0.5 if edge == "upper" else 30)
    result = trim.pick_code(single_cover(low, high))
    print(f"{edge} edge just inside its guard: {result}")
    assert result.code == 9
    margin = result.margin_low_mhz if edge == "lower" else result.margin_high_mhz
    assert 0 < margin < 0.55

    # drift the edges by the worst characterised amounts
    assert low + trim.DRIFT_LOW_MHZ <= 2400
    assert high - trim.DRIFT_HIGH_MHZ >= 2480


def test_guards_exceed_the_characterised_drift():
    assert trim.GUARD_LOW_MHZ - trim.DRIFT_LOW_MHZ >= 3
    assert trim.GUARD_HIGH_MHZ - trim.DRIFT_HIGH_MHZ >= 3
