import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "stress"

_spec = importlib.util.spec_from_file_location("stress", ROOT / "benches" / "stress.py")
stress = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(stress)


def test_a_finger_table_reads_back():
    fingers = stress.read_fingers(CASES / "good.csv")
    assert sorted(fingers) == ["XMnd", "XMskp"]
    assert fingers["XMnd"][1] == (26.0, 1.0, 31.29, 38.71)


@pytest.mark.parametrize("case", ["garbled.csv", "cut.csv", "no_header.csv", "zero.csv", "missing.csv"])
def test_a_broken_or_missing_table_fails(case):
    with pytest.raises(stress.StressError):
        stress.read_fingers(CASES / case)


def test_a_device_with_fingers_missing_from_the_drawing_fails():
    from railfda_layout import Device
    schematic = {"XMnd": Device("XMnd", "sky130_fd_pr__nfet_g5v0d10v5", ["a", "b", "c", "d"], 78, 1, 3)}
    found = {"cell": (schematic, stress.read_fingers(CASES / "good.csv"))}
    with pytest.raises(stress.StressError):
        stress.drawn(found, "cell", "XMnd")


@pytest.mark.parametrize("currents, expected", [((101.0, 100.0), 1.0), ((99.0, 100.0), -1.0)])
def test_the_ratio_error_has_the_sign_of_the_stressed_change(currents, expected):
    assert stress.ratio_error(*currents) == pytest.approx(expected)


def test_a_mirror_with_no_current_fails():
    with pytest.raises(stress.StressError):
        stress.ratio_error(0.0, 100.0)
