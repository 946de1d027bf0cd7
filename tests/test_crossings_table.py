import pytest

from tools import crossings_table as ct

HEADER = "row,where,value,unit,netlist\n"


def write_run(folder, lines):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "values.csv").write_text(HEADER + "".join(line + "\n" for line in lines))
    return folder


@pytest.mark.parametrize("order", [(1.0, 3.0), (3.0, 1.0)])
def test_worst_of_an_upper_limit_is_the_largest_in_either_order(order):
    assert ct.worst(list(order), None, 2.0) == 3.0


@pytest.mark.parametrize("order", [(80.5, 95.0), (95.0, 80.5)])
def test_worst_of_a_lower_limit_is_the_smallest_in_either_order(order):
    assert ct.worst(list(order), 80.0, None) == 80.5


@pytest.mark.parametrize("order", [(1.9992, 2.0001), (2.0001, 1.9992)])
def test_worst_of_a_window_is_the_farthest_from_its_middle(order):
    assert ct.worst(list(order), 1.999, 2.001) == 1.9992


def test_a_miss_is_marked_and_a_met_row_is_not(tmp_path):
    run = write_run(tmp_path / "a", ["gain_dc,ff_hot_rlow mode=1,79.5,dB,schematic",
                                     "gain_dc,ff_hot_rhigh mode=0,91.0,dB,schematic",
                                     "gain_dc,ss_cold_rlow mode=1,101.0,dB,schematic",
                                     "gain_dc,ff_cold_rhigh mode=1,102.0,dB,schematic"])
    lines, misses = ct.table("run", ct.read_values(run), ct.read_limits(ct.LIMIT_FILES))
    assert misses == 1
    assert "     - **79.5 missed**" in lines
    assert "     - 91" in lines


def test_a_crossing_with_no_value_counts_as_a_miss(tmp_path):
    run = write_run(tmp_path / "a", ["gain_dc,ff_hot_rlow mode=1,95.0,dB,schematic"])
    lines, misses = ct.table("run", ct.read_values(run), ct.read_limits(ct.LIMIT_FILES))
    assert misses == 3
    assert lines.count("     - no figure") == 3


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(SystemExit):
        ct.read_values(tmp_path / "nothing")


def test_a_garbled_value_fails(tmp_path):
    run = write_run(tmp_path / "a", ["gain_dc,ff_hot_rlow mode=1,eighty,dB,schematic"])
    with pytest.raises(SystemExit):
        ct.read_values(run)


def test_a_corner_that_is_no_crossing_fails(tmp_path):
    run = write_run(tmp_path / "a", ["gain_dc,tt mode=1,95.0,dB,schematic"])
    with pytest.raises(SystemExit):
        ct.read_values(run)


def test_a_row_with_no_limit_fails(tmp_path):
    run = write_run(tmp_path / "a", ["no_such_row,ff_hot_rlow mode=1,1.0,dB,schematic"])
    with pytest.raises(SystemExit):
        ct.table("run", ct.read_values(run), ct.read_limits(ct.LIMIT_FILES))


def test_a_row_stated_at_tt_alone_is_read_not_judged(tmp_path):
    run = write_run(tmp_path / "a", [f"idd_fast,{corner} mode=1,4.85,mA,schematic" for corner in ct.CROSSINGS])
    lines, misses = ct.table("run", ct.read_values(run), ct.read_limits(ct.LIMIT_FILES))
    assert misses == 0
    assert lines.count("     - 4.85 (read, past the figure stated at tt)") == 4


def test_a_run_reads_every_folder_it_is_given(tmp_path):
    first = write_run(tmp_path / "a", [f"gain_dc,{corner} mode=1,95.0,dB,schematic" for corner in ct.CROSSINGS])
    second = write_run(tmp_path / "b", [f"idd_fast,{corner} mode=1,3.5,mA,schematic" for corner in ct.CROSSINGS])
    values = ct.read_values(first, second)
    assert sorted(values) == ["gain_dc", "idd_fast"]


def test_a_missed_cell_makes_the_script_fail(tmp_path, monkeypatch):
    run = write_run(tmp_path / "a", [f"gain_dc,{corner} mode=1,79.0,dB,schematic" for corner in ct.CROSSINGS])
    monkeypatch.setattr("sys.argv", ["crossings_table.py", "--output", str(tmp_path / "out.rst"), f"run={run}"])
    with pytest.raises(SystemExit):
        ct.main()


def test_a_clean_run_ends_without_error(tmp_path, monkeypatch):
    run = write_run(tmp_path / "a", [f"gain_dc,{corner} mode=1,95.0,dB,schematic" for corner in ct.CROSSINGS])
    monkeypatch.setattr("sys.argv", ["crossings_table.py", "--output", str(tmp_path / "out.rst"), f"run={run}"])
    ct.main()
    assert (tmp_path / "out.rst").read_text().count("     - 95") == 4
