import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.settling import SettlingError, last_exit  # noqa: E402
from model.waveform import WaveformError, read_waveform, run_path  # noqa: E402


def event(text):
    name, separator, moment = text.rpartition("@")
    try:
        if not (separator and name):
            raise ValueError
        return name, float(moment)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME@TIME (time in s)") from None


def arguments(argv):
    parser = argparse.ArgumentParser(description="Recovery of each output after a change of a control input.")
    parser.add_argument("file", help="wrdata file, relative to SIGNOFF_DIR")
    parser.add_argument("events", nargs="+", type=event, metavar="NAME@TIME",
                        help="the change and its time in s; a segment runs to the next change or the end")
    parser.add_argument("--output", nargs=2, default=["plus", "minus"], metavar="COLUMN")
    parser.add_argument("--band", type=float, default=1e-3, help="relative to each output's final value")
    parser.add_argument("--average", type=float, default=200e-9, help="record that sets a value, in s")
    parser.add_argument("--hold", type=float, default=500e-9, help="least record after the last exit, in s")
    parser.add_argument("--glitch", action="store_true", help="also print the largest excursion from the value before")
    return parser.parse_args(argv)


def mean_over(time, values, start, end):
    window = (time >= start) & (time <= end)
    if np.count_nonzero(window) < 2:
        raise SettlingError(f"fewer than two points between {start:.4g} and {end:.4g} s")
    return float(np.mean(values[window]))


def recovery(time, output, start, end, options):
    """Time back in the band after start, and the largest excursion from the value before it."""
    if start - options.average < time[0]:
        raise SettlingError(f"no {options.average:.3g} s of record before the change at {start:.4g} s")
    if end - options.average <= start:
        raise SettlingError(f"segment {start:.4g} to {end:.4g} s is too short to set a final value")
    previous = mean_over(time, output, start - options.average, start)
    final = mean_over(time, output, end - options.average, end)
    band = options.band * abs(final)

    segment = (time >= start) & (time <= end)
    segment_time, segment_output = time[segment], output[segment]
    back = last_exit(segment_time, segment_output - final, np.full_like(segment_time, band), start,
                     options.hold, "output")
    return back - start, float(np.max(np.abs(segment_output - previous)))


def main(argv=None):
    options = arguments(argv)
    path = run_path(options.file)
    data = read_waveform(path, ["time", *options.output], min_points=10)
    time = data["time"]

    events = sorted(options.events, key=lambda item: item[1])
    ends = [moment for _, moment in events[1:]] + [time[-1]]
    for (name, start), end in zip(events, ends):
        results = []
        for column in options.output:
            try:
                results.append(recovery(time, data[column], start, end, options))
            except SettlingError as error:
                raise SettlingError(f"{path}: {column} after {name}: {error}") from None
        print(f"t_back_{name}_ns = {max(back for back, _ in results) * 1e9:.6g}")
        if options.glitch:
            print(f"glitch_{name}_mv = {max(excursion for _, excursion in results) * 1e3:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (WaveformError, SettlingError) as error:
        sys.exit(f"recovery_post: {error}")
