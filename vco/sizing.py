"""Cross-coupled pair sizing."""

import argparse
import csv
import math
import re
import subprocess
import sys
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from vco import kit
from vco.model import (gate_resistance, gate_term, inductor_loss, inductor_quality, minimum_inductance,
                       net_conductance, tank_frequency)
from vco.gmid import DRAIN_VOLTAGE, SOURCE_BULK_VOLTAGE, TABLES, diffusion

REPORT = kit.ROOT / "vco" / "sizing.txt"
SIZING_CORNER = "ss_hot"
REFERENCE_CORNER = "tt"
FINGER_GRID = 0.01


@dataclass(frozen=True)
class Frame:
    """Inputs of the sizing, in SI units."""

    inductance_diff: float = 2.5e-9
    quality: float = 10.0
    quality_frequency: float = 2.44e9
    reference_frequency: float = 2.44e9

    # tank shares a side at tt, code 7, vtune 1.2 V; the fixed MIM takes what is left
    bank_share: float = 0.14
    residue_share: float = 0.03
    varactor_share: float = 0.25
    varactor_share_top: float = 0.33
    pair_share: float = 0.12
    buffer_capacitance: float = 0.136e-12
    sizing_code: int = 15
    reference_code: int = 7
    cap_high: float = 1.13

    # bank, varactor, buffer and wiring loss as a share of the inductor's, and the resonance,
    # both from the negr bench at the sizing case. The first pair was sized on the schematic's split,
    # before it was drawn; with the core drawn, the split is the extracted core's, whose resonance and
    # wiring loss the pair must meet.
    other_loss: float = 0.20
    resonance: float = 0.0
    design_ratio: float = 3.0
    limit_ratio: float = 2.5

    tail_currents: tuple = (3.5e-3, 4.5e-3)
    lengths: tuple = (0.15, 0.18, 0.25)
    poly_sheet: float = 48.2
    poly_sheet_high: float = 55.6
    gate_term_share: float = 0.05
    noise_bound: float = 0.2


# gate-resistance noise bound

def gate_noise_ratio(gm, r_g):
    """gm*R_G, the gate resistance's thermal noise at the drain over the channel's (4kT*R_G*gm^2 against 4kT*gm)."""
    return gm * r_g


def check_gate_noise(gm, r_g, bound=0.2):
    """Refuse a pair whose gate resistance adds more than the bound to its channel noise."""
    ratio = gate_noise_ratio(gm, r_g)
    if ratio > bound:
        raise ValueError(f"gm*R_G is {ratio:.3f}, above {bound:g}: the gate resistance adds {ratio * 100:.0f}% "
                         "of the channel's noise; use more, shorter fingers")
    return ratio


# tables

def read_table(corner, folder=TABLES):
    path = Path(folder) / f"nfet_01v8_{corner}.csv"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run python3 -m vco.gmid first")
    table = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            table.setdefault(float(row["l"]), []).append({name: float(value) for name, value in row.items()})
    return {length: {name: np.array([row[name] for row in rows]) for name in rows[0]}
            for length, rows in table.items()}


def device_at(table, length, width, current):
    """Figures of one device of the given width carrying the given drain current."""
    columns = table[length]
    density = current / width
    if not columns["id"][0] < density < columns["id"][-1]:
        raise ValueError(f"{current * 1e3:.2f} mA in {width:.1f} um at L = {length} um lies outside the table")
    position = np.log(density)
    log_current = np.log(columns["id"])
    device = {name: float(np.interp(position, log_current, columns[name])) * width
              for name in ("gm", "gds", "cgg", "cgs", "cgd", "cdb", "cnode")}
    device["vgs"] = float(np.interp(position, log_current, columns["vgs"]))
    device["id"] = current
    device["width"] = width
    return device


def pair_capacitance(device):
    """Cgs + 4*Cgd + Cdb"""
    return device["cgs"] + 4 * device["cgd"] + device["cdb"]


# tank composition

def reference_capacitance(frame, l_half):
    return 1 / ((2 * math.pi * frame.reference_frequency) ** 2 * l_half)


def fixed_capacitance(frame, l_half, pair_reference):
    """Fixed MIM a side, whatever the pair, bank, varactor path and buffer leave at tt, code 7, 1.2 V."""
    total = reference_capacitance(frame, l_half)
    shares = frame.bank_share + frame.residue_share + frame.varactor_share
    return total * (1 - shares) - pair_reference - frame.buffer_capacitance


def sizing_load(frame, l_half, pair_reference):
    """CL at the sizing case: MIMs at cap high, bank at the sizing code, varactor path at the top of its range."""
    total = reference_capacitance(frame, l_half)
    bank = frame.bank_share * total * frame.sizing_code / frame.reference_code
    varactor = frame.varactor_share_top * total
    fixed = fixed_capacitance(frame, l_half, pair_reference)
    return frame.cap_high * (fixed + bank + varactor) + frame.buffer_capacitance


def maximum_inductance(frame, pair_reference):
    """L_half at which the fixed MIM falls to zero, so the bank and varactor path just keep their share."""
    shares = frame.bank_share + frame.residue_share + frame.varactor_share
    return (1 - shares) / ((2 * math.pi * frame.reference_frequency) ** 2
                           * (pair_reference + frame.buffer_capacitance))


# start-up at the sizing case

def sizing_case(frame, tables, length, width, fingers, tail):
    l_half = frame.inductance_diff / 2
    device = device_at(tables[SIZING_CORNER], length, width, tail / 2)
    reference = device_at(tables[REFERENCE_CORNER], length, width, tail / 2)
    cl = sizing_load(frame, l_half, pair_capacitance(reference))
    w = 2 * math.pi * frame.resonance if frame.resonance else tank_frequency(l_half, device["cgs"], device["cgd"], device["cdb"], cl)

    quality = inductor_quality(frame.quality, frame.quality_frequency, w)
    g_inductor = inductor_loss(l_half, quality, w)
    g_tank = g_inductor * (1 + frame.other_loss)
    r_g = gate_resistance(frame.poly_sheet_high, width / fingers, length, fingers)
    r_g_typical = gate_resistance(frame.poly_sheet, width / fingers, length, fingers)
    term = gate_term(r_g, device["cgs"], device["cgd"], w)
    g_net = net_conductance(device["gm"], device["gds"], r_g, device["cgs"], device["cgd"], w)
    return {
        "device": device, "reference": reference, "cl": cl, "w": w, "quality": quality,
        "g_inductor": g_inductor, "g_tank": g_tank, "r_g": r_g, "gate_term": term,
        "g_net": g_net, "ratio": g_net / g_tank, "tail": tail, "length": length,
        "width": width, "fingers": fingers, "gate_noise": gate_noise_ratio(reference["gm"], r_g_typical),
    }


def size_pair(frame, tables, length, tail):
    """Smallest width meeting the design ratio, with the fewest fingers that hold gm*R_G and the R_G term."""
    columns = tables[SIZING_CORNER][length]
    widest = tail / 2 / columns["id"][0] * 0.99
    narrowest = tail / 2 / columns["id"][-1] * 1.01
    widths = np.arange(math.ceil(narrowest), min(widest, 1000.0), 2.0)

    # Even finger counts only, so that both outer diffusions are sources and the drains are shared.
    for fingers in range(2, 201, 2):
        def margin(width):
            return sizing_case(frame, tables, length, width, fingers, tail)["ratio"] - frame.design_ratio

        signs = [margin(width) for width in widths]
        crossing = next((index for index, value in enumerate(signs) if value >= 0), None)
        if crossing is None:
            continue
        if crossing == 0:
            width = widths[0]
        else:
            width = brentq(margin, widths[crossing - 1], widths[crossing], xtol=1e-3)

        finger_width = math.ceil(width / fingers / FINGER_GRID - 1e-9) * FINGER_GRID
        case = sizing_case(frame, tables, length, round(finger_width * fingers, 4), fingers, tail)
        if case["gate_term"] < frame.gate_term_share * case["device"]["gm"] and case["gate_noise"] <= frame.noise_bound:
            return case
    return None


def choose(frame, tables):
    """Size the pair at every tail current and length, then take the lowest current within the pair's budget."""
    l_half = frame.inductance_diff / 2
    budget = frame.pair_share * reference_capacitance(frame, l_half)
    options = []
    for tail in frame.tail_currents:
        for length in frame.lengths:
            case = size_pair(frame, tables, length, tail)
            if case is not None:
                case["budget"] = budget
                case["in_budget"] = pair_capacitance(case["reference"]) <= budget
                options.append(case)
    if not options:
        raise RuntimeError("no width at any tail current and length reaches the design ratio")
    for tail in frame.tail_currents:
        fitting = [case for case in options if case["tail"] == tail and case["in_budget"]]
        if fitting:
            return min(fitting, key=lambda case: pair_capacitance(case["reference"])), options
    return min(options, key=lambda case: pair_capacitance(case["reference"])), options


# report

def report(frame, tables, chosen, options):
    l_half = frame.inductance_diff / 2
    device = chosen["device"]
    reference = chosen["reference"]
    width, length, fingers = chosen["width"], chosen["length"], chosen["fingers"]
    finger_width = width / fingers
    cx = chosen["cl"] + pair_capacitance(device)

    lines = [
        "# Generated by `make sizing` (python3 -m vco.sizing) from the gm/ID tables in build/gmid.",
        "# Do not edit: rerun the command after changing vco/gmid.py or vco/sizing.py.",
        "",
        "Frame",
        f"  L_diff {frame.inductance_diff * 1e9:.2f} nH, L_half {l_half * 1e9:.3f} nH, "
        f"Q {frame.quality:g} at {frame.quality_frequency / 1e9:.2f} GHz (series R {2 * math.pi * frame.quality_frequency * l_half / frame.quality:.3f} ohm a half)",
        f"  sizing case {SIZING_CORNER}, code {frame.sizing_code}, vtune 1.5 V, resonance {frame.resonance / 1e9:.3f} GHz;"
        f" other losses {frame.other_loss * 100:.1f}% of the inductor's, both from the negr bench on the extracted core",
        f"  design ratio {frame.design_ratio:g} (limit {frame.limit_ratio:g}); R_G term under {frame.gate_term_share * 100:.0f}% of gm;"
        f" gm*R_G at most {frame.noise_bound:g} at {REFERENCE_CORNER}",
        "",
        "Options, smallest width for the design ratio at each tail current and length",
        "  tail mA   L um    W um   nf   Cgs+4Cgd+Cdb at tt fF   budget fF   ratio",
    ]
    for case in options:
        lines.append(f"  {case['tail'] * 1e3:7.2f} {case['length']:5.2f} {case['width']:7.2f} {case['fingers']:4d}"
                     f" {pair_capacitance(case['reference']) * 1e15:19.1f} {case['budget'] * 1e15:11.1f}"
                     f" {case['ratio']:7.3f}{'' if case['in_budget'] else '   over budget'}")

    junctions = diffusion(width, fingers)
    lines += [
        "",
        "Pair, each device",
        f"  W {width:.2f} um, L {length:.2f} um, nf {fingers}, finger width {finger_width:.2f} um",
        "  " + ", ".join(f"{key} {value:g}" for key, value in junctions.items()),
        f"  tail current {chosen['tail'] * 1e3:.2f} mA, {chosen['tail'] / 2 * 1e3:.3f} mA a device",
        "",
        "  corner    Vgs V   gm mS  gds mS   gm/ID   Cgs fF  Cgd fF  Cdb fF  Cgs+4Cgd+Cdb fF  node fF",
    ]
    for corner in tables:
        figures = device_at(tables[corner], length, width, chosen["tail"] / 2)
        lines.append(f"  {corner:8s} {figures['vgs']:6.3f} {figures['gm'] * 1e3:7.2f} {figures['gds'] * 1e3:7.3f}"
                     f" {figures['gm'] / figures['id']:7.2f} {figures['cgs'] * 1e15:8.1f} {figures['cgd'] * 1e15:7.1f}"
                     f" {figures['cdb'] * 1e15:7.1f} {pair_capacitance(figures) * 1e15:16.1f} {figures['cnode'] * 1e15:8.1f}")
    lines += [
        f"  (table device at Vds {DRAIN_VOLTAGE:g} V and Vsb {SOURCE_BULK_VOLTAGE:g} V; node is the tank node's whole charge matrix,",
        "  with the transcapacitance that Cgs + 4Cgd + Cdb leaves out)",
    ]

    r_typical = gate_resistance(frame.poly_sheet, finger_width, length, fingers)
    lines += [
        "",
        "Gate resistance, both ends contacted",
        f"  R_G {r_typical:.2f} ohm typical, {chosen['r_g']:.2f} ohm at res high",
        f"  R_G term {chosen['gate_term'] * 1e3:.4f} mS at {SIZING_CORNER}, {chosen['gate_term'] / device['gm'] * 100:.2f}% of gm",
        f"  gm*R_G {chosen['gate_noise']:.3f} at {REFERENCE_CORNER}, so the gate adds {chosen['gate_noise'] * 100:.0f}% of the channel's noise at the drain",
    ]
    if fingers > 2:
        fewer = sizing_case(frame, tables, length, width, fingers - 2, chosen["tail"])
        lines.append(f"  with nf {fingers - 2} it would be {fewer['gate_term'] / fewer['device']['gm'] * 100:.2f}% of gm")

    lines += [
        "",
        f"Start-up at the sizing case ({SIZING_CORNER}, code {frame.sizing_code}, vtune 1.5 V)",
        f"  CL {chosen['cl'] * 1e12:.3f} pF, pair {pair_capacitance(device) * 1e12:.3f} pF, tank {cx * 1e12:.3f} pF a side",
        f"  resonance {chosen['w'] / (2 * math.pi) / 1e9:.3f} GHz, inductor Q {chosen['quality']:.2f} there",
        f"  inductor loss {chosen['g_inductor'] * 1e3:.3f} mS, whole tank loss {chosen['g_tank'] * 1e3:.3f} mS a side",
        f"  gm - 1/ro - R_G term = {chosen['g_net'] * 1e3:.3f} mS",
        f"  start-up ratio {chosen['ratio']:.3f}",
        f"  swing estimate (2/pi)*I_tail/G_tank = {2 / math.pi * chosen['tail'] / chosen['g_tank']:.3f} V a side",
    ]

    minimum = {ratio: minimum_inductance(device["gm"], device["gds"], chosen["r_g"], device["cgs"], device["cgd"],
                                         cx, chosen["quality"], ratio, frame.other_loss)
               for ratio in (1.0, frame.limit_ratio, frame.design_ratio)}
    maximum = maximum_inductance(frame, pair_capacitance(reference))
    inside = 2 * minimum[frame.design_ratio] <= frame.inductance_diff <= 2 * maximum
    budget = frame.pair_share * reference_capacitance(frame, l_half)
    lines += [
        "",
        "Inductance, differential",
        f"  L_min {2 * minimum[1.0] * 1e9:.3f} nH to oscillate, {2 * minimum[frame.limit_ratio] * 1e9:.3f} nH for ratio "
        f"{frame.limit_ratio:g}, {2 * minimum[frame.design_ratio] * 1e9:.3f} nH for ratio {frame.design_ratio:g}",
        f"  L_max {2 * maximum * 1e9:.3f} nH, where the fixed MIM falls to zero",
        f"  chosen {frame.inductance_diff * 1e9:.3f} nH, {'inside' if inside else 'OUTSIDE'} its bounds",
        "",
        f"Tank a side at {REFERENCE_CORNER}, code {frame.reference_code}, vtune 1.2 V",
        f"  total {reference_capacitance(frame, l_half) * 1e12:.3f} pF, pair {pair_capacitance(reference) * 1e12:.3f} pF "
        f"({pair_capacitance(reference) / reference_capacitance(frame, l_half) * 100:.1f}%, budget {budget * 1e12:.3f} pF), "
        f"fixed MIM {fixed_capacitance(frame, l_half, pair_capacitance(reference)) * 1e12:.3f} pF",
    ]
    return "\n".join(lines) + "\n"


def drawn_pair(path=kit.ROOT / "spice" / "vco_pair.spice"):
    """Width, length and finger count of the pair's first device as the subcircuit gives them."""
    match = re.search(r"^XM1 .*\bw=([\d.]+) l=([\d.]+) nf=(\d+)", Path(path).read_text(), re.MULTILINE)
    if not match:
        raise ValueError(f"{path} has no XM1 line with w, l and nf")
    return float(match[1]), float(match[2]), int(match[3])


NEGR_LINE = re.compile(r"^negr \S+ code=(\d+) vtune=([\d.]+): (.*)$")


def negr_split(corner=SIZING_CORNER, code=15, vtune=1.5):
    """Resonance, other-loss share and gm ratio of the whole macro at the sizing case, from the negr bench
    on the extracted core."""
    done = subprocess.run(["signoff", "sim", "signoff/vco.toml", "negr", "--corner", corner,
                           "--out", str(kit.ROOT / "build" / "sizing" / "negr")], cwd=kit.ROOT,
                          capture_output=True, text=True)
    for line in done.stdout.splitlines():
        match = NEGR_LINE.match(line)
        if match and int(match[1]) == code and abs(float(match[2]) - vtune) < 1e-9:
            figures = dict(item.split("=") for item in match[3].split(", "))
            return float(figures["f0"]), float(figures["other_loss_pct"]) / 100, float(figures["gm_ratio"])
    raise RuntimeError(f"the negr bench printed no figures for code {code} at {vtune} V at {corner}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the cross-coupled pair from the gm/ID tables.")
    parser.add_argument("--inductance", type=float, default=Frame.inductance_diff, help="L_diff in H")
    parser.add_argument("--output", default=str(REPORT))
    arguments = parser.parse_args(argv)

    print(f"running the negr bench at {SIZING_CORNER} for the tank's loss split", file=sys.stderr, flush=True)
    resonance, other_loss, measured_ratio = negr_split()
    frame = Frame(other_loss=other_loss, resonance=resonance, inductance_diff=arguments.inductance)

    print("reading gm/ID tables", file=sys.stderr, flush=True)
    tables = {corner: read_table(corner) for corner in kit.names()}

    print("sizing the pair at the sizing case", file=sys.stderr, flush=True)
    chosen, options = choose(frame, tables)

    # evaluate the pair as drawn at the same case
    width, length, fingers = drawn_pair()
    drawn = sizing_case(frame, tables, length, width, fingers, chosen["tail"])
    text = report(frame, tables, chosen, options)
    text += "\n".join([
        "",
        "Pair as written in spice/vco_pair.spice",
        f"  W {width:g} um, L {length:g} um, nf {fingers}, finger width {width / fingers:.2f} um",
        f"  gm*R_G {check_gate_noise(drawn['reference']['gm'], gate_resistance(frame.poly_sheet, width / fingers, length, fingers), frame.noise_bound):.3f}"
        f" at {REFERENCE_CORNER}",
        f"  start-up ratio {drawn['ratio']:.3f} from the tables, {measured_ratio:.3f} from the negr bench on the extracted core",
        "  The pair is drawn wider than the smallest width for the design ratio, because extraction",
        "  adds tank capacitance and wiring loss that lower the ratio.",
        "",
    ])
    Path(arguments.output).write_text(text)
    print(f"wrote {arguments.output}", file=sys.stderr, flush=True)
    sys.stdout.write(text)


if __name__ == "__main__":
    main()
