"""Measurements of the model's block benches."""

import math

import numpy as np
import pytest

from vco import blocks
from vco.raw import Waveforms

F = blocks.DRIVE_FREQUENCY
W = 2 * math.pi * F


def waves_for(time, currents):
    waves = Waveforms(time=time)
    for source, values in currents.items():
        waves[f"i({source.lower()})"] = values
    return waves


def test_fundamental_of_a_known_signal():
    # 2 cos + 0.5 sin at the drive, an offset and a third harmonic: X = 2 - 0.5j
    time = np.linspace(0, 10 / F, 20001)
    signal = 2 * np.cos(W * time) + 0.5 * np.sin(W * time) + 0.3 + 0.7 * np.cos(3 * W * time)
    assert blocks.fundamental(time, signal) == pytest.approx(2 - 0.5j, abs=1e-4)
    assert blocks.window_mean(time, signal, time[-1] - 4 / F) == pytest.approx(0.3, abs=1e-4)


def test_fundamental_needs_enough_cycles():
    time = np.linspace(0, 2 / F, 101)
    with pytest.raises(ValueError):
        blocks.fundamental(time, np.sin(W * time))


def test_side_admittance_of_a_capacitor_and_a_conductance():
    # 1 pF and 2 mS a side under A sin(wt): the current into the block is A*(w*C*cos + G*sin), and the
    # source's own current is its negative
    amplitude, c, g = 0.4, 1e-12, 2e-3
    time = np.linspace(0, 10 / F, 20001)
    into = amplitude * (W * c * np.cos(W * time) + g * np.sin(W * time))
    y = blocks.side_admittance(waves_for(time, {"Vp": -into, "Vn": into}), "Vp", "Vn", amplitude)
    assert y.real == pytest.approx(g, rel=1e-3)
    assert y.imag / W == pytest.approx(c, rel=1e-3)

    # an inductive side reads a negative susceptance, and the sides swapped change the sign
    swapped = blocks.side_admittance(waves_for(time, {"Vp": into, "Vn": -into}), "Vp", "Vn", amplitude)
    assert swapped == pytest.approx(-y, rel=1e-9)


def test_spice_numbers():
    assert blocks.spice_number("25f") == pytest.approx(25e-15)
    assert blocks.spice_number("1meg") == pytest.approx(1e6)
    assert blocks.spice_number("0.8333n") == pytest.approx(0.8333e-9)
    with pytest.raises(ValueError):
        blocks.spice_number("abc")


def test_top_wiring_of_the_macro():
    wiring = blocks.top_wiring()
    assert wiring.wire_capacitance["cwire_tank_p"] == ("tankp", pytest.approx(25e-15))
    assert wiring.wire_resistance["rwire_pair_p"][2] == pytest.approx(2 * 0.047)
    assert wiring.pair_fingers == 48 and wiring.pair_finger_width == pytest.approx(6.7)
    assert any(card.lower().startswith("rg1 pairp gaten") for card in wiring.gate_cards)


def test_top_wiring_without_its_capacitors_fails(tmp_path):
    text = blocks.TOP.read_text()
    garbled = tmp_path / "vco_top.spice"
    garbled.write_text("\n".join(line for line in text.splitlines() if not line.startswith("Cwire_tank")))
    with pytest.raises(ValueError):
        blocks.top_wiring(garbled)


def test_varactor_probe_brings_out_the_bias_nodes(tmp_path):
    probe = blocks.varactor_probe(blocks.VARACTOR_SCHEMATIC)
    assert probe.startswith(".subckt vco_varactor_probe tankp tankn vtune vdd vss gatep gaten gbias tune\n")
    assert probe.rstrip().endswith("vco_varactor")

    # a varactor with other ports is refused
    odd = tmp_path / "odd.spice"
    odd.write_text(".subckt vco_varactor tankp tankn vdd vss\nR1 tankp tankn 1k\n.ends\n")
    with pytest.raises(ValueError):
        blocks.varactor_probe(odd)


def test_settled_mean_of_a_decaying_offset():
    # 0.3 plus an offset halving every two cycles, under a ripple: the windows run 1.0, 0.25, 0.0625 above 0.3
    time = np.linspace(0, 30 / F, 30001)
    signal = 0.3 + 16 * 2 ** (-time * F / 2) + 0.2 * np.sin(2 * W * time)
    assert blocks.settled_mean(time, signal) == pytest.approx(0.3, abs=1e-3)
    assert blocks.settled_mean(time, signal) < blocks.window_mean(time, signal, time[-1] - 4 / F)

    # a settled signal keeps its mean
    assert blocks.settled_mean(time, 0.3 + 0.2 * np.sin(W * time)) == pytest.approx(0.3, abs=1e-6)
