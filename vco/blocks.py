"""Block benches for the model."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from vco import kit
from vco.frequency_runs import simulate as run_deck
from vco.raw import read_raw

TOP = kit.ROOT / "spice" / "vco_top.spice"
DRIVE = kit.ROOT / "tb" / "drive.spice"
LOAD = kit.ROOT / "tb" / "load" / "divider_input.spice"
VARACTOR_SCHEMATIC = kit.ROOT / "spice" / "vco_varactor.spice"

DRIVE_FREQUENCY = 2.44e9
AMPLITUDES = tuple(np.round(np.arange(0.10, 0.801, 0.05), 3))
VARACTOR_AMPLITUDES = (0.30, 0.45, 0.60, 0.75)
VARACTOR_TUNING = tuple(np.round(np.arange(0.0, 1.801, 0.1), 3))
BANK_AMPLITUDES = (0.30, 0.50, 0.70)
BANK_CODES = (0, 1, 2, 4, 8)
SETTLE_CYCLES = 6
MEASURE_CYCLES = 4
HOLD_CYCLES = 30
HOLD_OHM = 200
PRINTED = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.I | re.M)
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


# netlist reading

def spice_number(word):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", word.strip().lower())
    if not match:
        raise ValueError(f"{word!r} is not a SPICE number")
    return float(match[1]) * SUFFIX.get(match[2] or "", 1.0)


@dataclass(frozen=True)
class TopWiring:
    """vco_top's own wiring elements and the pair's gate geometry."""

    gate_cards: tuple
    wire_capacitance: dict
    wire_resistance: dict
    pair_finger_width: float
    pair_length: float
    pair_fingers: int


def top_wiring(path=TOP):
    """Read the gate resistors, the wiring capacitors and resistors and the pair's gate geometry from vco_top."""
    text = Path(path).read_text()
    params = {}
    for line in re.findall(r"^\.param\s+(.+)$", text, re.M | re.I):
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
            params[name.lower()] = value
    body = re.search(r"^\.subckt\s+vco_top\b.*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise ValueError(f"{path}: no .subckt vco_top")
    cards = [line.split() for line in body[1].splitlines() if line.strip() and not line.lstrip().startswith("*")]

    def value(word):
        if word.startswith("{"):
            expression = word.strip("{}").lower()
            names = set(re.findall(r"[a-z_]\w*", expression))
            if names - params.keys():
                raise ValueError(f"{path}: {word} uses {', '.join(sorted(names - params.keys()))}, not a .param of the file")
            return eval(expression, {"__builtins__": {}}, {name: spice_number(params[name]) for name in names})
        return spice_number(word)

    gates = tuple(" ".join(card) for card in cards if card[0].lower().startswith(("rg", "cwire_gate")))
    capacitors = {card[0].lower(): (card[1].lower(), value(card[3])) for card in cards if card[0].lower().startswith("cwire_tank")}
    resistors = {card[0].lower(): (card[1].lower(), card[2].lower(), value(card[3]))
                 for card in cards if card[0].lower().startswith("rwire")}
    if len(gates) != 4 or len(capacitors) != 2 or len(resistors) != 6:
        raise ValueError(f"{path}: expected 2 gate resistors, 2 gate and 2 tank wiring capacitors and 6 wiring resistors")
    try:
        geometry = [spice_number(params[name]) for name in ("pair_finger_w", "pair_l", "pair_nf")]
    except KeyError as missing:
        raise ValueError(f"{path}: no .param {missing}") from None
    return TopWiring(gates, capacitors, resistors, geometry[0], geometry[1], int(geometry[2]))


def subcircuit_text(path, name):
    """The first definition of a subcircuit in a netlist, as ngspice would take it."""
    text = Path(path).read_text(errors="replace")
    match = re.search(rf"^\.subckt\s+{name}\s(.*?)^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    return match[0] if match else None


def varactor_probe(netlist):
    """The varactor block with its gate, gate-bias and tune nodes brought out as ports.

    The gate bias and tune nodes sit behind feeds with time constants of a microsecond and tens of
    nanoseconds, so a short run can only see their charge balance with those nodes held.
    """
    text = subcircuit_text(netlist, "vco_varactor") or subcircuit_text(VARACTOR_SCHEMATIC, "vco_varactor")
    if text is None:
        raise ValueError("no vco_varactor subcircuit in the netlist or the schematic")
    first, rest = text.split("\n", 1)
    ports = first.split()[2:]
    if ports != ["tankp", "tankn", "vtune", "vdd", "vss"]:
        raise ValueError(f"vco_varactor has ports {ports}, the probe expects tankp tankn vtune vdd vss")
    return f".subckt vco_varactor_probe {' '.join(ports)} gatep gaten gbias tune\n{rest}\n"


def bench_feed_card():
    """The bench's own tuning feed resistor, as tb/drive.spice has it."""
    for line in DRIVE.read_text().splitlines():
        if line.lower().startswith("xrtune"):
            return line
    raise ValueError(f"{DRIVE}: no XRtune card")


# ngspice

def simulate(session, name, lines, preamble=True):
    """Run one deck in the session's folder and return its printed figures."""
    deck = Path(session.folder) / f"{name}.sp"
    includes = [f".include {TOP}", f".include {LOAD}"] if preamble else []
    deck.write_text("\n".join([f"{name} block bench", f".include {session.header}", f".include {session.netlist}",
                               *includes, *lines, ".end", ""]))
    text = run_deck(deck)
    return {key.lower(): float(number) for key, number in PRINTED.findall(text)}


def printed(figures, key):
    try:
        value = figures[key]
    except KeyError:
        raise RuntimeError(f"the block bench printed no {key}") from None
    if not np.isfinite(value):
        raise RuntimeError(f"the block bench printed {key} = {value}")
    return value


def sine_drive(node_p, node_n, amplitude_param):
    return [f"V{node_p} {node_p} 0 dc {{vdd}} ac 0.5 sin({{vdd}} {{{amplitude_param}}} {DRIVE_FREQUENCY:g})",
            f"V{node_n} {node_n} 0 dc {{vdd}} ac -0.5 sin({{vdd}} {{-{amplitude_param}}} {DRIVE_FREQUENCY:g})"]


def transient_control(runs, saves):
    """One transient a run, each after alterparam and reset, written to NAME_INDEX.raw."""
    stop = (SETTLE_CYCLES + MEASURE_CYCLES) / DRIVE_FREQUENCY
    control = [".control", "set num_threads=1", "set filetype=binary"]
    for index, settings in enumerate(runs):
        control += [f"alterparam {key}={value:.6g}" for key, value in settings.items()]
        control += ["reset", f"save {' '.join(saves)}", f"tran 4p {stop:.6g} 0 4p", f"write run_{index}.raw", "destroy all"]
    return control + [".endc"]


def window(time, signal, start, cycles=MEASURE_CYCLES, frequency=DRIVE_FREQUENCY):
    """The signal resampled evenly over whole cycles from start."""
    if start < time[0]:
        raise ValueError("the run is shorter than the measured cycles")
    grid = np.linspace(start, start + cycles / frequency, cycles * 256 + 1)
    return grid, np.interp(grid, time, signal)


def window_mean(time, signal, start, cycles=MEASURE_CYCLES, frequency=DRIVE_FREQUENCY):
    grid, values = window(time, signal, start, cycles, frequency)
    return float(np.trapezoid(values, grid) / (grid[-1] - grid[0]))


def fundamental(time, signal, frequency=DRIVE_FREQUENCY, cycles=MEASURE_CYCLES):
    """Complex amplitude at the drive frequency over the last whole cycles, as 2/T times the integral of x*exp(-jwt)."""
    grid, values = window(time, signal, time[-1] - cycles / frequency, cycles, frequency)
    return 2 / (grid[-1] - grid[0]) * np.trapezoid(values * np.exp(-2j * np.pi * frequency * grid), grid)


def settled_mean(time, signal, cycles=MEASURE_CYCLES, frequency=DRIVE_FREQUENCY):
    """Mean that a geometrically settling signal tends to, from three successive windows of whole cycles
    at its end (Aitken's extrapolation), or the last window's mean once the windows agree."""
    period = cycles / frequency
    first, second, third = (window_mean(time, signal, time[-1] - count * period, cycles, frequency) for count in (3, 2, 1))
    curvature = first + third - 2 * second
    if abs(curvature) <= 1e-3 * max(abs(first - second), abs(second - third), 1e-30) or (first - second) * (second - third) <= 0:
        return third
    return third - (third - second) ** 2 / curvature


def side_admittance(waves, source_p, source_n, amplitude):
    """Admittance of one tank side from the fundamental of the current into the block, both sides averaged."""
    voltage = -1j * amplitude
    time = waves.time
    current_p = -fundamental(time, waves.current(source_p))
    current_n = -fundamental(time, waves.current(source_n))
    return (current_p - current_n) / (2 * voltage)


def run_raw(session, index):
    return read_raw(Path(session.folder) / f"run_{index}.raw")


# tank inductor

@dataclass(frozen=True)
class Inductor:
    l_half: float
    r_half: float


def inductor_bench(session):
    """Series inductance and resistance of one half of the tank in the differential mode."""
    w = 2 * np.pi * DRIVE_FREQUENCY
    lines = ["Vdd vdd 0 {vdd}", "Vp tankp 0 dc {vdd} ac 0.5", "Vn tankn 0 dc {vdd} ac -0.5", "X1 tankp tankn vdd vco_tank",
             ".control", "set num_threads=1", f"ac lin 1 {DRIVE_FREQUENCY:g} {DRIVE_FREQUENCY:g}",
             "let zside = 0.5/(-i(Vp))", "let r_half = real(zside)", f"let l_half = imag(zside)/{w:.9g}",
             "print r_half l_half", ".endc"]
    figures = simulate(session, "inductor", lines)
    return Inductor(printed(figures, "l_half"), printed(figures, "r_half"))


# pair on its tail, and the buffer

@dataclass(frozen=True)
class Pair:
    """Small-signal values of one pair device at its bias, and the large-signal side admittances."""

    tail_current: float
    gm: float
    gds: float
    cgs: float
    cgd: float
    cdb: float
    poly_sheet: float
    amplitudes: tuple
    pair_admittance: tuple
    buffer_admittance: tuple
    buffer_small_signal: complex


def active_common(reference, code=15):
    """Supply, reference, enable and band bits, the tail and the buffer with its load."""
    bits = [f"Vb{bit} b{bit} 0 {{vdd*{(code >> bit) & 1}}}" for bit in range(4)]
    return ["Vdd vdd 0 {vdd}", "Vss vss 0 0", f"Iref vdd iref {reference:g}", "Rref vdd iref 1meg",
            "Ven en_source 0 {vdd}", "Ren en_source en 1k", *bits,
            "Xtail tail nbias iref en b0 b1 b2 b3 vdd vss vco_tail",
            "Xbuffer tankp tankn outp outn nbias vdd vss vco_buffer", "Xload outp outn vss divider_input"]


def pair_bench(session, wiring, reference=100e-6):
    w = 2 * np.pi * DRIVE_FREQUENCY

    # small-signal values with the gates and drains driven in turn, the pair's source on the tail
    lines = active_common(reference) + [
        ".param amp=0.4", *sine_drive("tankp", "tankn", "amp"),
        "Vdp pairp 0 dc {vdd} ac 0", "Vdn pairn 0 dc {vdd} ac 0 180",
        "Vgp gatep 0 dc {vdd} ac 0.5", "Vgn gaten 0 dc {vdd} ac 0.5 180",
        "Xpair pairp pairn gatep gaten tail vss vco_pair",
        "Brsh rsh 0 v={sw_rp1}",
        ".control", "set num_threads=1", "op",
        "let tail_current = i(Vdp) + i(Vdn)", "let poly_sheet = v(rsh)", "print tail_current poly_sheet",
        f"ac lin 1 {DRIVE_FREQUENCY:g} {DRIVE_FREQUENCY:g}",
        "let ydg = -i(Vdp)/0.5", "let ygg = -i(Vgp)/0.5", "let ybuf = -i(Vtankp)/0.5",
        "let gm = real(ydg)", f"let cgd = -imag(ydg)/{w:.9g}", f"let cgate = imag(ygg)/{w:.9g}",
        "let buffer_g = real(ybuf)", "let buffer_b = imag(ybuf)",
        "print gm cgd cgate buffer_g buffer_b",
        "alter Vgp acmag=0", "alter Vgn acmag=0", "alter Vdp acmag=0.5", "alter Vdn acmag=0.5",
        f"ac lin 1 {DRIVE_FREQUENCY:g} {DRIVE_FREQUENCY:g}",
        "let ydd = -i(Vdp)/0.5", "let gds = real(ydd)", f"let cdrain = imag(ydd)/{w:.9g}", "print gds cdrain",
        ".endc"]
    small = simulate(session, "pair_small", lines)
    cgd = printed(small, "cgd")

    # gate resistance as vco_top writes it, at the corner's poly sheet resistance
    poly_sheet = printed(small, "poly_sheet")

    # large-signal side admittances, the pair cross-coupled through vco_top's gate resistors
    lines = active_common(reference) + [
        ".param amp=0.4", *sine_drive("tankp", "tankn", "amp"), *sine_drive("pairp", "pairn", "amp"),
        *wiring.gate_cards, "Xpair pairp pairn gatep gaten tail vss vco_pair",
        *transient_control([{"amp": amplitude} for amplitude in AMPLITUDES],
                           ["i(Vpairp)", "i(Vpairn)", "i(Vtankp)", "i(Vtankn)"])]
    simulate(session, "pair_swing", lines)
    pair, buffer = [], []
    for index, amplitude in enumerate(AMPLITUDES):
        waves = run_raw(session, index)
        pair.append(side_admittance(waves, "Vpairp", "Vpairn", amplitude))
        buffer.append(side_admittance(waves, "Vtankp", "Vtankn", amplitude))

    return Pair(abs(printed(small, "tail_current")) / 2, printed(small, "gm"), printed(small, "gds"),
                printed(small, "cgate") - cgd, cgd, printed(small, "cdrain") - cgd, poly_sheet,
                AMPLITUDES, tuple(pair), tuple(buffer), complex(printed(small, "buffer_g"), printed(small, "buffer_b")))


# band bank

@dataclass(frozen=True)
class Bank:
    """Side admittance of each measured code over amplitude, and at small signal."""

    codes: tuple
    amplitudes: tuple
    admittance: dict
    small_signal: dict


def bank_bench(session):
    runs, lines = [], []
    for code in BANK_CODES:
        for amplitude in BANK_AMPLITUDES:
            runs.append({**{f"bit{bit}": (code >> bit) & 1 for bit in range(4)}, "amp": amplitude})
    lines = ["Vdd vdd 0 {vdd}", "Vss vss 0 0", ".param amp=0.4 bit0=0 bit1=0 bit2=0 bit3=0",
             *[f"Vb{bit} b{bit} 0 {{vdd*bit{bit}}}" for bit in range(4)], *sine_drive("tankp", "tankn", "amp"),
             "X1 tankp tankn b0 b1 b2 b3 vdd vss vco_bank"]
    control = transient_control(runs, ["i(Vtankp)", "i(Vtankn)"])

    # small-signal admittance of each measured code before its transients
    small = []
    for code in BANK_CODES:
        small += [*[f"alterparam bit{bit}={(code >> bit) & 1}" for bit in range(4)], "reset",
                  f"ac lin 1 {DRIVE_FREQUENCY:g} {DRIVE_FREQUENCY:g}", f"let yside = -i(Vtankp)/0.5",
                  f"let g_code{code} = real(yside)", f"let b_code{code} = imag(yside)", f"print g_code{code} b_code{code}",
                  "destroy all"]
    figures = simulate(session, "bank", lines + control[:3] + small + control[3:])

    admittance = {}
    for index, settings in enumerate(runs):
        code = sum(settings[f"bit{bit}"] << bit for bit in range(4))
        admittance.setdefault(code, []).append(side_admittance(run_raw(session, index), "Vtankp", "Vtankn", settings["amp"]))
    small_signal = {code: complex(printed(figures, f"g_code{code}"), printed(figures, f"b_code{code}")) for code in BANK_CODES}
    return Bank(BANK_CODES, BANK_AMPLITUDES, {code: tuple(values) for code, values in admittance.items()}, small_signal)


# varactors

@dataclass(frozen=True)
class Varactor:
    """Side admittance over tuning voltage and amplitude at the charge-balanced gate and tune means."""

    tuning: tuple
    amplitudes: tuple
    admittance: np.ndarray
    gate_bias: np.ndarray
    tune_node: np.ndarray
    residual_mv: np.ndarray
    small_signal: tuple
    gate_sensitivity: np.ndarray
    gate_start: np.ndarray
    tune_start: np.ndarray


def varactor_lines(session):
    release = HOLD_CYCLES / DRIVE_FREQUENCY
    return [varactor_probe(session.netlist), "Vdd vdd 0 {vdd}", "Vss vss 0 0",
            ".param amp=0.4 vt=0.9 hold_gbias=0.4 hold_tune=0.9 hold_on=1",
            "Vtune_source vtune_source 0 {vt}", bench_feed_card(),
            *sine_drive("tankp", "tankn", "amp"),
            "Vhold_gbias gbias 0 {hold_gbias}",
            # The gates' and the tune node's means jump when the swing starts, since their charge is kept
            # and the varactor is nonlinear, and their feeds would take 12 ns and about 80 ns to restore
            # them. 200 ohm holds each at its preset first, at 0.2% of the gate swing and 8% of the tune
            # node's second-harmonic ripple, and lets go before the measured cycles. Ten time constants of the hold pass before the
            # devices' mean currents are read, so the charge that the jump left is spent by then.
            "Vhold_gate hold_gate 0 {hold_gbias}", "Vhold_tune hold_tune 0 {hold_tune}",
            f"Vrelease release 0 dc {{hold_on}} pwl(0 {{hold_on}} {release:.6g} {{hold_on}} {release + 1e-12:.6g} 0)",
            *[f"Bhold_{node} {node} hold_{port} i=v(release)*v({node}, hold_{port})/{HOLD_OHM:g}"
              for node, port in (("gatep", "gate"), ("gaten", "gate"), ("tune", "tune"))],
            "X1 tankp tankn vtune vdd vss gatep gaten gbias tune vco_varactor_probe"]


def varactor_feeds(session):
    """Thevenin level and resistance of the gate-bias divider, and the resistance from the tuning source to
    the tune node, from two operating points with the held nodes 10 mV apart."""
    lines = varactor_lines(session) + [
        ".control", "set num_threads=1",
        "alterparam hold_gbias=0.40", "alterparam hold_tune=0.89", "alterparam vt=0.9", "reset", "op",
        "let i_gbias_a = i(Vhold_gbias)", "let i_tune_a = i(Vhold_tune)", "print i_gbias_a i_tune_a",
        "alterparam hold_gbias=0.41", "reset", "op", "let i_gbias_b = i(Vhold_gbias)", "print i_gbias_b",
        ".endc"]
    figures = simulate(session, "varactor_feeds", lines)
    slope = (printed(figures, "i_gbias_b") - printed(figures, "i_gbias_a")) / 0.01
    r_divider = -1 / slope
    level = 0.40 - printed(figures, "i_gbias_a") / slope
    # the held tune node sinks what the bench source drives through both feeds and the hold's own 200 ohm
    r_tune = 0.01 / printed(figures, "i_tune_a") - HOLD_OHM
    return level, r_divider, r_tune


@dataclass(frozen=True)
class VaractorRun:
    admittance: complex
    gate_current: float
    tune_current: float
    gate_charge: float = 0.0
    gate_capacitance: float = 0.0
    tune_charge: float = 0.0
    tune_capacitance: float = 0.0


def varactor_pass(session, name, settings, charges=False):
    """One transient a setting, for the side admittance and the mean currents that the devices draw.

    The devices' mean currents are read over the last held cycles, where the holds and the feeds
    carry them, and the admittance over the cycles after the release. With charges, also the charge
    that the holds give the gates and the tune node while the swing builds, and those nodes'
    capacitance at the operating point, from which a whole-macro run that starts from its operating
    point is preset.
    """
    lines = varactor_lines(session)
    control = [".control", "set num_threads=1", "set filetype=binary"]
    release = HOLD_CYCLES / DRIVE_FREQUENCY
    stop = (HOLD_CYCLES + 1 + MEASURE_CYCLES) / DRIVE_FREQUENCY
    supplies = {"gate": ("Vhold_gate", "Vhold_gbias"), "tune": ("Vhold_tune", "Vtune_source")}
    saves = "i(Vtankp) i(Vtankn) i(Vhold_gate) i(Vhold_gbias) i(Vhold_tune) i(Vtune_source)"
    for index, setting in enumerate(settings):
        control += [f"alterparam {key}={value:.6g}" for key, value in setting.items()]
        control += ["reset", "op"]
        for node, (hold, feed) in supplies.items():
            control += [f"let {node}_op{index} = i({hold}) + i({feed})", f"print {node}_op{index}"]
        if charges:
            # node capacitance at 1 MHz, the tank sides held
            for node in supplies:
                control += ["alter Vtankp acmag=0", "alter Vtankn acmag=0", f"alter Vhold_{node} acmag=1",
                            "ac lin 1 1e6 1e6", f"let y_{node} = -i(Vhold_{node})",
                            f"let {node}_re{index} = real(y_{node})", f"let {node}_im{index} = imag(y_{node})",
                            f"print {node}_re{index} {node}_im{index}", f"alter Vhold_{node} acmag=0"]
        control += [f"save {saves}", f"tran 4p {stop:.6g} 0 4p", f"write run_{index}.raw", "destroy all"]
    figures = simulate(session, name, lines + control + [".endc"])

    results = []
    for index, setting in enumerate(settings):
        waves = run_raw(session, index)
        time = waves.time
        admittance = side_admittance(waves, "Vtankp", "Vtankn", setting["amp"])

        # current that the devices draw from the gates and from the tune node, from the last held cycles
        supplied = {node: -(waves.current(hold) + waves.current(feed) - printed(figures, f"{node}_op{index}"))
                    for node, (hold, feed) in supplies.items()}
        held = time <= release
        drawn = {node: settled_mean(time[held], values[held]) for node, values in supplied.items()}
        if not charges:
            results.append(VaractorRun(admittance, drawn["gate"], drawn["tune"]))
            continue

        # charge kept by each node while held, and capacitance per side at the operating point
        kept = {node: np.trapezoid(values[held], time[held]) - drawn[node] * release for node, values in supplied.items()}
        w = 2 * np.pi * 1e6
        capacitance = {}
        for node in supplies:
            measured = complex(printed(figures, f"{node}_re{index}"), printed(figures, f"{node}_im{index}"))
            capacitance[node] = (1 / (1 / measured - HOLD_OHM)).imag / w
        results.append(VaractorRun(admittance, drawn["gate"], drawn["tune"], kept["gate"] / 2, capacitance["gate"] / 2,
                                   kept["tune"], capacitance["tune"]))
    return results


def varactor_bench(session):
    level, r_divider, r_tune = varactor_feeds(session)
    print(f"  gate bias {level * 1e3:.1f} mV through {r_divider / 1e3:.1f} kohm, tune feed {r_tune / 1e3:.2f} kohm", flush=True)
    points = [(tuning, amplitude) for tuning in VARACTOR_TUNING for amplitude in VARACTOR_AMPLITUDES]

    def balance(results):
        # The divider must feed what the devices draw from the gates, and the tune feed what they
        # draw from the tune node.
        presets = []
        for (tuning, _), run in zip(points, results):
            presets.append((level - r_divider * run.gate_current, tuning - r_tune * run.tune_current))
        return presets

    # first pass at the bias of the idle block, second at the charge balance that the first gives
    first = varactor_pass(session, "varactor_first", [{"vt": t, "amp": a, "hold_gbias": level, "hold_tune": t} for t, a in points])
    presets = balance(first)
    second = varactor_pass(session, "varactor_second",
                           [{"vt": t, "amp": a, "hold_gbias": g, "hold_tune": n} for (t, a), (g, n) in zip(points, presets)],
                           charges=True)
    again = balance(second)

    # gate bias 10 mV up at the balance, for the gates' own tuning sensitivity
    shifted = varactor_pass(session, "varactor_gate",
                            [{"vt": t, "amp": a, "hold_gbias": g + 0.01, "hold_tune": n} for (t, a), (g, n) in zip(points, presets)])

    shape = (len(VARACTOR_TUNING), len(VARACTOR_AMPLITUDES))

    def grid(values):
        return np.array(values).reshape(shape)

    admittance = grid([run.admittance for run in second])
    residual = grid([max(abs(a[0] - b[0]), abs(a[1] - b[1])) for a, b in zip(presets, again)]) * 1e3

    # small signal at the idle bias
    lines = varactor_lines(session) + [".control", "set num_threads=1"]
    for index, tuning in enumerate(VARACTOR_TUNING):
        lines += [f"alterparam vt={tuning}", f"alterparam hold_tune={tuning}", f"alterparam hold_gbias={level:.6g}",
                  "alterparam hold_on=0", "reset",
                  f"ac lin 1 {DRIVE_FREQUENCY:g} {DRIVE_FREQUENCY:g}", "let yside = -i(Vtankp)/0.5",
                  f"let g_tune{index} = real(yside)", f"let b_tune{index} = imag(yside)", f"print g_tune{index} b_tune{index}",
                  "destroy all"]
    figures = simulate(session, "varactor_small", lines + [".endc"])
    small = tuple(complex(printed(figures, f"g_tune{index}"), printed(figures, f"b_tune{index}")) for index in range(len(VARACTOR_TUNING)))

    return Varactor(
        VARACTOR_TUNING, VARACTOR_AMPLITUDES, admittance,
        gate_bias=grid([preset[0] for preset in presets]), tune_node=grid([preset[1] for preset in presets]),
        residual_mv=residual, small_signal=small,
        gate_sensitivity=(grid([run.admittance for run in shifted]) - admittance) / 0.01,
        gate_start=grid([g + run.gate_charge / run.gate_capacitance for (g, _), run in zip(presets, second)]),
        tune_start=grid([n + run.tune_charge / run.tune_capacitance for (_, n), run in zip(presets, second)]))
