import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from wrdata import write_wrdata

ROOT = Path(__file__).resolve().parents[1]
TAU = 50e-9
T_CHANGE = 2e-6


def run(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "recovery_post.py"), "rec.dat", *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in result.stdout.splitlines())}


def record(folder, plus_tau=TAU, minus_tau=TAU, kick=0.05, stop=6e-6):
    """Outputs at 2.1 and 1.2 V, kicked by kick volts at the change and relaxing with their own tau."""
    t = np.linspace(0, stop, 60001)
    after = t >= T_CHANGE

    def side(level, tau, sign):
        v = np.full_like(t, level)
        v[after] += sign * kick * np.exp(-(t[after] - T_CHANGE) / tau)
        return v
    return write_wrdata(folder / "rec.dat", {"time": t, "plus": side(2.1, plus_tau, 1), "minus": side(1.2, minus_tau, -1)})


def test_time_back_and_glitch_of_a_known_relaxation(tmp_path):
    record(tmp_path)
    values = figures(run(tmp_path, f"mode@{T_CHANGE}", "--glitch"))
    # The slower return is that of minus, whose band is 0.1 % of 1.2 V.
    assert values["t_back_mode_ns"] == pytest.approx(TAU * math.log(0.05 / 1.2e-3) * 1e9, rel=1e-2)
    assert values["glitch_mode_mv"] == pytest.approx(50, rel=1e-3)


@pytest.mark.parametrize("slow", ["plus", "minus"])
def test_the_later_output_is_printed_whichever_it_is(tmp_path, slow):
    record(tmp_path, **{f"{slow}_tau": 3 * TAU})
    band = 2.1e-3 if slow == "plus" else 1.2e-3
    values = figures(run(tmp_path, f"mode@{T_CHANGE}"))
    assert values["t_back_mode_ns"] == pytest.approx(3 * TAU * math.log(0.05 / band) * 1e9, rel=1e-2)


def test_an_output_that_keeps_ringing_fails(tmp_path):
    path = record(tmp_path)
    t = np.linspace(0, 6e-6, 60001)
    ringing = np.where(t >= T_CHANGE, 0.01 * np.sin(2 * np.pi * 20e6 * t), 0.0)
    write_wrdata(path, {"time": t, "plus": 2.1 + ringing, "minus": np.full_like(t, 1.2)})
    assert run(tmp_path, f"mode@{T_CHANGE}").returncode != 0


def test_a_missing_record_fails(tmp_path):
    assert run(tmp_path, f"mode@{T_CHANGE}").returncode != 0


def test_a_change_without_record_before_it_fails(tmp_path):
    record(tmp_path)
    assert run(tmp_path, "mode@1e-7").returncode != 0
