import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from wrdata import write_wrdata

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^(\w+) = (\S+)$")
VOCM = 1.65


def run(script, arguments, folder):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(ROOT / "benches" / script), *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)


def figures(result):
    """The printed figures in order, after checking that every line is one."""
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines, "nothing printed"
    pairs = []
    for line in lines:
        match = FIGURE.match(line)
        assert match, f"not a figure line: {line!r}"
        pairs.append((match[1], float(match[2])))
    return pairs


def ngspice_grid(stop, largest, breakpoints=(), seed=5):
    """Steps between 0.2 and 1 times the largest, restarting small after each breakpoint."""
    rng = np.random.default_rng(seed)
    times = [0.0]
    pending = sorted(breakpoints)
    while times[-1] < stop:
        if pending and times[-1] < pending[0] <= times[-1] + largest:
            point = pending.pop(0)
            times.append(point)
            times.extend(point + largest * 2.0 ** -np.arange(10, 0, -1))
        times.append(times[-1] + largest * rng.uniform(0.2, 1.0))
    return np.array(times)


def differential_pair(name, difference):
    return {f"v({name}p)": VOCM + difference / 2, f"v({name}n)": VOCM - difference / 2}


# RECORDS
F0 = 1e6


def thd_record(path, gain=2.0, hd3_db=-60.0, hd2_db=-80.0, swap=False):
    t = ngspice_grid(5 / F0, 2e-9)
    angle = 2 * np.pi * F0 * t + 0.4
    reference = 0.5 * np.cos(angle)
    output = gain * (reference + 0.5 * 10 ** (hd2_db / 20) * np.cos(2 * angle + 0.7)
                     + 0.5 * 10 ** (hd3_db / 20) * np.cos(3 * angle - 1.1))
    outputs = differential_pair("out", output)
    if swap:
        outputs = {"v(outp)": outputs["v(outn)"], "v(outn)": outputs["v(outp)"]}
    return write_wrdata(path, {"time": t, **outputs, **differential_pair("ref", reference)})


T_STEP = 100e-9
TAU = 5e-9


def settle_record(path, start=0.0, final=1.0, tau=TAU, stop=200e-9, gain=2.0, swap=False):
    t = ngspice_grid(stop, 0.5e-9, breakpoints=[T_STEP])
    after = np.clip(t - T_STEP, 0, None)
    reference = np.where(t > T_STEP, final, start) / gain
    output = final + (start - final) * np.exp(-after / tau)
    outputs = differential_pair("out", -output if swap else output)
    return write_wrdata(path, {"time": t, **outputs, **differential_pair("ref", reference)})


T_RELEASE = 1e-6


def startup_record(path, common_exit, differential_exit, stop=12e-6):
    """Common mode leaves its 10 mV band and the output its 1 % band at the times given."""
    t = ngspice_grid(stop, 20e-9, breakpoints=[T_RELEASE])
    after = np.clip(t - T_RELEASE, 0, None)
    common = VOCM + 0.1 * np.exp(-after * math.log(10) / common_exit)
    differential = 1.0 - np.exp(-after * math.log(100) / differential_exit)
    return write_wrdata(path, {"time": t, "v(outp)": common + differential / 2, "v(outn)": common - differential / 2,
                               "v(vocm)": np.full_like(t, VOCM), "v(target)": np.ones_like(t)})


# THD
def test_thd_reads_known_hd3(tmp_path):
    """A gain-of-two output with a -60 dB HD3 and a -80 dB HD2 reads both within 1 dB."""
    thd_record(tmp_path / "thd.dat")
    result = dict(figures(run("thd_post.py", [], tmp_path)))
    assert set(result) == {"thd_db", "hd2_db", "hd3_db"}
    assert result["hd3_db"] == pytest.approx(-60, abs=1)
    assert result["hd2_db"] == pytest.approx(-80, abs=1)
    assert result["thd_db"] == pytest.approx(10 * math.log10(1e-6 + 1e-8), abs=1)


@pytest.mark.parametrize("level", [-54, -66])
def test_thd_tells_levels_apart(tmp_path, level):
    """An HD3 at twice or half of -60 dB reads at its own level."""
    thd_record(tmp_path / "thd.dat", hd3_db=level)
    result = dict(figures(run("thd_post.py", [], tmp_path)))
    assert result["hd3_db"] == pytest.approx(level, abs=1)


def test_thd_prefix(tmp_path):
    """The prefix goes before every name, in the order thd, hd2, hd3."""
    thd_record(tmp_path / "low.dat")
    result = figures(run("thd_post.py", ["--file", "low.dat", "--prefix", "lp_"], tmp_path))
    assert [name for name, _ in result] == ["lp_thd_db", "lp_hd2_db", "lp_hd3_db"]


def test_thd_swapped_outputs_fail(tmp_path):
    """Output columns written the wrong way round fail as an inverted output."""
    thd_record(tmp_path / "thd.dat", swap=True)
    result = run("thd_post.py", [], tmp_path)
    assert result.returncode != 0
    assert "inverted" in result.stderr
    assert not result.stdout


@pytest.mark.parametrize("gain", [1.0, 4.0])
def test_thd_wrong_gain_fails(tmp_path, gain):
    """An output at half or twice the expected gain of two fails."""
    thd_record(tmp_path / "thd.dat", gain=gain)
    result = run("thd_post.py", [], tmp_path)
    assert result.returncode != 0
    assert "gain" in result.stderr
    assert not result.stdout


# SETTLE
@pytest.mark.parametrize("start, final", [(0.0, 1.0), (1.0, 0.0), (-0.5, 0.5), (0.5, -0.5)])
def test_settle_one_pole(tmp_path, start, final):
    """A 1 V one-pole step, rising or falling, settles to 0.1 % at tau ln 1000."""
    settle_record(tmp_path / "settle.dat", start=start, final=final)
    result = figures(run("settle_post.py", [], tmp_path))
    assert [name for name, _ in result] == ["t_settle_ns"]
    assert result[0][1] == pytest.approx(TAU * math.log(1000) * 1e9, rel=0.01)


def test_settle_tells_factor_of_two(tmp_path):
    """Twice the time constant reads twice the settling time."""
    settle_record(tmp_path / "settle.dat", tau=2 * TAU, stop=300e-9)
    result = figures(run("settle_post.py", [], tmp_path))
    assert result[0][1] == pytest.approx(2 * TAU * math.log(1000) * 1e9, rel=0.01)


def test_settle_swapped_outputs_fail(tmp_path):
    """An output that steps against the reference fails as a swapped edge or sign."""
    settle_record(tmp_path / "settle.dat", swap=True)
    result = run("settle_post.py", [], tmp_path)
    assert result.returncode != 0
    assert "swapped edge or sign" in result.stderr


def test_settle_unsettled_record_fails(tmp_path):
    """A record that ends before the output enters the band fails."""
    settle_record(tmp_path / "settle.dat", tau=20e-9)
    result = run("settle_post.py", [], tmp_path)
    assert result.returncode != 0
    assert "ends outside its band" in result.stderr


def test_settle_short_hold_fails(tmp_path):
    """A record that stops less than the hold time after the last exit fails."""
    settle_record(tmp_path / "settle.dat", stop=T_STEP + TAU * math.log(1000) + 5e-9)
    result = run("settle_post.py", [], tmp_path)
    assert result.returncode != 0
    assert "holds its band" in result.stderr


def test_settle_no_reference_step_fails(tmp_path):
    """A reference that does not step fails instead of reading a time."""
    settle_record(tmp_path / "settle.dat")
    result = run("settle_post.py", ["--t-step", "150e-9"], tmp_path)
    assert result.returncode != 0
    assert "does not step" in result.stderr


# STARTUP
CASES = {"a.dat": (2e-6, 5e-6), "b.dat": (3e-6, 1e-6)}  # exits of common mode and differential output


@pytest.mark.parametrize("order", [["a.dat", "b.dat"], ["b.dat", "a.dat"]])
def test_startup_one_line_per_case_in_order(tmp_path, order):
    """Each case prints the later of its two exits, in the order the cases are given."""
    for name, exits in CASES.items():
        startup_record(tmp_path / name, *exits)
    result = figures(run("startup_post.py", [f"{name}@{T_RELEASE}" for name in order], tmp_path))
    assert [name for name, _ in result] == ["t_ready_us"] * 2
    for (_, value), name in zip(result, order):
        assert value == pytest.approx(max(CASES[name]) * 1e6, rel=0.01)


def test_startup_bad_case_argument_fails(tmp_path):
    """A case without its release time fails."""
    startup_record(tmp_path / "a.dat", *CASES["a.dat"])
    result = run("startup_post.py", ["a.dat"], tmp_path)
    assert result.returncode != 0
    assert "FILE@RELEASE" in result.stderr


def test_startup_one_bad_case_prints_nothing(tmp_path):
    """A second case that cannot be read fails the run before any figure is printed."""
    startup_record(tmp_path / "a.dat", *CASES["a.dat"])
    result = run("startup_post.py", [f"a.dat@{T_RELEASE}", f"absent.dat@{T_RELEASE}"], tmp_path)
    assert result.returncode != 0
    assert "absent.dat: no such file" in result.stderr
    assert not result.stdout


# BROKEN INPUTS
SCRIPTS = {
    "thd_post.py": (thd_record, "thd.dat", []),
    "settle_post.py": (settle_record, "settle.dat", []),
    "startup_post.py": (lambda path: startup_record(path, *CASES["a.dat"]), "startup.dat",
                        [f"startup.dat@{T_RELEASE}"]),
}


def cut_mid_row(text):
    lines = text.splitlines(keepends=True)
    middle = len(lines) // 2
    return "".join(lines[:middle]) + lines[middle][:len(lines[middle]) // 2]


def garble(text):
    lines = text.splitlines(keepends=True)
    middle = len(lines) // 2
    fields = lines[middle].split()
    fields[1] = fields[1].replace("e", "x", 1)
    lines[middle] = " ".join(fields) + "\n"
    return "".join(lines)


def drop_column(text):
    """Drop the second output column, as from a deck that did not save it."""
    rows = [line.split() for line in text.splitlines()]
    return "".join(" ".join(row[:2] + row[3:]) + "\n" for row in rows)


BREAKS = {
    "missing": (None, "no such file"),
    "cut_mid_row": (cut_mid_row, "fields where the header has"),
    "no_final_newline": (lambda text: text[:-1], "cut off"),
    "garbled": (garble, "does not parse"),
    "no_column": (drop_column, r"no column v\(outn\)"),
}


@pytest.mark.parametrize("script", SCRIPTS)
def test_good_record_passes(tmp_path, script):
    """The record that the broken inputs start from passes, so each failure below is its own."""
    write, name, arguments = SCRIPTS[script]
    write(tmp_path / name)
    assert figures(run(script, arguments, tmp_path))


@pytest.mark.parametrize("damage", BREAKS)
@pytest.mark.parametrize("script", SCRIPTS)
def test_broken_record_fails(tmp_path, script, damage):
    """A missing, truncated or garbled file, or one without a column, fails naming the file."""
    write, name, arguments = SCRIPTS[script]
    edit, says = BREAKS[damage]
    path = tmp_path / name
    if edit is not None:
        good = write(tmp_path / "good.dat").read_text()
        path.write_text(edit(good))
    result = run(script, arguments, tmp_path)
    assert result.returncode != 0
    assert result.stderr.startswith(script.removesuffix(".py") + ": ")
    assert str(path) in result.stderr
    assert re.search(says, result.stderr), result.stderr
    assert not result.stdout


@pytest.mark.parametrize("script", SCRIPTS)
def test_no_run_folder_fails(tmp_path, script):
    """With SIGNOFF_DIR unset the script fails instead of looking in the working folder."""
    write, name, arguments = SCRIPTS[script]
    write(tmp_path / name)
    result = run(script, arguments, None)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr
    assert not result.stdout
