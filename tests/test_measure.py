"""Waveform measurement tests."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from vco import measure, netlist, raw

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FREQUENCY = 2.44e9


def uneven_time(stop, low=2e-12, high=8e-12, seed=1):
    steps = np.random.default_rng(seed).uniform(low, high, int(stop / low) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def growth(time, kick=10e-9, start=1e-3, final=0.8, tau=5e-9):
    """Van der Pol amplitude from a kick, and its 90% time."""
    ratio = (final / start) ** 2 - 1
    later = np.clip(time - kick, 0, None)
    amplitude = final / np.sqrt(1 + ratio * np.exp(-2 * later / tau))
    amplitude[time < kick] = 0.0
    return amplitude, kick + tau / 2 * np.log(ratio / (1 / 0.81 - 1))


def write_raw(path, vectors, flags="real", points=None):
    """Binary raw file as ngspice writes it, from (name, kind, values)."""
    length = len(vectors[0][2])
    lines = ["Title: * test deck", "Date: none", "Command: ngspice-45", "Plotname: Transient Analysis",
             f"Flags: {flags}", f"No. Variables: {len(vectors)}", f"No. Points: {length if points is None else points}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind, _) in enumerate(vectors)]
    table = np.column_stack([np.asarray(values, float) for _, _, values in vectors])
    Path(path).write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())


# raw reader

def test_raw_round_trip(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_raw(tmp_path / "a.raw", [("time", "time", time), ("v(tankp)", "voltage", time * 2), ("TANKN", "voltage", -time),
                                   ("xdut.xpair.tail", "voltage", time + 1), ("i(vdd)", "current", -time),
                                   ("vtune#branch", "current", time * 3)])
    waves = raw.read_raw(tmp_path / "a.raw")
    print("vectors:", sorted(waves))
    assert np.array_equal(waves.time, time)
    assert np.array_equal(waves.voltage("tankp"), time * 2)
    assert np.array_equal(waves.voltage("tankn"), -time)
    assert np.array_equal(waves.voltage("xdut.xpair.tail"), time + 1)
    assert np.array_equal(waves.current("vdd"), -time)
    assert np.array_equal(waves.current("Vtune"), time * 3)
    assert np.array_equal(waves.voltage("0"), np.zeros(11))
    with pytest.raises(ValueError, match="outp"):
        waves.voltage("outp")


@pytest.mark.parametrize("damage", ["truncated", "complex", "no points", "ascii", "trailing", "nan", "short header"])
def test_raw_damaged_fails(tmp_path, damage):
    time = np.linspace(0, 1e-9, 11)
    values = time.copy()
    if damage == "nan":
        values[4] = np.nan
    vectors = [("time", "time", time), ("v(a)", "voltage", values)]
    path = tmp_path / "bad.raw"
    write_raw(path, vectors, flags="complex" if damage == "complex" else "real", points=0 if damage == "no points" else None)
    data = path.read_bytes()
    if damage == "truncated":
        path.write_bytes(data[:-8])
    elif damage == "ascii":
        path.write_bytes(data.replace(b"Binary:", b"Values:"))
    elif damage == "trailing":
        path.write_bytes(data + b"\x00" * 5)
    elif damage == "short header":
        path.write_bytes(data.replace(b"No. Variables: 2", b"No. Variables: 3"))
    print("damage:", damage)
    with pytest.raises(ValueError):
        raw.read_raw(path)


def test_raw_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        raw.read_raw(tmp_path / "absent.raw")


def test_raw_from_ngspice(tmp_path):
    # An RC step gives a known answer and ngspice's own vector names.
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "rc.sp").write_text("""rc step
Vin in 0 pulse(0 1 0 1p 1p 1 2)
R1 in out 1k
C1 out 0 1p
xsub out 0 load
.subckt load a b
R2 a mid 1meg
R3 mid b 1meg
.ends
.control
set filetype=binary
tran 1p 3n
write rc.raw v(out) i(vin) xsub.mid in
.endc
.end
""")
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    subprocess.run([ngspice, "-b", "rc.sp"], cwd=tmp_path, capture_output=True, timeout=60, check=True)
    waves = raw.read_raw(tmp_path / "rc.raw")
    print("ngspice vectors:", sorted(waves))
    time, out = waves.time, waves.voltage("out")
    tau = 1e3 * 1e-12 * 2e6 / (2e6 + 1e3)
    expected = 2e6 / (2e6 + 1e3) * (1 - np.exp(-time / tau))
    late = time > 0.5e-9
    assert np.max(np.abs(out[late] - expected[late])) < 0.01
    assert np.all(waves.current("vin")[late] < 0)
    assert np.allclose(waves.voltage("xsub.mid"), out / 2, rtol=1e-3, atol=1e-6)
    assert np.allclose(waves.voltage("in")[late], 1)


# frequency

def test_frequency_of_growing_offset_sine():
    time = uneven_time(250e-9)
    amplitude, _ = growth(time)
    diff = 0.02 + amplitude * np.sin(2 * np.pi * FREQUENCY * time)
    frequency = measure.frequency_ghz(time, diff)
    print(f"frequency {frequency:.6f} GHz")
    assert abs(frequency / 2.44 - 1) < 1e-4


def test_frequency_half_rate_reads_half():
    time = uneven_time(60e-9)
    frequency = measure.frequency_ghz(time, 0.4 * np.sin(2 * np.pi * FREQUENCY / 2 * time))
    print(f"frequency {frequency:.6f} GHz")
    assert abs(frequency / 1.22 - 1) < 1e-4


def test_frequency_refuses_noise_of_a_dead_oscillator():
    time = uneven_time(30e-9)
    with pytest.raises(ValueError, match="no oscillation"):
        measure.frequency_ghz(time, 1e-4 * np.sin(2 * np.pi * FREQUENCY * time))


def test_frequency_needs_21_crossings():
    time = uneven_time(20.2 / FREQUENCY)
    with pytest.raises(ValueError, match="21"):
        measure.frequency_ghz(time, np.sin(2 * np.pi * FREQUENCY * time))


def test_rising_crossings_are_rising():
    time = np.linspace(0, 1, 1001)
    crossings = measure.rising_crossings(time, np.sin(2 * np.pi * 3 * time + 0.1))
    expected = (np.arange(1, 4) - 0.1 / (2 * np.pi)) / 3
    assert np.allclose(crossings, expected, atol=1e-5)
    assert np.isclose(measure.crossing_time(time, time * 2, 0.9), 0.45)


# start-up time

def test_t90_of_known_growth():
    time = uneven_time(250e-9)
    amplitude, known = growth(time)
    diff = amplitude * np.sin(2 * np.pi * FREQUENCY * time)
    result = measure.t90_ns(time, diff, 0.0)
    print(f"t90 {result:.3f} ns, known {known * 1e9:.3f} ns")
    assert abs(result - known * 1e9) < 1.0
    shifted = measure.t90_ns(time, diff, 3e-9)
    assert shifted == pytest.approx(result - 3.0, abs=1e-9)


@pytest.mark.parametrize("case", ["decaying", "flat", "small"])
def test_t90_fails_without_start(case):
    time = uneven_time(250e-9)
    if case == "decaying":
        diff = 1e-3 * np.exp(-time / 5e-9) * np.sin(2 * np.pi * FREQUENCY * time)
    elif case == "flat":
        diff = np.zeros_like(time)
    else:
        diff = 0.05 * np.sin(2 * np.pi * FREQUENCY * time)
    print("non-start case:", case)
    with pytest.raises(ValueError, match="did not start"):
        measure.t90_ns(time, diff, 0.0)


def test_envelope_of_steady_sine():
    time = uneven_time(10e-9)
    times, amplitudes = measure.envelope(time, 0.1 + 0.3 * np.sin(2 * np.pi * FREQUENCY * time))
    assert len(times) == 23
    assert np.allclose(amplitudes, 0.3, rtol=1e-4)


# buffer swing

@pytest.mark.parametrize("first, second", [(0.5, 0.4), (0.4, 0.5)])
def test_buffer_vpp_picks_smallest_cycle(first, second):
    period = 1 / FREQUENCY
    time = uneven_time(40.5 * period)
    amplitude = np.where(time < 30 * period, first, second)
    vpp = measure.buffer_vpp(time, amplitude * np.sin(2 * np.pi * FREQUENCY * time))
    print(f"halves {first} and {second}: vpp {vpp:.5f}")
    assert vpp == pytest.approx(0.8, abs=1e-3)


def test_buffer_vpp_ignores_cycles_before_the_last_20():
    period = 1 / FREQUENCY
    time = uneven_time(40.5 * period)
    amplitude = np.where(time < 15 * period, 0.1, 0.45)
    assert measure.buffer_vpp(time, amplitude * np.sin(2 * np.pi * FREQUENCY * time)) == pytest.approx(0.9, abs=1e-3)


# supply current

def current_case():
    """Supply current ramping in the last 20 ns on steps that bunch up early in the window."""
    time = np.concatenate((np.linspace(0, 80e-9, 4001)[:-1], np.linspace(80e-9, 85e-9, 5001)[:-1], np.linspace(85e-9, 100e-9, 1501)))
    omega = 2 * np.pi * FREQUENCY
    supply = 4e-3 + 2e-3 * (time - 80e-9) / 20e-9 + 1e-3 * np.sin(omega * time)
    supply[time < 80e-9] = 1e-3
    ripple = 1e-3 * (np.cos(omega * 80e-9) - np.cos(omega * 100e-9)) / omega / 20e-9
    return time, -supply, (5e-3 + ripple) * 1e3


def test_mean_current_trapezoid_on_uneven_steps():
    time, current, expected = current_case()
    result = measure.mean_current_ma(time, current)
    naive = -np.mean(current[time >= 80e-9]) * 1e3
    print(f"idd {result:.5f} mA, expected {expected:.5f}, plain sample mean {naive:.5f}")
    assert result == pytest.approx(expected, rel=1e-4)
    assert abs(naive / expected - 1) > 0.05


def test_mean_current_wrong_sign_fails():
    time, current, _ = current_case()
    with pytest.raises(ValueError, match="negative"):
        measure.mean_current_ma(time, -current)


def test_mean_current_short_run_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError, match="shorter"):
        measure.mean_current_ma(time, -np.ones_like(time))


# oxide stress

def oxide_case(stress_a, stress_b):
    time = np.linspace(0, 40e-9, 4001)
    wave = np.sin(2 * np.pi * FREQUENCY * time)
    voltages = {
        "ga": 1.0 + (stress_a - 1.0) * wave,
        "da": np.full_like(time, 0.8),
        "gb": np.full_like(time, 0.2),
        "db": 0.2 + stress_b * wave,
    }
    # an early spike outside the last 20 ns
    voltages["ga"][time < 5e-9] = 3.0
    devices = [("xa", "nfet", "ga", "da", "0", "0", False), ("xb", "nfet", "gb", "db", "gb", "0", False)]
    return time, voltages, devices


@pytest.mark.parametrize("stress_a, stress_b, worst", [(1.5, 1.7, "xb"), (1.7, 1.5, "xa")])
def test_oxide_picks_worst_in_both_orders(stress_a, stress_b, worst):
    time, voltages, devices = oxide_case(stress_a, stress_b)
    for order in (devices, devices[::-1]):
        value, name = measure.oxide_v(order, voltages, time)
        print(f"stress {stress_a}/{stress_b}: {value:.3f} V at {name}")
        assert (value, name) == (1.7, worst)


def test_oxide_gate_to_bulk_only_where_asked():
    time = np.linspace(0, 40e-9, 401)
    voltages = {"gv": np.full_like(time, 0.3), "vt": np.full_like(time, 1.2), "vdd": np.full_like(time, 1.98)}
    varactor = ("xvar", "pfet", "gv", "vt", "vt", "vdd")
    assert measure.oxide_v([varactor + (True,)], voltages, time) == (1.68, "xvar")
    assert measure.oxide_v([varactor + (False,)], voltages, time) == (0.9, "xvar")


def test_oxide_held_gate_reads_limit():
    time = np.linspace(0, 40e-9, 4001)
    voltages = {"vdd": 1.98 + 3e-6 * np.sin(2 * np.pi * FREQUENCY * time)}
    value, name = measure.oxide_v([("xen", "nfet", "vdd", "0", "gnd", "0", True)], voltages, time)
    print(f"held gate: {value:.3f} V")
    assert f"{value:.3f}" == "1.980"
    assert value <= 1.98


def test_oxide_missing_node_fails():
    time, voltages, devices = oxide_case(1.5, 1.7)
    del voltages["db"]
    with pytest.raises(ValueError, match="db"):
        measure.oxide_v(devices, voltages, time)


# netlist flattening

def test_flatten_two_level_case():
    devices = netlist.mos_devices([CASES / "flatten_deck.sp"])
    for device in devices:
        print(device)
    assert set(devices) == {
        netlist.Device("xdut.xpair.xm1", "nfet", "tankn", "tankp", "xdut.tail", "0", False),
        netlist.Device("xdut.xpair.xm2", "nfet", "tankp", "tankn", "xdut.tail", "0", False),
        netlist.Device("xdut.xmtail", "nfet", "en", "xdut.tail", "0", "0", False),
        netlist.Device("xdut.xvar", "pfet", "xdut.gate", "vtune", "vtune", "vdd", True),
    }
    assert len(devices) == 4


def test_flatten_selects_top_instances_and_predicate():
    devices = netlist.mos_devices([CASES / "flatten_deck.sp"], ["XDUT"], include_gb=lambda device, cell: cell == "pair")
    assert {device.name for device in devices if device.include_gb} == {"xdut.xpair.xm1", "xdut.xpair.xm2"}
    with pytest.raises(ValueError, match="xnone"):
        netlist.mos_devices([CASES / "flatten_deck.sp"], ["xnone"])


@pytest.mark.parametrize("fault", ["missing include", "undefined cell", "port count", "unknown mos model"])
def test_flatten_bad_netlist_fails(tmp_path, fault):
    cells = (CASES / "flatten_cells.spice").read_text()
    deck = (CASES / "flatten_deck.sp").read_text()
    if fault == "missing include":
        deck = deck.replace("flatten_cells.spice", "absent.spice")
    elif fault == "undefined cell":
        cells = cells.replace("tail vss pair", "tail vss pair_unknown")
    elif fault == "port count":
        cells = cells.replace("tail vss pair", "vss pair")
    else:
        cells += "\n.subckt extra a\nM1 a a a a nch w=1 l=1\n.ends\n"
        deck = deck.replace("* macro", "* macro\nxextra vdd extra")
    (tmp_path / "flatten_cells.spice").write_text(cells)
    (tmp_path / "deck.sp").write_text(deck)
    print("netlist fault:", fault)
    with pytest.raises(ValueError):
        netlist.mos_devices([tmp_path / "deck.sp"])


# command line

def osc_run(folder, start=True):
    """Run folder with a synthetic oscillator that matches the flattening case."""
    folder.mkdir()
    (folder / "cells.spice").write_text((CASES / "flatten_cells.spice").read_text())
    (folder / "run.sp").write_text((CASES / "flatten_deck.sp").read_text().replace("flatten_cells.spice", "cells.spice"))
    time = uneven_time(250e-9)
    amplitude, known = growth(time) if start else (1e-3 * np.exp(-time / 5e-9), None)
    wave = amplitude * np.sin(2 * np.pi * FREQUENCY * time)
    enable = np.clip(time / 100e-12, 0, 1) * 1.8
    vectors = [("time", "time", time), ("v(en)", "voltage", enable), ("v(vdd)", "voltage", np.full_like(time, 1.8)),
               ("v(xdut.tankp)", "voltage", 1.8 + wave / 2), ("v(xdut.tankn)", "voltage", 1.8 - wave / 2),
               ("v(tankp)", "voltage", 1.8 + wave / 2), ("v(tankn)", "voltage", 1.8 - wave / 2),
               ("v(outp)", "voltage", 1.0 + wave / 4), ("v(outn)", "voltage", 1.0 - wave / 4),
               ("v(xdut.tail)", "voltage", np.full_like(time, 0.6)), ("v(xdut.gate)", "voltage", np.full_like(time, 0.3)),
               ("v(vtune)", "voltage", np.full_like(time, 0.9)), ("i(vdd)", "current", np.full_like(time, -5e-3))]
    write_raw(folder / "osc.raw", vectors)
    write_raw(folder / "osc_nodes.raw", vectors)
    return known


def run_cli(folder):
    done = subprocess.run([sys.executable, "-m", "vco.measure", "osc", str(folder)], cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(done.stdout, done.stderr)
    return done.returncode, done.stdout.splitlines()


def test_cli_prints_every_figure(tmp_path):
    known = osc_run(tmp_path / "run")
    code, lines = run_cli(tmp_path / "run")
    assert code == 0
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert list(figures) == ["t90_ns", "freq_ghz", "buffer_vpp", "idd_ma", "oxide_v", "varactor_oxide_v"]
    assert abs(float(figures["t90_ns"]) - (known - 50e-12) * 1e9) < 1.0
    assert float(figures["freq_ghz"]) == pytest.approx(2.44, rel=1e-4)
    assert float(figures["buffer_vpp"]) == pytest.approx(0.8, abs=2e-3)
    assert float(figures["idd_ma"]) == pytest.approx(5.0, abs=1e-4)
    # The worst stress is the tail gate, held at en = 1.8 V against ground.
    assert float(figures["oxide_v"]) == pytest.approx(1.8, abs=1e-3)
    assert "* oxide worst at xdut.xmtail" in lines
    # The varactor's gate is held at 0.3 V against its well at 1.8 V.
    assert float(figures["varactor_oxide_v"]) == pytest.approx(1.5, abs=1e-3)
    assert "* varactor oxide worst at xdut.xvar" in lines
    assert not any(line.startswith("error:") for line in lines)
    assert not (tmp_path / "run" / "osc_nodes.raw").exists()


def test_cli_reports_non_start(tmp_path):
    osc_run(tmp_path / "run", start=False)
    code, lines = run_cli(tmp_path / "run")
    assert code != 0
    assert any(line.startswith("error: t90_ns") for line in lines)
    assert any(line.startswith("idd_ma = ") for line in lines)


def test_cli_missing_raw_fails(tmp_path):
    (tmp_path / "run").mkdir()
    code, lines = run_cli(tmp_path / "run")
    assert code != 0
    assert lines and lines[0].startswith("error:")


def test_gate_to_bulk_counts_for_bank_switches_and_varactors_only():
    def device(name, drain, source):
        return netlist.Device(name, "nfet", "g", drain, source, "0", False)

    assert netlist.switch_or_varactor(device("xdut.xbank.xu7.xm1", "a", "b"), "vco_bank_unit")
    assert netlist.switch_or_varactor(device("xdut.xvaractor.xmp1", "tune", "tune"), "vco_varactor")
    # an extracted bank is one flat cell
    assert netlist.switch_or_varactor(device("xdut.xbank.x12", "xu7_a", "xu7_b"), "vco_bank")
    # a tail device named as a switch, and the bank's bias puller, are neither
    assert not netlist.switch_or_varactor(device("xdut.xtail.xmnb_switch", "nbias", "feed"), "vco_tail")
    assert not netlist.switch_or_varactor(device("xdut.xbank.xb3.xm1", "pull", "0"), "vco_bank_bias")
