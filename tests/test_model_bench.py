import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from wrdata import write_wrdata
from scipy.optimize import brentq

from model.waveform import WaveformError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "model"

_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model_bench.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

FREQUENCY = np.logspace(0, 10, 501)


def two_pole(a0=1e4, f_dominant=8e3, f_output=200e6, frequency=FREQUENCY):
    gain = a0 / ((1 + 1j * frequency / f_dominant) * (1 + 1j * frequency / f_output))
    return np.abs(gain), np.degrees(np.unwrap(np.angle(gain)))


def unity_frequency(a0, f_dominant, f_output):
    magnitude = lambda f: a0 / math.sqrt((1 + (f / f_dominant) ** 2) * (1 + (f / f_output) ** 2))  # noqa: E731
    return brentq(lambda f: magnitude(f) - 1, 1, 1e11, xtol=1e-3)


# OPEN-LOOP AC
def test_two_pole_record_reads_back():
    """The ngspice record of a known two-pole amplifier gives its gain, unity frequency and pole."""
    a0, fu, p2 = bench.loop_parameters(CASES / "two_pole.dat")
    f_dominant = 1 / (2 * math.pi * 10e6 * 2e-12)
    assert a0 == pytest.approx(1e4, rel=1e-4)
    assert fu == pytest.approx(unity_frequency(1e4, f_dominant, 200e6), rel=2e-3)
    assert p2 == pytest.approx(2 * math.pi * 200e6, rel=0.01)


@pytest.mark.parametrize("f_output", [100e6, 400e6])
def test_output_pole_tells_values_apart(f_output):
    """Output poles at half and twice 200 MHz read back at their own values."""
    magnitude, phase = two_pole(f_output=f_output)
    a0, fu, p2 = bench.open_loop(FREQUENCY, magnitude, phase)
    assert fu == pytest.approx(unity_frequency(1e4, 8e3, f_output), rel=2e-3)
    assert p2 == pytest.approx(2 * math.pi * f_output, rel=0.01)


@pytest.mark.parametrize("a0", [3e3, 3e4])
def test_dc_gain_tells_values_apart(a0):
    magnitude, phase = two_pole(a0=a0, f_dominant=8e7 / a0)
    assert bench.open_loop(FREQUENCY, magnitude, phase)[0] == pytest.approx(a0, rel=1e-3)


def test_first_crossing_is_taken():
    """A peak above unity after the first crossing does not move the unity-gain frequency."""
    magnitude, phase = two_pole()
    expected = bench.open_loop(FREQUENCY, magnitude, phase)
    peaked = magnitude.copy()
    peaked[(FREQUENCY > 1e9) & (FREQUENCY < 2e9)] = 2.0
    assert bench.open_loop(FREQUENCY, peaked, phase) == pytest.approx(expected)


def test_inverted_gain_fails():
    magnitude, phase = two_pole()
    with pytest.raises(bench.BenchError, match="not near 0"):
        bench.open_loop(FREQUENCY, magnitude, phase + 180)


def test_record_without_unity_crossing_fails():
    magnitude, phase = two_pole()
    short = FREQUENCY < 1e7
    with pytest.raises(bench.BenchError, match="never falls below one"):
        bench.open_loop(FREQUENCY[short], magnitude[short], phase[short])


def test_record_starting_above_dominant_pole_fails():
    magnitude, phase = two_pole(f_dominant=0.5)
    with pytest.raises(bench.BenchError, match="above the dominant pole"):
        bench.open_loop(FREQUENCY, magnitude, phase)


def test_lag_beyond_180_fails():
    """Two more poles below the crossing leave no single output pole to fit."""
    magnitude, phase = two_pole()
    extra = 1 / (1 + 1j * FREQUENCY / 20e6) ** 2
    magnitude, phase = magnitude * np.abs(extra), phase + np.degrees(np.unwrap(np.angle(extra)))
    with pytest.raises(bench.BenchError, match="outside 90 to 180"):
        bench.open_loop(FREQUENCY, magnitude, phase)


@pytest.mark.parametrize("name", ["two_pole_garbled.dat", "two_pole_cut.dat", "absent.dat"])
def test_damaged_ac_record_fails(name):
    with pytest.raises(WaveformError):
        bench.loop_parameters(CASES / name)


# SLEW
T_STEP = 10e-9


def step_response(direction, rate, final=3.0, stop=100e-9):
    """Miller kick against the step, a ramp at rate, then an exponential approach to final."""
    t = np.linspace(0, stop, 1001)
    after = np.clip(t - T_STEP - 1e-9, 0, None)
    ramp = np.minimum(rate * after, 0.9 * final)
    knee = 0.9 * final / rate
    tail = 0.9 * final + 0.1 * final * (1 - np.exp(-np.clip(after - knee, 0, None) * rate / (0.1 * final)))
    kick = np.where((t > T_STEP) & (t < T_STEP + 1e-9), -0.02 * final, 0)
    v = np.where(after < knee, ramp, tail) + kick
    return t, direction * v


@pytest.mark.parametrize("direction", [1, -1])
@pytest.mark.parametrize("rate", [40e6, 80e6])
def test_swing_rate(direction, rate):
    """Rising and falling steps at two rates read back their own rate."""
    t, v = step_response(direction, rate)
    assert bench.swing_rate(t, v, T_STEP) == pytest.approx(rate, rel=5e-3)


def test_slew_record(tmp_path):
    t, v = step_response(1, 70e6)
    path = write_wrdata(tmp_path / "slew.dat", {"time": t, "v(outp)": 1.65 + v / 2, "v(outn)": 1.65 - v / 2})
    assert bench.slew_rate(path) == pytest.approx(70e6, rel=5e-3)


def test_flat_response_fails():
    t = np.linspace(0, 100e-9, 101)
    with pytest.raises(bench.BenchError, match="does not move"):
        bench.swing_rate(t, np.zeros_like(t), T_STEP)


def test_step_outside_record_fails():
    t, v = step_response(1, 70e6)
    with pytest.raises(bench.BenchError, match="outside the record"):
        bench.swing_rate(t, v, 200e-9)


def test_slew_record_missing_column_fails(tmp_path):
    t, v = step_response(1, 70e6)
    path = write_wrdata(tmp_path / "slew.dat", {"time": t, "v(outp)": v})
    with pytest.raises(WaveformError, match="no column"):
        bench.slew_rate(path)


# PRINTED VALUES
def test_printed_values_of_a_log():
    values = bench.printed_values((CASES / "comp.log").read_text(), ["cc_fast", "cc_low"], "comp.log")
    assert values == {"cc_fast": pytest.approx(5.5204486492e-12), "cc_low": pytest.approx(8.7427389815e-12)}


@pytest.mark.parametrize("name, message", [("comp_nan.log", "not finite"), ("comp_cut.log", "no value printed")])
def test_damaged_log_fails(name, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.printed_values((CASES / name).read_text(), ["cc_fast", "cc_low"], name)


@pytest.mark.parametrize("text, message", [("beta = 0.3.3\n", "not a number"),
                                           ("beta = 0.33\nbeta = 0.34\n", "more than once")])
def test_garbled_value_fails(text, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.printed_values(text, ["beta"], "beta.log")


def test_log_failures():
    text = "\n".join(["Note: Starting dynamic gmin stepping", "Warning: vsar: no DC value, transient time 0 value used",
                      "doAnalyses: TRAN:  Timestep too small; time = 4e-07", "Error: no such vector gm_pair",
                      "cc_fast = 5.52e-12"])
    assert [line[:10] for line in bench.log_failures(text)] == ["doAnalyses", "Error: no "]
    assert bench.log_failures((CASES / "comp.log").read_text()) == []


# DISTORTION
def sines(amplitude, hd2, hd3, sign=1, f0=1e6):
    t = np.arange(12001) * 0.5e-9
    angle = 2 * np.pi * f0 * t + 0.3
    expected = 0.5 * np.sin(angle)
    output = sign * amplitude * (np.sin(angle) + hd2 * np.cos(2 * angle + 0.5) + hd3 * np.sin(3 * angle - 0.8))
    return t, 1.65 + output, expected


@pytest.mark.parametrize("hd2, hd3", [(1e-4, 1e-3), (1e-3, 1e-4)])
def test_harmonics_scaled_to_expected_amplitude(hd2, hd3):
    """Harmonics at 0.47 V peak are scaled to the expected 0.5 V, HD2 linearly and HD3 squared."""
    t, output, expected = sines(0.47, hd2, hd3)
    ratios = bench.output_harmonics(t, output, expected, 1e6)
    scale = 0.5 / 0.47
    assert 20 * math.log10(ratios[2]) == pytest.approx(20 * math.log10(hd2 * scale), abs=0.05)
    assert 20 * math.log10(ratios[3]) == pytest.approx(20 * math.log10(hd3 * scale ** 2), abs=0.05)


def test_inverted_output_fails():
    t, output, expected = sines(0.5, 1e-4, 1e-4, sign=-1)
    with pytest.raises(bench.BenchError, match="inverted"):
        bench.output_harmonics(t, output, expected, 1e6)


def test_outstage_record(tmp_path):
    t, output, expected = sines(0.5, 1e-4, 1e-3)
    path = write_wrdata(tmp_path / "outstage.dat", {"time": t, "v(outp)": output, "v(expp)": expected})
    ratios = bench.outstage_harmonics(path)
    assert ratios[3] == pytest.approx(1e-3, rel=0.01)


# SETTLE STEP
@pytest.mark.parametrize("difference", [0.5, -0.25])
def test_settle_step(tmp_path, difference):
    t = np.linspace(0, 400e-9, 401)
    reference = np.where(t > 100e-9, difference, 0)
    path = write_wrdata(tmp_path / "settle.dat", {"time": t, "v(refp)": 1.65 + reference / 2,
                                                  "v(refn)": 1.65 - reference / 2})
    assert bench.settle_step(path) == pytest.approx(2 * difference)


def test_settle_without_step_fails(tmp_path):
    t = np.linspace(0, 400e-9, 401)
    path = write_wrdata(tmp_path / "settle.dat", {"time": t, "v(refp)": np.full_like(t, 1.65),
                                                  "v(refn)": np.full_like(t, 1.65)})
    with pytest.raises(bench.BenchError, match="do not step"):
        bench.settle_step(path)


# DECKS
def test_decks(monkeypatch, tmp_path):
    """Every deck runs on one thread and includes the corner's header and files that exist."""
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    levels = dict.fromkeys(bench.OPERATING, 1.65)
    decks = [bench.loop_deck("fast"), bench.slew_deck("low"), bench.comp_deck({"fast": levels, "low": levels}),
             bench.beta_deck(), bench.noise_deck(levels), bench.bench_deck("settle"), bench.bench_deck("outstage")]
    for deck in decks:
        assert "set num_threads=1" in deck
        included = re.findall(r"(?im)^\.include\s+(\S+)", deck)
        assert included[0] == str(header)
        assert all(Path(path).exists() for path in included if path not in (str(header), str(netlist)))


def test_noise_deck_devices_are_in_the_schematic(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = bench.noise_deck(dict.fromkeys(bench.OPERATING, 1.65))
    schematic = (ROOT / "ip" / "railfda_stage1.sp").read_text().lower()
    for name in set(re.findall(r"@m\.xcopy\.(\w+)\.", deck)):
        assert re.search(rf"(?m)^{name} ", schematic), name


def test_noise_probes_copy_their_devices(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = bench.noise_deck(dict.fromkeys(bench.OPERATING, 1.65))
    for name, probe in bench.NOISE_PROBES.items():
        sizes = " ".join(bench.instance_line(probe.device)[5:])
        assert f"xprobe_{name} dn_{name} pgate_{name} psource_{name}" in deck
        assert sizes in deck
        assert f"rpd_{name} pdrain_{name} dn_{name} 1 noisy=0" in deck


def test_a_device_missing_from_the_schematic_fails():
    with pytest.raises(bench.BenchError, match="no device XMnothing"):
        bench.instance_line("XMnothing")


def test_command_outside_signoff_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "model_bench.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "SIGNOFF_DIR is not set" in done.stderr
    assert not done.stdout
