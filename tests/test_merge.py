"""Merge of extracted fingers."""

from pathlib import Path

import pytest

from layout import merge

CASES = Path(__file__).parent / "cases"


def mos_lines(text):
    return [line.split() for line in text.splitlines() if line.startswith("XM")]


def sizes(words):
    return dict(word.split("=", 1) for word in words[6:])


def test_identical_fingers_merge_with_their_whole_area_for_mismatch():
    print("merging three identical fingers and one odd one")
    text, fingers, devices = merge.merge((CASES / "merge_fingers.spice").read_text())
    assert (fingers, devices) == (4, 2)
    merged, odd = mos_lines(text)
    assert sizes(merged)["m"] == "3" and sizes(merged)["mult"] == "3"
    assert sizes(merged)["w"] == "6.7"
    assert sizes(odd)["m"] == "1" and sizes(odd)["mult"] == "1"
    assert sizes(odd)["w"] == "4"


def test_other_lines_stay_in_place():
    print("checking that the capacitor and the subcircuit lines are kept in order")
    text, _, _ = merge.merge((CASES / "merge_fingers.spice").read_text())
    lines = text.splitlines()
    assert lines[1].startswith(".subckt cell")
    assert lines[2].startswith("XM0") and lines[3] == "C0 gate vss 1.2f" and lines[4].startswith("XM1")
    assert lines[-1] == ".ends"


@pytest.mark.parametrize("word", ["m=2", "mult=2"])
def test_a_finger_already_multiplied_is_refused(word):
    print(f"refusing a finger that already has {word}")
    line = f"X0 d g s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 {word}\n"
    with pytest.raises(ValueError, match="already has"):
        merge.merge(line)


def test_a_continuation_line_is_refused():
    print("refusing a continuation line")
    with pytest.raises(ValueError, match="continuation"):
        merge.merge("X0 d g s vss sky130_fd_pr__nfet_01v8 w=1\n+ l=0.15\n")
