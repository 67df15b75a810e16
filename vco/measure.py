"""Oscillator waveform measurements."""

import os
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

GROUND = ("0", "gnd")
MOS_MODELS = {"sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__pfet_01v8": "pfet"}
KIT_PREFIX = "sky130_fd_pr__"


class Waveforms(dict):
    """Vectors of one raw file, keyed 'time', 'v(node)' and 'i(source)' in lower case."""

    @property
    def time(self):
        return self.vector("time")

    def vector(self, name):
        try:
            return self[name.lower()]
        except KeyError:
            raise ValueError(f"the raw file has no vector {name.lower()}") from None

    def voltage(self, node):
        node = node.lower()
        if node in GROUND and f"v({node})" not in self:
            return np.zeros_like(self.time)
        return self.vector(f"v({node})")

    def current(self, source):
        return self.vector(f"i({source.lower()})")

    def voltages(self):
        return {name[2:-1]: values for name, values in self.items() if name.startswith("v(")}


def _vector_key(name, kind):
    name = name.lower()
    if kind == "time" or name == "time":
        return "time"
    if re.fullmatch(r"[vi]\(.+\)", name):
        return name
    if name.endswith("#branch"):
        return f"i({name[:-len('#branch')]})"
    if kind == "current":
        return f"i({name})"
    if kind == "voltage":
        return f"v({name})"
    return name


def read_raw(path):
    """Read the first plot of an ngspice binary raw file of real data."""
    path = Path(path)
    data = path.read_bytes()

    # split header and data
    marker = data.find(b"Binary:\n")
    if marker < 0:
        if b"\nValues:" in data:
            raise ValueError(f"{path}: ASCII raw file; write it with 'set filetype=binary'")
        raise ValueError(f"{path}: no 'Binary:' section, not an ngspice raw file or cut short")
    header = data[:marker].decode("latin-1").splitlines()
    body = data[marker + len(b"Binary:\n"):]

    # parse the header fields
    fields, variables, in_variables = {}, [], False
    for line in header:
        if in_variables and line[:1].isspace():
            words = line.split()
            if len(words) < 3:
                raise ValueError(f"{path}: unreadable variable line {line.strip()!r}")
            variables.append((int(words[0]), words[1], words[2].lower()))
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise ValueError(f"{path}: unreadable header line {line!r}")
        fields[key.strip().lower()] = value.strip()
        in_variables = key.strip().lower() == "variables"
    flags = fields.get("flags", "").lower().split()
    if "real" not in flags or "complex" in flags:
        raise ValueError(f"{path}: flags {fields.get('flags')!r}; only real data can be read")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: header lacks a valid 'No. Variables:' or 'No. Points:'") from None
    if points <= 0:
        raise ValueError(f"{path}: the plot has no points")
    if count <= 0 or [index for index, _, _ in variables] != list(range(count)):
        raise ValueError(f"{path}: {len(variables)} variables listed, header says {count}")

    # check the data size
    size = points * count * 8
    if len(body) < size:
        raise ValueError(f"{path}: truncated, {len(body)} bytes of data where {size} are needed")
    if len(body) > size and not body[size:].startswith(b"Title:"):
        raise ValueError(f"{path}: {len(body) - size} unexpected bytes after the data")
    table = np.frombuffer(body[:size], dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: the data contain nan or inf")

    # key the columns
    waveforms = Waveforms()
    for index, name, kind in variables:
        waveforms.setdefault(_vector_key(name, kind), table[:, index].copy())
    return waveforms


def crossing_time(time, signal, level, rising=True):
    """First time the signal crosses the level, linearly interpolated."""
    times = _crossings(np.asarray(time, float), np.asarray(signal, float) - level, rising)
    if not len(times):
        raise ValueError(f"the signal never {'rises' if rising else 'falls'} through {level:.4g}")
    return times[0]


def _crossing_indices(signal, rising=True):
    if rising:
        return np.flatnonzero((signal[:-1] < 0) & (signal[1:] >= 0))
    return np.flatnonzero((signal[:-1] > 0) & (signal[1:] <= 0))


def _crossings(time, signal, rising=True):
    index = _crossing_indices(signal, rising)
    before, after = signal[index], signal[index + 1]
    return time[index] + (time[index + 1] - time[index]) * before / (before - after)


def rising_crossings(time, signal):
    """Times of the rising zero crossings, linearly interpolated."""
    return _crossings(np.asarray(time, float), np.asarray(signal, float))


def frequency_ghz(time, diff, cycles=20, floor=0.01):
    """Mean frequency over the last cycles, from rising zero crossings."""
    crossings = rising_crossings(time, diff)
    if len(crossings) < cycles + 1:
        raise ValueError(f"{len(crossings)} rising crossings, {cycles + 1} needed for the frequency")

    # refuse crossings of a dead oscillator's numerical noise
    window = np.asarray(time) >= crossings[-1 - cycles]
    swing = np.ptp(np.asarray(diff, float)[window])
    if swing < floor:
        raise ValueError(f"{swing * 1e3:.3g} mV peak-to-peak over the last {cycles} cycles, so there is no oscillation to time")
    return cycles / (crossings[-1] - crossings[-1 - cycles]) * 1e-9


def _extreme(time, signal, index, sign):
    """Sample extreme refined by a parabola through its neighbours."""
    value = signal[index]
    if index == 0 or index == len(signal) - 1:
        return value
    left, right = time[index] - time[index - 1], time[index + 1] - time[index]
    slope_left = (signal[index] - signal[index - 1]) / left
    slope_right = (signal[index + 1] - signal[index]) / right
    curve = (slope_right - slope_left) / (left + right)
    if sign * curve >= 0:
        return value
    slope = (slope_left * right + slope_right * left) / (left + right)
    if abs(slope / (2 * curve)) > max(left, right):
        return value
    return value - slope * slope / (4 * curve)


def _cycles(time, signal):
    """Middle time, peak and trough of every cycle between rising zero crossings."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.shape != signal.shape:
        raise ValueError("time and signal differ in length")
    edges = _crossing_indices(signal)
    crossings = _crossings(time, signal)
    middles, peaks, troughs = [], [], []
    for k in range(len(edges) - 1):
        first, last = edges[k] + 1, edges[k + 1] + 1
        segment = signal[first:last]
        peaks.append(_extreme(time, signal, first + int(np.argmax(segment)), 1))
        troughs.append(_extreme(time, signal, first + int(np.argmin(segment)), -1))
        middles.append(0.5 * (crossings[k] + crossings[k + 1]))
    return np.array(middles), np.array(peaks), np.array(troughs)


def envelope(time, diff):
    """Half peak-to-peak of every cycle, at the cycle's middle."""
    middles, peaks, troughs = _cycles(time, diff)
    return middles, 0.5 * (peaks - troughs)


def t90_ns(time, diff, t_enable, final_window=20e-9, floor=0.1):
    """Time from enable until the envelope stays at 90% of its final value."""
    times, amplitudes = envelope(time, diff)
    final = amplitudes[times >= time[-1] - final_window]
    if not len(final) or final.mean() < floor:
        level = final.mean() if len(final) else 0.0
        raise ValueError(f"final envelope {level * 1e3:.1f} mV is below {floor * 1e3:.0f} mV, the oscillator did not start")

    # find the last cycle below 90%
    threshold = 0.9 * final.mean()
    below = np.flatnonzero(amplitudes < threshold)
    if not len(below):
        raise ValueError("the envelope is never below 90% of its final value, the start was not recorded")
    k = below[-1]
    if k == len(amplitudes) - 1:
        raise ValueError("the envelope is below 90% of its final value at the end of the run")

    # interpolate between that cycle and the next
    fraction = (threshold - amplitudes[k]) / (amplitudes[k + 1] - amplitudes[k])
    settled = times[k] + fraction * (times[k + 1] - times[k])
    if settled < t_enable:
        raise ValueError("the envelope settled before enable")
    return (settled - t_enable) * 1e9


def buffer_vpp(time, diff, cycles=20):
    """Smallest peak-to-peak of the last cycles."""
    _, peaks, troughs = _cycles(time, diff)
    if len(peaks) < cycles:
        raise ValueError(f"{len(peaks)} whole cycles, {cycles} needed for the swing")
    return float(np.min(peaks[-cycles:] - troughs[-cycles:]))


def _window(time, window):
    time = np.asarray(time, float)
    start = time[-1] - window
    if start < time[0]:
        raise ValueError(f"the run lasts {(time[-1] - time[0]) * 1e9:.1f} ns, shorter than the {window * 1e9:.1f} ns window")
    return time, start


def mean_current_ma(time, current, window=20e-9, reference=100e-6):
    """Mean supply current over the last window plus the reference, in mA."""
    time, start = _window(time, window)
    current = np.asarray(current, float)
    if current.shape != time.shape:
        raise ValueError("time and current differ in length")

    # integrate from the interpolated window start, because the steps are uneven
    inside = time > start
    times = np.concatenate(([start], time[inside]))
    values = np.concatenate(([np.interp(start, time, current)], current[inside]))
    mean = np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2 / window

    # The current is ngspice's i(vdd) of a source from vdd to ground, which is
    # negative while the source supplies the circuit.
    if mean >= 0:
        raise ValueError(f"mean supply source current is {mean * 1e3:+.4f} mA; it must be negative while vdd supplies the circuit")
    return (-mean + reference) * 1e3


class Device(NamedTuple):
    name: str
    kind: str
    gate: str
    drain: str
    source: str
    bulk: str
    include_gb: bool


def oxide_v(devices, voltages, time, window=20e-9):
    """Largest gate-oxide voltage over the last window, rounded to 1 mV, and its device."""
    time, start = _window(time, window)
    inside = time >= start

    def node_voltage(node):
        if node in voltages:
            values = np.asarray(voltages[node], float)
            if values.shape != time.shape:
                raise ValueError(f"node {node} has {values.size} points, the time axis {time.size}")
            return values[inside]
        if node.lower() in GROUND:
            return np.zeros(np.count_nonzero(inside))
        raise ValueError(f"no voltage for node {node}")

    worst, worst_device = None, None
    for name, _, gate, drain, source, bulk, include_gb in devices:
        gate_voltage = node_voltage(gate)
        terminals = [drain, source] + ([bulk] if include_gb else [])
        stress = max(float(np.max(np.abs(gate_voltage - node_voltage(node)))) for node in terminals)
        if worst is None or stress > worst:
            worst, worst_device = stress, name
    if worst is None:
        raise ValueError("no MOS devices to check")
    return round(worst, 3), worst_device


# SPICE flattening

def _logical_lines(path, titled, search, seen):
    path = Path(path)
    if path.resolve() in seen:
        raise ValueError(f"{path} includes itself")
    seen = seen | {path.resolve()}
    lines = path.read_text(errors="replace").splitlines()
    if titled:
        lines = lines[1:]

    # join continuations, drop comments
    joined = []
    for number, line in enumerate(lines, 2 if titled else 1):
        line = re.split(r";|\s\$", line, maxsplit=1)[0].rstrip()
        stripped = line.lstrip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise ValueError(f"{path}:{number}: continuation with no card before it")
            joined[-1][1] += " " + stripped[1:]
            continue
        joined.append([number, stripped])

    kit_root = os.environ.get("PDK_ROOT")
    skipping = None
    for number, line in joined:
        word = line.split()[0].lower()
        if skipping:
            if word == skipping:
                skipping = None
            continue
        if word == ".control":
            skipping = ".endc"
        elif word == ".end":
            return
        elif word in (".include", ".inc"):
            name = line.split(None, 1)[1].strip().strip("\"'")
            target = next((folder / name for folder in (path.parent, *search) if (folder / name).is_file()), None)
            if target is None:
                raise ValueError(f"{path}:{number}: included file {name} not found")
            # Skip the kit's model files: kit devices are leaves here.
            if kit_root and Path(target).resolve().is_relative_to(Path(kit_root).resolve()):
                continue
            yield from _logical_lines(target, False, search, seen)
        elif word == ".lib":
            if len(line.split()) == 2:
                skipping = ".endl"
        else:
            yield path, number, line


def _words(line):
    line = re.sub(r"\{[^}]*\}|'[^']*'", lambda match: re.sub(r"\s+", "", match[0]), line.lower())
    return re.sub(r"\s*=\s*", "=", line).split()


def _positional(words):
    nodes = []
    for word in words[1:]:
        if word == "params:":
            break
        if "=" not in word:
            nodes.append(word)
    return nodes


BANK_SWITCH_CELL = "vco_bank_unit"


def switch_or_varactor(device, cell):
    """Devices whose gate-to-bulk voltage also counts: varactors, whose drain and source are one
    node, and the switches of the bank's units."""
    return device.drain == device.source or cell == BANK_SWITCH_CELL


def mos_devices(netlist_paths, top_instances=None, include_gb=switch_or_varactor):
    """Every 1.8 V MOS of a deck, flattened with ngspice's hierarchical node names.

    The first path is the deck, whose first line is its title; further paths are
    libraries. top_instances limits the top level to the named instances.
    """
    search = (Path.cwd(),)
    definitions, top, globals_ = {}, [], set(GROUND)

    # collect subcircuits and top-level cards
    for index, path in enumerate(netlist_paths):
        current = None
        for source, number, line in _logical_lines(path, index == 0, search, frozenset()):
            words = _words(line)
            where = f"{source}:{number}"
            if words[0] == ".subckt":
                if current is not None:
                    raise ValueError(f"{where}: nested .subckt is not supported")
                if len(words) < 2:
                    raise ValueError(f"{where}: .subckt without a name")
                current = (words[1], _positional(words[1:]), [])
            elif words[0] == ".ends":
                if current is None:
                    raise ValueError(f"{where}: .ends without .subckt")
                # ngspice keeps a subcircuit's first definition
                definitions.setdefault(current[0], current[1:])
                current = None
            elif words[0] == ".global":
                globals_.update(words[1:])
            elif words[0][0] in "xm":
                (current[2] if current else top).append((where, words))
        if current is not None:
            raise ValueError(f"{path}: .subckt {current[0]} has no .ends")

    # restrict the top level
    if top_instances is not None:
        wanted = {name.lower() for name in top_instances}
        missing = wanted - {words[0] for _, words in top}
        if missing:
            raise ValueError(f"top-level instance(s) {', '.join(sorted(missing))} not found")
        top = [(where, words) for where, words in top if words[0] in wanted]

    devices = []

    def expand(cards, prefix, ports, cell, stack):
        def outer(node):
            if node in globals_:
                return node
            return ports.get(node, prefix + node)

        for where, words in cards:
            nodes = _positional(words)
            name = prefix + words[0]
            if words[0][0] == "m":
                if len(nodes) < 5 or nodes[4] not in MOS_MODELS:
                    raise ValueError(f"{where}: MOS {words[0]} with a model other than {' or '.join(MOS_MODELS)}")
                model, nodes = nodes[4], nodes[:4]
            else:
                model, nodes = nodes[-1], nodes[:-1]

            # record a leaf device
            if model in MOS_MODELS:
                if len(nodes) != 4:
                    raise ValueError(f"{where}: {words[0]} has {len(nodes)} nodes, a MOS needs 4")
                drain, gate, source, bulk = map(outer, nodes)
                device = Device(name, MOS_MODELS[model], gate, drain, source, bulk, False)
                devices.append(device._replace(include_gb=bool(include_gb(device, cell))))
                continue
            if model.startswith(KIT_PREFIX):
                continue

            # descend into a subcircuit
            if model not in definitions:
                raise ValueError(f"{where}: subcircuit {model} of {words[0]} is not defined")
            if model in stack:
                raise ValueError(f"{where}: subcircuit {model} instantiates itself")
            inner_ports, inner_cards = definitions[model]
            if len(nodes) != len(inner_ports):
                raise ValueError(f"{where}: {words[0]} has {len(nodes)} nodes, {model} has {len(inner_ports)} ports")
            mapping = dict(zip(inner_ports, map(outer, nodes)))
            expand(inner_cards, name + ".", mapping, model, stack | {model})

    expand(top, "", {}, "", frozenset())
    return devices


# command line

def _tank_node(waves, name):
    """A node of the bench, or the one node of that name inside the macro."""
    if f"v({name})" in waves:
        return waves.voltage(name)
    matches = [key for key in waves if key.startswith("v(") and key.endswith(f".{name})")]
    if len(matches) != 1:
        raise ValueError(f"the raw file has {len(matches) or 'no'} vectors for node {name}")
    return waves[matches[0]]


def osc_figures(folder):
    """Figures of the osc bench, each a value or the error that prevented it."""
    folder = Path(folder)
    waves = read_raw(folder / "osc.raw")
    time = waves.time

    def start_time():
        enable = waves.voltage("en")
        t_enable = crossing_time(time, enable, np.max(enable) / 2)
        return t90_ns(time, _tank_node(waves, "tankp") - _tank_node(waves, "tankn"), t_enable)

    def output():
        return _tank_node(waves, "outp") - _tank_node(waves, "outn")

    def oxide():
        return oxide_v(mos_devices([folder / "run.sp"]), waves.voltages(), time)

    steps = {
        "t90_ns": start_time,
        "freq_ghz": lambda: frequency_ghz(time, output()),
        "buffer_vpp": lambda: buffer_vpp(time, output()),
        "idd_ma": lambda: mean_current_ma(time, waves.current("vdd")),
        "oxide_v": oxide,
    }
    figures = {}
    for name, step in steps.items():
        try:
            figures[name] = step()
        except (ValueError, OSError) as error:
            figures[name] = error
    return figures


def main(arguments):
    if len(arguments) != 2 or arguments[0] != "osc":
        print("usage: python3 -m vco.measure osc RUNDIR", file=sys.stderr)
        return 2
    try:
        figures = osc_figures(arguments[1])
    except (ValueError, OSError) as error:
        print(f"error: osc: {error}")
        return 1

    # print figures, then failures
    formats = {"t90_ns": "{:.3f}", "freq_ghz": "{:.6f}", "buffer_vpp": "{:.4f}", "idd_ma": "{:.4f}", "oxide_v": "{:.3f}"}
    failed = False
    for name, value in figures.items():
        if isinstance(value, Exception):
            continue
        if name == "oxide_v":
            value, device = value
            print(f"* oxide worst at {device}")
        print(f"{name} = {formats[name].format(value)}")
    for name, value in figures.items():
        if isinstance(value, Exception):
            print(f"error: {name}: {value}")
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
