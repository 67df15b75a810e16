"""Mismatch draws across alterparam and reset in ngspice."""

import re
import subprocess

import pytest

from vco import kit

DECK = """mismatch across reset
{header}
.option seed={seed}
.param gate=0.8
Vdrain drain 0 1.0
Vgate gate 0 {{gate}}
XM1 drain gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.control
op
print -i(Vdrain)
alterparam gate=0.8
reset
op
print -i(Vdrain)
.endc
.end
"""


def drain_currents(folder, seed):
    folder = kit.prepare_folder(folder)
    (folder / "deck.sp").write_text(DECK.format(header=kit.header("tt", mismatch=True), seed=seed))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    values = [float(value) for value in re.findall(r"-i\(vdrain\) = (\S+)", done.stdout)]
    if done.returncode != 0 or len(values) != 2:
        pytest.fail(f"ngspice gave {len(values)} currents, exit code {done.returncode}")
    return values


def test_reset_keeps_the_sample(tmp_path):
    print("running one mismatch sample before and after a reset")
    first, after_reset = drain_currents(tmp_path / "seed5", 5)
    assert first == after_reset


def test_another_seed_draws_another_sample(tmp_path):
    print("running two seeds")
    one = drain_currents(tmp_path / "seed5", 5)[0]
    other = drain_currents(tmp_path / "seed6", 6)[0]
    assert abs(one - other) / one > 1e-3
