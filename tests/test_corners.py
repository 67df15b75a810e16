"""Corners read from the lock."""

import subprocess
import tomllib
from pathlib import Path

import pytest

from vco import guards, kit

ROOT = Path(__file__).resolve().parents[1]

LOCK = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = -40
res = "low"
cap = "low"

[[spec]]
name = "everywhere"
figure = "osc.idd_ma"
max = 10

[[spec]]
name = "typical_only"
figure = "osc.freq_ghz"
min = 2.4
corners = ["tt"]
reason = "a test"
"""


@pytest.fixture
def lock(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LOCK)
    return path


def test_names_keep_the_lock_order(lock):
    assert kit.names(lock) == ["tt", "ss_hot", "ff_cold"]
    assert kit.corners(lock)["ss_hot"].res == "high"
    assert kit.corners(lock)["tt"].cap == "typ"


def test_row_corners_follow_the_row(lock):
    assert kit.row_corners("everywhere", lock) == ["tt", "ss_hot", "ff_cold"]
    assert kit.row_corners("typical_only", lock) == ["tt"]


def test_unknown_row_or_corner_fails(lock):
    with pytest.raises(ValueError, match="no row"):
        kit.row_corners("absent", lock)
    lock.write_text(LOCK.replace('corners = ["tt"]', 'corners = ["tt", "sf_cold"]'))
    with pytest.raises(ValueError, match="sf_cold"):
        kit.row_corners("typical_only", lock)


def test_lock_without_corners_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "models"\n')
    with pytest.raises(ValueError, match="no corners"):
        kit.names(path)


def test_list_prints_the_project_lock(capsys):
    assert kit.main(["--list"]) == 0
    printed = capsys.readouterr().out.split()
    print("locked corners:", printed)
    assert printed == kit.names()
    assert kit.main(["--row", "no_such_row"]) == 1


def test_makefile_runs_the_lock_corners():
    done = subprocess.run(["make", "-n", "curves"], cwd=ROOT, capture_output=True, text=True, check=True)
    line = next(line for line in done.stdout.splitlines() if " curves --corner " in line)
    corners = line.split(" --corner ")[1].split()[0].split(",")
    print("make curves runs", corners)
    assert corners == kit.names()


def test_guards_run_where_the_lock_holds_the_coverage():
    locked = [corner for config, corner in guards.runs() if config == "signoff/vco.toml"]
    print("guards at", locked)
    assert locked == kit.row_corners("tuning_coverage")
    samples = {row["name"]: row.get("samples") for row in kit.lock()["spec"]}
    assert guards.sample_count() == samples["tuning_coverage_mismatch"]


def test_no_crossing_repeats_a_locked_corner():
    with open(ROOT / "tb" / "records.toml", "rb") as handle:
        records = tomllib.load(handle)

    def conditions(entry):
        return (entry["process"], float(entry["vdd"]), float(entry["temp"]), entry.get("res", "typ"), entry.get("cap", "typ"))

    locked = {conditions(vars(corner)): corner.name for corner in kit.corners().values()}
    for entry in records["corner"]:
        print(f"crossing {entry['name']}: {conditions(entry)}")
        assert conditions(entry) not in locked, f"{entry['name']} repeats {locked.get(conditions(entry))}"
        assert entry["name"] not in locked.values()
