"""Known answers of the sizing equations."""

import math

import pytest

from vco import sizing


def test_gate_resistance_both_ends_is_a_quarter():
    # 48.2 ohm/sq, 20.11 um fingers of 0.15 um, 12 fingers: 48.2*20.11/(3*0.15*12) = 179.5 ohm
    one_end = sizing.gate_resistance(48.2, 20.11, 0.15, 12, both_ends=False)
    assert one_end == pytest.approx(179.50, rel=1e-3)
    assert sizing.gate_resistance(48.2, 20.11, 0.15, 12) == pytest.approx(one_end / 4)


def test_gate_resistance_falls_with_fingers():
    assert sizing.gate_resistance(48.2, 10, 0.15, 24) == pytest.approx(sizing.gate_resistance(48.2, 10, 0.15, 12) / 2)


def test_tank_frequency_counts_miller_capacitance_four_times():
    # 1.25 nH with 1 pF in all: 4.50 GHz
    w = sizing.tank_frequency(1.25e-9, 0.2e-12, 0.05e-12, 0.1e-12, 0.5e-12)
    assert w / (2 * math.pi) == pytest.approx(4.5016e9, rel=1e-4)
    # moving 10 fF from Cgs to Cgd adds 30 fF, so the frequency falls
    assert sizing.tank_frequency(1.25e-9, 0.19e-12, 0.06e-12, 0.1e-12, 0.5e-12) < w


def test_inductor_loss_and_quality():
    w = 2 * math.pi * 2.44e9
    # Q 10, 1.25 nH at 2.44 GHz: 1/(10*1.25e-9*w) = 5.218 mS
    assert sizing.inductor_loss(1.25e-9, 10, w) == pytest.approx(5.218e-3, rel=1e-3)
    assert sizing.inductor_quality(10, 2.44e9, w / 2) == pytest.approx(5)


def test_net_conductance_subtracts_both_losses():
    w = 2 * math.pi * 2e9
    term = sizing.gate_term(50, 0.2e-12, 0.05e-12, w)
    # 50*(0.3 pF)^2*w^2 = 0.711 mS
    assert term == pytest.approx(0.7106e-3, rel=1e-3)
    assert sizing.net_conductance(20e-3, 1e-3, 50, 0.2e-12, 0.05e-12, w) == pytest.approx(19e-3 - term)


def test_minimum_inductance_solves_the_start_up_condition():
    gm, gds, r_g, cgs, cgd, cx, q = 25e-3, 1e-3, 50.0, 0.25e-12, 0.06e-12, 2.0e-12, 10.0
    l_min = sizing.minimum_inductance(gm, gds, r_g, cgs, cgd, cx, q)
    # at L_min the condition cx*(gm - gds)*L - cx^1.5*sqrt(L)/Q - R_G*(Cgs + 2Cgd)^2 is zero
    residue = cx * (gm - gds) * l_min - cx ** 1.5 * math.sqrt(l_min) / q - r_g * (cgs + 2 * cgd) ** 2
    assert residue == pytest.approx(0, abs=1e-30)
    # a ratio of 3 on the loss needs more inductance
    assert sizing.minimum_inductance(gm, gds, r_g, cgs, cgd, cx, q, ratio=3) > l_min


def test_minimum_inductance_without_gain_is_an_error():
    with pytest.raises(ValueError):
        sizing.minimum_inductance(1e-3, 2e-3, 50, 0.25e-12, 0.06e-12, 2e-12, 10)


def test_gate_noise_bound_refuses_the_first_pair():
    # 12 fingers of 20.11 um, both ends contacted: R_G = 44.88 ohm, and gm 30.72 mS gives 1.38
    r_g = sizing.gate_resistance(48.2, 20.11, 0.15, 12)
    assert sizing.gate_noise_ratio(30.72e-3, r_g) == pytest.approx(1.378, rel=1e-3)
    with pytest.raises(ValueError, match="above 0.2"):
        sizing.check_gate_noise(30.72e-3, r_g)


def test_gate_noise_bound_passes_the_drawn_pair():
    width, length, fingers = sizing.drawn_pair()
    print(f"pair: W {width} um, L {length} um, nf {fingers}")
    # 48 fingers of 6.7 um: R_G = 48.2*6.7/(12*0.15*48) = 3.738 ohm, and 40 mS would still give 0.15
    r_g = sizing.gate_resistance(48.2, width / fingers, length, fingers)
    assert r_g == pytest.approx(3.738, rel=1e-3)
    assert sizing.check_gate_noise(40e-3, r_g) < 0.2


def test_drawn_pair_without_geometry_fails(tmp_path):
    path = tmp_path / "pair.spice"
    path.write_text("* pair\nXM1 d g s b sky130_fd_pr__nfet_01v8 w=10\n")
    with pytest.raises(ValueError, match="XM1"):
        sizing.drawn_pair(path)
