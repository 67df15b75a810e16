"""Datasheet of the VCO macro."""

import argparse
import csv
import json
import math
import re
import shutil
import sys
import tempfile
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from vco import datasheet_curves, frequency_runs, kit, leeson, measure, raw, trim

ROOT = kit.ROOT
MACRO = "vco"
DRAWN = ("vco_pair", "vco_tail", "vco_bank", "vco_varactor")
CONFIG = ROOT / "signoff" / "vco.toml"
TOP = ROOT / "spice" / "vco_top.spice"
STARTUP_POINT = "tt_code_7_vtune_1.2"
CURVE_PICTURES = ("tuning_model.png", "kvco_model.png")
TUNING_PICTURE = "tuning_tt.png"
METALS = {67: "li1", 68: "met1", 69: "met2", 70: "met3", 71: "met4", 72: "met5"}
LABEL_PURPOSES = (5, 16)
AREA_TOLERANCE = 0.005
PHASE_NOISE_TOLERANCE_DB = 0.5
PICTURE_LIMIT_BYTES = 150_000
TERM_NAMES = {"pn_thermal_dbc": "thermal term of Leeson's equation", "pn_tune_dbc": "tune node's FM term",
              "pn_gate_dbc": "varactor gates' FM term", "pn_am_fm_dbc": "tail's AM-to-FM term"}

# the osc deck's kick leaves this differential imbalance on the tank
KICK_V = 1e-3

SHORT_NAMES = {
    "startup_time": "Start-up to 90% of the final amplitude",
    "tuning_coverage": "Coverage margin after trim, of the code picked in this run",
    "tuning_coverage_mismatch": "Coverage margin after trim, of the code picked in this run, mismatch samples",
    "band_overlap": "Overlap of adjacent codes",
    "negative_conductance": "Negative conductance over tank loss",
    "buffer_swing": "Output swing, differential peak-to-peak",
    "supply_current": "Supply current, reference included",
    "oxide_voltage": "Largest gate-oxide voltage",
    "function_typical": "Frequency at code 7 and 1.2 V",
    "function_mismatch": "Output swing at code 7 and 0.9 V, mismatch samples",
    "model_agreement": "Model frequency against transistors",
    "phase_noise": "Phase noise at 1 MHz, estimate",
    "temperature_drift": "Frequency drift from -40 to 125 C",
    "tank_wiring_loss": "Wiring share of the tank loss",
    "model_startup": "Start-up margin of the model",
}

# Each band bit pin carries the tail's 10k/190k switch divider, between the pin and its inverse, and the
# bank's 20k/380k switch-gate divider, from the pin to vss: 9 and 4.5 uA at 1.8 V while the bit is high,
# and the tail's 9 uA alone, into the pin, while it is low.
BIT_LOAD = ("its driver sources about 13 uA when high (the tail's switch divider and the bank's gate divider) and "
            "sinks about 9 uA when low")

# The tail mirror's gate is fed from iref through 2.2 Mohm with 10.8 pF, a time constant near 24 us.
IREF_FIRST = ("iref must flow for at least 1 ms before en rises. The tail mirror's gate is fed through 2.2 Mohm with "
              "10.8 pF, so with iref applied together with en, or at power-up with en high, the macro does not start "
              "within 200 ns.")

# direction, level and load of each port of vco_top
PINS = {
    "vdd": ("supply", "{supply}", "tank centre tap, varactor n-well and follower drains"),
    "vss": ("ground", "0 V", "every block's ground"),
    "en": ("input", "CMOS, 0 or vdd", f"high enables the tail and the buffer sinks, with 0.1 pF to vss inside. {IREF_FIRST}"),
    "iref": ("input", "100 uA into the pin", f"reference current for the tail mirror. {IREF_FIRST}"),
    "vtune": ("input", "{tuning}", "fine tuning, a higher voltage gives a lower frequency"),
    "b0": ("input", "CMOS, 0 or vdd", f"band code, LSB; adds 0.1 mA of tail current; {BIT_LOAD}"),
    "b1": ("input", "CMOS, 0 or vdd", f"band code; adds 0.2 mA of tail current; {BIT_LOAD}"),
    "b2": ("input", "CMOS, 0 or vdd", f"band code; adds 0.4 mA of tail current; {BIT_LOAD}"),
    "b3": ("input", "CMOS, 0 or vdd", f"band code, MSB (code 15 is the lowest band); adds 0.8 mA of tail current; {BIT_LOAD}"),
    "outp": ("output", "about 0.8 V DC", "buffered output, drives 50 fF"),
    "outn": ("output", "about 0.8 V DC", "buffered output, drives 50 fF"),
}


# what each guard holds beyond the worst drift of its edge, lower and upper
GUARD_EXCESS_LOW_MHZ = trim.GUARD_LOW_MHZ - trim.DRIFT_LOW_MHZ
GUARD_EXCESS_HIGH_MHZ = trim.GUARD_HIGH_MHZ - trim.DRIFT_HIGH_MHZ


def coverage_words():
    """What a printed coverage margin is worth to a die: only the trim's own margin and the guards' excess."""
    return ("Each margin is that of the code picked in this run. Counts a few MHz away pick a neighbouring code, so "
            "count only on the trim's printed margin plus the guards' excess over the worst drift, "
            f"{GUARD_EXCESS_LOW_MHZ:.1f} MHz at the lower edge and {GUARD_EXCESS_HIGH_MHZ:.1f} MHz at the upper.")


class MissingInput(Exception):
    """A file, section or figure that the datasheet needs is not there."""


def require(path, hint=""):
    path = Path(path)
    if not path.exists():
        raise MissingInput(f"{relative(path)} is missing{': ' + hint if hint else ''}")
    return path


def relative(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


# formatting

def figure_text(value, digits=4):
    """A figure to four significant digits, trailing zeros kept."""
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"figure {value!r} is not a finite number")
    if value == 0:
        return "0"
    text = f"{value:#.{digits}g}"
    if "e" in text:
        mantissa, exponent = text.split("e")
        return f"{mantissa.rstrip('.')}e{int(exponent)}"
    return text.rstrip(".")


def with_unit(text, unit):
    return f"{text} {unit}" if unit else text


def limit_text(limit, unit):
    """signoff's 'at least A, at most B' as 'A to B unit'."""
    low = re.search(r"at least (\S+?)(?:,|$)", limit)
    high = re.search(r"at most (\S+?)(?:,|$)", limit)
    if not low and not high:
        raise ValueError(f"limit {limit!r} names neither a least nor a greatest value")
    if low and high:
        return with_unit(f"{low[1]} to {high[1]}", unit)
    return with_unit(f"at least {low[1]}" if low else f"at most {high[1]}", unit)


def where_text(where):
    """signoff's 'ss_hot code=15 vtune=1.5 sample 8' as 'ss_hot, code 15, 1.5 V, sample 8'."""
    words = where.split()
    if not words:
        raise ValueError("a figure has no corner")
    parts, index = [words[0]], 1
    while index < len(words):
        word = words[index]
        name, equals, value = word.partition("=")
        if equals:
            units = {"code": f"code {value}", "vtune": f"{value} V", "temp": f"{float(value):g} C",
                     "vdd": f"vdd {value} V"}
            parts.append(units.get(name, f"{name} {value}"))
        elif word == "sample" and index + 1 < len(words):
            parts.append(f"sample {words[index + 1]}")
            index += 1
        else:
            raise ValueError(f"unreadable place {where!r}")
        index += 1
    return ", ".join(parts)


def status_text(status):
    """signoff's status without its netlist and stretch words."""
    match = re.match(r"^(met|missed|not measured)\b", status.strip())
    if not match:
        raise ValueError(f"unknown row status {status!r}")
    return match[1]


def joined(words):
    words = list(words)
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def offset_text(hertz):
    return f"{hertz / 1e6:g} MHz" if hertz >= 1e6 else f"{hertz / 1e3:g} kHz"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for row in rows:
        if len(row) != len(header):
            raise ValueError(f"a table row has {len(row)} cells for {len(header)} columns")
        lines.append("| " + " | ".join(str(cell) for cell in row) + " |")
    return lines


# sign-off run folders

def _cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


def read_table(path):
    """Rows of a run's spec/table.md, keyed by column."""
    path = require(path, "the run left no specification table")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise MissingInput(f"{relative(path)} holds no rows")
    header = _cells(lines[0])
    if header != TABLE_COLUMNS:
        raise ValueError(f"{relative(path)}: columns {header}, expected {TABLE_COLUMNS}")
    rows = []
    for line in lines[2:]:
        cells = _cells(line)
        if len(cells) != len(header):
            raise ValueError(f"{relative(path)}: a row has {len(cells)} cells: {line.strip()}")
        rows.append(dict(zip(header, cells)))
    return rows


@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


def read_values(path):
    """Every figure of a run's spec/values.csv."""
    path = require(path, "the run left no figures")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise ValueError(f"{relative(path)}: columns {reader.fieldnames}, expected row, where, value, unit, netlist")
        values = []
        for number, entry in enumerate(reader, 2):
            try:
                number_value = float(entry["value"])
            except (TypeError, ValueError):
                raise ValueError(f"{relative(path)}, line {number}: value {entry['value']!r} is not a number") from None
            values.append(Value(entry["row"], entry["where"], number_value, entry["unit"], entry["netlist"]))
    return values


def spec_rows(config=CONFIG):
    """Name, about text, figure, limit and flags of every [[spec]] of a configuration, its includes first."""
    path = require(config)
    with open(path, "rb") as handle:
        text = tomllib.load(handle)
    includes = text.get("include", [])
    rows = {}
    for name in [includes] if isinstance(includes, str) else includes:
        rows.update(spec_rows(ROOT / name))
    for entry in text.get("spec", []):
        bounds = ", ".join(f"{word} {entry[key]:g}" for key, word in (("min", "at least"), ("max", "at most")) if key in entry)
        rows[entry["name"]] = {"about": entry.get("about", entry["name"]), "figure": entry["figure"],
                               "stretch": bool(entry.get("stretch", False)), "unit": entry.get("unit", ""),
                               "limit": limit_text(bounds, entry.get("unit", "")),
                               "locked": path.name.endswith(".limits.toml"),
                               "corners": entry.get("corners"), "reason": entry.get("reason", "")}
    return rows


@dataclass
class Run:
    """One run folder and what it simulated."""
    label: str
    folder: Path
    command: str
    netlist: str
    schematic_blocks: tuple = ()

    def name(self):
        return f"{self.label} ({relative(self.folder)})"


def netlists_of(folder):
    """Whether a run simulated the drawn blocks extracted or as schematics, and which blocks were schematics."""
    folder = Path(folder)
    names = sorted(path.name for path in require(folder / "netlists", "the run recorded no netlists").glob("*.spice"))
    if not names:
        raise MissingInput(f"{relative(folder / 'netlists')} holds no netlist")
    schematic = tuple(name[:-len(".schematic.spice")] for name in names if name.endswith(".schematic.spice"))
    extracted = tuple(name[:-len(".spice")] for name in names if not name.endswith(".schematic.spice"))
    drawn = [name for name in DRAWN if name in extracted + schematic]
    if not drawn:
        raise ValueError(f"{relative(folder)} simulated none of the drawn blocks")
    if all(name in extracted for name in drawn):
        return "extracted", schematic
    if all(name in schematic for name in drawn):
        return "schematic", schematic
    raise ValueError(f"{relative(folder)} simulated {', '.join(extracted)} extracted and {', '.join(schematic)} "
                     "as schematics, so its figures are neither the schematic's nor the extraction's")


def run_of(folder, label):
    folder = Path(folder)
    require(folder, "run it first")
    report = folder / "report.json"
    if report.is_file():
        name = json.loads(report.read_text()).get("name", folder.name)
        command = f"signoff run signoff/{name}.toml"
    else:
        benches = sorted(path.name for path in (folder / "spec").iterdir() if path.is_dir()) if (folder / "spec").is_dir() else []
        if not benches:
            raise MissingInput(f"{relative(folder)} holds no bench runs")
        command = f"signoff sim, bench {', '.join(benches)}"
    kind, schematic = netlists_of(folder)
    return Run(label, folder, command, kind, schematic)


@dataclass
class Row:
    name: str
    about: str
    limit: str
    unit: str
    worst: float = None
    where: str = ""
    status: str = "not measured"
    values: list = field(default_factory=list)
    run: Run = None
    source: str = ""


def source_of(figure, values, run):
    """Model, schematic or extracted, for one row's figures."""
    if figure.startswith("model."):
        return "model"
    netlists = {value.netlist for value in values}
    if len(netlists) != 1:
        raise ValueError(f"the figures of {figure} name the netlists {sorted(netlists)}, one was expected")
    netlist = netlists.pop()
    if netlist in ("layout", "extracted"):
        return "extracted"
    if netlist == "schematic":
        return run.netlist
    raise ValueError(f"unknown netlist {netlist!r} for {figure}")


def rows_of(run, config_rows):
    """The run's rows, with their figures, keyed by name."""
    by_about = {entry["about"]: name for name, entry in config_rows.items()}
    values = read_values(run.folder / "spec" / "values.csv")
    rows = {}
    for entry in read_table(run.folder / "spec" / "table.md"):
        name = by_about.get(entry["Row"])
        if name is None:
            raise ValueError(f"{relative(run.folder)}: row {entry['Row']!r} is not in {relative(CONFIG)}, "
                             "so the run is older than the configuration")
        row = Row(name, entry["Row"], limit_text(entry["Limit"], entry["Unit"]), entry["Unit"], run=run,
                  status=status_text(entry["Status"]))
        if row.status != "not measured":
            try:
                row.worst = float(entry["Worst"])
            except ValueError:
                raise ValueError(f"{relative(run.folder)}: row {name} is {row.status} with the worst figure "
                                 f"{entry['Worst']!r}") from None
            row.where = entry["Where"]
            row.values = [value for value in values if value.row == name]
            if not row.values:
                raise ValueError(f"{relative(run.folder)}: row {name} has a worst figure but no values")
            row.source = source_of(config_rows[name]["figure"], row.values, run)
        rows[name] = row
    return rows


def merged_rows(runs, config_rows):
    """Each row from the first run that measured it, in the configuration's order."""
    found = [rows_of(run, config_rows) for run in runs]
    merged = {}
    for name in config_rows:
        candidates = [rows[name] for rows in found if name in rows]
        measured = [row for row in candidates if row.status != "not measured"]
        if measured:
            merged[name] = measured[0]
        elif candidates:
            merged[name] = candidates[0]
        else:
            merged[name] = Row(name, config_rows[name]["about"], config_rows[name]["limit"], config_rows[name]["unit"],
                               run=runs[0])
    return merged


def typical_text(row):
    """The row's figures at tt, a range where it has several."""
    at = [value for value in row.values if value.where.split()[0] == "tt"]
    plain = [value for value in at if "sample" not in value.where]
    chosen = plain or at
    if not chosen:
        return "not run at tt"
    low, high = min(value.value for value in chosen), max(value.value for value in chosen)
    text = figure_text(low) if low == high else f"{figure_text(low)} to {figure_text(high)}"
    return with_unit(text, row.unit) + ("" if plain else f" ({len(chosen)} samples)")


# bench logs

FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")


def printed_figures(path):
    """Every 'name = value' line of a log; a name printed twice or a value that is no number is an error."""
    path = require(path)
    figures = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, text = match.groups()
        if name in figures:
            raise ValueError(f"{relative(path)}, line {number}: {name} is printed twice")
        try:
            figures[name] = float(text)
        except ValueError:
            raise ValueError(f"{relative(path)}, line {number}: {name} = {text!r} is not a number") from None
    return figures


def figure_of(figures, name, path):
    if name not in figures:
        raise MissingInput(f"{relative(path)} prints no {name}")
    return figures[name]


@dataclass(frozen=True)
class ModelPoint:
    code: int
    vtune: float
    model_mhz: float
    transistor_mhz: float
    error_pct: float
    amplitude_v: float
    drift_mv_per_us: dict


@dataclass
class ModelLog:
    path: Path
    points: list
    figures: dict
    inductor_half_nh: float
    inductor_half_ohm: float
    noise_shares: dict

    def figure(self, name):
        return figure_of(self.figures, name, self.path)


MODEL_POINT = re.compile(r"^\s*code\s+(\d+)\s+vtune\s+(\S+) V\s+model\s+(\S+) MHz\s+transistors\s+(\S+) MHz"
                         r"\s+error\s+(\S+) %\s+A\s+(\S+) V\s+drift mV/us:(.*)$")
MODEL_SILENT = re.compile(r"^\s*code\s+(\d+)\s+vtune\s+(\S+) V\s+the model does not oscillate")
INDUCTOR_LINE = re.compile(r"^\s*inductor half (\S+) nH, (\S+) ohm\s*$")
SHARES_START = "noise at the tank at f0"
SHARE_LINE = re.compile(r"^\s{4}(\S.*?)\s{2,}(\S+)\s*$")


def parse_model_log(path):
    """The compared points, the printed figures, the inductor and the noise shares of a model bench log."""
    path = require(path, "the model bench has not run there")
    figures = printed_figures(path)
    points, inductor, shares, in_shares = [], None, {}, False
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        where = f"{relative(path)}, line {number}"
        if match := MODEL_POINT.match(line):
            drift = match[7].split()
            if len(drift) % 2:
                raise ValueError(f"{where}: unreadable drift {match[7].strip()!r}")
            try:
                numbers = [float(word) for word in match.groups()[1:6]]
                rates = {drift[k]: float(drift[k + 1]) for k in range(0, len(drift), 2)}
            except ValueError:
                raise ValueError(f"{where}: a figure of the point is no number: {line.strip()}") from None
            points.append(ModelPoint(int(match[1]), *numbers, rates))
        elif match := MODEL_SILENT.match(line):
            raise ValueError(f"{where}: the model does not oscillate at code {match[1]}, {match[2]} V")
        elif match := INDUCTOR_LINE.match(line):
            inductor = (float(match[1]), float(match[2]))
        elif line.strip().startswith(SHARES_START):
            in_shares = True
        elif in_shares and (match := SHARE_LINE.match(line)):
            shares[match[1]] = float(match[2])
        else:
            in_shares = False
    if not points:
        raise MissingInput(f"{relative(path)} holds no compared point")
    if inductor is None:
        raise MissingInput(f"{relative(path)} has no inductor line")
    return ModelLog(path, points, figures, inductor[0], inductor[1], shares)


FREQUENCY_LINE = re.compile(r"^\s*code\s+(\d+)\s+vtune\s+(\S+) V\s+vdd\s+(\S+) V\s+([+-]?\d+) C\s+(\S+) MHz\s*$")


def parse_frequency_runs(path):
    """Each (code, vtune, vdd, temp, MHz) that a trim, bands or drift log prints, in order."""
    path = require(path, "the bench has not run there")
    runs = []
    for line in path.read_text(errors="replace").splitlines():
        if match := FREQUENCY_LINE.match(line):
            runs.append((int(match[1]), float(match[2]), float(match[3]), float(match[4]), float(match[5])))
    if not runs:
        raise MissingInput(f"{relative(path)} prints no frequency run")
    return runs


def parse_drift_log(path):
    """(temperature, MHz) of the drift bench and its drift_pct."""
    runs = parse_frequency_runs(path)
    if len({(code, vtune) for code, vtune, *_ in runs}) != 1 or len(runs) != 3:
        raise ValueError(f"{relative(path)}: {len(runs)} runs, three at one code and tuning voltage were expected")
    return [(temp, mhz) for *_, temp, mhz in runs], figure_of(printed_figures(path), "drift_pct", path)


def read_supply(folder):
    """(temperature, mA, GHz) of every supply_temperature run, coldest first."""
    runs = []
    for point in sorted(require(folder, "run the supply_temperature bench").iterdir()):
        if not point.is_dir():
            continue
        temps = re.findall(r"(?m)^\.temp\s+(\S+)\s*$", require(point / "run.sp").read_text())
        if len(temps) != 1:
            raise ValueError(f"{relative(point / 'run.sp')} sets the temperature {len(temps)} times, once was expected")
        figures = printed_figures(point / "post.log")
        runs.append((float(temps[0]), figure_of(figures, "idd_ma", point / "post.log"),
                     figure_of(figures, "freq_ghz", point / "post.log")))
    if len(runs) < 2:
        raise MissingInput(f"{relative(folder)} holds {len(runs)} runs, at least two temperatures are needed")
    return sorted(runs)


def read_phase_noise(path):
    """Rows of the phase-noise sweep, by offset."""
    path = require(path, "run the phase_noise bench of tb/records.toml")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != datasheet_curves.COLUMNS:
            raise ValueError(f"{relative(path)}: columns {reader.fieldnames}, expected {datasheet_curves.COLUMNS}")
        try:
            rows = [{name: float(text) for name, text in entry.items()} for entry in reader]
        except (TypeError, ValueError):
            raise ValueError(f"{relative(path)}: a value is no number") from None
    offsets = [row["offset_hz"] for row in rows]
    if len(rows) < 2 or offsets != sorted(set(offsets)):
        raise ValueError(f"{relative(path)}: offsets {offsets} must rise, with at least two of them")
    if 1e6 not in offsets:
        raise MissingInput(f"{relative(path)} has no row at 1 MHz")
    return rows


def steepest(rows, low=0.3, high=1.5):
    """The curves row with the largest |Kvco| between the tuning ends; the first of equals."""
    inside = [row for row in rows if low - 1e-9 <= float(row["vtune_v"]) <= high + 1e-9]
    if not inside:
        raise ValueError(f"no curve point lies between {low} and {high} V")
    return max(inside, key=lambda row: abs(float(row["kvco_hz_per_v"])))


def read_curves(path):
    path = require(path, "run make curves")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    expected = ["code", "vtune_v", "frequency_hz", "amplitude_v", "kvco_hz_per_v"]
    if not rows or list(rows[0]) != expected:
        raise ValueError(f"{relative(path)}: columns {list(rows[0]) if rows else 'none'}, expected {expected}")
    for row in rows:
        for name in expected:
            if not math.isfinite(float(row[name])):
                raise ValueError(f"{relative(path)}: code {row['code']} at {row['vtune_v']} V has {name} {row[name]}")
    return rows


INDUCTOR_LEAST = re.compile(r"^least Q = (\S+)")
INDUCTOR_ROOM = re.compile(r"^Q at 27 C for a spiral with tc1 (\S+)/K = (\S+)\s*$")
INDUCTOR_SWEEP = re.compile(r"^\s*Q\s+(\S+)\s+least gm_ratio\s+(\S+)\s*$")


def parse_inductor_log(path):
    """Least Q at ss_hot, the Q that a spiral then needs at 27 C, and the sweep, from the output of make inductor-q."""
    path = require(path, "save the output of make inductor-q there")
    least = room = None
    sweep = []
    for line in path.read_text(errors="replace").splitlines():
        if match := INDUCTOR_LEAST.match(line):
            least = float(match[1])
        elif match := INDUCTOR_ROOM.match(line):
            room = (float(match[1]), float(match[2]))
        elif match := INDUCTOR_SWEEP.match(line):
            sweep.append((float(match[1]), float(match[2])))
    if least is None or room is None or not sweep:
        raise MissingInput(f"{relative(path)} lacks the least Q, the Q at 27 C or the sweep of make inductor-q")
    return least, room, sweep


# layout

@dataclass
class Block:
    name: str
    width_um: float
    height_um: float
    area_um2: float
    pins: list
    verdict: str
    drc: str
    lvs: str
    notes: list


def check_text(report, name):
    check = report["checks"].get(name)
    if check is None:
        raise MissingInput(f"the block report has no {name} check")
    texts = "; ".join(item["text"] for item in check["items"]) or ", ".join(check["notes"])
    return f"{check['status']}, {texts}"


def read_block(name, run_folder, gds_folder):
    import gdstk

    report_path = require(Path(run_folder) / name / "report.json", f"run signoff run signoff/{name}.toml")
    report = json.loads(report_path.read_text())
    gds = require(Path(gds_folder) / f"{name}.gds", "run make gds")
    cells = [cell for cell in gdstk.read_gds(str(gds)).cells if cell.name == name]
    if len(cells) != 1:
        raise ValueError(f"{relative(gds)} holds {len(cells)} cells named {name}")
    (x0, y0), (x1, y1) = cells[0].bounding_box()

    # the drawn box must be the one that the block's sign-off measured
    area = figure_of(report["figures"], f"{name}.area_um2", report_path)
    if abs((x1 - x0) * (y1 - y0) - area) > AREA_TOLERANCE * area:
        raise ValueError(f"{relative(gds)} measures {(x1 - x0) * (y1 - y0):.1f} um2, its sign-off in "
                         f"{relative(report_path)} measured {area:.1f} um2: redraw or sign the block off again")

    # collect one place a pin, on its lowest metal label
    pins = {}
    for label in cells[0].labels:
        if label.layer in METALS and label.texttype in LABEL_PURPOSES:
            place = (METALS[label.layer], label.origin[0] - x0, label.origin[1] - y0)
            if label.text not in pins or place[0] < pins[label.text][0]:
                pins[label.text] = place
    if not pins:
        raise MissingInput(f"{relative(gds)} has no pin labels on metal")
    notes = [note for check in ("drc", "pex", "spec") for note in report["checks"].get(check, {}).get("notes", [])]
    return Block(name, x1 - x0, y1 - y0, area, sorted(pins.items()), report["verdict"], check_text(report, "drc"),
                 check_text(report, "lvs"), notes)


def top_ports(path=TOP):
    match = re.search(r"(?im)^\.subckt\s+vco_top\s+(.+)$", require(path).read_text())
    if not match:
        raise MissingInput(f"{relative(path)} has no .subckt vco_top line")
    return match[1].split()


# trim

def trim_messages():
    """What the trim prints for each kind of bad tester file, from the product code itself."""
    good = {code: {0.3: 170000 - 1500 * code, 1.5: 157000 - 1500 * code} for code in trim.CODES}

    def lines(counts):
        return [f"{code} {vtune} {count}" for code, row in counts.items() for vtune, count in row.items()]

    cases = [
        ("a code has no count", lines({code: row for code, row in good.items() if code != 5})),
        ("a code is counted twice at one voltage", lines(good) + ["5 0.3 162500"]),
        ("a count is not a positive integer", [line if line != "5 1.5 149500" else "5 1.5 0" for line in lines(good)]),
        ("a tuning voltage is neither 0.3 nor 1.5 V", lines(good) + ["5 0.9 155000"]),
        ("a line is not 'code vtune count'", lines(good) + ["5 0.3"]),
        ("no code covers the band", lines({code: {vtune: count // 2 for vtune, count in row.items()}
                                           for code, row in good.items()})),
    ]
    messages = []
    with tempfile.TemporaryDirectory() as folder:
        for condition, text in cases:
            path = Path(folder) / "counts.txt"
            path.write_text("\n".join(text) + "\n")
            try:
                trim.pick_code(trim.read_counts(path))
            except ValueError as error:
                messages.append((condition, str(error).replace(str(path), "counts.txt")))
            else:
                raise RuntimeError(f"the trim accepted a file where {condition}")
    return messages


# document

class Gaps:
    """What a draft leaves unfilled; outside a draft the first gap is an error."""

    def __init__(self, draft):
        self.draft = draft
        self.items = []

    def add(self, section, error):
        if not self.draft:
            raise error
        self.items.append((section, str(error)))
        return [f"This section is not filled in this draft, because {error}."]


@dataclass
class Sources:
    run_folder: Path
    model_folder: Path
    curves_folder: Path
    records_folder: Path
    inductor_log: Path
    gds_folder: Path
    out: Path


class Datasheet:
    def __init__(self, sources, staging, draft=False, command="python3 -m vco.datasheet"):
        self.sources = sources
        self.staging = Path(staging)
        self.command = command
        self.gaps = Gaps(draft)
        self.runs = []
        self.corners = kit.corners()

    def staged(self, name):
        return self.staging / name

    def cite(self, run):
        if all(known.folder != run.folder for known in self.runs):
            self.runs.append(run)
        return run.label

    def section(self, title, build):
        try:
            body = build()
        except MissingInput as error:
            body = self.gaps.add(title, error)
        return [f"## {title}", "", *body, ""]

    # runs

    def signoff_run(self):
        return run_of(self.sources.run_folder / MACRO, "whole run")

    def model_run(self):
        folder = self.sources.model_folder
        if folder.resolve() == (self.sources.run_folder / MACRO).resolve():
            return self.signoff_run()
        return run_of(folder, "model run")

    def model_logs(self):
        folder = require(self.model_run().folder / "spec" / "model", "the model bench has not run there")
        logs = {corner.name: parse_model_log(corner / "command.log") for corner in sorted(folder.iterdir()) if corner.is_dir()}
        if "tt" not in logs:
            raise MissingInput(f"{relative(folder)} has no run at tt")
        return logs

    # sections

    def introduction(self):
        supply = [corner.vdd for corner in self.corners.values()]
        temps = [corner.temp for corner in self.corners.values()]
        return [
            "pullrange-vco is a 2.4 GHz LC voltage-controlled oscillator hard macro for SKY130 with its 1.8 V devices. "
            "An NMOS cross-coupled pair drives a centre-tapped tank whose inductor lies outside the macro. A 4-bit bank "
            "of MIM capacitors sets the band, and MIM-coupled inversion-mode pfet varactors tune within it. A "
            "differential source follower drives the divider input.",
            "",
            f"The band code is trimmed once on the tester. After the trim the macro covers {trim.BAND_MHZ[0] / 1e3:.2f} to "
            f"{trim.BAND_MHZ[1] / 1e3:.2f} GHz with vtune from {trim.VTUNES[0]} to {trim.VTUNES[1]} V, over "
            f"{min(supply):g} to {max(supply):g} V and {min(temps):g} to {max(temps):g} C.",
        ]

    def pins(self):
        ports = top_ports()
        if set(ports) != set(PINS):
            raise ValueError(f"vco_top's ports {ports} differ from the pins that the datasheet describes {sorted(PINS)}")
        supply = [corner.vdd for corner in self.corners.values()]
        levels = {"supply": f"{min(supply):g} to {max(supply):g} V", "tuning": f"{trim.VTUNES[0]} to {trim.VTUNES[1]} V"}
        rows = [(f"`{port}`", PINS[port][0], PINS[port][1].format(**levels), PINS[port][2]) for port in ports]
        return [
            "The pins are listed in the port order of vco_top.", "",
            *table(("Pin", "Direction", "Level", "Function"), rows), "",
            "The testbenches drive the macro as the chip will. vtune comes through 10 kohm of res_high_po, iref from a "
            "100 uA source with 1 Mohm across it, and en and the band bits through 1 kohm with 100 ps edges. Each output "
            "drives 50 fF of MIM capacitance to vss, which stands for the clock inputs of a CML divider and their wiring.",
        ]

    def diagram(self):
        return [
            "```",
            "        vdd ---- centre tap of the external inductor",
            "                 |                      |",
            "   tankp --------+----------------------+-------- tankn",
            "     |     vco_bank   (b3..b0)                      |",
            "     |     vco_varactor (vtune)                     |",
            "     |     vco_buffer ---------------> outp, outn   |",
            "     |     vco_pair, cross-coupled nfet_01v8        |",
            "     +------------------+---------------------------+",
            "                        | tail",
            "                     vco_tail <-- iref, en",
            "                        |",
            "                       vss",
            "```",
        ]

    def characteristics(self):
        config_rows = spec_rows()
        runs = [self.signoff_run()]
        try:
            model = self.model_run()
        except MissingInput as error:
            self.gaps.add("Electrical characteristics", error)
        else:
            if model.folder != runs[0].folder:
                runs.append(model)
        rows = merged_rows(runs, config_rows)
        coverage = ""
        if len(runs) > 1:
            corners = sorted(path.name for path in (runs[1].folder / "spec" / "model").iterdir() if path.is_dir())
            if set(corners) != set(self.corners):
                coverage = (f" The {runs[1].label} covers {' and '.join(corners)} only, so the rows taken from it give "
                            f"{'that corner' if len(corners) == 1 else 'those corners'} alone.")

        body = []
        for row in rows.values():
            name = SHORT_NAMES.get(row.name, row.about)
            stretch = " (stretch)" if config_rows[row.name]["stretch"] else ""
            stretch += "" if config_rows[row.name]["locked"] else " (project row)"
            if row.status == "not measured":
                self.gaps.add("Electrical characteristics",
                              MissingInput(f"row {row.name} has no figure in {', '.join(run.name() for run in runs)}"))
                body.append((f"{name}{stretch}", row.limit, "not measured", "no figure", "no figure", "open",
                             self.cite(row.run)))
                continue
            body.append((f"{name}{stretch}", row.limit, with_unit(figure_text(row.worst), row.unit), where_text(row.where),
                         typical_text(row), f"{row.status}, {row.source}", self.cite(row.run)))

        corners = [(corner.name, corner.process, f"{corner.vdd:g} V", f"{corner.temp:g} C", corner.res, corner.cap)
                   for corner in self.corners.values()]

        # rows that the lock holds at fewer corners, with its reason
        fewer = [f"The lock holds {name} at {joined(entry['corners'])} only, because {entry['reason']}."
                 for name, entry in config_rows.items()
                 if entry["corners"] and set(entry["corners"]) != set(self.corners) and name in rows]
        buffer_note = ""
        if any(run.schematic_blocks for run in runs):
            blocks = sorted({block for run in runs for block in run.schematic_blocks})
            buffer_note = (f" Note that {', '.join(blocks)} is not drawn, so each run simulates it from its schematic. "
                           "signoff's own netlist column then reads schematic for the macro's rows, although the four "
                           "drawn blocks are extracted in every run marked extracted here.")
        coverage_note = []
        if "tuning_coverage" in rows or "tuning_coverage_mismatch" in rows:
            coverage_note = [
                "The coverage rows give the least margin, over the supply and temperature extremes, of the code that the "
                "trim bench picked at each corner or sample, so their worst figure is not a bound for a die. "
                + coverage_words(), ""]
        return [
            "Each row gives its worst figure over the locked corners and, where the row asks for them, over the eight "
            "fixed-seed mismatch samples at tt. The typical column gives the row's figures at tt." + buffer_note,
            "",
            *table(("Parameter", "Limit", "Worst", "Where", "Typical", "Status, from", "Run"), body), "",
            *coverage_note,
            "A stretch row is reported and gates no release. The model rows compare the Python model, built from block "
            "benches at each corner, with the extracted transistors. The phase-noise figure is a Leeson estimate from "
            ".noise at the DC point, because ngspice has no periodic noise analysis." + coverage,
            "",
            *([" ".join(fewer), ""] if fewer else []),
            "The corners are these:", "",
            *table(("Corner", "Process", "vdd", "Temperature", "Resistors", "Capacitors"), corners),
        ]

    def guarded(self, title, build):
        try:
            return build()
        except MissingInput as error:
            return self.gaps.add(title, error)

    def tuning(self):
        return [*self.guarded("Tuning, model against transistors", self.model_points), "",
                *self.guarded("Tuning, model curves", self.model_curves), "",
                *self.guarded("Tuning, transistor curves", self.transistor_curves)]

    def model_points(self):
        model_logs = self.model_logs()
        run = self.model_run()
        rows = []
        for corner, log in model_logs.items():
            for point in log.points:
                rows.append((corner, point.code, f"{point.vtune:g} V", f"{point.model_mhz:.1f} MHz",
                             f"{point.transistor_mhz:.1f} MHz", f"{point.error_pct:+.2f}%", f"{point.amplitude_v:.3f} V"))
        kvco = [(corner, f"{log.figure('kvco_mhz_per_v'):.0f} MHz/V", f"code {log.figure('kvco_code'):.0f}, "
                 f"{log.figure('kvco_at_v'):.2f} V") for corner, log in model_logs.items()]
        return [
            "The model bench compares the model with 25 ns runs of the whole macro, whose varactor bias is preset to the "
            "model's charge balance. The model's frequency and amplitude come from each block's admittance over the tank "
            f"swing, taken from block benches at the same corner on the extracted core. The figures below come from the "
            f"{self.cite(run)}.", "",
            *table(("Corner", "Code", "vtune", "Model", "Transistors", "Error", "Model amplitude a side"), rows), "",
            "The steepest Kvco of the model between 0.3 and 1.5 V, over every code, is the following:", "",
            *table(("Corner", "Kvco", "At"), kvco),
        ]

    def model_curves(self):
        curves = self.sources.curves_folder
        for name in CURVE_PICTURES:
            require(self.sources.out / name, "run make curves")
        rows = []
        for corner in self.corners:
            points = read_curves(curves / "spec" / "curves" / corner / "curves.csv")
            inside = [row for row in points if 0.3 - 1e-9 <= float(row["vtune_v"]) <= 1.5 + 1e-9]
            top = max(float(row["frequency_hz"]) for row in inside) / 1e6
            bottom = min(float(row["frequency_hz"]) for row in inside) / 1e6
            slope = steepest(points)
            rows.append((corner, f"{bottom:.0f} to {top:.0f} MHz", f"{float(slope['kvco_hz_per_v']) / 1e6:.0f} MHz/V",
                         f"code {slope['code']}, {float(slope['vtune_v']):.2f} V"))
        run = run_of(curves, "curves run")
        return [
            f"The curves below come from the model at each locked corner ({self.cite(run)}).", "",
            *table(("Corner", "Range of all codes, 0.3 to 1.5 V", "Steepest Kvco", "At"), rows), "",
            f"![Model tuning curves at tt and the worst corners, {run.name()}, model](tuning_model.png)", "",
            f"![Model Kvco at tt, {run.name()}, model](kvco_model.png)",
        ]

    def transistor_curves(self):
        require(self.sources.out / TUNING_PICTURE, "run make plots")
        return [
            "The transistor curves below come from 25 ns frequency runs of the extracted core at tt (make plots), read "
            "near the final swing before the varactor bias has settled.", "",
            f"![Tuning curves of the extracted core at tt, make plots, extracted]({TUNING_PICTURE})",
        ]

    def startup(self):
        run = self.signoff_run()
        folder = require(run.folder / "spec" / "osc" / STARTUP_POINT, "the osc bench has not run at tt, code 7, 1.2 V")
        t90 = figure_of(printed_figures(folder / "post.log"), "t90_ns", folder / "post.log")
        waves = raw.read_raw(require(folder / "osc.raw"))
        kick = re.findall(r"(?im)^Ikick\s.*PULSE\(\s*0\s+\S+\s+(\S+)n\s", require(folder / "run.sp").read_text())
        if len(kick) != 1:
            raise MissingInput(f"{relative(folder / 'run.sp')} has {len(kick)} Ikick pulses, one was expected")
        caption = f"osc bench, tt, code 7, 1.2 V, {run.netlist} core, {run.name()}"
        datasheet_curves.plot_startup(waves, t90, caption, self.staged("startup.png"))

        # find when the envelope first reaches the kick's 1 mV, from enable
        enable = waves.voltage("en")
        t_enable = measure.crossing_time(waves.time, enable, np.max(enable) / 2)
        middles, amplitude = measure.envelope(waves.time, waves.voltage("xdut.tankp") - waves.voltage("xdut.tankn"))
        reached = middles[amplitude >= KICK_V]
        if not reached.size:
            raise ValueError(f"the envelope of {relative(folder / 'osc.raw')} never reaches {KICK_V * 1e3:g} mV")
        onset_ns = (reached[0] - t_enable) * 1e9
        kick_ns = float(kick[0]) - t_enable * 1e9
        if onset_ns < kick_ns:
            onset = (f"Note that in this run the envelope already reaches {KICK_V * 1e3:g} mV {onset_ns:.1f} ns after en, "
                     f"before the kick, so the growth does not start from the kick alone.")
        else:
            onset = f"The envelope reaches {KICK_V * 1e3:g} mV with the kick, {onset_ns:.1f} ns after en."
        return [
            f"The tail turns on when en rises, and a {KICK_V * 1e3:g} mV differential kick {kick_ns:.1f} ns after en "
            "stands for the imbalance that starts the oscillation. At tt, code 7 and 1.2 V the differential envelope "
            f"reaches 90% of its final value {figure_text(t90)} ns after en crosses vdd/2 ({self.cite(run)}, "
            f"{run.netlist}). {onset}", "",
            f"![Start-up from enable, {caption}](startup.png)", "",
            "The osc bench starts from its operating point, with iref flowing and en low. " + IREF_FIRST, "",
            "The frequency settles more slowly than the amplitude, because the varactors' gate bias moves while their "
            "gate current builds up with the swing. The 4 us runs of make settle give the distance of each early reading "
            "from the settled frequency.",
        ]

    def noise_point(self):
        return datasheet_curves.read_point(require(self.model_run().folder / "spec" / "model" / "tt" / "noise_point.json",
                                                   "the model bench writes it at tt"))

    def phase_noise(self):
        model = self.model_logs()["tt"]
        point = self.noise_point()
        folder = self.sources.records_folder / "phase_noise"
        run = run_of(folder, "phase-noise run")
        sweep = read_phase_noise(folder / "spec" / "phase_noise" / "tt" / "phase_noise.csv")

        # the sweep must have run at the model run's own noise point
        log = require(folder / "spec" / "phase_noise" / "tt" / "command.log")
        named = re.findall(r"(?m)^Leeson estimate at .*, from (\S+); ", log.read_text())
        expected = (self.model_run().folder / "spec" / "model" / "tt" / "noise_point.json").resolve()
        if len(named) != 1 or path_of(named[0]).resolve() != expected:
            raise ValueError(f"{relative(log)} ran at the noise point {named or 'of no file'}, the model run's is "
                             f"{relative(expected)}: rerun the phase_noise bench with NOISE_POINT set to it")
        at_1mhz = next(row for row in sweep if row["offset_hz"] == 1e6)
        estimate = model.figure("pn_1mhz_dbc")
        if abs(at_1mhz["pn_total_dbc"] - estimate) > PHASE_NOISE_TOLERANCE_DB:
            raise ValueError(f"the sweep gives {at_1mhz['pn_total_dbc']:.2f} dBc/Hz at 1 MHz and the model bench "
                             f"{estimate:.2f}: they were not run at one noise point on one netlist")
        limit = spec_limit("phase_noise")
        caption = f"Leeson estimate, tt, {run.netlist} core, {run.name()}"
        datasheet_curves.plot_phase_noise(sweep, caption, self.staged("phase_noise.png"), limit)

        largest = TERM_NAMES[max(TERM_NAMES, key=lambda name: at_1mhz[name])]
        header = ("Offset", *(label for _, label in datasheet_curves.TERMS), "Total")
        rows = [(offset_text(row["offset_hz"]), *(f"{row[name]:.1f}" for name, _ in datasheet_curves.TERMS),
                 f"{row['pn_total_dbc']:.1f}") for row in sweep]
        shares = [(group, f"{value:.3f}") for group, value in model.noise_shares.items()]
        return [
            f"The phase noise is an estimate, because ngspice has no periodic noise analysis. The model gives the "
            f"carrier, amplitude and loaded Q at code {point.code} and {point.vtune:.2f} V, where it puts the carrier at "
            f"{point.f0_hz / 1e9:.2f} GHz at tt, and .noise at the DC point gives each element's noise. The thermal term is Leeson's, with the pair's and the "
            "tail's noise factor after Rael and Abidi, \"Physical processes of phase noise in differential LC "
            "oscillators\". The tune node and the varactor gates add FM terms through their Kvco, and the tail's "
            "current noise, flicker included, adds an AM-to-FM term through df/dI_tail.", "",
            f"At 1 MHz the estimate is {estimate:.1f} dBc/Hz ({self.cite(self.model_run())}), against "
            f"{limit:g} dBc/Hz for the stretch row. The largest at 1 MHz is the {largest}. The sweep below repeats "
            f"the estimate at each offset, at the model bench's noise point ({self.cite(run)}).", "",
            *table(header, rows), "",
            "All terms are in dBc/Hz.", "",
            f"![Phase-noise estimate, {caption}](phase_noise.png)", "",
            f"The noise factor is {model.figure('noise_factor'):.2f}. At f0 the noise at the tank of each group of "
            "elements, against the inductor's own loss, is as follows:", "",
            *table(("Group", "Noise against the inductor's loss"), shares),
        ]

    def vtune_noise(self):
        model = self.model_logs()["tt"]
        point = self.noise_point()
        pin = model.figure("vtune_pin_dbc_per_nv")
        example = leeson.resistor_noise(10e3, leeson.kelvin(27.0)) ** 0.5
        lines = [
            f"Noise at the vtune pin is converted to phase noise through Kvco. At 1 MHz, 1 nV/rtHz at the pin gives "
            f"{pin:.1f} dBc/Hz at code {point.code} and {point.vtune:.2f} V ({self.cite(self.model_run())}), and the term grows by 20 dB for "
            "each tenfold increase in the source's density. It falls by 20 dB a decade of offset. For example, a "
            f"10 kohm source at 27 C ({example * 1e9:.1f} nV/rtHz) gives "
            f"{pin + 20 * math.log10(example / 1e-9):.1f} dBc/Hz at 1 MHz. That is the testbenches' own vtune feed, "
            "which the estimate above leaves out.", "",
            f"The macro's own noise at 1 MHz is {model.figure('tune_noise_nv'):.2f} nV/rtHz at the tune node and "
            f"{model.figure('gate_noise_nv'):.2f} nV/rtHz in the varactor gates' common mode. The pin reaches the tune "
            f"node with a transfer of {model.figure('vtune_feed_transfer'):.3f} at 1 MHz.",
        ]
        try:
            sweep = read_phase_noise(self.sources.records_folder / "phase_noise" / "spec" / "phase_noise" / "tt" / "phase_noise.csv")
        except MissingInput as error:
            lines += ["", *self.gaps.add("Noise at the vtune pin", error)]
        else:
            rows = [(offset_text(row["offset_hz"]), f"{row['vtune_pin_dbc_per_nv']:.1f} dBc/Hz") for row in sweep]
            lines += ["", *table(("Offset", "Phase noise for 1 nV/rtHz at vtune"), rows)]
        return lines

    def temperature(self):
        run = self.signoff_run()
        drift, rows = {}, []
        for corner in kit.row_corners("temperature_drift"):
            path = run.folder / "spec" / "drift" / corner / "command.log"
            points, drift_pct = parse_drift_log(path)
            drift[corner] = points
            rows.append((corner, *(f"{mhz:.1f} MHz" for _, mhz in points), f"{drift_pct:.2f}%"))
        temps = [f"{temp:g} C" for temp, _ in next(iter(drift.values()))]
        same = equal_corners({row[0]: row[1:] for row in rows}, self.corners, ("temp",))

        folder = self.sources.records_folder / "supply_temperature"
        supply_run = run_of(folder, "supply run")
        supply = read_supply(folder / "spec" / "supply_temperature")
        highest = max(supply, key=lambda entry: entry[1])
        caption = f"drift: {run.name()}; current: {supply_run.name()}; {run.netlist} core"
        datasheet_curves.plot_temperature(drift, [(temp, current) for temp, current, _ in supply], caption,
                                          self.staged("temperature.png"))
        current_rows = [(f"{temp:g} C", f"{current:.2f} mA", f"{ghz * 1e3:.1f} MHz") for temp, current, ghz in supply]
        return [
            f"The drift bench runs code 7 at 0.9 V at -40, 27 and 125 C, at each corner's process and supply "
            f"({self.cite(run)}, {run.netlist}). The drift is the spread of the three frequencies over the one at 27 C.", "",
            *table(("Corner", *temps, "Drift"), rows), "",
            *([same, ""] if same else []),
            f"The supply current at tt, code 7 and 0.9 V, from the osc deck over temperature ({self.cite(supply_run)}, "
            f"{supply_run.netlist}), is highest at {highest[0]:g} C with {highest[1]:.2f} mA. The frequency is read over "
            "the last 20 cycles before 250 ns.", "",
            *table(("Temperature", "Supply current", "Frequency at 250 ns"), current_rows), "",
            f"![Frequency and supply current over temperature, {caption}](temperature.png)",
        ]

    def inductor(self):
        model = self.model_logs()["tt"]
        l_diff = 2 * model.inductor_half_nh
        quality = 2 * math.pi * 2.44e9 * model.inductor_half_nh * 1e-9 / model.inductor_half_ohm
        lines = [
            f"The inductor is outside the macro. It must be {l_diff:.2f} nH differential with its centre tap at vdd. "
            f"The testbenches model it as two coupled halves with {model.inductor_half_ohm:.3f} ohm in each, for a Q of "
            f"{quality:.1f} at 2.44 GHz at every temperature ({self.cite(self.model_run())}). The model's least "
            f"inductance for start-up at tt is {model.figure('l_min_nh'):.2f} nH differential.",
        ]
        try:
            least, (tc1, room), sweep = parse_inductor_log(self.sources.inductor_log)
        except MissingInput as error:
            return lines + ["", *self.gaps.add("What the macro needs of its inductor", error)]
        rows = [(f"{q:g}", f"{ratio:.3f}") for q, ratio in sweep]
        return lines + [
            "",
            f"make inductor-q ({relative(self.sources.inductor_log)}) runs negr at ss_hot with the tank's Q swept. "
            f"negative_conductance holds its limit down to a Q of {least:.2f}, so the inductor must keep a "
            f"differential Q of at least {least:.2f} at 2.44 GHz and 125 C. A spiral whose series resistance rises "
            f"with a tc1 of {tc1:g}/K then needs a Q of at least {room:.2f} at 27 C.", "",
            *table(("Tank Q", "Least gm_ratio at ss_hot"), rows),
        ]

    def trim_procedure(self):
        run = self.signoff_run()
        tester_log = run.folder / "spec" / "trim" / "tt" / "command.log"
        tester = [entry for entry in parse_frequency_runs(tester_log)
                  if entry[2] == frequency_runs.TESTER_VDD and entry[3] == frequency_runs.TESTER_TEMP]
        counts = {}
        for code, vtune, _, _, mhz in tester:
            counts.setdefault(code, {}).setdefault(vtune, trim.count_from_frequency(mhz * 1e6))
        picked = trim.pick_code(counts)
        bench_code = figure_of(printed_figures(tester_log), "code", tester_log)
        if picked.code != bench_code:
            raise ValueError(f"the trim picks code {picked.code} from the counts of {relative(tester_log)}, the bench "
                             f"picked {bench_code:.0f}: the trim has changed since the run")

        # the corners at which the lock holds the coverage
        held = kit.row_corners("tuning_coverage")
        missing = [corner for corner in held if not (run.folder / "spec" / "trim" / corner).is_dir()]
        if missing:
            raise MissingInput(f"the trim bench has not run at {joined(missing)} in {run.name()}")

        rows = []
        for folder in sorted((run.folder / "spec" / "trim").iterdir(), key=corner_order):
            if folder.is_dir():
                figures = printed_figures(folder / "command.log")
                rows.append((folder.name.replace("_sample_", ", sample "),
                             *(f"{figure_of(figures, name, folder / 'command.log'):.{digits}f}"
                               for name, digits in (("code", 0), ("margin_mhz", 1), ("drift_low_mhz", 1),
                                                    ("drift_high_mhz", 1)))))
        example = [f"{code} {vtune} {counts[code][vtune]}" for code in (0, 1) for vtune in trim.VTUNES]
        same = equal_corners({row[0]: row[1:] for row in rows if row[0] in self.corners}, self.corners, ("vdd", "temp"))
        errors = [(condition, f"`{message}`") for condition, message in trim_messages()]
        return [
            f"You trim the band once on the tester, at {frequency_runs.TESTER_TEMP:g} C and "
            f"{frequency_runs.TESTER_VDD:g} V. For every code from 0 to 15, set vtune to {trim.VTUNES[0]} V and then "
            f"{trim.VTUNES[1]} V, and count the output divided by {trim.DIVIDER} in a {trim.GATE_S * 1e3:g} ms gate, "
            "rounded down. Write one line a count, as code, tuning voltage and count, in any order (# starts a "
            "comment), and run:", "",
            "```", "python3 -m vco.trim counts.txt", "```", "",
            "The trim prints the code, and the margins of its lower and upper edges after the guard bands, as `code = N`, "
            "`margin_low_mhz = X` and `margin_high_mhz = Y`. Program the printed code into b3..b0. The code is the one "
            "whose smaller edge margin is largest after a guard of "
            f"{trim.GUARD_LOW_MHZ} MHz at the lower edge and {trim.GUARD_HIGH_MHZ} MHz at the upper. The guards hold the "
            f"edges' worst drift from the tester's conditions to the supply and temperature extremes, "
            f"{trim.DRIFT_LOW_MHZ:g} MHz upward and {trim.DRIFT_HIGH_MHZ:g} MHz downward, with "
            f"{trim.GUARD_MARGIN_MHZ} MHz of margin each. Either tuning sign is accepted, because a code's band runs from "
            "the lower to the higher of its two counts.", "",
            f"The first lines of the counts file that the tt run of the trim bench ({self.cite(run)}) gives are:", "",
            "```", *example, "```", "",
            f"From all 32 counts the trim picks code {picked.code}, with {picked.margin_low_mhz:.1f} MHz at the lower "
            f"edge and {picked.margin_high_mhz:.1f} MHz at the upper. The trim bench picks a code in this way at "
            f"{joined(held)}, the corners at which the lock holds tuning_coverage, and at each sample, and then runs it "
            "at the four supply and temperature extremes:", "",
            *table(("Corner", "Code", "Coverage margin (MHz)", "Lower edge rise (MHz)", "Upper edge fall (MHz)"), rows), "",
            f"{coverage_words()} For the counts of tt above, that is "
            f"{picked.margin_low_mhz + GUARD_EXCESS_LOW_MHZ:.1f} MHz at the lower edge and "
            f"{picked.margin_high_mhz + GUARD_EXCESS_HIGH_MHZ:.1f} MHz at the upper.", "",
            *([same, ""] if same else []),
            "The trim prints `error: trim:` and the reason, and exits with 1, for a file that it can't use:", "",
            *table(("Condition", "Message"), errors),
        ]

    def layout(self):
        run = self.signoff_run()
        blocks = [read_block(name, self.sources.run_folder, self.sources.gds_folder) for name in DRAWN]
        for name in DRAWN:
            require(self.sources.out / f"layout_{name}.png", "run make pictures")
        sizes = [(block.name, f"{block.width_um:.1f} x {block.height_um:.1f} um", f"{block.area_um2:.0f} um2",
                  block.drc, block.lvs, block.verdict) for block in blocks]
        pins = [(block.name, f"`{pin}`", metal, f"{x:.2f}", f"{y:.2f}")
                for block in blocks for pin, (metal, x, y) in block.pins]
        # each block's own row, from its own sign-off
        block_rows, block_corners = [], set()
        for block in blocks:
            block_run = run_of(self.sources.run_folder / block.name, f"{block.name} run")
            for row in rows_of(block_run, spec_rows(ROOT / "signoff" / f"{block.name}.toml")).values():
                if row.status == "not measured":
                    raise MissingInput(f"row {row.name} of {block.name} has no figure in {block_run.name()}")
                block_corners.update(value.where.split()[0] for value in row.values)
                block_rows.append((block.name, row.about, row.limit, with_unit(figure_text(row.worst), row.unit),
                                   where_text(row.where), f"{row.status}, {row.source}", self.cite(block_run)))
        return [
            "The pair, tail, bank and varactors are drawn by the scripts in layout/ (make gds) and each is signed off on "
            "its own: DRC in Magic and KLayout, LVS in Netgen, and capacitance extraction. The buffer is not drawn yet, "
            "and the inductor is outside the macro.", "",
            *table(("Block", "Size", "Area", "DRC", "LVS", "Sign-off"), sizes), "",
            "Each block's configuration holds one row of its own block bench, run at "
            f"{joined(sorted(block_corners, key=corner_order))}:", "",
            *table(("Block", "Row", "Limit", "Worst", "Where", "Status, from", "Run"), block_rows), "",
            "The pin places below are the label origins in build/gds, measured from the lower-left corner of each "
            "block's bounding box, in um.", "",
            *table(("Block", "Pin", "Metal", "x", "y"), pins), "",
            *[f"![{name}, from make gds, drawn layout](layout_{name}.png)" for name in DRAWN],
        ]

    def not_checked(self):
        notes = set()
        for name in DRAWN:
            path = require(self.sources.run_folder / name / "report.json")
            report = json.loads(path.read_text())
            for check in ("drc", "pex"):
                notes.update(report["checks"].get(check, {}).get("notes", []))
        lines = [
            "These were not checked in any run:", "",
            "- Antenna rules. The DRC of each block notes that antenna rules are not run.",
            "- Electromigration and current density in the tank, supply and output wiring.",
            "- The inductor's own layout, coupling and substrate loss. The testbenches use a lumped model whose Q does "
            "not change with temperature.",
            "- The buffer's layout. It is simulated from its schematic with an estimated wire load.",
            "- Wire resistance inside the drawn blocks, because they are extracted for capacitance only. The tank "
            "wiring's resistance between the blocks is an estimate in vco_top.",
            "- Mismatch in the block sign-offs, which run at tt and two extreme corners only.",
            "- Phase noise by a periodic analysis. The figure is a Leeson estimate.",
        ]
        if not any("antenna" in note for note in notes):
            raise ValueError("no block report notes that antenna rules are not run, so the list above is out of date")
        return lines

    def run_list(self):
        rows = []
        for run in self.runs:
            netlist = run.netlist + (f", {', '.join(run.schematic_blocks)} from its schematic" if run.schematic_blocks else "")
            rows.append((run.label, f"`{relative(run.folder)}`", run.command, netlist))
        return ["Each figure above names one of these runs.", "",
                *table(("Run", "Folder", "Command", "Netlists"), rows)]

    def document(self):
        # write the sections, the run list last, since the others add the runs that they cite
        body = []
        body += self.section("Pins", self.pins)
        body += self.section("Block diagram", self.diagram)
        body += self.section("Electrical characteristics", self.characteristics)
        body += self.section("Tuning", self.tuning)
        body += self.section("Start-up", self.startup)
        body += self.section("Phase noise", self.phase_noise)
        body += self.section("Noise at the vtune pin", self.vtune_noise)
        body += self.section("Temperature", self.temperature)
        body += self.section("What the macro needs of its inductor", self.inductor)
        body += self.section("Band trim on the tester", self.trim_procedure)
        body += self.section("Layout", self.layout)
        body += self.section("Not checked", self.not_checked)
        body += self.section("Runs", self.run_list)

        # list the gaps of a draft
        draft = []
        if self.gaps.items:
            count = len(self.gaps.items)
            draft = [f"This is a draft. {count} {'item' if count == 1 else 'items'} could not be filled from the runs "
                     "at hand, and the list is at the end.", ""]
            body += ["## Not yet available", "", *table(("Section", "Missing"), self.gaps.items), ""]
        return "\n".join([
            "# pullrange-vco datasheet", "",
            f"Generated by `{self.command}` from the sign-off runs named under Runs. Do not edit it by hand: change "
            "vco/datasheet.py and run make datasheet again.", "",
            *draft, *self.introduction(), "", *body]).rstrip() + "\n"


def path_of(text):
    return Path(text) if Path(text).is_absolute() else ROOT / text


def corner_order(folder):
    """Locked corners in their order, then each one's samples by number."""
    corner, _, sample = Path(folder).name.partition("_sample_")
    locked = kit.names()
    rank = locked.index(corner) if corner in locked else len(locked)
    return rank, corner, int(sample) if sample.isdigit() else 0


CORNER_PARTS = {"process": "process", "vdd": "supply", "temp": "temperature", "res": "resistor corner",
                "cap": "capacitor corner"}


def equal_corners(figures, corners, sets):
    """A sentence for each pair of corners whose figures read the same, with the reason where the bench gives one."""
    names = list(figures)
    sentences = []
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            if figures[first] != figures[second]:
                continue
            differ = [part for part in CORNER_PARTS if getattr(corners[first], part) != getattr(corners[second], part)]
            reason = ""
            if differ and set(differ) <= set(sets):
                words = " and ".join(CORNER_PARTS[part] for part in differ)
                reason = f", because they differ only in {words}, which the bench sets itself"
            sentences.append(f"The rows of {first} and {second} are equal{reason}.")
    return " ".join(sentences)


def spec_limit(name):
    """The single bound of a row, from the configuration and its locked limits."""
    pending = [CONFIG]
    while pending:
        with open(require(pending.pop(0)), "rb") as handle:
            text = tomllib.load(handle)
        includes = text.get("include", [])
        pending += [ROOT / path for path in ([includes] if isinstance(includes, str) else includes)]
        for entry in text.get("spec", []):
            if entry["name"] == name:
                bounds = [entry[key] for key in ("min", "max") if key in entry]
                if len(bounds) != 1:
                    raise ValueError(f"row {name} has {len(bounds)} bounds, one was expected")
                return float(bounds[0])
    raise MissingInput(f"no row {name} in {relative(CONFIG)}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="doc/datasheet.md and its curves from the sign-off runs")
    parser.add_argument("runs", nargs="?", default="build/signoff", help="folder of the whole sign-off runs")
    parser.add_argument("--model", help="run folder of the model bench (default: the macro's sign-off run)")
    parser.add_argument("--curves", default="build/curves", help="run folder of make curves")
    parser.add_argument("--records", default="build/datasheet", help="folder of the datasheet's records")
    parser.add_argument("--inductor", default="build/inductor.log", help="saved output of make inductor-q")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--draft", action="store_true",
                        help="list what is missing at the end in place of stopping at the first gap")
    options = parser.parse_args(arguments)

    sources = Sources(path_of(options.runs), path_of(options.model) if options.model else path_of(options.runs) / MACRO,
                      path_of(options.curves), path_of(options.records), path_of(options.inductor), path_of(options.gds),
                      path_of(options.out))
    print(f"datasheet from {relative(sources.run_folder)}, model bench {relative(sources.model_folder)}", flush=True)
    given = sys.argv[1:] if arguments is None else list(arguments)
    command = " ".join(["python3 -m vco.datasheet", *given])

    # write the pictures aside, so that a failed run leaves doc/ as it was
    with tempfile.TemporaryDirectory() as staging:
        sheet = Datasheet(sources, staging, draft=options.draft, command=command)
        try:
            text = sheet.document()
            pictures = sorted(Path(staging).glob("*.png"))
            for picture in pictures:
                if picture.stat().st_size > PICTURE_LIMIT_BYTES:
                    raise ValueError(f"{picture.name} takes {picture.stat().st_size / 1e3:.0f} kB, more than "
                                     f"{PICTURE_LIMIT_BYTES / 1e3:.0f} kB")
        except (MissingInput, ValueError) as error:
            print(f"error: datasheet: {error}", file=sys.stderr)
            return 1

        # move the pictures and the text into place
        for picture in pictures:
            shutil.move(picture, sources.out / picture.name)
            print(f"wrote {relative(sources.out / picture.name)}", flush=True)
    target = sources.out / "datasheet.md"
    target.write_text(text)
    for section, missing in sheet.gaps.items:
        print(f"  not filled, {section}: {missing}", flush=True)
    print(f"wrote {relative(target)}{', a draft' if sheet.gaps.items else ''}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
