"""Early readings of the trim's frequency runs."""

import numpy as np
import pytest

from rawfile import write_transient
from vco import guards


def stepped_run(path, before_hz, after_hz, step_ns=16.0, stop_ns=25.0):
    """A differential output at one frequency until step_ns and another after it, phase continuous."""
    time = np.arange(0, stop_ns * 1e-9, 1e-12)
    frequency = np.where(time < step_ns * 1e-9, before_hz, after_hz)
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(frequency[:-1] * np.diff(time))])
    wave = 0.4 * np.sin(phase)
    write_transient(path, time, {"v(outp)": 1.0 + wave / 2, "v(outn)": 1.0 - wave / 2})


@pytest.mark.parametrize("before, after", [(2.4405e9, 2.4400e9), (2.4400e9, 2.4405e9)])
def test_early_reading_of_a_frequency_step(tmp_path, before, after):
    # read by 15 ns, the last 20 cycles lie before the step; the whole run's last 20 lie after it
    stepped_run(tmp_path / "run.raw", before, after)
    shift = guards.early_reading_mhz(tmp_path / "run.raw", 15)
    print(f"{before / 1e6:.1f} then {after / 1e6:.1f} MHz: early reading {shift:+.4f} MHz")
    assert shift == pytest.approx((before - after) / 1e6, abs=0.01)


def test_steady_run_reads_the_same_early(tmp_path):
    stepped_run(tmp_path / "run.raw", 2.44e9, 2.44e9)
    assert guards.early_reading_mhz(tmp_path / "run.raw", 15) == pytest.approx(0, abs=0.005)


def test_run_shorter_than_the_reading_fails(tmp_path):
    stepped_run(tmp_path / "run.raw", 2.44e9, 2.44e9, stop_ns=12)
    with pytest.raises(ValueError, match="before 15"):
        guards.early_reading_mhz(tmp_path / "run.raw", 15)


def test_missing_run_fails(tmp_path):
    with pytest.raises(OSError):
        guards.early_reading_mhz(tmp_path / "absent.raw", 15)
