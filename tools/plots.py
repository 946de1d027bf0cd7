#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import ripple_post  # noqa: E402
from model.waveform import WaveformError, read_waveform  # noqa: E402
from tools.datasheet import DRAWN_CELL, MODES, default_mode, netlist_view, read_config  # noqa: E402

CORNER = "tt"
CASE = re.compile(rf"{CORNER}(?:_mode_(?P<mode>[01])(?:\.0)?)?(?:_vdd_[0-9.]+)?")
DEFAULT_MODE = default_mode(read_config("signoff/railfda.toml")[1])
SIZE = (6, 4)
RIPPLE_PEAK = 0.03              # V, as the ripple bench drives it
RIPPLE_DELAY = 5e-9             # plate read after the clock's falling edge
DPI = 80


class PlotError(Exception):
    pass


class Bench:
    """The tt cases of one bench in one run folder, by mode, with the view they simulated."""

    def __init__(self, runs, name):
        for run in runs:
            folder = Path(run) / name
            cases = {}
            if folder.is_dir():
                for case in sorted(folder.iterdir()):
                    match = CASE.fullmatch(case.name)
                    if match:
                        cases[int(match["mode"]) if match["mode"] else DEFAULT_MODE] = case
            if cases:
                self.run, self.cases = Path(run), dict(sorted(cases.items(), reverse=True))
                self.view = view(self.cases.values())
                return
        raise PlotError(f"no {CORNER} run of the {name} bench in {', '.join(map(str, runs))}")

    def caption(self):
        return f"{self.view}, {CORNER}, run folder {self.run}"


def view(cases):
    """Drawn blocks extracted or schematic, from the netlists that the runs simulated."""
    found = set()
    for case in cases:
        netlist = case / "cells.spice"
        if not netlist.is_file():
            raise PlotError(f"{netlist} is missing, so the view of the run is unknown")
        text = netlist.read_text()
        if DRAWN_CELL not in text.lower():
            raise PlotError(f"{netlist} holds no first stage")
        found.add({"extracted": "every block extracted", "schematic": "schematic"}.get(netlist_view(text), "mixed"))
    if len(found) != 1 or "mixed" in found:
        raise PlotError(f"the cases of {case.parent} mix views: {', '.join(sorted(found))}")
    return found.pop()


def finish(figure, caption, name, output):
    figure.text(0.01, 0.01, caption, fontsize=7, color="dimgrey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    path = output / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"{path}: {path.stat().st_size // 1024} kB, {caption}")


def edges(time, control):
    """Times at which a control input crosses half its swing."""
    middle = (control.max() + control.min()) / 2
    above = control > middle
    return time[1:][above[1:] != above[:-1]]


# OPEN LOOP
def loop_plot(runs, output):
    bench = Bench(runs, "loop")
    figure, (gain, phase) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for mode, case in bench.cases.items():
        data = read_waveform(case / "loop.dat", ["frequency", "mag", "phase"])
        gain.semilogx(data["frequency"], data["mag"], label=MODES[mode])
        phase.semilogx(data["frequency"], np.degrees(np.unwrap(np.radians(data["phase"]))), label=MODES[mode])
    gain.axhline(0, color="grey", linewidth=0.5)
    gain.set_ylabel("gain (dB)")
    gain.legend()
    phase.axhline(-180 + 55, color="grey", linewidth=0.5, linestyle="--")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.set_title("Open-loop gain and phase, switch on (loop bench)")
    finish(figure, bench.caption(), "loop_tt.png", output)


# STEP
def settle_plot(runs, output):
    bench = Bench(runs, "settle")
    figure, axes = plt.subplots(figsize=SIZE)
    for mode, case in bench.cases.items():
        data = read_waveform(case / "settle.dat", ["time", "v(outp)", "v(outn)"])
        axes.plot(data["time"] * 1e9, data["v(outp)"] - data["v(outn)"], label=MODES[mode])
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("differential output (V)")
    axes.set_title("1 V output step, gain of two (settle bench)")
    axes.legend()
    finish(figure, bench.caption(), "settle_tt.png", output)


# NOISE
def noise_plot(runs, output):
    bench = Bench(runs, "noise_density")
    figure, axes = plt.subplots(figsize=SIZE)
    for mode, case in bench.cases.items():
        data = read_waveform(case / "noise_density.dat", ["frequency", "inoise_spectrum"])
        axes.loglog(data["frequency"], data["inoise_spectrum"] * 1e9, label=MODES[mode])
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.set_title("Input-referred noise density, loop open (noise_density bench)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    finish(figure, bench.caption(), "noise_tt.png", output)


# INPUT COMMON MODE
def icmr_gain(log):
    """Gain at each input common mode, from the echo and print lines of the icmr deck."""
    try:
        text = log.read_text()
    except FileNotFoundError:
        raise PlotError(f"{log}: no such file") from None
    pairs = re.findall(r"^common = (\S+)\s*\ngain_min_db\s*=\s*(\S+)", text, re.MULTILINE)
    if len(pairs) < 2 or len(pairs) != text.count("common = "):
        raise PlotError(f"{log}: {len(pairs)} common modes with a gain, of {text.count('common = ')}")
    try:
        return np.array([[float(common), float(gain)] for common, gain in pairs]).T
    except ValueError:
        raise PlotError(f"{log}: a common mode or gain does not parse") from None


def icmr_plot(runs, output):
    bench = Bench(runs, "icmr")
    figure, axes = plt.subplots(figsize=SIZE)
    for mode, case in bench.cases.items():
        common, gain = icmr_gain(case / "run.log")
        axes.plot(common, gain, marker=".", label=MODES[mode])
    axes.set_xlabel("input common mode (V)")
    axes.set_ylabel("open-loop DC gain (dB)")
    axes.set_title("Gain over input common mode, 3.0 V supply (icmr bench)")
    axes.legend()
    finish(figure, bench.caption(), "icmr_tt.png", output)


# CONTROL INPUTS
def control_data(case, name, control_name):
    data = read_waveform(case / f"{name}.dat", ["time", "plus", "minus", "control", "idd_ma"])
    data["time"] = data["time"] * 1e6
    control_edges = edges(data["time"], data["control"])
    if not control_edges.size:
        raise PlotError(f"{case / name}.dat: {control_name} never changes")
    return data, control_edges


def powerdown_plot(runs, output):
    bench = Bench(runs, "powerdown")
    figure, (outputs, supply) = plt.subplots(2, 1, figsize=SIZE, sharex=True,
                                             gridspec_kw={"height_ratios": [2, 1]})
    for mode, case in bench.cases.items():
        data, control_edges = control_data(case, "powerdown", "PD")
        suffix = f", {MODES[mode]}" if len(bench.cases) > 1 else ""
        outputs.plot(data["time"], data["plus"], label="OUTP" + suffix)
        outputs.plot(data["time"], data["minus"], label="OUTN" + suffix)
        supply.plot(data["time"], data["idd_ma"], linewidth=0.8)
        for edge in control_edges:
            for axes in (outputs, supply):
                axes.axvline(edge, color="grey", linewidth=0.5, linestyle="--")
    outputs.set_ylabel("output (V)")
    outputs.legend(fontsize=8)
    outputs.set_title("PD asserted and released, gain of two (powerdown bench)")
    supply.set_ylabel("VDD current (mA)")
    supply.set_xlabel("time (us), dashed lines at the edges of PD")
    finish(figure, bench.caption(), "powerdown_tt.png", output)


def modechange_plot(runs, output):
    """Each output in mV from its value before the first edge, around each edge of MODE."""
    bench = Bench(runs, "modechange")
    if len(bench.cases) != 1:
        raise PlotError(f"{bench.run / 'modechange'}: one {CORNER} case expected, found {len(bench.cases)}")
    (case,) = bench.cases.values()
    data, control_edges = control_data(case, "modechange", "MODE")
    time = data["time"]
    figure, axes = plt.subplots(2, len(control_edges), figsize=SIZE, sharey="row", squeeze=False,
                                gridspec_kw={"height_ratios": [2, 1]})
    before = control_edges[0] - 0.1
    changes = {label: (data[column] - np.interp(before, time, data[column])) * 1e3
               for column, label in (("plus", "OUTP"), ("minus", "OUTN"))}
    for index, edge in enumerate(control_edges):
        window = (time >= edge - 0.2) & (time <= edge + 0.8)
        low_after = data["control"][np.searchsorted(time, edge + 0.1)] < data["control"].max() / 2
        target = "low power" if low_after else "fast"
        for label, change in changes.items():
            axes[0, index].plot((time[window] - edge) * 1e3, change[window], label=label, linewidth=0.8)
        axes[1, index].plot((time[window] - edge) * 1e3, data["idd_ma"][window], linewidth=0.8)
        axes[0, index].set_title(f"to {target} at {edge:.1f} us", fontsize=9)
        axes[1, index].set_xlabel("time from the edge (ns)")
    axes[0, 0].set_ylabel("output change (mV)")
    axes[1, 0].set_ylabel("VDD current (mA)")
    axes[0, 0].legend(fontsize=8)
    figure.suptitle("MODE changed in the gain-of-two loop (modechange bench)", fontsize=10)
    finish(figure, bench.caption(), "modechange_tt.png", output)


# SUPPLY RIPPLE
RIPPLE_CASE = re.compile(rf"{CORNER}_mode_(?P<mode>[01])(?:\.0)?_ripple_(?P<frequency>[0-9.e+]+)")


def ripple_plot(runs, output):
    """Sampled error under 30 mV of ripple on each rail, from the transient runs, against the
    figure that the AC transfer to the plate difference gives, in both modes."""
    for run in runs:
        folder = Path(run) / "ripple"
        cases = [(RIPPLE_CASE.fullmatch(case.name), case) for case in sorted(folder.iterdir())] if folder.is_dir() else []
        cases = [(int(match["mode"]), case) for match, case in cases if match]
        if cases:
            break
    else:
        raise PlotError(f"no {CORNER} run of the ripple bench in {', '.join(map(str, runs))}")
    figure, panels = plt.subplots(1, 2, figsize=(8, 4), sharey=True)
    for axes, mode in zip(panels, (1, 0)):
        points = sorted((ripple_post.printed_frequency(case / "run.log"), case) for found, case in cases if found == mode)
        if not points:
            raise PlotError(f"{folder}: no {MODES[mode]} case")
        for rail, colour in (("vdd", "tab:blue"), ("vss", "tab:orange")):
            bound = read_waveform(points[0][1] / f"bound_{rail}.dat", ["frequency", "gain"])
            axes.loglog(bound["frequency"], bound["gain"] * RIPPLE_PEAK / ripple_post.FULL_SCALE * 100, color=colour,
                        linewidth=0.8, label=f"{rail.upper()}, AC transfer")
            errors = []
            for frequency, case in points:
                reference = ripple_post.held_samples(case / "reference.dat", RIPPLE_DELAY)
                errors.append(ripple_post.sampled_error(reference, ripple_post.held_samples(case / f"{rail}.dat",
                                                                                            RIPPLE_DELAY)))
            axes.loglog([frequency for frequency, _ in points], errors, color=colour, marker="o", linestyle="none",
                        label=f"{rail.upper()}, sampled")
        axes.axhline(0.02 * RIPPLE_PEAK / 0.01, color="grey", linewidth=0.5, linestyle="--",
                     label="0.02 %FS per 10 mV")
        axes.set_title(MODES[mode], fontsize=9)
        axes.set_xlabel("ripple frequency (Hz)")
        axes.grid(True, which="both", linewidth=0.3)
    panels[0].set_ylabel(f"sampled error (%FS) at {RIPPLE_PEAK * 1e3:.0f} mV peak")
    panels[0].legend(fontsize=7)
    figure.suptitle("Supply ripple at the top code, gain of two (ripple bench)", fontsize=10)
    finish(figure, f"{view(case for _, case in cases)}, {CORNER}, run folder {run}", "ripple_tt.png", output)


def main():
    parser = argparse.ArgumentParser(description="Typical curves for the datasheet, from the benches' run folders.")
    parser.add_argument("runs", nargs="+", help="spec folders of signoff runs, searched in order for each bench")
    parser.add_argument("--output", default=str(ROOT / "doc" / "plots"))
    args = parser.parse_args()

    output = Path(args.output)
    output.mkdir(parents=True, exist_ok=True)
    try:
        loop_plot(args.runs, output)
        settle_plot(args.runs, output)
        noise_plot(args.runs, output)
        icmr_plot(args.runs, output)
        powerdown_plot(args.runs, output)
        modechange_plot(args.runs, output)
        ripple_plot(args.runs, output)
    except (PlotError, WaveformError) as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
