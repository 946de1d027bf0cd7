import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.waveform import WaveformError, read_waveform, run_path  # noqa: E402

FULL_SCALE = 2.0                # V, differential
COLUMNS = ["time", "v(platep)", "v(platen)", "v(sar)"]
PRINTED = re.compile(r"^\s*frequency_mhz\s*=\s*(\S+)\s*$", re.M)


def held_samples(path, delay):
    """Plate difference at delay after each falling edge of the SAR clock."""
    data = read_waveform(path, COLUMNS, min_points=100)
    time, clock = data["time"], data["v(sar)"]
    middle = (clock.max() + clock.min()) / 2
    if clock.max() - clock.min() < 1.0:
        raise WaveformError(f"{path}: the SAR clock does not toggle")
    falling = np.nonzero((clock[:-1] >= middle) & (clock[1:] < middle))[0]
    edges = time[falling] + (middle - clock[falling]) * (time[falling + 1] - time[falling]) / (
        clock[falling + 1] - clock[falling])
    instants = edges + delay
    instants = instants[instants <= time[-1]]
    if len(instants) == 0:
        raise WaveformError(f"{path}: no sample is taken")
    return np.interp(instants, time, data["v(platep)"] - data["v(platen)"])


def sampled_error(reference, rippled):
    """Worst change of the held difference over the samples, in % of full scale."""
    if len(reference) != len(rippled):
        raise WaveformError(f"{len(rippled)} samples against {len(reference)} without ripple")
    return float(np.max(np.abs(rippled - reference)) / FULL_SCALE * 100)


def ac_bound(path, amplitude, frequency):
    """Plate difference that the AC transfer from a rail gives at frequency,
    at its peak, in % of full scale. It is printed beside the sampled error as the small-signal
    reading of the same path with the switches held on; the sampled error can exceed it."""
    data = read_waveform(path, ["frequency", "gain"], min_points=10)
    if not data["frequency"][0] <= frequency <= data["frequency"][-1]:
        raise WaveformError(f"{path}: {frequency:g} Hz is outside the sweep")
    return float(np.interp(frequency, data["frequency"], data["gain"]) * amplitude / FULL_SCALE * 100)


def printed_frequency(path):
    """The ripple frequency in Hz, as the deck printed it in MHz."""
    try:
        found = PRINTED.findall(path.read_text(errors="replace"))
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such file") from None
    if len(found) != 1:
        raise WaveformError(f"{path}: frequency_mhz is printed {len(found)} times, once expected")
    try:
        value = float(found[0])
    except ValueError:
        raise WaveformError(f"{path}: frequency_mhz = {found[0]} is not a number") from None
    if not (np.isfinite(value) and value > 0):
        raise WaveformError(f"{path}: frequency_mhz = {found[0]} is not a positive frequency")
    return value * 1e6


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sampled error under supply ripple, against the same run without it.")
    parser.add_argument("--amplitude", type=float, default=0.03, help="ripple peak, V")
    parser.add_argument("--delay", type=float, default=5e-9, help="after the clock's falling edge, s")
    options = parser.parse_args(argv)

    folder = run_path(".")
    frequency = printed_frequency(folder / "run.log")
    reference = held_samples(folder / "reference.dat", options.delay)
    figures = {}
    for rail in ("vdd", "vss"):
        figures[f"{rail}_pct"] = sampled_error(reference, held_samples(folder / f"{rail}.dat", options.delay))
        figures[f"{rail}_bound_pct"] = ac_bound(folder / f"bound_{rail}.dat", options.amplitude, frequency)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except WaveformError as error:
        sys.exit(f"ripple_post: {error}")
