"""Oxide bench tests."""

from pathlib import Path

import numpy as np
import pytest

from rawfile import write_transient
from vco import oxide
from vco.frequency_runs import Point, Session
from vco.netlist import mos_devices

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "oxide_deck.spice"
FREQUENCY = 2.44e9


def steady_nodes(gate_mean, gate_swing, stop=40e-9, step=1e-12):
    """A varactor gate swinging about its mean under a 1.98 V well, with an early spike before the window."""
    time = np.arange(0, stop + step / 2, step)
    gate = gate_mean + gate_swing * np.sin(2 * np.pi * FREQUENCY * time)
    gate[time < 5e-9] = -1.0
    return time, {"gate": gate, "tune": np.full_like(time, 0.3), "vdd": np.full_like(time, 1.98),
                  "left": np.full_like(time, 0.9), "bit": np.full_like(time, 1.98), "right": np.full_like(time, 0.9)}


# one run's reading

def test_read_oxide_of_a_known_sine(tmp_path):
    time, voltages = steady_nodes(0.4, 0.6)
    write_transient(tmp_path / "run.raw", time, voltages)
    every, varactors = oxide.read_oxide(mos_devices([DECK]), tmp_path / "run.raw")
    print(f"known sine: {every}, varactors {varactors}")
    assert every == (2.18, "xvaractor") and varactors == (2.18, "xvaractor")


def test_read_oxide_varactors_apart_from_a_worse_switch(tmp_path):
    # the switch's drain and source at -0.5 V under its gate at 1.98 V: 2.48 V, against 1.98 - (0.4 - 0.6) = 2.18 V
    time, voltages = steady_nodes(0.4, 0.6)
    voltages["left"] = voltages["right"] = np.full_like(time, -0.5)
    write_transient(tmp_path / "run.raw", time, voltages)
    every, varactors = oxide.read_oxide(mos_devices([DECK]), tmp_path / "run.raw")
    print(f"switch worst: {every}, varactors {varactors}")
    assert every == (2.48, "xswitch") and varactors == (2.18, "xvaractor")


def test_read_oxide_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        oxide.read_oxide(mos_devices([DECK]), tmp_path / "absent.raw")


def test_read_oxide_garbled_file_fails(tmp_path):
    time, voltages = steady_nodes(0.4, 0.6)
    write_transient(tmp_path / "run.raw", time, voltages)
    whole = (tmp_path / "run.raw").read_bytes()
    (tmp_path / "run.raw").write_bytes(whole[:len(whole) // 2])
    with pytest.raises(ValueError, match="truncated"):
        oxide.read_oxide(mos_devices([DECK]), tmp_path / "run.raw")


def test_read_oxide_missing_node_fails(tmp_path):
    time, voltages = steady_nodes(0.4, 0.6)
    del voltages["gate"]
    write_transient(tmp_path / "run.raw", time, voltages)
    with pytest.raises(ValueError, match="gate"):
        oxide.read_oxide(mos_devices([DECK]), tmp_path / "run.raw")


def test_read_oxide_short_run_fails(tmp_path):
    time, voltages = steady_nodes(0.4, 0.6, stop=15e-9)
    write_transient(tmp_path / "run.raw", time, voltages)
    with pytest.raises(ValueError, match="shorter"):
        oxide.read_oxide(mos_devices([DECK]), tmp_path / "run.raw")


# worst of the runs

@pytest.mark.parametrize("readings, index", [([(1.995, "a"), (2.017, "b")], 1), ([(2.017, "b"), (1.995, "a")], 0)])
def test_worst_in_both_orders(readings, index):
    print(f"readings {readings}: worst {readings[index]}")
    assert oxide.worst(readings) == index


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        oxide.worst([])


# the bench, with ngspice replaced by raw files of known stress

def fake_session(tmp_path):
    (tmp_path / "header.spice").write_text("* no models\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    return Session(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.8, 27.0)


def test_bench_prints_each_run_and_the_worst(tmp_path, monkeypatch, capsys):
    swings = [0.55, 0.62, 0.50, 0.58]

    def simulate(deck):
        for index, swing in enumerate(swings):
            write_transient(Path(deck).parent / f"oxide_{index}.raw", *steady_nodes(0.4, swing))
        return ""

    monkeypatch.setattr(oxide, "DECK", DECK)
    monkeypatch.setattr(oxide, "simulate", simulate)
    oxide.oxide_bench(fake_session(tmp_path))
    printed = capsys.readouterr().out
    print(printed)

    # four runs at 1.98 V, each read and its raw file removed
    runs = [line for line in printed.splitlines() if line.startswith("  code")]
    assert len(runs) == 4
    assert "oxide_v = 2.200" in printed and "varactor_oxide_v = 2.200" in printed
    assert f"oxide worst at {Point(15, 1.5, 1.98, -40.0).label()}, xvaractor" in printed
    assert not list(tmp_path.glob("*.raw"))
    deck = (tmp_path / "oxide.sp").read_text()
    assert deck.count("alterparam vdd=1.98") == 4
    assert "option temp=-40.0" in deck and "option temp=125.0" in deck


def test_bench_fails_on_a_missing_run(tmp_path, monkeypatch):
    def simulate(deck):
        write_transient(Path(deck).parent / "oxide_0.raw", *steady_nodes(0.4, 0.5))
        return ""

    monkeypatch.setattr(oxide, "DECK", DECK)
    monkeypatch.setattr(oxide, "simulate", simulate)
    with pytest.raises(OSError):
        oxide.oxide_bench(fake_session(tmp_path))
