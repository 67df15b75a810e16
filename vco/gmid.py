"""gm/ID tables of the pair's nfet."""

import argparse
import csv
import subprocess
import sys
from pathlib import Path

from vco import kit

LENGTHS = (0.15, 0.18, 0.25, 0.5, 1.0)
DRAIN_VOLTAGE = 0.9

# The pair's sources sit on the tail node, about 0.5 V above the substrate.
SOURCE_BULK_VOLTAGE = 0.5
GATE_SWEEP = (0.2, 1.8, 0.01)

# The reference device has the pair's finger width and an even finger count, so that its
# drains are shared as in the drawn pair and the model picks the same width bin.
FINGER_WIDTH = 6.7
FINGERS = 4

# Diffusion between gates and at the ends, contact plus its spacing to poly
DIFFUSION_LENGTH = 0.29

TABLES = kit.ROOT / "build" / "gmid"
COLUMNS = ("l", "vgs", "id", "gm", "gds", "cgg", "cgs", "cgd", "cdb", "cnode")
DEVICE_VALUES = ("gm", "gds", "cgg", "cgd", "cdg", "cdd", "cdb", "capbd", "cgso", "cgdo", "cgbo")


def diffusion(width, fingers):
    """Drain and source areas and perimeters of a multi-finger device, drains shared."""
    finger = width / fingers
    drains = (fingers + 1) // 2
    sources = (fingers + 2) // 2
    return {
        "ad": round(drains * finger * DIFFUSION_LENGTH, 4),
        "as": round(sources * finger * DIFFUSION_LENGTH, 4),
        "pd": round(2 * drains * (finger + DIFFUSION_LENGTH), 4),
        "ps": round(2 * sources * (finger + DIFFUSION_LENGTH), 4),
    }


def device_name(index):
    return f"m.xm{index}.msky130_fd_pr__nfet_01v8"


def deck(corner):
    width = FINGER_WIDTH * FINGERS
    junctions = diffusion(width, FINGERS)
    geometry = " ".join(f"{key}={value}" for key, value in junctions.items())
    lines = [f"gm/ID sweep of nfet_01v8 at {corner}", kit.header(corner)]

    # one device a length, each with its own drain source for the current
    lines.append(f"Vg g 0 {GATE_SWEEP[0]}")
    lines.append(f"Vb b 0 {-SOURCE_BULK_VOLTAGE}")
    for index, length in enumerate(LENGTHS, start=1):
        lines.append(f"Vd{index} d{index} 0 {DRAIN_VOLTAGE}")
        lines.append(f"XM{index} d{index} g 0 b sky130_fd_pr__nfet_01v8 w={width} l={length} nf={FINGERS} {geometry}")

    saved = []
    for index in range(1, len(LENGTHS) + 1):
        saved.append(f"i(Vd{index})")
        saved += [f"@{device_name(index)}[{value}]" for value in DEVICE_VALUES]
    start, stop, step = GATE_SWEEP
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(saved),
        f"dc Vg {start} {stop} {step}",
        "wrdata sweep.txt " + " ".join(saved),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_corner(corner, folder):
    """Run the sweep of one corner and return its rows per um of width."""
    folder = kit.prepare_folder(folder)
    (folder / "sweep.spice").write_text(deck(corner))
    result = folder / "sweep.txt"
    result.unlink(missing_ok=True)
    completed = subprocess.run(["ngspice", "-b", "sweep.spice"], cwd=folder, capture_output=True, text=True)
    (folder / f"sweep_{corner}.log").write_text(completed.stdout + completed.stderr)
    if completed.returncode != 0 or not result.is_file():
        raise RuntimeError(f"ngspice failed on the {corner} sweep, see {folder / f'sweep_{corner}.log'}")

    # read the columns by name
    with open(result) as handle:
        names = handle.readline().split()
        data = [[float(field) for field in line.split()] for line in handle if line.strip()]
    expected = int(round((GATE_SWEEP[1] - GATE_SWEEP[0]) / GATE_SWEEP[2])) + 1
    if len(data) != expected or any(len(row) != len(names) for row in data):
        raise RuntimeError(f"the {corner} sweep has {len(data)} rows, expected {expected}")
    column = {name: position for position, name in enumerate(names)}

    # convert to per-um values with the usual signs
    width = FINGER_WIDTH * FINGERS
    rows = []
    for index, length in enumerate(LENGTHS, start=1):
        device = device_name(index)
        for row in data:
            value = {name: row[column[f"@{device}[{name}]"]] for name in DEVICE_VALUES}
            current = -row[column[f"i(Vd{index})"]]
            cgd = value["cgdo"] - value["cgd"]
            cgg = value["cgg"] + value["cgso"] + value["cgdo"] + value["cgbo"]

            # Take the tank node as one device's drain plus the other's gate, each end of both
            # seeing the opposite swing, so the transcapacitance that Cgs + 4Cgd + Cdb leaves out is kept.
            drain_side = value["cdd"] - value["cdg"] + 2 * value["cgdo"] + value["capbd"]
            gate_side = value["cgg"] - value["cgd"] + value["cgso"] + value["cgbo"] + 2 * value["cgdo"]
            rows.append({
                "l": length,
                "vgs": row[0],
                "id": current / width,
                "gm": value["gm"] / width,
                "gds": value["gds"] / width,
                "cgg": cgg / width,
                "cgs": (cgg - cgd) / width,
                "cgd": cgd / width,
                "cdb": (value["capbd"] - value["cdb"]) / width,
                "cnode": (drain_side + gate_side) / width,
            })
    return rows


def write_table(corner, rows, folder=TABLES):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"nfet_01v8_{corner}.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({name: f"{row[name]:.6g}" for name in COLUMNS})
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweep nfet_01v8 at the corners of the lock and write gm/ID tables.")
    parser.add_argument("--run-folder", default=str(TABLES / "run"), help="ngspice run folder")
    parser.add_argument("--corners", nargs="+", default=kit.names())
    arguments = parser.parse_args(argv)

    for corner in arguments.corners:
        print(f"sweeping nfet_01v8 at {corner}", file=sys.stderr, flush=True)
        path = write_table(corner, run_corner(corner, arguments.run_folder))
        print(f"wrote {path.relative_to(kit.ROOT)}", file=sys.stderr, flush=True)


if __name__ == "__main__":
    main()
