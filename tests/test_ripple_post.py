import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from wrdata import write_wrdata

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 400e-9
TRACK = 100e-9
SAMPLES = 6


def clock(time):
    """SAR gate: high for the track from 500 ns on, with 1 ns edges."""
    phase = (time - 500e-9) % PERIOD
    high = (time >= 500e-9) & (phase < TRACK)
    return np.where(high, 3.3, 0.0)


def record(path, held):
    """Plates that hold held(k) from the end of track k, and the clock."""
    time = np.linspace(0, 500e-9 + SAMPLES * PERIOD, 40001)
    sample = np.clip(np.floor((time - 500e-9 - TRACK) / PERIOD).astype(int), -1, SAMPLES - 1)
    difference = np.where(sample >= 0, np.take(held, np.maximum(sample, 0)), 0.0)
    return write_wrdata(path, {"time": time, "v(platep)": 1.65 + difference / 2, "v(platen)": 1.65 - difference / 2,
                               "v(sar)": clock(time)})


def bound(path, peak):
    frequency = np.logspace(6, np.log10(3e8), 50)
    return write_wrdata(path, {"frequency": frequency, "gain": np.full_like(frequency, peak)})


def folder_with(tmp_path, vdd_shift, vss_shift, log="frequency_mhz = 1.003000e+02\n"):
    levels = np.full(SAMPLES, 0.98)
    record(tmp_path / "reference.dat", levels)
    record(tmp_path / "vdd.dat", levels + vdd_shift)
    record(tmp_path / "vss.dat", levels + vss_shift)
    bound(tmp_path / "bound_vdd.dat", 0.2)
    bound(tmp_path / "bound_vss.dat", 0.1)
    (tmp_path / "run.log").write_text(log)
    return tmp_path


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "ripple_post.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def figures(done):
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}


def test_worst_sample_in_percent_of_full_scale(tmp_path):
    # 2 mV on one sample of the VDD run is 0.1 % of 2 V; the VSS run moves the other way.
    vdd = np.zeros(SAMPLES)
    vdd[3] = 2e-3
    vss = np.full(SAMPLES, -0.4e-3)
    values = figures(run(folder_with(tmp_path, vdd, vss)))
    assert values["vdd_pct"] == pytest.approx(0.1, rel=1e-3)
    assert values["vss_pct"] == pytest.approx(0.02, rel=1e-3)


def test_ac_bound_at_the_printed_frequency(tmp_path):
    # 0.2 V per V of ripple at 30 mV is 6 mV, 0.3 % of 2 V.
    values = figures(run(folder_with(tmp_path, np.zeros(SAMPLES), np.zeros(SAMPLES))))
    assert values["vdd_bound_pct"] == pytest.approx(0.3)
    assert values["vss_bound_pct"] == pytest.approx(0.15)


def test_a_missing_rail_run_fails(tmp_path):
    folder = folder_with(tmp_path, np.zeros(SAMPLES), np.zeros(SAMPLES))
    (folder / "vss.dat").unlink()
    done = run(folder)
    assert done.returncode != 0
    assert "vss.dat: no such file" in done.stderr


def test_a_run_cut_short_fails(tmp_path):
    folder = folder_with(tmp_path, np.zeros(SAMPLES), np.zeros(SAMPLES))
    text = (folder / "vdd.dat").read_text().splitlines()
    (folder / "vdd.dat").write_text("\n".join(text[:len(text) // 2]) + "\n")
    done = run(folder)
    assert done.returncode != 0
    assert "samples against" in done.stderr


def test_a_frequency_that_was_not_printed_fails(tmp_path):
    done = run(folder_with(tmp_path, np.zeros(SAMPLES), np.zeros(SAMPLES), log="no figures\n"))
    assert done.returncode != 0
    assert "frequency_mhz is printed 0 times" in done.stderr


@pytest.mark.parametrize("first, last", [(1e-3, -3e-3), (-3e-3, 1e-3)])
def test_the_worst_sample_wins_in_either_order(tmp_path, first, last):
    shift = np.zeros(SAMPLES)
    shift[0], shift[-1] = first, last
    values = figures(run(folder_with(tmp_path, shift, shift[::-1])))
    assert values["vdd_pct"] == pytest.approx(0.15, rel=1e-3)
    assert values["vss_pct"] == pytest.approx(0.15, rel=1e-3)
