"""Gate-oxide voltage at the high supply and both temperature ends."""

import argparse
import sys
from pathlib import Path

from vco import measure
from vco.frequency_runs import ROOT, Point, deck_body, session_from_environment, simulate
from vco.netlist import mos_devices
from vco.raw import read_raw

DECK = ROOT / "tb" / "oxide.spice"
HIGH_VDD = 1.98
TEMPERATURES = (-40.0, 125.0)
CASES = ((0, 0.3), (15, 1.5))
RUN_NS = 40.0
WINDOW_NS = 20.0


def read_oxide(devices, raw_path, window_ns=WINDOW_NS):
    """Largest gate-oxide voltage of one run over its last window with its device, of every device and of the varactors."""
    waves = read_raw(raw_path)
    voltages, window = waves.voltages(), window_ns * 1e-9
    return (measure.oxide_v(devices, voltages, waves.time, window),
            measure.oxide_v(measure.varactors(devices), voltages, waves.time, window))


def worst(readings):
    """Index of the largest of (volts, device) readings, the first of equals."""
    if not readings:
        raise ValueError("no oxide readings to compare")
    return max(range(len(readings)), key=lambda index: readings[index][0])


def run(session, points, name="oxide", run_ns=RUN_NS, window_ns=WINDOW_NS):
    """Simulate each point in one ngspice session and return its (volts, device) of every device and of the varactors."""
    control = [".control", "set num_threads=1", "set filetype=binary"]
    for index, point in enumerate(points):
        # alterparam needs a reset, and the reset restores .temp, so temp is set after it
        control += [f"alterparam code={point.code}", f"alterparam vtune={point.vtune}", f"alterparam vdd={point.vdd}",
                    "reset", f"option temp={point.temp}", f"tran 5p {run_ns:g}n 0 10p", f"write {name}_{index}.raw",
                    "destroy all"]
    control += [".endc"]
    deck = session.folder / f"{name}.sp"
    deck.write_text("\n".join([f"{name} oxide runs", f".include {session.header}", f".include {session.netlist}",
                               deck_body(DECK), *control, ".end", ""]))

    simulate(deck)

    # every node is written, so each raw file is removed once read
    devices = mos_devices([deck])
    readings = []
    for index, point in enumerate(points):
        raw_path = Path(session.folder) / f"{name}_{index}.raw"
        try:
            (volts, device), (varactor_volts, varactor) = read_oxide(devices, raw_path, window_ns)
        finally:
            raw_path.unlink(missing_ok=True)
        print(f"  {point.label()}  oxide {volts:.3f} V at {device}, varactors {varactor_volts:.3f} V at {varactor}", flush=True)
        readings.append(((volts, device), (varactor_volts, varactor)))
    return readings


def oxide_bench(session):
    print(f"oxide at {HIGH_VDD:g} V, last {WINDOW_NS:g} ns of {RUN_NS:g} ns from a kick", flush=True)
    points = [Point(code, vtune, HIGH_VDD, temp) for temp in TEMPERATURES for code, vtune in CASES]
    readings = run(session, points)

    # every device, then the varactors alone, whose figure a gate held at the rail would hide
    for name, part in (("oxide_v", 0), ("varactor_oxide_v", 1)):
        chosen = [reading[part] for reading in readings]
        index = worst(chosen)
        print(f"{name.replace('_v', '')} worst at {points[index].label()}, {chosen[index][1]}")
        print(f"{name} = {chosen[index][0]:.3f}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="lock corner for a standalone run (default tt)")
    options = parser.parse_args(arguments)
    oxide_bench(session_from_environment(options.corner))


if __name__ == "__main__":
    sys.exit(main())
