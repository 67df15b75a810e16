"""Drift of the trimmed band edges over the corners, crossings and samples, for the trim's guards."""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from vco import kit, measure, trim
from vco.raw import read_raw

# The trim bench sweeps supply and temperature itself, so only process and passives are new at the
# crossings. The lock's corners are those at which it holds tuning_coverage, and the samples those of
# tuning_coverage_mismatch.
CROSSINGS = ("ff_hot_low", "ss_cold_low", "ff_cold_high", "ss_hot_high")
TYPICAL = "tt"
FIGURE = re.compile(r"^(code|drift_low_mhz|drift_high_mhz|margin_mhz) = (\S+)$", re.MULTILINE)
NAMES = ("code", "drift_low_mhz", "drift_high_mhz", "margin_mhz")


def folder(corner):
    return kit.ROOT / "build" / "guards" / corner


def runs():
    """Configuration and corner of each trim run, the lock's first."""
    return ([("signoff/vco.toml", corner) for corner in kit.row_corners("tuning_coverage")]
            + [("tb/records.toml", corner) for corner in CROSSINGS])


def sample_count():
    rows = [row for row in kit.lock().get("spec", []) if row["name"] == "tuning_coverage_mismatch"]
    if len(rows) != 1:
        raise ValueError("the lock has no row tuning_coverage_mismatch to take the sample count from")
    return int(rows[0]["samples"])


# Eight cores: half take tt's nine runs (the corner and its samples) in three waves, and the other
# half take the other corners' single runs, one run a core, so that no run waits on a shared core.
CORES = 8
TYPICAL_CORES = 4


def command(config, corner):
    """Trim bench at one corner in a folder of its own, with the mismatch samples at tt only."""
    samples = [] if corner == TYPICAL else ["--samples", "0"]
    cores = TYPICAL_CORES if corner == TYPICAL else 1
    return ["signoff", "sim", config, "trim", "--corner", corner, "--out", str(folder(corner)), "-j", str(cores), *samples]


def run_all(chosen):
    """Run tt's bench beside the others, which share the remaining cores one run a core."""
    quiet = {"cwd": kit.ROOT, "stdout": subprocess.DEVNULL, "stderr": subprocess.DEVNULL}
    typical = [subprocess.Popen(command(config, corner), **quiet) for config, corner in chosen if corner == TYPICAL]
    with ThreadPoolExecutor(max_workers=CORES - TYPICAL_CORES) as pool:
        list(pool.map(lambda run: subprocess.run(command(*run), **quiet),
                      [(config, corner) for config, corner in chosen if corner != TYPICAL]))
    for process in typical:
        process.wait()


def trim_runs(corner):
    """Figures of each trim run of a finished bench, read from its runs' logs, as {label: {name: value}}."""
    samples = range(1, sample_count() + 1) if corner == TYPICAL else []
    expected = [corner] + [f"{TYPICAL}_sample_{sample}" for sample in samples]
    runs = {}
    for label in expected:
        log = folder(corner) / "spec" / "trim" / label / "command.log"
        figures = dict(FIGURE.findall(log.read_text())) if log.exists() else {}
        if sorted(figures) != sorted(NAMES):
            raise RuntimeError(f"the trim run {label} gave no drift figures in {log}")
        runs[label] = {name: float(value) for name, value in figures.items()}
    return runs


def early_reading_mhz(raw_path, stop_ns):
    """Frequency over the last 20 cycles before stop_ns less that over the last 20 of the whole run, in MHz."""
    waves = read_raw(raw_path)
    time, diff = waves.time, waves.voltage("outp") - waves.voltage("outn")
    if time[-1] < stop_ns * 1e-9:
        raise ValueError(f"{raw_path} ends at {time[-1] * 1e9:.1f} ns, before {stop_ns:g} ns")
    inside = time <= stop_ns * 1e-9
    return (measure.frequency_ghz(time[inside], diff[inside]) - measure.frequency_ghz(time, diff)) * 1e3


def compare_length(stop_ns):
    """Worst early reading over every tester and extreme run of the guards' trim benches."""
    worst, where, count = 0.0, None, 0
    for config, corner in runs():
        for label in trim_runs(corner):
            paths = sorted((folder(corner) / "spec" / "trim" / label).glob("*.raw"))
            if not paths:
                raise RuntimeError(f"the trim run {label} kept no raw files")
            for path in paths:
                shift = early_reading_mhz(path, stop_ns)
                count += 1
                if abs(shift) >= abs(worst):
                    worst, where = shift, f"{label} {path.stem}"
        print(f"  {corner}: worst so far {worst:+.4f} MHz at {where}", flush=True)
    print(f"read by {stop_ns:g} ns against the whole run: worst {worst:+.4f} MHz at {where}, {count} runs")
    return worst


def main(arguments):
    # The corners run side by side, each bench spreading its samples over the cores; --read only
    # reads the logs of an earlier run, and --length NS compares its runs read by NS with the whole.
    if len(arguments) == 2 and arguments[0] == "--length":
        compare_length(float(arguments[1]))
        return 0
    if arguments not in ([], ["--read"]):
        print("usage: python3 -m vco.guards [--read | --length NS]", file=sys.stderr)
        return 2
    chosen = runs()
    if not arguments:
        run_all(chosen)
    rises, falls = {}, {}
    for config, corner in chosen:
        print(f"trim at {corner} ({config})", flush=True)
        for label, figures in trim_runs(corner).items():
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
    sys.exit(main(sys.argv[1:]))
