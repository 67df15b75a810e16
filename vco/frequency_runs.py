"""Frequency runs of the enabled macro for the trim, bands and drift benches."""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from vco import kit, measure, trim

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tb" / "freq.spice"
TUNING_EDGES = (0.3, 1.5)
CODES = range(16)
TESTER_VDD, TESTER_TEMP = 1.8, 27.0
EXTREMES = [(1.62, -40.0), (1.62, 125.0), (1.98, -40.0), (1.98, 125.0)]
BAND_MHZ = (2400.0, 2480.0)
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", re.I)


@dataclass(frozen=True)
class Point:
    code: int
    vtune: float
    vdd: float
    temp: float

    def label(self):
        return f"code {self.code:2d}  vtune {self.vtune:.2f} V  vdd {self.vdd:.2f} V  {self.temp:+.0f} C"


@dataclass
class Session:
    """The files and conditions that every run of one bench shares."""
    folder: Path
    header: Path
    netlist: Path
    vdd: float
    temp: float


def session_from_environment(corner_name=None):
    """Take the header and cells from the sign-off tool, or make them for a standalone run."""
    if "SIGNOFF_HEADER" in os.environ:
        return Session(Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                       Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_VDD"]),
                       float(os.environ["SIGNOFF_TEMP"]))

    return standalone_session(corner_name or "tt", ROOT / "build" / "frequency_runs")


def standalone_session(corner_name, runs):
    """A session on the schematic at one corner of the lock, in its own folder under runs."""
    corner = kit.corner(corner_name)
    folder = kit.prepare_folder(Path(runs) / corner.name)
    header = folder / "header.spice"
    header.write_text(kit.header(corner.name))
    netlist = folder / "cells.spice"
    netlist.write_text("* cells come from spice/vco_top.spice\n")
    return Session(folder, header, netlist, corner.vdd, corner.temp)


def deck_body(deck=DECK):
    """A bench deck without its title and control block, with its includes made absolute."""
    lines = Path(deck).read_text().split("\n")[1:]
    body, inside_control = [], False
    for line in lines:
        word = line.strip().lower()
        if word.startswith(".control"):
            inside_control = True
        if not inside_control and word != ".end":
            body.append(kit.absolute_include(line, Path(deck).parent))
        if word.startswith(".endc"):
            inside_control = False
    return "\n".join(body)


def simulate(deck):
    """Run a deck in batch in its own folder, refuse any error, and return its log."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    errors = [line for line in text.split("\n") if ERROR_LINE.search(line)]
    if done.returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed in {deck}: {errors[:2] or f'exit code {done.returncode}'}")
    return text


def run(session, points, name):
    """Simulate each point in one ngspice session and return its frequency in GHz."""
    control = [".control", "set num_threads=1", "set filetype=binary"]
    for index, point in enumerate(points):
        # alterparam needs a reset, and the reset restores .temp, so temp is set after it
        control += [f"alterparam code={point.code}", f"alterparam vtune={point.vtune}", f"alterparam vdd={point.vdd}",
                    "reset", f"option temp={point.temp}", "tran 5p 25n 0 10p", f"write {name}_{index}.raw", "destroy all"]
    control += [".endc"]
    deck = session.folder / f"{name}.sp"
    deck.write_text("\n".join([f"{name} frequency runs", f".include {session.header}", f".include {session.netlist}",
                               deck_body(), *control, ".end", ""]))

    simulate(deck)

    frequencies = []
    for index, point in enumerate(points):
        waves = measure.read_raw(session.folder / f"{name}_{index}.raw")
        frequency = measure.frequency_ghz(waves.time, waves.voltage("outp") - waves.voltage("outn"))
        print(f"  {point.label()}  {frequency * 1e3:9.3f} MHz", flush=True)
        frequencies.append(frequency)
    return frequencies


def edges_mhz(frequencies):
    """Lower and upper edge of a band from its two tuning ends."""
    return min(frequencies) * 1e3, max(frequencies) * 1e3


def trim_bench(session):
    # tester step: every code at both tuning ends, 27 C and 1.8 V
    print("tester counts at 27 C and 1.8 V", flush=True)
    tester = [Point(code, vtune, TESTER_VDD, TESTER_TEMP) for code in CODES for vtune in TUNING_EDGES]
    measured = run(session, tester, "tester")
    counts = {code: {} for code in CODES}
    for point, frequency in zip(tester, measured):
        counts[point.code][point.vtune] = trim.count_from_frequency(frequency * 1e9)

    # pick the band code
    code = trim.pick_code(counts, trim.GUARD_LOW_MHZ, trim.GUARD_HIGH_MHZ, BAND_MHZ).code
    print(f"picked code {code}", flush=True)

    # same die again, then the picked code at each supply and temperature extreme
    print("picked code over supply and temperature", flush=True)
    check = [tester[0]] + [Point(code, vtune, vdd, temp) for vdd, temp in EXTREMES for vtune in TUNING_EDGES]
    again = run(session, check, "extremes")
    if again[0] != measured[0]:
        raise RuntimeError(f"the repeated first run gave {again[0]!r} GHz against {measured[0]!r} GHz, "
                           "so the runs were not all on one mismatch sample")

    # margins, and the drift of each edge from its tester reading, for the trim's guard bands
    tester_low, tester_high = edges_mhz(measured[2 * code:2 * code + 2])
    margins, rises, falls = [], [], []
    for start in range(1, len(check), len(TUNING_EDGES)):
        low, high = edges_mhz(again[start:start + len(TUNING_EDGES)])
        margins.append(min(high - BAND_MHZ[1], BAND_MHZ[0] - low))
        rises.append(low - tester_low)
        falls.append(tester_high - high)
    print(f"code = {code}")
    print(f"drift_low_mhz = {max(rises):.3f}")
    print(f"drift_high_mhz = {max(falls):.3f}")
    print(f"margin_mhz = {min(margins):.3f}")


def bands_bench(session):
    print(f"every code at {session.vdd:g} V and {session.temp:g} C", flush=True)
    points = [Point(code, vtune, session.vdd, session.temp) for code in CODES for vtune in TUNING_EDGES]
    measured = run(session, points, "bands")
    bands = [edges_mhz(measured[2 * code:2 * code + 2]) for code in CODES]

    # overlap of each code's top with the next higher code's bottom, as a share of the smaller span
    overlaps = []
    for code in CODES[:-1]:
        higher, lower = bands[code], bands[code + 1]
        span = min(higher[1] - higher[0], lower[1] - lower[0])
        overlaps.append(100.0 * (lower[1] - higher[0]) / span)
        print(f"  codes {code:2d} and {code + 1:2d}  overlap {overlaps[-1]:6.1f} %", flush=True)
    print(f"overlap_pct = {min(overlaps):.3f}")


def drift_bench(session):
    temperatures = (-40.0, 27.0, 125.0)
    print(f"code 7 at 0.9 V and {session.vdd:g} V over temperature", flush=True)
    measured = run(session, [Point(7, 0.9, session.vdd, temp) for temp in temperatures], "drift")
    print(f"drift_pct = {100.0 * (max(measured) - min(measured)) / measured[1]:.4f}")


BENCHES = {"trim": trim_bench, "bands": bands_bench, "drift": drift_bench}


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--corner", help="lock corner for a standalone run (default tt)")
    options = parser.parse_args(arguments)
    BENCHES[options.bench](session_from_environment(options.corner))


if __name__ == "__main__":
    sys.exit(main())
