"""Datasheet generator tests."""

import json
from pathlib import Path

import pytest

from vco import datasheet, datasheet_curves, kit
from vco.datasheet import MissingInput

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply current with the reference current included | at most 10 | 6.2707 | mA | tt code=15 vtune=1.5 | 6.254 | 6.2707 | met on the schematic |
| Model frequency against transistors for codes 0, 7 and 15 at 0.9 V tuning | at most 2 |  | % |  |  |  | not measured |
"""
VALUES = """row,where,value,unit,netlist
supply_current,tt code=0 vtune=0.3,6.254,mA,schematic
supply_current,tt code=15 vtune=1.5,6.2707,mA,schematic
"""
MODEL_TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Model frequency against transistors for codes 0, 7 and 15 at 0.9 V tuning | at most 2 | 0.4333 | % | tt | 0.4333 | 0.4333 | met on the schematic |
"""
MODEL_VALUES = """row,where,value,unit,netlist
model_agreement,tt,0.4333,%,schematic
"""


def run_folder(folder, table, values, schematic=("vco_buffer",)):
    """A run folder as signoff leaves one, with its table, figures and netlists."""
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "osc").mkdir()
    (folder / "netlists").mkdir()
    (folder / "spec" / "table.md").write_text(table)
    (folder / "spec" / "values.csv").write_text(values)
    for name in datasheet.DRAWN:
        (folder / "netlists" / f"{name}{'.schematic' if name in schematic else ''}.spice").write_text("*\n")
    for name in schematic:
        (folder / "netlists" / f"{name}.schematic.spice").write_text("*\n")
    return folder


# formatting

def test_figure_text_keeps_four_digits():
    cases = {1.98: "1.980", 3.1949350016: "3.195", 2.454774: "2.455", -97.02: "-97.02", 22.691: "22.69",
             1234.6: "1235", 0.4333: "0.4333", 0: "0", 1.5e-10: "1.500e-10"}
    for value, text in cases.items():
        print(f"  {value!r} -> {datasheet.figure_text(value)}")
        assert datasheet.figure_text(value) == text
    with pytest.raises(ValueError, match="finite"):
        datasheet.figure_text(float("nan"))


def test_limit_text():
    assert datasheet.limit_text("at least 2.4, at most 2.48", "GHz") == "2.4 to 2.48 GHz"
    assert datasheet.limit_text("at most 200", "ns") == "at most 200 ns"
    assert datasheet.limit_text("at least 2.5", "") == "at least 2.5"
    with pytest.raises(ValueError, match="neither"):
        datasheet.limit_text("about 3", "V")


def test_where_text():
    assert datasheet.where_text("ss_hot code=15 vtune=1.5") == "ss_hot, code 15, 1.5 V"
    assert datasheet.where_text("tt code=7 vtune=0.9 sample 8") == "tt, code 7, 0.9 V, sample 8"
    assert datasheet.where_text("tt sample 8") == "tt, sample 8"
    assert datasheet.where_text("tt temp=-40.0") == "tt, -40 C"
    for garbled in ("", "tt code 7"):
        with pytest.raises(ValueError):
            datasheet.where_text(garbled)


def test_status_text():
    assert datasheet.status_text("met on the schematic") == "met"
    assert datasheet.status_text("missed on the schematic (stretch)") == "missed"
    assert datasheet.status_text("not measured (stretch)") == "not measured"
    with pytest.raises(ValueError, match="unknown"):
        datasheet.status_text("waived")


def test_offset_text():
    assert [datasheet.offset_text(hertz) for hertz in (1e4, 3e5, 1e6, 3e6)] == ["10 kHz", "300 kHz", "1 MHz", "3 MHz"]


# worst picks

def curve(code, vtune, kvco):
    return {"code": str(code), "vtune_v": f"{vtune:.3f}", "frequency_hz": "2.4e9", "amplitude_v": "0.5",
            "kvco_hz_per_v": f"{kvco:e}"}


def test_steepest_takes_the_largest_magnitude_in_either_order():
    rows = [curve(0, 1.2, -500e6), curve(7, 1.2, 300e6)]
    assert datasheet.steepest(rows)["code"] == "0"
    assert datasheet.steepest(rows[::-1])["code"] == "0"
    rows = [curve(0, 1.2, 300e6), curve(7, 1.2, -500e6)]
    assert datasheet.steepest(rows)["code"] == "7"
    assert datasheet.steepest(rows[::-1])["code"] == "7"


def test_steepest_keeps_to_the_tuning_range():
    rows = [curve(0, 1.6, -900e6), curve(0, 0.2, -800e6), curve(0, 1.5, -400e6), curve(0, 0.3, -100e6)]
    assert datasheet.steepest(rows)["vtune_v"] == "1.500"
    with pytest.raises(ValueError, match="between"):
        datasheet.steepest(rows[:2])


def test_typical_text_prefers_plain_tt_figures():
    row = datasheet.Row("supply_current", "", "", "mA", values=[
        datasheet.Value("supply_current", "tt code=0 vtune=0.3", 6.3, "mA", "schematic"),
        datasheet.Value("supply_current", "tt code=15 vtune=1.5", 6.2, "mA", "schematic"),
        datasheet.Value("supply_current", "ss_hot code=0 vtune=0.3", 9.0, "mA", "schematic")])
    assert datasheet.typical_text(row) == "6.200 to 6.300 mA"
    samples = datasheet.Row("function_mismatch", "", "", "V", values=[
        datasheet.Value("function_mismatch", f"tt sample {k}", 1.8 + k / 10, "V", "schematic") for k in (2, 1)])
    assert datasheet.typical_text(samples) == "1.900 to 2.000 V (2 samples)"


def test_merged_rows_fill_an_unmeasured_row_from_the_model_run(tmp_path):
    config = datasheet.spec_rows()
    whole = datasheet.run_of(run_folder(tmp_path / "whole", TABLE, VALUES), "whole run")
    model = datasheet.run_of(run_folder(tmp_path / "model", MODEL_TABLE, MODEL_VALUES), "model run")
    assert whole.netlist == "extracted" and whole.schematic_blocks == ("vco_buffer",)

    rows = datasheet.merged_rows([whole, model], config)
    assert rows["supply_current"].run is whole and rows["supply_current"].worst == pytest.approx(6.2707)
    assert rows["supply_current"].source == "extracted"
    assert rows["model_agreement"].run is model and rows["model_agreement"].source == "model"
    assert rows["function_typical"].status == "not measured"

    # where two runs measured a row, the first one named wins, in either order
    again = datasheet.run_of(run_folder(tmp_path / "again", TABLE.replace("| 6.2707 | mA |", "| 6.5 | mA |"), VALUES),
                             "second run")
    assert datasheet.merged_rows([whole, again], config)["supply_current"].worst == pytest.approx(6.2707)
    assert datasheet.merged_rows([again, whole], config)["supply_current"].worst == pytest.approx(6.5)
    print("  supply_current from the whole run, model_agreement from the model run")


def test_source_of_marks_each_row():
    extracted = datasheet.Run("whole run", Path("."), "", "extracted")
    schematic = datasheet.Run("schematic run", Path("."), "", "schematic")
    values = [datasheet.Value("row", "tt", 1.0, "", "schematic")]
    assert datasheet.source_of("osc.idd_ma", values, extracted) == "extracted"
    assert datasheet.source_of("osc.idd_ma", values, schematic) == "schematic"
    assert datasheet.source_of("pair.gm", [datasheet.Value("row", "tt", 1.0, "", "layout")], schematic) == "extracted"
    assert datasheet.source_of("model.freq_error_pct", values, extracted) == "model"
    with pytest.raises(ValueError, match="one was expected"):
        datasheet.source_of("osc.idd_ma", values + [datasheet.Value("row", "ss", 1.0, "", "layout")], extracted)


def test_a_run_with_mixed_netlists_is_refused(tmp_path):
    folder = run_folder(tmp_path / "mixed", TABLE, VALUES, schematic=("vco_pair", "vco_buffer"))
    with pytest.raises(ValueError, match="neither"):
        datasheet.run_of(folder, "mixed run")


def test_corner_order_and_equal_corners():
    names = ["tt_sample_2", "ff_cold", "tt", "ss_hot", "tt_sample_10", "ss_cold"]
    assert sorted(names, key=datasheet.corner_order) == ["tt", "tt_sample_2", "tt_sample_10", "ss_hot", "ss_cold",
                                                         "ff_cold"]
    corners = kit.corners()
    text = datasheet.equal_corners({"ss_hot": (1,), "ss_cold": (1,), "tt": (2,)}, corners, ("temp",))
    assert text == ("The rows of ss_hot and ss_cold are equal, because they differ only in temperature, "
                    "which the bench sets itself.")
    assert datasheet.equal_corners({"tt": (1,), "ff_cold": (1,)}, corners, ("temp",)) == \
        "The rows of tt and ff_cold are equal."
    assert datasheet.equal_corners({"tt": (1,), "ss_hot": (2,)}, corners, ("temp",)) == ""


# logs

def test_model_log_parser():
    log = datasheet.parse_model_log(CASES / "datasheet_model.log")
    assert [(point.code, point.vtune) for point in log.points] == [(0, 0.9), (7, 0.9), (15, 0.9)]
    assert log.points[0].transistor_mhz == pytest.approx(2755.5)
    assert log.points[1].error_pct == pytest.approx(0.392)
    assert log.points[2].drift_mv_per_us == {"gbias": -5.5, "tune": 17.0, "gates": -6.0}
    assert log.figure("kvco_mhz_per_v") == pytest.approx(-490.5)
    assert log.figure("pn_1mhz_dbc") == pytest.approx(-97.5)
    assert (log.inductor_half_nh, log.inductor_half_ohm) == (1.25, 1.916)
    assert log.noise_shares == {"pair channels": 8.0, "tank loss": 1.0, "bench, not counted": 0.0}
    with pytest.raises(MissingInput, match="prints no noise_factor"):
        log.figure("noise_factor")
    print(f"  {len(log.points)} points and {len(log.figures)} figures")


def test_model_log_refuses_garbled_lines(tmp_path):
    text = (CASES / "datasheet_model.log").read_text()
    cases = {
        "twice": text + "gm_ratio = 4.0\n",
        "not a number": text.replace("kvco_code = 0", "kvco_code = zero"),
        "no compared point": "\n".join(line for line in text.splitlines() if "transistors  " not in line),
        "no inductor line": text.replace("inductor half", "inductor"),
        "does not oscillate": text + "  code 15  vtune 1.5 V  the model does not oscillate, so no transistor run is preset\n",
    }
    for message, garbled in cases.items():
        path = tmp_path / "command.log"
        path.write_text(garbled)
        with pytest.raises((ValueError, MissingInput), match=message):
            datasheet.parse_model_log(path)
    with pytest.raises(MissingInput, match="is missing"):
        datasheet.parse_model_log(tmp_path / "absent" / "command.log")


def test_drift_log_parser(tmp_path):
    points, drift = datasheet.parse_drift_log(CASES / "datasheet_drift.log")
    assert points == [(-40.0, 2500.0), (27.0, 2480.0), (125.0, 2430.0)]
    assert drift == pytest.approx(2.8226)

    # a lost temperature must fail
    path = tmp_path / "command.log"
    path.write_text("\n".join(line for line in (CASES / "datasheet_drift.log").read_text().splitlines() if "+125 C" not in line))
    with pytest.raises(ValueError, match="three"):
        datasheet.parse_drift_log(path)


def test_table_needs_its_file_and_columns(tmp_path):
    with pytest.raises(MissingInput, match="is missing"):
        datasheet.read_table(tmp_path / "table.md")
    path = tmp_path / "table.md"
    path.write_text(TABLE.replace("| Where |", "| Place |"))
    with pytest.raises(ValueError, match="columns"):
        datasheet.read_table(path)
    values = tmp_path / "values.csv"
    values.write_text(VALUES.replace("6.254", "six"))
    with pytest.raises(ValueError, match="not a number"):
        datasheet.read_values(values)


def test_phase_noise_table_needs_1_mhz(tmp_path):
    path = tmp_path / "phase_noise.csv"
    header = ",".join(datasheet_curves.COLUMNS)
    path.write_text(header + "\n10000,-82,-73,-60,-40,-40,-90\n100000,-102,-93,-82,-69,-68,-110\n")
    with pytest.raises(MissingInput, match="1 MHz"):
        datasheet.read_phase_noise(path)
    path.write_text(header.replace("pn_gate_dbc", "pn_gates_dbc") + "\n1000000,-122,-113,-116,-97,-97,-130\n")
    with pytest.raises(ValueError, match="columns"):
        datasheet.read_phase_noise(path)


def test_noise_point_needs_every_field(tmp_path):
    with pytest.raises(FileNotFoundError, match="NOISE_POINT"):
        datasheet_curves.read_point(tmp_path / "noise_point.json")
    fields = {"code": 7, "vtune": 1.25, "f0_hz": 2.44e9, "amplitude_side_peak_v": 0.53, "r_parallel_diff_ohm": 335.0,
              "q_loaded": 8.7, "tail_current_a": 4.5e-3, "kvco_tune_hz_per_v": -438e6, "kvco_gate_hz_per_v": 402e6,
              "dfdi_tail_hz_per_a": -2.27e10}
    path = tmp_path / "noise_point.json"
    path.write_text(json.dumps(fields))
    assert datasheet_curves.read_point(path).code == 7
    path.write_text(json.dumps({name: value for name, value in fields.items() if name != "q_loaded"}))
    with pytest.raises(ValueError, match="exactly"):
        datasheet_curves.read_point(path)


def test_inductor_log_needs_the_least_q(tmp_path):
    path = tmp_path / "inductor.log"
    path.write_text("negr at ss_hot over tank Q 6 to 10\n  Q  7.0  least gm_ratio 2.380\n  Q  7.5  least gm_ratio 2.503\n"
                    "least Q = 7.49  (at Q 7.54 the least ratio is 2.510)\n"
                    "Q at 27 C for a spiral with tc1 0.0035/K = 10.06\n")
    least, (tc1, room), sweep = datasheet.parse_inductor_log(path)
    assert (least, tc1, room) == (7.49, 0.0035, 10.06)
    assert sweep == [(7.0, 2.38), (7.5, 2.503)]
    path.write_text("negr at ss_hot over tank Q 6 to 10\n")
    with pytest.raises(MissingInput, match="least Q"):
        datasheet.parse_inductor_log(path)


# trim messages and gaps

def test_trim_messages_come_from_the_trim():
    messages = dict(datasheet.trim_messages())
    assert len(messages) == 6
    assert "code 5 has no counts" in messages["a code has no count"]
    assert "no code covers" in messages["no code covers the band"]
    assert all("/tmp" not in message for message in messages.values())


def test_a_gap_fails_outside_a_draft():
    with pytest.raises(MissingInput, match="curves"):
        datasheet.Gaps(draft=False).add("Tuning", MissingInput("build/curves is missing"))
    gaps = datasheet.Gaps(draft=True)
    assert "build/curves is missing" in gaps.add("Tuning", MissingInput("build/curves is missing"))[0]
    assert gaps.items == [("Tuning", "build/curves is missing")]


def test_generator_fails_on_a_missing_run(tmp_path, capsys):
    code = datasheet.main([str(tmp_path / "runs"), "--out", str(tmp_path / "doc")])
    error = capsys.readouterr().err
    print(f"  {error.strip()}")
    assert code == 1
    assert "is missing" in error
    assert not (tmp_path / "doc" / "datasheet.md").exists()
