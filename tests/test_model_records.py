import json

import pytest

from tools import model_records as records

HEADER = "row,where,value,unit,netlist\n"
LOOP = {"A0": 4e4, "gm1": 2.7e-3, "Cc": 5.5e-12, "p2": 1.2e9, "beta": 0.339, "I_slew": 4e-4}


def write_model(folder, **changes):
    record = {"fast": dict(LOOP), "low": dict(LOOP, gm1=1.1e-3, Cc=8.7e-12, I_slew=1e-4),
              "harmonics": {"2": -91.4, "3": -98.1}, "amplitude": 0.5, "frequency": 1e6}
    record.update(changes)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model.json").write_text(json.dumps(record))
    return folder


def test_a_model_record_is_read_back(tmp_path):
    loops, harmonics, amplitude, frequency = records.read_model(write_model(tmp_path))
    assert loops["low"].Cc == pytest.approx(8.7e-12)
    assert harmonics[3] == pytest.approx(10 ** (-98.1 / 20))
    assert (amplitude, frequency) == (0.5, 1e6)


def test_a_missing_model_record_fails(tmp_path):
    with pytest.raises(records.RecordError):
        records.read_model(tmp_path)


@pytest.mark.parametrize("changes", [{"harmonics": {"2": -91.4}}, {"fast": dict(LOOP, Cc="none")},
                                     {"low": dict(LOOP, gm1=0.0)}])
def test_a_garbled_model_record_fails(tmp_path, changes):
    with pytest.raises(records.RecordError):
        records.read_model(write_model(tmp_path, **changes))


@pytest.mark.parametrize("lines", [["function,tt mode=1,0.004,%FS,x", "function,tt mode=1,0.002,%FS,x"],
                                   ["function,tt mode=1,0.002,%FS,x", "function,tt mode=1,0.004,%FS,x"]])
def test_points_are_kept_by_mode_and_corner(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "\n".join(lines + ["function,tt mode=0,0.003,%FS,x", "function,ss_hot mode=1,0.5,%FS,x"]))
    points = records.read_points(path, "function", "tt")
    assert max(points[1]) == 0.004
    assert points[0] == [0.003]


def test_a_row_with_no_point_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "thd,ss_hot mode=1,-95,dB,x\n")
    with pytest.raises(records.RecordError):
        records.read_points(path, "thd", "tt")


def test_hd3_of_the_record_sees_the_loop_gain_at_three_times_the_tone(tmp_path):
    loops, harmonics, amplitude, frequency = records.read_model(write_model(tmp_path))
    thd_1m, _ = records.closed_loop_thd(loops["fast"], harmonics, amplitude, amplitude, 1e6)
    thd_2m, _ = records.closed_loop_thd(loops["fast"], harmonics, amplitude, amplitude, 2e6)
    # One-pole loop gain halves when the frequency doubles, so HD3 rises by 6 dB.
    assert thd_2m - thd_1m == pytest.approx(6.0, abs=0.2)
