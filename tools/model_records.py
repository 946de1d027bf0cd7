#!/usr/bin/env python3
import argparse
import csv
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.amplifier import Loop, ModelError, closed_loop_harmonic, decibels, scale_harmonic, track_error  # noqa: E402

FIELDS = ("A0", "gm1", "Cc", "p2", "beta", "I_slew")
FULL_SCALE_STEP = 2.0
SIZE = (6, 4)
DPI = 80


class RecordError(Exception):
    pass


# INPUTS
def read_model(folder):
    path = Path(folder) / "model.json"
    if not path.is_file():
        raise RecordError(f"{path} is missing; run the model bench first")
    try:
        record = json.loads(path.read_text())
        loops = {mode: Loop(**{field: float(record[mode][field]) for field in FIELDS}) for mode in ("fast", "low")}
        harmonics = {int(k): 10 ** (float(v) / 20) for k, v in record["harmonics"].items()}
        amplitude, frequency = float(record["amplitude"]), float(record["frequency"])
    except (ValueError, KeyError, TypeError, ModelError) as error:
        raise RecordError(f"{path}: garbled model record ({error})") from None
    if set(harmonics) != {2, 3}:
        raise RecordError(f"{path}: needs HD2 and HD3, has {sorted(harmonics)}")
    return loops, harmonics, amplitude, frequency


def read_points(values, row, corner):
    """Transistor figures of one row at one corner from a run's values.csv, by mode."""
    path = Path(values)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    points = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            where = record["where"].split()
            if record["row"] != row or where[0] != corner:
                continue
            mode = 0 if "mode=0" in where else 1
            try:
                points.setdefault(mode, []).append(float(record["value"]))
            except ValueError:
                raise RecordError(f"{path}: unparsed value {record['value']!r}") from None
    if not points:
        raise RecordError(f"{path}: no {row} figure at {corner}")
    return points


# CURVES
def closed_loop_thd(loop, harmonics, amplitude_ref, amplitude, frequency):
    """Differential THD, where HD2 cancels, and HD2 of one output, both closed loop."""
    hd = {k: closed_loop_harmonic(scale_harmonic(ratio, k, amplitude, amplitude_ref), k, frequency, loop)
          for k, ratio in harmonics.items()}
    return decibels(hd[3]), decibels(hd[2])


def plot_thd(loops, harmonics, amplitude_ref, frequency_ref, thd_points, caption, output):
    figure, (by_frequency, by_amplitude) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.6, SIZE[1]), dpi=DPI)
    frequencies = np.logspace(5, np.log10(5e6), 60)
    curves = np.array([closed_loop_thd(loops["fast"], harmonics, amplitude_ref, amplitude_ref, f)
                       for f in frequencies])
    by_frequency.semilogx(frequencies / 1e6, curves[:, 0], label="model, differential (HD3)")
    by_frequency.semilogx(frequencies / 1e6, curves[:, 1], "--", label="model, HD2 of one output")
    by_frequency.plot([frequency_ref / 1e6] * len(thd_points), thd_points, "o", label="transistors, thd row")
    by_frequency.set_xlabel("frequency (MHz)")
    by_frequency.set_ylabel("THD at 2 Vpp (dB)")

    amplitudes = np.linspace(0.05, amplitude_ref, 40)
    curves = np.array([closed_loop_thd(loops["fast"], harmonics, amplitude_ref, a, frequency_ref) for a in amplitudes])
    by_amplitude.plot(4 * amplitudes, curves[:, 0], label="model, differential (HD3)")
    by_amplitude.plot(4 * amplitudes, curves[:, 1], "--", label="model, HD2 of one output")
    by_amplitude.plot([4 * amplitude_ref] * len(thd_points), thd_points, "o", label="transistors, thd row")
    by_amplitude.set_xlabel("differential output (Vpp) at 1 MHz")
    by_amplitude.set_ylabel("THD (dB)")
    for axes in (by_frequency, by_amplitude):
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=7)
    figure.suptitle(f"Fast mode, gain of two; {caption}", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def plot_track(loops, track_points, caption, output):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    timings = {"fast": (np.linspace(20e-9, 200e-9, 60), 100e-9, 1), "low": (np.linspace(0.2e-6, 2e-6, 60), 1e-6, 0)}
    for mode, (times, track, code) in timings.items():
        errors = [track_error(loops[mode], FULL_SCALE_STEP, t) for t in times]
        line, = axes.semilogy(times * 1e9, errors, label=f"model, {'fast' if code else 'low power'}")
        if code in track_points:
            axes.semilogy([track * 1e9], [max(track_points[code])], "o", color=line.get_color(),
                          label=f"transistors, worst code ({'fast' if code else 'low power'})")
    axes.axhline(0.1, color="k", linewidth=0.8, linestyle=":")
    axes.set_xscale("log")
    axes.set_xlabel("track time (ns)")
    axes.set_ylabel("error after a 2 V step (%FS)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    axes.set_title(caption, fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model curves of THD and track error, with the transistor points.")
    parser.add_argument("model", help="the model bench's run folder at one corner, holding model.json")
    parser.add_argument("values", help="values.csv of the sign-off run with the transistor points")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--run", required=True, help="name and date of the runs, for the captions")
    parser.add_argument("--output", default="doc/plots")
    options = parser.parse_args(argv)

    loops, harmonics, amplitude, frequency = read_model(options.model)
    caption = f"model and extracted blocks, {options.corner}, {options.run}"
    output = Path(options.output)
    plot_thd(loops, harmonics, amplitude, frequency, read_points(options.values, "thd", options.corner)[1],
             caption, output / f"thd_model_{options.corner}.png")
    plot_track(loops, read_points(options.values, "function", options.corner), caption,
               output / f"track_model_{options.corner}.png")
    for mode, track in (("fast", 100e-9), ("low", 1e-6)):
        print(f"{mode}: model error {track_error(loops[mode], FULL_SCALE_STEP, track):.4g} %FS at {track * 1e9:.0f} ns")


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        sys.exit(f"model_records: {error}")
