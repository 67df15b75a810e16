"""Tuning curves, Kvco and trim coverage from the model, with a transistor spot check."""

import argparse
import csv
import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from vco import agreement, kit, model, trim
from vco.frequency_runs import BAND_MHZ, EXTREMES, TESTER_TEMP, TESTER_VDD, TUNING_EDGES, session_from_environment

SPOT_POINTS = ((0, 0.3), (3, 1.2), (7, 0.9), (11, 0.6), (15, 1.5))
SPOT_LIMIT_PCT = 2.0


def session_at(session, vdd, temp):
    """The session's process and sample at another supply and temperature, in a folder of its own."""
    folder = kit.prepare_folder(Path(session.folder) / f"vdd{vdd:g}_temp{temp:g}")
    text = Path(session.header).read_text()
    text, temps = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp:g}", text)
    text, supplies = re.subn(r"(?m)^\.param vdd=\S+", f".param vdd={vdd:g}", text)
    if temps != 1 or supplies != 1:
        raise ValueError(f"{session.header} has {temps} .temp and {supplies} vdd lines, one each was expected")
    header = folder / "header.spice"
    header.write_text(text)
    return replace(session, folder=folder, header=header, vdd=vdd, temp=temp)


def edges(tank, codes=model.CODES):
    """Each code's frequency at the two tuning ends, in Hz."""
    return model.oscillation(tank, codes, TUNING_EDGES).frequency


def model_trim(session):
    """The trim that the tester would pick from model counts, and its coverage margin at the supply and
    temperature extremes."""
    print(f"model at the tester's {TESTER_VDD:g} V and {TESTER_TEMP:g} C", flush=True)
    tester = edges(agreement.characterise(session_at(session, TESTER_VDD, TESTER_TEMP)))
    if np.isnan(tester).any():
        raise ValueError("the model leaves a code silent at the tester's conditions, so there is no count for it")
    counts = {code: {vtune: trim.count_from_frequency(tester[code, index]) for index, vtune in enumerate(TUNING_EDGES)}
              for code in model.CODES}
    code = trim.pick_code(counts, trim.GUARD_LOW_MHZ, trim.GUARD_HIGH_MHZ, BAND_MHZ).code

    margins = []
    for vdd, temp in EXTREMES:
        print(f"model at {vdd:g} V and {temp:g} C", flush=True)
        at = edges(agreement.characterise(session_at(session, vdd, temp)), [code])[0] / 1e6
        low, high = np.nanmin(at), np.nanmax(at)
        margins.append(min(high - BAND_MHZ[1], BAND_MHZ[0] - low))
        print(f"  code {code}: {low:.1f} to {high:.1f} MHz, margin {margins[-1]:.1f} MHz", flush=True)
    return code, min(margins)


def bench():
    session = session_from_environment()
    folder = Path(session.folder)

    # curves at the corner's own supply and temperature
    tank = agreement.characterise(session)
    curves = model.oscillation(tank, model.CODES, model.TUNING)
    slope = model.kvco(curves.frequency, model.TUNING)
    with open(folder / "curves.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "vtune_v", "frequency_hz", "amplitude_v", "kvco_hz_per_v"])
        for code in model.CODES:
            for index, vtune in enumerate(model.TUNING):
                writer.writerow([code, f"{vtune:.3f}", f"{curves.frequency[code, index]:.6e}",
                                 f"{curves.amplitude[code, index]:.4f}", f"{slope[code, index]:.5e}"])

    # spot check against the transistors, preset as the model bench presets them
    print("spot check against the transistors", flush=True)
    with open(folder / "spot.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "vtune_v", "model_mhz", "transistor_mhz", "error_pct"])
        for code, vtune in SPOT_POINTS:
            solution = model.oscillation(tank, [code], [vtune])
            frequency, amplitude = float(solution.frequency[0, 0]), float(solution.amplitude[0, 0])
            run = agreement.transistor_run(session, f"spot_code{code}_{vtune:.1f}", code, vtune, tank.preset(vtune, amplitude))
            error = 100 * (frequency - run.frequency) / run.frequency
            writer.writerow([code, vtune, f"{frequency / 1e6:.3f}", f"{run.frequency / 1e6:.3f}", f"{error:.3f}"])
            print(f"  code {code:2d}  vtune {vtune:.1f} V  model {frequency / 1e6:9.3f} MHz  transistors {run.frequency / 1e6:9.3f} MHz"
                  f"  error {error:+.3f} %{'  miss' if abs(error) > SPOT_LIMIT_PCT else ''}", flush=True)

    # trim from model counts
    code, margin = model_trim(session)
    print(f"model_trim_code = {code}")
    print(f"model_margin_mhz = {margin:.3f}")
    return 0


# records from the runs of the curves bench

def read_rows(path):
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: run make curves first")
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def printed_figure(path, name):
    if not path.is_file():
        return None
    found = re.findall(rf"(?m)^{name} = (\S+)$", path.read_text())
    return float(found[-1]) if found else None


def plot_tuning(curves, path, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    axes.axhspan(2.40, 2.48, color="0.9", label="2.40 to 2.48 GHz")
    styles = {"tt": "-", "ss_hot": "--", "ff_cold": ":"}
    codes = (0, 5, 10, 15)
    for corner, style in styles.items():
        rows = curves[corner]
        for code in codes:
            points = [(float(row["vtune_v"]), float(row["frequency_hz"]) / 1e9) for row in rows if int(row["code"]) == code]
            axes.plot(*zip(*points), style, color=f"C{code // 5}")

    # label codes by colour and corners by line
    for code in codes:
        axes.plot([], [], color=f"C{code // 5}", label=f"code {code}")
    for corner, style in styles.items():
        axes.plot([], [], style, color="0.3", label=corner)
    axes.axvspan(0.3, 1.5, color="0.97")
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Model tuning curves, {run}", fontsize=9)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_kvco(rows, path, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for code in (0, 7, 15):
        points = [(float(row["vtune_v"]), float(row["kvco_hz_per_v"]) / 1e6) for row in rows if int(row["code"]) == code]
        axes.plot(*zip(*points), label=f"code {code}")
    axes.axvspan(0.3, 1.5, color="0.95")
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("Kvco (MHz/V)")
    axes.set_title(f"Model Kvco at tt, {run}", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def report(folder, signoff_folder, out):
    folder, signoff_folder, out = Path(folder), Path(signoff_folder), Path(out)
    runs = {corner: folder / "spec" / "curves" / corner for corner in kit.names()}
    curves = {corner: read_rows(path / "curves.csv") for corner, path in runs.items()}
    spots = {corner: read_rows(path / "spot.csv") for corner, path in runs.items()}
    run = f"make curves, extracted core, {folder}"

    lines = ["# Tuning curves from the model", "",
             f"Generated by `python3 -m vco.curves report` from the runs of `make curves` in {folder}, which runs the",
             "curves bench of tb/records.toml at the locked corners on the extracted core. The model takes every",
             "block's admittance from its block bench at the corner, and the spot check runs the whole macro for 25 ns,",
             "preset to the model's varactor balance as the model bench presets it.", "",
             "## Kvco and coverage", "",
             "| Corner | Largest Kvco, 0.3 to 1.5 V | At | Trim code from model counts | Model coverage margin | Trim bench margin |",
             "|---|---|---|---|---|---|"]
    for corner in runs:
        inside = [row for row in curves[corner] if 0.3 - 1e-9 <= float(row["vtune_v"]) <= 1.5 + 1e-9]
        steepest = max(inside, key=lambda row: abs(float(row["kvco_hz_per_v"])))
        log = runs[corner] / "command.log"
        code, margin = printed_figure(log, "model_trim_code"), printed_figure(log, "model_margin_mhz")
        if code is None or margin is None:
            raise ValueError(f"{log} has no model_trim_code or model_margin_mhz")
        bench = printed_figure(signoff_folder / "spec" / "trim" / corner / "command.log", "margin_mhz")
        bench_text = f"{bench:.1f} MHz" if bench is not None else "not in the last sign-off run"
        lines.append(f"| {corner} | {float(steepest['kvco_hz_per_v']) / 1e6:.0f} MHz/V | code {steepest['code']}, "
                     f"{float(steepest['vtune_v']):.2f} V | {code:.0f} | {margin:.1f} MHz | {bench_text} |")

    lines += ["", "## Spot check against the transistors", "",
              f"A point whose model frequency lies more than {SPOT_LIMIT_PCT:g}% from the transistors' is marked a miss.", "",
              "| Corner | Code | vtune | Model | Transistors | Error | |", "|---|---|---|---|---|---|---|"]
    for corner in runs:
        for row in spots[corner]:
            error = float(row["error_pct"])
            lines.append(f"| {corner} | {row['code']} | {float(row['vtune_v']):.1f} V | {float(row['model_mhz']):.1f} MHz | "
                         f"{float(row['transistor_mhz']):.1f} MHz | {error:+.2f}% | {'miss' if abs(error) > SPOT_LIMIT_PCT else ''} |")

    lines += ["", "![Model tuning curves](tuning_model.png)", "", "![Model Kvco](kvco_model.png)", ""]
    (out / "curves.md").write_text("\n".join(lines))
    plot_tuning(curves, out / "tuning_model.png", run)
    plot_kvco(curves["tt"], out / "kvco_model.png", run)
    print(f"wrote {out / 'curves.md'}, {out / 'tuning_model.png'} and {out / 'kvco_model.png'}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command")
    commands.add_parser("bench", help="the curves bench at one corner, as signoff runs it")
    records = commands.add_parser("report", help="doc/curves.md and its plots from the runs of make curves")
    records.add_argument("folder", help="the --out folder of the curves bench runs")
    records.add_argument("--signoff", default=str(kit.ROOT / "build" / "signoff" / "vco"), help="the last sign-off run")
    records.add_argument("--out", default=str(kit.ROOT / "doc"))
    options = parser.parse_args(arguments)
    if options.command == "report":
        report(options.folder, options.signoff, options.out)
        return 0
    return bench()


if __name__ == "__main__":
    sys.exit(main())
