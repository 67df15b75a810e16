"""Records of the model's curves."""

from pathlib import Path

import pytest

from vco import curves
from vco.frequency_runs import Session


def session_with(tmp_path, header_text):
    header = tmp_path / "header.spice"
    header.write_text(header_text)
    return Session(tmp_path, header, tmp_path / "cells.spice", 1.8, 27.0)


def test_session_at_moves_supply_and_temperature(tmp_path):
    session = session_with(tmp_path, "* tt\n.include models.spice\n.temp 27\n.param vdd=1.8\n")
    moved = curves.session_at(session, 1.62, -40)
    assert (moved.vdd, moved.temp) == (1.62, -40)
    text = Path(moved.header).read_text()
    assert ".temp -40\n" in text and ".param vdd=1.62\n" in text and ".temp 27" not in text
    assert Path(session.header).read_text().count(".temp 27") == 1


def test_session_at_refuses_a_header_without_temperature(tmp_path):
    with pytest.raises(ValueError):
        curves.session_at(session_with(tmp_path, "* tt\n.param vdd=1.8\n"), 1.62, -40)


def test_report_needs_the_runs(tmp_path):
    with pytest.raises(FileNotFoundError):
        curves.report(tmp_path / "nothing", tmp_path, tmp_path)
