"""Settling figures of the long runs."""

import numpy as np
import pytest

from vco import settle

FREQUENCY = 2.44e9


def oscillation(stop=300e-9, step=2e-12):
    time = np.arange(0, stop, step)
    return time, 0.8 * np.sin(2 * np.pi * FREQUENCY * time)


@pytest.mark.parametrize("slope", [1e6, -1e6])
def test_change_within_a_window_of_a_ramp(slope):
    # a node moving 1 mV/ns: the means of two halves of 20 cycles lie 10/2.44 GHz = 4.098 ns apart, so 4.098 mV
    time, diff = oscillation()
    nodes = {"steady": np.full_like(time, 0.4), "ramp": 0.4 + slope * time}
    change = settle.change_within(time, diff, nodes, 250e-9)
    print(f"ramp of {slope * 1e-6:+.0f} mV/ns: {change * 1e3:.3f} mV")
    assert change * 1e3 == pytest.approx(4.098, abs=0.01)


def test_change_within_of_steady_nodes_is_nil():
    time, diff = oscillation()
    assert settle.change_within(time, diff, {"gbias": np.full_like(time, 0.4)}, 250e-9) == pytest.approx(0, abs=1e-12)


def test_change_within_too_few_cycles_fails():
    time, diff = oscillation()
    with pytest.raises(ValueError, match="crossings"):
        settle.change_within(time, diff, {"gbias": np.full_like(time, 0.4)}, 5e-9)
