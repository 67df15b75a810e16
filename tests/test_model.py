"""Known answers of the oscillator model."""

import math
from types import SimpleNamespace

import numpy as np
import pytest

from vco import agreement, blocks, model


def ghz(w):
    return w / (2 * math.pi) / 1e9


def test_two_nanohenry_with_two_point_two_picofarad():
    # 1/(2*pi*sqrt(2e-9*2.2e-12)) = 2.3994 GHz
    assert ghz(model.tank_frequency(2e-9, 0, 0, 0, 2.2e-12)) == pytest.approx(2.399, abs=0.0005)


def test_ten_femtofarad_of_cgd_counts_four_times():
    # 2.2 pF + 4*10 fF = 2.24 pF: 1/(2*pi*sqrt(2e-9*2.24e-12)) = 2.3779 GHz
    assert ghz(model.tank_frequency(2e-9, 0, 10e-15, 0, 2.2e-12)) == pytest.approx(2.378, abs=0.0005)
    # the same 10 fF as Cgs counts once
    assert ghz(model.tank_frequency(2e-9, 10e-15, 0, 0, 2.2e-12)) == pytest.approx(2.3940, abs=0.0005)


def test_gate_resistance_of_the_drawn_pair():
    # 48.2 ohm/sq, 6.7 um fingers of 0.15 um, 48 fingers: 48.2*6.7/(3*0.15*48) = 14.951 ohm from one end,
    # 3.738 ohm with both ends contacted
    assert model.gate_resistance(48.2, 6.7, 0.15, 48, both_ends=False) == pytest.approx(14.951, abs=0.001)
    assert model.gate_resistance(48.2, 6.7, 0.15, 48) == pytest.approx(3.7377, abs=0.0001)


def test_startup_condition_by_hand():
    # gm 30 mS, 1/ro 2 mS, R_G 3.74 ohm, Cgs 0.3 pF, Cgd 0.15 pF, at 2.2 GHz (w = 1.38230e10 rad/s):
    # R_G term 3.74*(0.6e-12)^2*(1.38230e10)^2 = 0.25727 mS, net 27.7427 mS;
    # tank loss 1/(10*1.25e-9*1.38230e10) = 5.78745 mS, so the margin is 4.7936
    w = 2 * math.pi * 2.2e9
    loss = model.inductor_loss(1.25e-9, 10, w)
    assert loss == pytest.approx(5.78745e-3, rel=1e-5)
    assert model.gate_term(3.74, 0.3e-12, 0.15e-12, w) == pytest.approx(0.25727e-3, rel=1e-4)
    assert model.startup_ratio(30e-3, 2e-3, 3.74, 0.3e-12, 0.15e-12, w, loss) == pytest.approx(4.7936, rel=1e-4)


def test_series_resistance_lowers_the_resonance():
    # 1.25 nH with 1.916 ohm in series, 3.4 pF: the susceptance of Y_L + jwC vanishes at
    # w^2 = 1/(LC) - (R/L)^2, and R^2*C/L = 0.009985, so w is 0.50% below 1/sqrt(LC)
    l_half, r_half, c = 1.25e-9, 1.916, 3.4e-12
    w = math.sqrt(1 / (l_half * c) - (r_half / l_half) ** 2)
    assert (model.inductor_admittance(l_half, r_half, w) + 1j * w * c).imag == pytest.approx(0, abs=1e-9)
    assert w * math.sqrt(l_half * c) == pytest.approx(0.99500, abs=1e-5)


def test_wire_in_series():
    # 15 mS of susceptance through 0.33 ohm: Y/(1 + R*Y) = (7.4e-5 + 0.014998j) S
    seen = model.through_wire(0.015j, 0.33)
    assert seen.real == pytest.approx(0.015 ** 2 * 0.33 / (1 + (0.33 * 0.015) ** 2), rel=1e-9)
    assert seen.imag == pytest.approx(0.015 / (1 + (0.33 * 0.015) ** 2), rel=1e-9)


def synthetic_tank(i_one=0.5e-3, capacitance=3.0e-12, loss=1.0e-3):
    """A tank whose pair gives a constant fundamental current I1, so G_pair = -I1/A, and whose other
    blocks have fixed C and G: the amplitude is I1 over the whole loss."""
    drive = blocks.DRIVE_FREQUENCY
    w_drive = 2 * math.pi * drive
    amplitudes = tuple(np.round(np.arange(0.1, 0.901, 0.05), 3))
    pair = SimpleNamespace(amplitudes=amplitudes, pair_admittance=tuple(-i_one / a + 0j for a in amplitudes),
                           buffer_admittance=tuple(0j for _ in amplitudes))
    bank_amplitudes = (0.3, 0.5, 0.7)
    bank = SimpleNamespace(amplitudes=bank_amplitudes, admittance={code: (loss + 1j * w_drive * capacitance,) * 3
                                                                   for code in (0, 1, 2, 4, 8)})
    tuning = tuple(np.round(np.arange(0, 1.801, 0.1), 2))
    shape = (len(tuning), 4)
    varactor = SimpleNamespace(tuning=tuning, amplitudes=(0.3, 0.45, 0.6, 0.75), admittance=np.zeros(shape, complex),
                               gate_sensitivity=np.zeros(shape, complex), gate_bias=np.zeros(shape), tune_node=np.zeros(shape),
                               gate_start=np.zeros(shape), tune_start=np.zeros(shape), small_signal=tuple(0j for _ in tuning))
    wiring = SimpleNamespace(wire_capacitance={"c": ("tankp", 0.0)},
                             wire_resistance={f"rwire_{block}_p": ("tankp", block, 0.0) for block in ("pair", "bank", "varactor")})
    inductor = SimpleNamespace(l_half=1.25e-9, r_half=1e-9)
    return model.TankBlocks({"inductor": inductor, "pair": {15: pair}, "bank": bank, "varactor": varactor, "wiring": wiring,
                             "drive_frequency": drive})


def test_oscillation_of_a_current_limited_pair():
    # I1 0.5 mA into 1 mS of bank loss, the inductor nearly lossless: A = 0.5 mA/1 mS = 0.5 V, and
    # f = 1/(2*pi*sqrt(1.25 nH*3 pF)) = 2.5990 GHz
    tank = synthetic_tank()
    solution = model.oscillation(tank, [0, 15], [0.3, 0.9])
    assert solution.frequency / 1e9 == pytest.approx(np.full((2, 2), 2.5990), abs=0.0005)
    assert solution.amplitude == pytest.approx(np.full((2, 2), 0.5), abs=0.002)

    # half as much current again, half as much amplitude again
    assert model.oscillation(synthetic_tank(i_one=0.75e-3), [7], [0.9]).amplitude[0, 0] == pytest.approx(0.75, abs=0.003)


def test_pair_current_follows_the_code():
    # the pair measured at code 0 with 0.5 mA of I1 and at code 15 with 0.75 mA, 1 mS of loss:
    # A is 0.5 V at code 0, 0.75 V at code 15 and 0.5 + 7/15*0.25 = 0.6167 V at code 7 in between
    low, high = synthetic_tank(i_one=0.5e-3), synthetic_tank(i_one=0.75e-3)
    tank = model.TankBlocks({**low.measured, "pair": {15: high.pair_for(15), 0: low.pair_for(15)}})
    amplitude = model.oscillation(tank, [0, 7, 15], [0.9]).amplitude[:, 0]
    assert amplitude == pytest.approx([0.5, 0.6167, 0.75], abs=0.003)

    # in the other order of codes, the same
    again = model.TankBlocks({**low.measured, "pair": {0: low.pair_for(15), 15: high.pair_for(15)}})
    assert model.oscillation(again, [15, 7, 0], [0.9]).amplitude[:, 0] == pytest.approx([0.75, 0.6167, 0.5], abs=0.003)

    with pytest.raises(KeyError):
        tank.pair_for(7)
    with pytest.raises(ValueError):
        model.TankBlocks({**low.measured, "pair": {}})


def test_oscillation_without_gain_has_no_figures():
    # 0.05 mA of fundamental current is 0.5 mS at 0.1 V, below the 1 mS of loss
    solution = model.oscillation(synthetic_tank(i_one=0.05e-3), [7], [0.9])
    assert np.isnan(solution.frequency[0, 0]) and np.isnan(solution.amplitude[0, 0])


def test_kvco_sign_follows_the_curve():
    vtunes = np.linspace(0, 1, 11)
    assert model.kvco(2.5e9 - 300e6 * vtunes, vtunes) == pytest.approx(np.full(11, -300e6))
    assert model.kvco(2.5e9 + 300e6 * vtunes, vtunes) == pytest.approx(np.full(11, 300e6))


def test_worst_error_in_both_orders():
    assert agreement.worst_error([0.3, -0.7, 0.2]) == -0.7
    assert agreement.worst_error([0.2, -0.7, 0.3][::-1]) == -0.7
    assert agreement.worst_error([0.9, -0.7]) == 0.9
    with pytest.raises(ValueError):
        agreement.worst_error([])
