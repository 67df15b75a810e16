"""Oscillator waveform measurements."""

import functools
import sys
from pathlib import Path

import numpy as np

from vco.netlist import GROUND, mos_devices
from vco.raw import read_raw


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


def mean_current_ma(time, current, window=20e-9):
    """Mean supply current over the last window, in mA.

    The bench's reference current source hangs from vdd, so the supply source already carries it.
    """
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
    return -mean * 1e3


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


def varactors(devices):
    """The pfet varactors of a device list, each with its drain and source on one node."""
    return [device for device in devices if "pfet" in device[1] and device[3] == device[4]]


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

    # The node file holds every node for the oxide figures alone, so it is removed once read.
    @functools.cache
    def oxides():
        nodes = folder / "osc_nodes.raw"
        try:
            every = read_raw(nodes)
            devices = mos_devices([folder / "run.sp"])
            return (oxide_v(devices, every.voltages(), every.time),
                    oxide_v(varactors(devices), every.voltages(), every.time))
        finally:
            nodes.unlink(missing_ok=True)

    steps = {
        "t90_ns": start_time,
        "freq_ghz": lambda: frequency_ghz(time, output()),
        "buffer_vpp": lambda: buffer_vpp(time, output()),
        "idd_ma": lambda: mean_current_ma(time, waves.current("vdd")),
        "oxide_v": lambda: oxides()[0],
        "varactor_oxide_v": lambda: oxides()[1],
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
    formats = {"t90_ns": "{:.3f}", "freq_ghz": "{:.6f}", "buffer_vpp": "{:.4f}", "idd_ma": "{:.4f}", "oxide_v": "{:.3f}",
               "varactor_oxide_v": "{:.3f}"}
    failed = False
    for name, value in figures.items():
        if isinstance(value, Exception):
            continue
        if name == "oxide_v":
            value, device = value
            print(f"* oxide worst at {device}")
        if name == "varactor_oxide_v":
            value, device = value
            print(f"* varactor oxide worst at {device}")
        print(f"{name} = {formats[name].format(value)}")
    for name, value in figures.items():
        if isinstance(value, Exception):
            print(f"error: {name}: {value}")
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
