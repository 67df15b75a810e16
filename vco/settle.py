"""Frequency and varactor bias means over a long run, against the osc bench's 250 ns window and the
frequency runs' early one."""

import sys
from pathlib import Path

import numpy as np

from vco.measure import frequency_ghz, rising_crossings
from vco.raw import read_raw

WINDOW_ENDS_NS = (50, 250, 500, 1000, 2000, 3000, 3500, 4000)
CYCLES = 20
BIAS_NODES = ("gatep", "gaten", "gbias", "tune")


def window_figures(time, diff, nodes, end):
    """Frequency of the last 20 cycles before end, and each node's mean over those cycles."""
    inside = time <= end
    crossings = rising_crossings(time[inside], diff[inside])
    if len(crossings) < CYCLES + 1:
        raise ValueError(f"{len(crossings)} rising crossings before {end * 1e9:.0f} ns, {CYCLES + 1} needed")
    start, stop = crossings[-1 - CYCLES], crossings[-1]
    span = (time >= start) & (time <= stop)
    means = {name: float(np.trapezoid(values[span], time[span]) / (time[span][-1] - time[span][0])) for name, values in nodes.items()}
    return frequency_ghz(time[inside], diff[inside], CYCLES), means


def change_within(time, diff, nodes, end):
    """Largest change of a node's mean from the first to the second half of the last 20 cycles before end."""
    inside = time <= end
    crossings = rising_crossings(time[inside], diff[inside])
    if len(crossings) < CYCLES + 1:
        raise ValueError(f"{len(crossings)} rising crossings before {end * 1e9:.0f} ns, {CYCLES + 1} needed")
    first, middle, last = crossings[-1 - CYCLES], crossings[-1 - CYCLES // 2], crossings[-1]

    def mean(values, start, stop):
        span = (time >= start) & (time <= stop)
        return float(np.trapezoid(values[span], time[span]) / (time[span][-1] - time[span][0]))

    return max(abs(mean(values, middle, last) - mean(values, first, middle)) for values in nodes.values())


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m vco.settle RUNDIR", file=sys.stderr)
        return 2
    waves = read_raw(Path(arguments[0]) / "settle.raw")
    time = waves.time
    diff = waves.voltage("outp") - waves.voltage("outn")
    nodes = {name: waves.voltage(f"xdut.xvaractor.{name}") for name in BIAS_NODES}

    # frequency and means in windows along the run
    rows = {end: window_figures(time, diff, nodes, end * 1e-9) for end in WINDOW_ENDS_NS}
    for end, (frequency, means) in rows.items():
        print(f"* to {end:4d} ns  {frequency * 1e3:9.3f} MHz  " + "  ".join(f"{name} {value * 1e3:7.2f} mV" for name, value in means.items()))

    # distance of the osc window from the settled one, and the settling of the last 500 ns
    # The frequency runs of the trim, bands and drift benches kick the tank to its full swing and read it
    # by 25 ns, so the 50 ns window, the first with a settled swing here, stands for them.
    settled, last_means = rows[WINDOW_ENDS_NS[-1]]
    first, _ = rows[50]
    early, early_means = rows[250]
    before, before_means = rows[WINDOW_ENDS_NS[-2]]
    print(f"freq_50ns_mhz = {first * 1e3:.3f}")
    print(f"freq_250ns_mhz = {early * 1e3:.3f}")
    print(f"freq_settled_mhz = {settled * 1e3:.3f}")
    print(f"shift_50ns_mhz = {(first - settled) * 1e3:.3f}")
    print(f"shift_mhz = {(early - settled) * 1e3:.3f}")
    print(f"bias_shift_250ns_mv = {max(abs(early_means[name] - last_means[name]) for name in BIAS_NODES) * 1e3:.3f}")
    print(f"bias_change_last_500ns_mv = {max(abs(before_means[name] - last_means[name]) for name in BIAS_NODES) * 1e3:.3f}")

    # movement of the means inside the windows that the osc bench and the frequency runs read
    print(f"bias_change_in_250ns_window_mv = {change_within(time, diff, nodes, 250e-9) * 1e3:.3f}")
    print(f"bias_change_in_50ns_window_mv = {change_within(time, diff, nodes, 50e-9) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
