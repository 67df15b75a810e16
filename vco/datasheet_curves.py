"""Datasheet curves and the phase-noise sweep."""

import argparse
import csv
import dataclasses
import json
import os
import sys
from pathlib import Path

import numpy as np

from vco import frequency_runs, leeson, measure

OFFSETS_HZ = (1e4, 3e4, 1e5, 3e5, 1e6, 3e6, 1e7)
TERMS = (("pn_thermal_dbc", "tank, pair and tail (Leeson)"), ("pn_tune_dbc", "tune node (FM)"),
         ("pn_gate_dbc", "varactor gates (FM)"), ("pn_am_fm_dbc", "tail, AM to FM"))
COLUMNS = ("offset_hz", *(name for name, _ in TERMS), "pn_total_dbc", "vtune_pin_dbc_per_nv")

# small enough for the repository, and sharp enough to read
FIGURE_DPI = 90


# noise point

def read_point(path):
    """The model's NoisePoint from a model bench run's noise_point.json."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: the model bench writes it at tt; set NOISE_POINT to another run's file")
    try:
        fields = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is not JSON: {error}") from None
    names = {field.name for field in dataclasses.fields(leeson.NoisePoint)}
    if not isinstance(fields, dict) or set(fields) != names:
        given = sorted(fields) if isinstance(fields, dict) else type(fields).__name__
        raise ValueError(f"{path} holds {given}, a NoisePoint needs exactly {sorted(names)}")
    return leeson.NoisePoint(**fields)


# phase noise at one offset

def terms_at(session, point, offset):
    """Each Leeson term, their total and the vtune pin's sensitivity at one offset, from leeson.evaluate."""
    _, figures = leeson.evaluate(session, point, offset)
    return {"offset_hz": offset, **{name: figures[name] for name, _ in TERMS}, "pn_total_dbc": figures["pn_total_dbc"],
            "vtune_pin_dbc_per_nv": figures["vtune_pin_dbc_per_nv"], "noise_factor": figures["noise_factor"]}


def phase_noise_bench(point_path):
    if "SIGNOFF_DIR" not in os.environ:
        print("usage: signoff sim tb/records.toml phase_noise --corner tt, which runs this as a command bench",
              file=sys.stderr)
        return 2
    session = frequency_runs.session_from_environment()
    point = read_point(point_path)
    print(f"Leeson estimate at code {point.code}, {point.vtune:.3f} V, {point.f0_hz / 1e9:.4f} GHz, from {point_path}; "
          "ngspice has no periodic noise analysis, so every term is an estimate from .noise at the DC point", flush=True)

    # sweep the offset
    rows = []
    for offset in OFFSETS_HZ:
        row = terms_at(session, point, offset)
        rows.append(row)
        print(f"  {offset / 1e3:8.0f} kHz  " + "  ".join(f"{name[3:-4]} {row[name]:7.1f}" for name, _ in TERMS)
              + f"  total {row['pn_total_dbc']:7.1f} dBc/Hz", flush=True)

    # write the table
    table = Path(session.folder) / "phase_noise.csv"
    with open(table, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([f"{row['offset_hz']:g}"] + [f"{row[name]:.3f}" for name in COLUMNS[1:]])
    print(f"wrote {table}", flush=True)

    at_1mhz = next(row for row in rows if row["offset_hz"] == 1e6)
    print(f"pn_1mhz_dbc = {at_1mhz['pn_total_dbc']:.2f}")
    print(f"noise_factor = {at_1mhz['noise_factor']:.4g}")
    return 0


# plots

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=FIGURE_DPI)
    _pyplot().close(figure)
    return Path(path)


def plot_startup(waves, t90_ns, caption, path):
    """Differential tank voltage from enable, and its envelope's growth to the 90% point."""
    plt = _pyplot()
    time = waves.time
    enable = waves.voltage("en")
    t_enable = measure.crossing_time(time, enable, np.max(enable) / 2)
    diff = waves.voltage("xdut.tankp") - waves.voltage("xdut.tankn")
    middles, amplitude = measure.envelope(time, diff)
    final = amplitude[middles >= time[-1] - 20e-9].mean()

    figure, (whole, growth) = plt.subplots(2, 1, figsize=(6.4, 5.0))
    whole.plot((time - t_enable) * 1e9, diff, color="0.7", linewidth=0.3, label="tankp - tankn")
    whole.plot((middles - t_enable) * 1e9, amplitude, color="C0", label="envelope")
    whole.plot((time - t_enable) * 1e9, enable, color="C2", linewidth=0.8, label="en")
    whole.set_ylabel("V")
    whole.set_title(caption, fontsize=8)
    whole.legend(fontsize=7, loc="lower right", ncol=3)

    # log scale, to show the growth from the 1 mV kick
    shown = (middles - t_enable) * 1e9 <= 3 * t90_ns
    growth.semilogy((middles[shown] - t_enable) * 1e9, amplitude[shown], color="C0", label="envelope")
    growth.axhline(0.9 * final, color="C3", linewidth=0.6, linestyle="--", label="90% of final")
    growth.axvline(t90_ns, color="C3", linewidth=0.6)
    growth.annotate(f"t90 = {t90_ns:.1f} ns", (t90_ns, 0.9 * final), xytext=(6, -14), textcoords="offset points",
                    fontsize=8)
    growth.set_xlabel("time from en at vdd/2 (ns)")
    growth.set_ylabel("envelope (V)")
    growth.legend(fontsize=7, loc="lower right")
    for axes in (whole, growth):
        axes.grid(alpha=0.3, which="both")
    return _save(figure, path)


def plot_phase_noise(rows, caption, path, limit=None):
    """Each Leeson term and the total against offset."""
    plt = _pyplot()
    offsets = np.array([row["offset_hz"] for row in rows])
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    axes.semilogx(offsets, [row["pn_total_dbc"] for row in rows], color="0.75", linewidth=4, label="total")
    for index, (name, label) in enumerate(TERMS):
        axes.semilogx(offsets, [row[name] for row in rows], marker=".", color=f"C{index}", linewidth=0.9, label=label)
    if limit is not None:
        axes.plot([1e6], [limit], marker="v", color="C3", linestyle="none", label=f"stretch limit, {limit:g} dBc/Hz at 1 MHz")
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(caption, fontsize=8)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7)
    return _save(figure, path)


def plot_temperature(drift, supply, caption, path):
    """Frequency against temperature at each corner, and the supply current against temperature."""
    plt = _pyplot()
    figure, (frequency, current) = plt.subplots(1, 2, figsize=(7.6, 3.6))
    # corners that the bench sets to the same conditions overlap, so each gets its own line style
    styles = ("-", "--", ":", "-.")
    for index, (corner, points) in enumerate(drift.items()):
        temps, mhz = zip(*points)
        frequency.plot(temps, np.array(mhz) / 1e3, marker="os^v"[index % 4], linestyle=styles[index % 4],
                       color=f"C{index}", fillstyle="none", label=corner)
    frequency.set_xlabel("temperature (C)")
    frequency.set_ylabel("frequency (GHz)")
    frequency.set_title("code 7, 0.9 V, drift bench", fontsize=8)
    frequency.legend(fontsize=7)
    frequency.grid(alpha=0.3)

    temps, milliamps = zip(*supply)
    current.plot(temps, milliamps, marker="o", color="C4")
    current.set_xlabel("temperature (C)")
    current.set_ylabel("supply current (mA)")
    current.set_title("tt, code 7, 0.9 V, osc deck", fontsize=8)
    current.grid(alpha=0.3)
    figure.suptitle(caption, fontsize=8)
    return _save(figure, path)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="datasheet records that signoff runs as command benches")
    commands = parser.add_subparsers(dest="command", required=True)
    sweep = commands.add_parser("phase-noise", help="the Leeson estimate over offset at a model bench's noise point")
    sweep.add_argument("point", help="noise_point.json of a model bench run at tt")
    options = parser.parse_args(arguments)
    return phase_noise_bench(options.point)


if __name__ == "__main__":
    sys.exit(main())
