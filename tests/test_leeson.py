"""Leeson estimate tests."""

import math
import re
import shutil
import subprocess
import types
from pathlib import Path

import numpy as np
import pytest

from vco import kit, leeson, raw

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
K = 1.380649e-23


# FM term
# 10 kohm at 300 K: 4kTR = 4 * 1.380649e-23 * 300 * 1e4 = 1.6568e-16 V^2/Hz, 12.87 nV/rtHz.
# At |Kvco| = 300 MHz/V the deviation is 3.861 Hz/rtHz, and (3.861)^2/(2 * (1e6)^2) = 7.455e-12, so -111.275 dBc/Hz.

def test_fm_term_of_a_10_kohm_feed():
    density = leeson.resistor_noise(10e3, 300.0) ** 0.5
    print(f"10 kohm at 300 K: {density * 1e9:.3f} nV/rtHz")
    assert density == pytest.approx(12.8716e-9, rel=1e-4)
    assert leeson.fm_term(-300e6, density, 1e6) == pytest.approx(-111.275, abs=0.005)
    assert leeson.fm_term(300e6, density, 1e6) == pytest.approx(-111.275, abs=0.005)


# vtune pin: (300e6 * 1e-9)^2/(2e12) = 4.5e-14, so -133.468 dBc/Hz for 1 nV/rtHz

def test_vtune_pin_sensitivity():
    assert leeson.vtune_pin_sensitivity(-300e6, 1e6) == pytest.approx(-133.468, abs=0.005)
    assert leeson.vtune_pin_sensitivity(-300e6, 1e6, 0.5) == pytest.approx(-133.468 - 6.021, abs=0.005)


# Leeson
# F = 2, R = 300 ohm, V0 = 1 V, Q = 10, f0 = 2.4 GHz, 1 MHz, 300 K:
# 4FkTR/V0^2 = 4 * 2 * 1.380649e-23 * 300 * 300 = 9.9407e-18, (f0/(2 Q offset))^2 = 120^2 = 14400,
# product 1.4315e-13, so -128.442 dBc/Hz. P_sig = 1/(2 * 300) = 1.667 mW gives the same through 2FkT/P_sig.

def test_leeson_known_answer():
    value = leeson.leeson(2.4e9, 1e6, 1.0, 300.0, 10.0, 2.0, 300.0)
    print(f"Leeson: {value:.3f} dBc/Hz")
    assert value == pytest.approx(-128.442, abs=0.005)
    assert leeson.signal_power(1.0, 300.0) == pytest.approx(1 / 600)

    # 20 dB per decade of offset, 10 log10 F
    assert leeson.leeson(2.4e9, 10e6, 1.0, 300.0, 10.0, 2.0, 300.0) == pytest.approx(value - 20, abs=1e-9)
    assert leeson.leeson(2.4e9, 1e6, 1.0, 300.0, 10.0, 20.0, 300.0) == pytest.approx(value + 10, abs=1e-9)


# noise factor, gamma = 2/3 for the pair and the tail
# I = 4 mA, V0 = 0.8 V, R = 300 ohm: pair term 2 (2/3)(4e-3)(300)/(pi 0.8) = 1.6/2.5133 = 0.63662.
# Tail gm 30 mS, so S = 4kT (2/3)(0.03): tail term (2/9)(2/3)(0.03)(300) = 1.33333.
# F = 1 + 0.63662 + 1.33333 = 2.96995, and with a gate share of 0.2, 1 + 1.2 * 0.63662 + 1.33333 = 3.09728.

def test_noise_factor_hand_sum():
    tail_noise = 4 * K * 300.0 * (2 / 3) * 0.03
    assert leeson.pair_term(2 / 3, 4e-3, 0.8, 300.0) == pytest.approx(0.63662, abs=1e-5)
    assert leeson.tail_term(tail_noise, 300.0, 300.0) == pytest.approx(1.33333, abs=1e-5)
    factor = leeson.noise_factor(2 / 3, 4e-3, 0.8, 300.0, tail_noise, 300.0)
    print(f"F = {factor:.5f}")
    assert factor == pytest.approx(2.96995, abs=1e-5)
    assert leeson.noise_factor(2 / 3, 4e-3, 0.8, 300.0, tail_noise, 300.0, 0.2) == pytest.approx(3.09728, abs=1e-5)

    # the pair term is gamma at the current-limited swing V0 = (2/pi) I R
    assert leeson.pair_term(2 / 3, 4e-3, 2 / math.pi * 4e-3 * 300.0, 300.0) == pytest.approx(2 / 3)


# gamma: two devices of gm = 30 mS at gamma = 1 give 2kT gamma gm = 2 * 1.380649e-23 * 300 * 0.03 = 2.4852e-22 A^2/Hz

def test_pair_gamma_inverts_the_balanced_noise():
    assert leeson.pair_gamma(2.4852e-22, 0.03, 300.0) == pytest.approx(1.0, rel=1e-4)


# AM-to-FM: 2e10 Hz/A times 100 pA/rtHz is 2 Hz/rtHz, 4/(2e12) = 2e-12, so -116.990 dBc/Hz.
# With the FM term above: 10 log10(7.455e-12 + 2e-12) = -110.243 dBc/Hz.

def test_am_to_fm_and_total():
    am_fm = leeson.am_to_fm_term(2e10, 100e-12, 1e6)
    assert am_fm == pytest.approx(-116.990, abs=0.005)
    assert leeson.total_dbc([-111.275, am_fm]) == pytest.approx(-110.243, abs=0.005)
    assert leeson.total_dbc([-120.0]) == pytest.approx(-120.0)


# garbled input

@pytest.mark.parametrize("call", [
    lambda: leeson.fm_term(-300e6, 12.9e-9, -1e6),
    lambda: leeson.fm_term(-300e6, 0.0, 1e6),
    lambda: leeson.fm_term(0.0, 12.9e-9, 1e6),
    lambda: leeson.am_to_fm_term(2e10, float("nan"), 1e6),
    lambda: leeson.leeson(2.4e9, 1e6, -1.0, 300.0, 10.0, 2.0, 300.0),
    lambda: leeson.leeson(2.4e9, 1e6, 1.0, 300.0, 10.0, 0.0, 300.0),
    lambda: leeson.noise_factor(2 / 3, 4e-3, 0.8, 300.0, 1e-22, 300.0, -0.1),
    lambda: leeson.total_dbc([]),
    lambda: leeson.total_dbc([-110.0, float("inf")]),
    lambda: leeson.NoisePoint(**{**leeson.EXAMPLE.__dict__, "code": 16}),
    lambda: leeson.NoisePoint(**{**leeson.EXAMPLE.__dict__, "q_loaded": 0.0}),
    lambda: leeson.NoisePoint(**{**leeson.EXAMPLE.__dict__, "kvco_tune_hz_per_v": 0.0}),
])
def test_garbled_input_raises(call):
    with pytest.raises(ValueError) as error:
        call()
    print("refused:", error.value)


# contributions of a noise plot

def plot(vectors):
    return raw.Waveforms({name: np.array([value]) for name, value in vectors.items()})


def test_contributions_skip_generators_of_both_spellings():
    waves = plot({
        "frequency": 2.44e9, "inoise_spectrum": 1.0, "onoise_spectrum": 6.0,
        "onoise.m.xdut.xpair.xm0.msky130_fd_pr__nfet_01v8": 4.0,
        "onoise.m.xdut.xpair.xm0.msky130_fd_pr__nfet_01v8.id": 3.0,
        "onoise.m.xdut.xpair.xm0.msky130_fd_pr__nfet_01v8.1overf": 1.0,
        "onoise_r.xdut.xtank.r1": 1.5, "onoise_r.xdut.xtank.r1_thermal": 1.5,
        "onoise_r.xdut.rwire_pair_p": 0.25, "onoise_r.xdut.rwire_pair_p_thermal": 0.25,
        "onoise_r.rb0": 0.25, "onoise_r.rb0_thermal": 0.25,
    })
    elements = leeson.contributions(waves)
    print(elements)
    assert elements == {"xdut.xpair.xm0.msky130_fd_pr__nfet_01v8": ("m", 4.0), "xdut.xtank.r1": ("r", 1.5),
                        "xdut.rwire_pair_p": ("r", 0.25), "rb0": ("r", 0.25)}
    groups = leeson.grouped(elements)
    assert groups["pair channels"] == 4.0 and groups["tank loss"] == 1.5
    assert groups["tank wiring"] == 0.25 and groups[leeson.BENCH] == 0.25


@pytest.mark.parametrize("damage", ["no output", "no elements", "short sum", "unknown element"])
def test_garbled_noise_plot_raises(damage):
    vectors = {"frequency": 1e6, "onoise_spectrum": 2.0, "onoise_r.xdut.xtank.r1": 2.0}
    if damage == "no output":
        del vectors["onoise_spectrum"]
    elif damage == "no elements":
        del vectors["onoise_r.xdut.xtank.r1"]
    elif damage == "short sum":
        vectors["onoise_spectrum"] = 3.0
    with pytest.raises(ValueError) as error:
        elements = leeson.contributions(plot(vectors))
        if damage == "unknown element":
            leeson.grouped({**elements, "xdut.xspare.r5": ("r", 1.0)})
    print(f"{damage}: {error.value}")


# solver guard

def test_klu_lines_are_found_outside_comments():
    text = "* KLU breaks .noise\n.options sparse\n.options klu reltol=1e-4\nset klu\n"
    assert leeson._klu_lines(text) == [".options klu reltol=1e-4", "set klu"]


def test_noise_decks_take_klu_out_of_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n.option seed=1 reltol=1e-4 klu\n.temp 27\n")
    session = types.SimpleNamespace(folder=tmp_path, header=header, netlist=tmp_path / "cells.spice")
    text = leeson.deck_text(session, "title", ".end")
    copy = tmp_path / "noise_header.spice"
    assert f".include {copy}" in text and f".include {header}" not in text
    assert copy.read_text() == ".param vdd=1.8\n.option seed=1 reltol=1e-4\n.temp 27\n"
    assert leeson._klu_lines(copy.read_text()) == []


# res_high_po noise in .noise

def test_res_high_po_makes_4ktr(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    deck = CASES / "res_high_po_noise.spice"
    text = deck.read_text()
    active = [line for line in text.splitlines() if not line.lstrip().startswith("*")]
    assert not [line for line in active if re.search(r"\bklu\b", line, re.I)], "the check deck turns on KLU"

    # run the deck on the typical corner
    shutil.copy(deck, tmp_path / deck.name)
    (tmp_path / "header.spice").write_text(kit.header("tt"))
    done = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    assert done.returncode == 0, f"ngspice failed:\n{log[-2000:]}"
    solvers = re.findall(r"Using (.+?) as Direct Linear Solver", log)
    assert solvers and all(solver.startswith("SPARSE") for solver in solvers), f"solvers used: {solvers}"

    # compare with 4kTR at 27 C
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.M)}
    assert {"resistance_ohm", "noise_v2_per_hz"} <= set(figures), f"the deck printed {sorted(figures)}:\n{log[-2000:]}"
    expected = 4 * K * (27 + 273.15) * figures["resistance_ohm"]
    ratio = figures["noise_v2_per_hz"] / expected
    print(f"res_high_po {figures['resistance_ohm']:.0f} ohm: noise {ratio:.4f} of 4kTR")
    assert ratio > 0.1, ("the kit's res_high_po is silent in .noise, so every noise estimate that relies on it, "
                         "the Leeson estimate included, would be optimistic")
    assert ratio == pytest.approx(1.0, rel=0.03)
