"""Drift of the trimmed band edges over the corners, crossings and samples, for the trim's guards."""

import re
import subprocess
import sys

from vco import kit, trim

# the trim bench sweeps supply and temperature itself, so only process and passives are new at the crossings
RUNS = [("signoff/vco.toml", corner) for corner in ("tt", "ss_hot", "ss_cold", "ff_cold")]
RUNS += [("tb/records.toml", corner) for corner in ("ff_hot_low", "ss_cold_low", "ff_cold_high", "ss_hot_high")]
FIGURES = re.compile(r"^trim (.+?): (.*)$")


def start(config, corner):
    """Start the trim bench at one corner in a folder of its own, with the mismatch samples at tt only."""
    folder = kit.ROOT / "build" / "guards" / corner
    samples = [] if corner == "tt" else ["--samples", "0"]
    return subprocess.Popen(["signoff", "sim", config, "trim", "--corner", corner, "--out", str(folder), *samples],
                            cwd=kit.ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def trim_runs(process, corner):
    """Figures of each trim run of a finished bench, as {label: {name: value}}."""
    output, _ = process.communicate()
    runs = {}
    for line in output.splitlines():
        match = FIGURES.match(line)
        if match and "drift_low_mhz" in match[2]:
            runs[match[1]] = {name: float(value) for name, value in (item.split("=") for item in match[2].split(", "))}
    if not runs:
        raise RuntimeError(f"the trim bench gave no drift at {corner}:\n{output[-3000:]}")
    return runs


def main():
    # The corners run side by side, each bench spreading its samples over the cores.
    rises, falls = {}, {}
    running = [(corner, config, start(config, corner)) for config, corner in RUNS]
    for corner, config, process in running:
        print(f"trim at {corner} ({config})", flush=True)
        for label, figures in trim_runs(process, corner).items():
            print(f"  {label:24s} code {figures['code']:2.0f}  lower edge rises {figures['drift_low_mhz']:6.1f} MHz"
                  f"  upper edge falls {figures['drift_high_mhz']:6.1f} MHz  margin {figures['margin_mhz']:6.1f} MHz", flush=True)
            rises[label], falls[label] = figures["drift_low_mhz"], figures["drift_high_mhz"]

    # compare the worst drift with the guards in use
    worst_rise = max(rises, key=rises.get)
    worst_fall = max(falls, key=falls.get)
    print(f"worst lower-edge rise {rises[worst_rise]:.1f} MHz at {worst_rise}, guard {trim.GUARD_LOW_MHZ} MHz")
    print(f"worst upper-edge fall {falls[worst_fall]:.1f} MHz at {worst_fall}, guard {trim.GUARD_HIGH_MHZ} MHz")
    short = rises[worst_rise] > trim.GUARD_LOW_MHZ or falls[worst_fall] > trim.GUARD_HIGH_MHZ
    return 1 if short else 0


if __name__ == "__main__":
    sys.exit(main())
