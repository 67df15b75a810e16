"""Leeson phase-noise estimate of the enabled macro."""

import argparse
import math
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import constants

from vco import frequency_runs, raw

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "leeson"
DRAWN = ("vco_pair", "vco_tail", "vco_bank", "vco_varactor")
OFFSET_HZ = 1e6
NANOVOLT = 1e-9

# The tail node sits near 0.7 V on average once the pair switches, below its 0.97 V at balance.
TAIL_NODE_V = 0.7

# the pair's transconductance is read well below f0, where Cgd carries no current worth counting
PAIR_GM_HZ = 10e6


# equations

def _finite(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    return value


def _positive(name, value):
    value = _finite(name, value)
    if value <= 0:
        raise ValueError(f"{name} must be positive, got {value!r}")
    return value


def _nonzero(name, value):
    value = _finite(name, value)
    if value == 0:
        raise ValueError(f"{name} must not be zero")
    return value


def kelvin(temperature_c):
    return _finite("temperature", temperature_c) + constants.zero_Celsius


def resistor_noise(resistance_ohm, temperature_k):
    """Thermal noise of a resistor, 4kTR, in V^2/Hz."""
    return 4 * constants.k * _positive("temperature", temperature_k) * _positive("resistance", resistance_ohm)


def signal_power(amplitude_diff_peak_v, r_parallel_diff_ohm):
    """Carrier power in the tank, P_sig = V0^2/(2R), with V0 and R both differential."""
    return _positive("amplitude", amplitude_diff_peak_v) ** 2 / (2 * _positive("tank resistance", r_parallel_diff_ohm))


def leeson(f0, offset, amplitude_diff_peak, r_parallel_diff, q_loaded, noise_factor, temperature):
    """Phase noise in dBc/Hz, L = 10 log10[(2FkT/P_sig) (f0/(2 Q_L offset))^2].

    With P_sig = V0^2/(2R) this is Rael and Abidi's 10 log10[(4FkTR/V0^2) (w0/(2Q dw))^2], where V0 is the
    differential peak amplitude and R the differential parallel resistance of the tank.
    """
    power = signal_power(amplitude_diff_peak, r_parallel_diff)
    ratio = _positive("f0", f0) / (2 * _positive("loaded Q", q_loaded) * _positive("offset", offset))
    density = 2 * _positive("noise factor", noise_factor) * constants.k * _positive("temperature", temperature) / power
    return 10 * math.log10(density * ratio ** 2)


def pair_gamma(diff_noise_a2_per_hz, gm_s, temperature_k):
    """Channel noise coefficient of the pair, from its differential drain noise at balance.

    Each device's 4kT gamma gm reaches the differential port halved in current, so the two give 2kT gamma gm.
    """
    denominator = 2 * constants.k * _positive("temperature", temperature_k) * _positive("pair gm", gm_s)
    return _positive("pair noise", diff_noise_a2_per_hz) / denominator


def pair_term(gamma, tail_current_a, amplitude_diff_peak_v, r_parallel_diff_ohm):
    """Switching pair's share of the noise factor, 2 gamma I R/(pi V0).

    Rael and Abidi write 4 gamma I R/(pi V0) with R the resistance of one side, half the differential R used here,
    so that the term is gamma itself at the current-limited swing V0 = (2/pi) I R.
    """
    return (2 * _positive("gamma", gamma) * _positive("tail current", tail_current_a)
            * _positive("tank resistance", r_parallel_diff_ohm) / (math.pi * _positive("amplitude", amplitude_diff_peak_v)))


def tail_term(tail_noise_2f0_a2_per_hz, r_parallel_diff_ohm, temperature_k):
    """Tail's share of the noise factor from its noise at 2 f0, (2/9) gamma gm_tail R.

    The tail's own current noise density S = 4kT gamma gm_tail stands for gamma gm_tail. Rael and Abidi write
    (4/9) gamma gm_tail R with R the resistance of one side.
    """
    gamma_gm = _positive("tail noise at 2f0", tail_noise_2f0_a2_per_hz) / (4 * constants.k * _positive("temperature", temperature_k))
    return 2 / 9 * gamma_gm * _positive("tank resistance", r_parallel_diff_ohm)


def noise_factor(gamma, tail_current_a, amplitude_diff_peak_v, r_parallel_diff_ohm, tail_noise_2f0_a2_per_hz,
                 temperature_k, gate_share=0.0):
    """F = 1 + pair term (1 + gate share) + tail term, after Rael and Abidi.

    The tank counts 1, because R holds every loss of the tank. The gate resistance's noise reaches the drains as the
    channel noise does, so it scales the pair term by its share of the channel noise.
    """
    gate_share = _finite("gate share", gate_share)
    if gate_share < 0:
        raise ValueError(f"gate share must not be negative, got {gate_share!r}")
    pair = pair_term(gamma, tail_current_a, amplitude_diff_peak_v, r_parallel_diff_ohm)
    return 1 + pair * (1 + gate_share) + tail_term(tail_noise_2f0_a2_per_hz, r_parallel_diff_ohm, temperature_k)


def fm_term(kvco_hz_per_v, noise_v_per_rthz, offset):
    """Phase noise in dBc/Hz from a voltage noise on a tuning node, L = 10 log10[(Kvco v_n)^2/(2 offset^2)]."""
    deviation = _nonzero("Kvco", kvco_hz_per_v) * _positive("noise density", noise_v_per_rthz)
    return 10 * math.log10(deviation ** 2 / (2 * _positive("offset", offset) ** 2))


def am_to_fm_term(dfdi_hz_per_a, tail_noise_a_per_rthz, offset):
    """Phase noise in dBc/Hz from the tail current noise through df/dI_tail, in the form of fm_term."""
    deviation = _nonzero("df/dI_tail", dfdi_hz_per_a) * _positive("tail noise density", tail_noise_a_per_rthz)
    return 10 * math.log10(deviation ** 2 / (2 * _positive("offset", offset) ** 2))


def vtune_pin_sensitivity(kvco_hz_per_v, offset, transfer=1.0):
    """FM term of 1 nV/rtHz at the vtune pin, in dBc/Hz, with the feed's transfer to the tune node."""
    return fm_term(kvco_hz_per_v * _positive("feed transfer", transfer), NANOVOLT, offset)


def total_dbc(terms_dbc):
    """Sum of phase-noise terms in power, in dBc/Hz."""
    terms = np.array([_finite("phase-noise term", term) for term in terms_dbc])
    if terms.size == 0:
        raise ValueError("no phase-noise terms to sum")
    return float(10 * np.log10(np.sum(10 ** (terms / 10))))


# model inputs

@dataclass(frozen=True)
class NoisePoint:
    """What the model gives at one code and vtune."""
    code: int
    vtune: float
    f0_hz: float
    amplitude_side_peak_v: float
    r_parallel_diff_ohm: float
    q_loaded: float
    tail_current_a: float
    kvco_tune_hz_per_v: float
    kvco_gate_hz_per_v: float
    dfdi_tail_hz_per_a: float

    def __post_init__(self):
        if not isinstance(self.code, int) or not 0 <= self.code <= 15:
            raise ValueError(f"code must be an integer from 0 to 15, got {self.code!r}")
        if not 0.0 <= _finite("vtune", self.vtune) <= 1.98:
            raise ValueError(f"vtune must lie between 0 and 1.98 V, got {self.vtune!r}")
        for name in ("f0_hz", "amplitude_side_peak_v", "r_parallel_diff_ohm", "q_loaded", "tail_current_a"):
            _positive(name, getattr(self, name))
        for name in ("kvco_tune_hz_per_v", "kvco_gate_hz_per_v", "dfdi_tail_hz_per_a"):
            _nonzero(name, getattr(self, name))

    @property
    def amplitude_diff_peak_v(self):
        return 2 * self.amplitude_side_peak_v


# Made up for standalone runs: L_half 1.25 nH at Q 8 gives R_diff = 2 Q L_half w.
EXAMPLE = NoisePoint(code=7, vtune=1.2, f0_hz=2.44e9, amplitude_side_peak_v=0.45,
                     r_parallel_diff_ohm=2 * 8 * 1.25e-9 * 2 * math.pi * 2.44e9, q_loaded=8.0, tail_current_a=4.5e-3,
                     kvco_tune_hz_per_v=-465e6, kvco_gate_hz_per_v=450e6, dfdi_tail_hz_per_a=2e10)


# decks

MACRO_BODY = """
.include {root}/spice/vco_top.spice
.include {root}/tb/load/divider_input.spice
.param code={code} vtune={vtune}
.include {root}/tb/drive.spice

* enable through 1 kohm
Ven en_source 0 {{vdd}}
Ren en_source en 1k

* The bench's own 10 kohm tuning feed is shorted, so that only the macro's noise is counted.
Vtune_direct vtune vtune_source 0

* differential probe across the tank
Iprobe xdut.tankn xdut.tankp dc 0 ac 1

* common mode of the varactor gates
Egate_half gate_half 0 xdut.xvaractor.gatep 0 0.5
Egate_common gate_common gate_half xdut.xvaractor.gaten 0 0.5

.options sparse

* The enabled macro's operating point is an unstable equilibrium, but .noise is linear at each frequency,
* so the ratios between sources that inject at the tank hold.
.control
set num_threads=1
set filetype=binary
set sqrnoise
op

* inductor's own loss at the tank, as negr reads it
ac lin 1 {f0} {f0}
let vd = v(xdut.tankp) - v(xdut.tankn)
let rseries = @r.xdut.xtank.r1[resistance]
let pinductor = (mag(v(xdut.xtank.mid_p) - v(vdd))^2 + mag(v(vdd) - v(xdut.xtank.mid_n))^2)/rseries
let ginductor_s = pinductor/mag(vd)^2
print ginductor_s

* tank at f0 and 2 f0
alter @Iprobe[acmag] = 0
alter @Vtune_source[acmag] = 1
noise v(xdut.tankp, xdut.tankn) Vtune_source lin 1 {f0} {f0} 1
write tank_f0.raw
noise v(xdut.tankp, xdut.tankn) Vtune_source lin 1 {f2} {f2} 1
write tank_2f0.raw

* tune node and varactor gates at the offset
noise v(xdut.xvaractor.tune) Vtune_source lin 1 {offset} {offset} 1
write tune.raw
noise v(gate_common) Vtune_source lin 1 {offset} {offset} 1
write gate.raw
.endc
.end
"""

PAIR_BODY = """
.include {root}/spice/vco_pair.spice

* drains and gates at vdd, drain currents through 0 V sources
Vdd vdd 0 {{vdd}}
Vdp vdd tankp dc 0 ac 0
Vdn vdd tankn dc 0 ac 0
Vgp gatep vdd dc 0 ac 0.5
Vgn gaten vdd dc 0 ac 0.5 180

* noiseless tail at the model's current
Itail tail 0 {tail_current}
X1 tankp tankn gatep gaten tail 0 vco_pair

* half the difference of the drain currents, in volts
Hp sense_half 0 Vdp 0.5
Hn sense sense_half Vdn -0.5

.options sparse

.control
set num_threads=1
set filetype=binary
set sqrnoise
op

* transconductance of one device, 1 V across the gates
ac lin 1 {gm_hz} {gm_hz}
let pair_gm_s = abs(real(i(Vdp)))/0.5
print pair_gm_s

* differential drain noise at f0
noise v(sense) Vgp lin 1 {f0} {f0} 1
write pair_f0.raw
.endc
.end
"""

TAIL_BODY = """
.include {root}/spice/vco_tail.spice

* supply, reference and enable
Vdd vdd 0 {{vdd}}
Iref vdd iref 100u
Ven en 0 {{vdd}}

* band bits of the estimate's code
Vb0 b0 0 {{vdd*{bit0}}}
Vb1 b1 0 {{vdd*{bit1}}}
Vb2 b2 0 {{vdd*{bit2}}}
Vb3 b3 0 {{vdd*{bit3}}}

* hold the pair's source node, current read through a 0 V source
Vtail tail_hold 0 {tail_node}
Vsense tail_hold tail 0
Hsense sense 0 Vsense 1
X1 tail nbias iref en b0 b1 b2 b3 vdd 0 vco_tail

.options sparse

.control
set num_threads=1
set filetype=binary
set sqrnoise
op
let tail_current_a = i(Vsense)
print tail_current_a

* tail current noise at the offset and at 2 f0
alter @Vtail[acmag] = 1
noise v(sense) Vtail lin 1 {offset} {offset} 1
write tail_offset.raw
noise v(sense) Vtail lin 1 {f2} {f2} 1
write tail_2f0.raw
.endc
.end
"""


def standalone_session(corner_name="tt", schematic=False):
    """A session in build/leeson, on the extracted core unless schematic is set."""
    session = frequency_runs.standalone_session(corner_name, RUNS / ("schematic" if schematic else "extracted"))
    if not schematic:
        # the cells come first, so that vco_top's own includes of the drawn blocks are ignored as redefinitions
        cells = [ROOT / "build" / "merged" / f"{name}.spice" for name in DRAWN]
        missing = [str(path) for path in cells if not path.is_file()]
        if missing:
            raise FileNotFoundError(f"extracted cells are missing ({', '.join(missing)}); run make extract")
        session.netlist.write_text("* extracted core\n" + "".join(f".include {path}\n" for path in cells))
    return session


def noise_header_path(session):
    """Where the noise decks' copy of the session's header lies."""
    return Path(session.folder) / "noise_header.spice"


def sparse_header(session):
    """The session's header with KLU taken out of its option lines: the transient benches may run on KLU,
    but .noise runs on Sparse only."""
    path = noise_header_path(session)
    lines = [re.sub(r"(?i)\s+klu\b", "", line) if re.match(r"(?i)^\s*\.options?\b", line) else line
             for line in Path(session.header).read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    return path


def deck_text(session, title, body):
    return "\n".join([title, f".include {sparse_header(session)}", f".include {session.netlist}", body])


def _klu_lines(text):
    return [line for line in text.splitlines() if not line.lstrip().startswith("*") and re.search(r"\bklu\b", line, re.I)]


def run_deck(session, name, text):
    """Run one deck in the session's folder and return its log, after checking the solver and the temperature."""
    deck = session.folder / f"{name}.sp"
    deck.write_text(text)

    # KLU gives wrong .noise results, so no line of ours may turn it on
    for source in (deck, noise_header_path(session), session.netlist):
        found = _klu_lines(Path(source).read_text(errors="replace"))
        if found:
            raise RuntimeError(f"{source} turns on KLU, which breaks .noise: {found[0].strip()}")

    log = session.folder / f"{name}.log"
    with open(log, "w") as handle:
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=session.folder, stdout=handle,
                                  stderr=subprocess.STDOUT, timeout=600)
        except FileNotFoundError:
            raise RuntimeError("ngspice is not on PATH") from None
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if frequency_runs.ERROR_LINE.search(line)]
    if done.returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed in {deck}: {errors[:2] or f'exit code {done.returncode}'}")

    # every analysis must have used Sparse at the session's temperature
    solvers = re.findall(r"Using (.+?) as Direct Linear Solver", text)
    if not solvers or any(not solver.upper().startswith("SPARSE") for solver in solvers):
        raise RuntimeError(f"{log}: .noise needs the Sparse solver, the log names {sorted(set(solvers)) or 'none'}")
    temperatures = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
    if not temperatures or any(abs(value - session.temp) > 0.01 for value in temperatures):
        raise RuntimeError(f"{log}: simulated at {sorted(temperatures)} C, the session is at {session.temp:g} C")
    return text


def printed(log, name):
    """A figure that a deck printed as 'name = number'."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.M | re.I)
    if len(found) != 1:
        raise ValueError(f"the deck printed {name} {len(found)} times, once was expected")
    return _finite(name, found[0])


# contributions

ELEMENT = re.compile(r"^onoise[._]([a-z])\.(.+)$")


def contributions(waves):
    """Each element's noise at the output, keyed by its path, with its device letter: {path: (letter, V^2/Hz)}."""
    if "onoise_spectrum" not in waves:
        raise ValueError("the noise plot has no onoise_spectrum; was it written with pts_per_summary 1?")
    names = {name for name in waves if ELEMENT.match(name)}
    if not names:
        raise ValueError("the noise plot has no element contributions; was it written with pts_per_summary 1?")

    # a generator's vector is its element's name and one more field after '.' or '_'
    def generator(name):
        return any(name[:cut] in names and "." not in name[cut + 1:] for cut in range(len(name)) if name[cut] in "._")

    elements = {}
    for name in sorted(names):
        if generator(name):
            continue
        values = np.asarray(waves[name], dtype=float)
        if values.size != 1:
            raise ValueError(f"{name} holds {values.size} points, one frequency was expected")
        letter, path = ELEMENT.match(name).groups()
        elements[path] = (letter, float(values[0]))

    # the elements must add up to the output noise
    total = float(np.asarray(waves["onoise_spectrum"], dtype=float)[0])
    summed = sum(value for _, value in elements.values())
    if not total > 0 or abs(summed - total) > 1e-5 * total:
        raise ValueError(f"the elements add up to {summed:.6e} V^2/Hz against an output noise of {total:.6e}")
    return elements


MACRO_GROUPS = (
    ("pair channels", "xdut.xpair.", None),
    ("pair gate resistance", "xdut.rg", "r"),
    ("tail", "xdut.xtail.", None),
    ("bank switches", "xdut.xbank.", "m"),
    ("bank and varactor resistors", "xdut.xbank.", "r"),
    ("bank and varactor resistors", "xdut.xvaractor.", "r"),
    ("varactor devices", "xdut.xvaractor.", "m"),
    ("buffer", "xdut.xbuffer.", None),
    ("tank loss", "xdut.xtank.", "r"),
    ("tank wiring", "xdut.rwire_", "r"),
)
LOSS_GROUPS = ("tank loss", "tank wiring", "bank switches", "bank and varactor resistors", "varactor devices", "buffer")
GROUP_NAMES = tuple(dict.fromkeys(name for name, _, _ in MACRO_GROUPS))
BENCH = "bench"


def macro_group(path, letter):
    """The group of a macro element; the bench's own elements, outside xdut, form their own group."""
    if not path.startswith("xdut."):
        return BENCH
    for name, prefix, kind in MACRO_GROUPS:
        if path.startswith(prefix) and kind in (None, letter):
            return name
    raise ValueError(f"no noise group for macro element {letter}.{path}")


def grouped(elements):
    totals = dict.fromkeys(GROUP_NAMES + (BENCH,), 0.0)
    for path, (letter, value) in elements.items():
        totals[macro_group(path, letter)] += value
    return totals


def block_sum(elements, prefix="x1."):
    """Noise of one block's own elements in an auxiliary deck."""
    inside = [value for path, (_, value) in elements.items() if path.startswith(prefix)]
    if not inside:
        raise ValueError(f"no element under {prefix} made noise")
    return sum(inside)


def read_noise(session, name):
    return contributions(raw.read_raw(session.folder / name))


# noise runs

def noise_runs(session, point, offset=OFFSET_HZ):
    """The macro, pair and tail decks at one point, two at a time; their contributions and printed figures."""
    values = dict(root=ROOT, code=point.code, vtune=point.vtune, f0=point.f0_hz, f2=2 * point.f0_hz, offset=offset,
                  tail_current=point.tail_current_a, gm_hz=PAIR_GM_HZ, tail_node=TAIL_NODE_V,
                  **{f"bit{bit}": (point.code >> bit) & 1 for bit in range(4)})
    decks = {
        "macro": deck_text(session, "leeson: noise of the enabled macro", MACRO_BODY.format(**values)),
        "pair": deck_text(session, "leeson: pair channel noise on a noiseless tail", PAIR_BODY.format(**values)),
        "tail": deck_text(session, "leeson: tail current noise", TAIL_BODY.format(**values)),
    }
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=2) as pool:
        logs = dict(zip(decks, pool.map(lambda item: run_deck(session, *item), decks.items())))
    seconds = time.monotonic() - start

    return {
        "seconds": seconds,
        "ginductor_s": printed(logs["macro"], "ginductor_s"),
        "pair_gm_s": printed(logs["pair"], "pair_gm_s"),
        "tail_current_a": printed(logs["tail"], "tail_current_a"),
        "tank_f0": read_noise(session, "tank_f0.raw"),
        "tank_2f0": read_noise(session, "tank_2f0.raw"),
        "tune": read_noise(session, "tune.raw"),
        "gate": read_noise(session, "gate.raw"),
        "pair_f0": read_noise(session, "pair_f0.raw"),
        "tail_offset": read_noise(session, "tail_offset.raw"),
        "tail_2f0": read_noise(session, "tail_2f0.raw"),
        "pin_transfer": pin_transfer(raw.read_raw(session.folder / "tune.raw")),
    }


def macro_density(elements, name):
    """Noise density of a node from the macro's own elements, in V/rtHz."""
    own = sum(value for group, value in grouped(elements).items() if group != BENCH)
    return _positive(f"{name} noise", own) ** 0.5


def pin_transfer(waves):
    """Transfer from the vtune pin to the tune node, from a noise run's output and input-referred noise."""
    output = _positive("tune node noise", waves.vector("onoise_spectrum")[0])
    referred = _positive("input-referred tune noise", waves.vector("inoise_spectrum")[0])
    return (output / referred) ** 0.5


def evaluate(session, point, offset=OFFSET_HZ):
    """Each term of the phase noise at one offset, their total and the checks beside them, with the
    noise at the tank referred to the inductor's own loss."""
    temperature = kelvin(session.temp)
    runs = noise_runs(session, point, offset)

    # refer every group at the tank to the inductor's own loss
    tank = grouped(runs["tank_f0"])
    if not tank["tank loss"] > 0:
        raise ValueError("the tank's inductor loss made no noise at f0")
    shares = {group: value / tank["tank loss"] for group, value in tank.items()}
    tank_2f0 = grouped(runs["tank_2f0"])

    # check the model's R against the loss groups, since the inductor's noise at the tank is 4kT G_inductor
    losses = sum(shares[group] for group in LOSS_GROUPS)
    tank_noise_ratio = losses * runs["ginductor_s"] * point.r_parallel_diff_ohm

    # take gamma from the pair on a noiseless tail, and check it against the pair's noise in the macro
    pair_noise = block_sum(runs["pair_f0"])
    gamma = pair_gamma(pair_noise, runs["pair_gm_s"], temperature)
    pair_noise_check = shares["pair channels"] * 4 * constants.k * temperature * runs["ginductor_s"] / pair_noise
    gate_share = tank["pair gate resistance"] / _positive("pair channel noise", tank["pair channels"])

    # take the tail's current noise from the tail block alone
    tail_2f0 = block_sum(runs["tail_2f0"])
    tail_offset = block_sum(runs["tail_offset"]) ** 0.5
    factor = noise_factor(gamma, point.tail_current_a, point.amplitude_diff_peak_v, point.r_parallel_diff_ohm, tail_2f0,
                          temperature, gate_share)

    # sum the terms, once the feeds' res_high_po are seen to make noise
    _positive("res_high_po noise at the tune node", grouped(runs["tune"])["bank and varactor resistors"])
    tune = macro_density(runs["tune"], "tune node")
    gate = macro_density(runs["gate"], "varactor gate")
    terms = {
        "pn_thermal_dbc": leeson(point.f0_hz, offset, point.amplitude_diff_peak_v, point.r_parallel_diff_ohm,
                                 point.q_loaded, factor, temperature),
        "pn_tune_dbc": fm_term(point.kvco_tune_hz_per_v, tune, offset),
        "pn_gate_dbc": fm_term(point.kvco_gate_hz_per_v, gate, offset),
        "pn_am_fm_dbc": am_to_fm_term(point.dfdi_tail_hz_per_a, tail_offset, offset),
    }
    figures = {
        **terms,
        "pn_total_dbc": total_dbc(terms.values()),
        "vtune_pin_dbc_per_nv": vtune_pin_sensitivity(point.kvco_tune_hz_per_v, offset, runs["pin_transfer"]),
        "noise_factor": factor,
        "f_pair": pair_term(gamma, point.tail_current_a, point.amplitude_diff_peak_v, point.r_parallel_diff_ohm),
        "f_gate_share": gate_share,
        "f_tail": tail_term(tail_2f0, point.r_parallel_diff_ohm, temperature),
        "pair_gamma": gamma,
        "pair_gm_ms": runs["pair_gm_s"] * 1e3,
        "pair_noise_check": pair_noise_check,
        "tail_block_current_ma": runs["tail_current_a"] * 1e3,
        "tank_noise_ratio": tank_noise_ratio,
        "tail_share_2f0": tank_2f0["tail"] / _positive("tank loss noise at 2f0", tank_2f0["tank loss"]),
        "tail_noise_2f0_pa": tail_2f0 ** 0.5 * 1e12,
        "tail_noise_1mhz_pa": tail_offset * 1e12,
        "tune_noise_nv": tune * 1e9,
        "gate_noise_nv": gate * 1e9,
        "vtune_feed_transfer": runs["pin_transfer"],
        "noise_run_s": runs["seconds"],
    }
    return shares, figures


def estimate(session, point):
    """Phase noise at 1 MHz, each term and the total, printed as 'name = value' and returned."""
    shares, figures = evaluate(session, point)
    figures = {("pn_1mhz_dbc" if name == "pn_total_dbc" else name): value for name, value in figures.items()}
    report(point, shares, figures)
    return figures


def report(point, shares, figures):
    print(f"Leeson estimate at 1 MHz, code {point.code}, vtune {point.vtune:.2f} V: ngspice has no "
          "periodic noise analysis, so each term is an estimate from .noise at the DC point", flush=True)
    print("  noise at the tank at f0, against the inductor's own loss")
    for group in GROUP_NAMES:
        print(f"    {group:<28} {shares[group]:10.4f}")
    print(f"    {'bench, not counted':<28} {shares[BENCH]:10.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Leeson estimate with made-up model inputs at code 7 and 1.2 V")
    parser.add_argument("--corner", default="tt", help="lock corner (default tt)")
    parser.add_argument("--schematic", action="store_true", help="simulate the drawn blocks' schematics")
    options = parser.parse_args(arguments)

    # simulate at the example point
    session = standalone_session(options.corner, options.schematic)
    cells = "schematic" if options.schematic else "extracted core"
    print(f"noise runs at {options.corner} on the {cells}, in {session.folder}, with made-up model inputs", flush=True)
    estimate(session, EXAMPLE)


if __name__ == "__main__":
    sys.exit(main())
