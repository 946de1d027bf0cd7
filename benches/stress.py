import csv
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

from railfda_layout import read_schematic  # noqa: E402

LAYOUTS = ROOT / "build" / "layout"
FIELDS = ["device", "index", "w", "l", "sa", "sb", "x", "y"]
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.M)


@dataclass(frozen=True)
class Pair:
    cell: str
    reference: str
    mirror: tuple       # devices that together make the mirror's output
    current: float      # A through the reference, fast mode at tt
    held: bool          # held to the stress row
    low: float = None   # A through the reference in low power, where MODE changes it
    low_mirror: tuple = None    # the mirror's devices that stay on in low power

    def modes(self):
        """(mode, reference current, mirror devices) for each mode that the pair works in."""
        fast = ("fast", self.current, self.mirror)
        if self.low is None:
            return [fast]
        return [fast, ("low power", self.low, self.low_mirror or self.mirror)]


# MIRROR PAIRS
# Held: the pairs that set the output common mode and the signal path's currents. Every
# class-AB replica of the output stage is held, because each one sits in the translinear
# loop that sets the output devices' quiescent current.
# Low power runs the MODE-switched pairs of stage 1 and the CMFB at a quarter of their
# current and those of the output stage at a fifth, and switches off the fast parts of the
# bias legs.
PAIRS = [
    *(Pair("railfda_stage1", "XMnd", (mirror,), 40e-6, True, 10e-6) for mirror in ("XMskp", "XMskn", "XMtail", "XMrt")),
    *(Pair("railfda_stage1", "XMpd", (mirror,), 47e-6, True, 11.75e-6) for mirror in ("XMfixp", "XMfixn")),
    *(Pair("railfda_stage1", "XMdc", (mirror,), 120e-6, True, 30e-6) for mirror in ("XMstp", "XMstn")),
    Pair("railfda_cmfb", "XMnd", ("XMct",), 40e-6, True, 10e-6),
    Pair("railfda_cmfb", "XMnd", ("XMit",), 40e-6, False, 10e-6),
    Pair("railfda_cmfb", "XMpl", ("XMpm",), 10e-6, False, 2.5e-6),
    Pair("railfda_cmfb", "XMpl", ("XMpj",), 10e-6, False, 2.5e-6),
    Pair("railfda_bias", "XMcp2", ("XMsm1", "XMsm2"), 10e-6, True, 10e-6, ("XMsm1",)),
    Pair("railfda_bias", "XMcp2", ("XMfm1", "XMfm2"), 10e-6, True, 10e-6, ("XMfm1",)),
    Pair("railfda_bias", "XMnd", ("XMps",), 40e-6, True, 10e-6),
    Pair("railfda_bias", "XMcp2", ("XMcp1",), 10e-6, False),
    Pair("railfda_bias", "XMcp2", ("XMnm1", "XMnm2"), 10e-6, False, 10e-6, ("XMnm1",)),
    Pair("railfda_bias", "XMcp2", ("XMwm1", "XMwm2"), 10e-6, False, 10e-6, ("XMwm1",)),
    Pair("railfda_bias", "XMcp2", ("XMxm1",), 10e-6, False),
    Pair("railfda_bias", "XMcp2", ("XMam1", "XMam2"), 10e-6, False, 10e-6, ("XMam1",)),
    Pair("railfda_bias", "XMcp2", ("XMbm1", "XMbm2"), 10e-6, False, 10e-6, ("XMbm1",)),
    Pair("railfda_bias", "XMwd", ("XMyn",), 20e-6, False, 5e-6),
    Pair("railfda_bias", "XMbd", ("XMbo",), 25e-6, False, 6.25e-6),
    *(Pair("railfda_outstage", "XMrn1", (mirror,), 50e-6, True, 10e-6) for mirror in ("XMon", "XMnn")),
    *(Pair("railfda_outstage", "XMrp1", (mirror,), 50e-6, True, 10e-6) for mirror in ("XMop", "XMnp")),
    *(Pair("railfda_outstage", "XMrn2", (mirror,), 50e-6, True, 10e-6) for mirror in ("XMfnp", "XMfnn")),
    *(Pair("railfda_outstage", "XMrp2", (mirror,), 50e-6, True, 10e-6) for mirror in ("XMfpp", "XMfpn")),
]

# SOOCH STACKS
# Each stack device against the cascodes that its line biases: the threshold that stress
# moves between them comes off the fold and sink margins.
STACKS = [
    (("railfda_bias", "XMyc"), [("railfda_stage1", "XMpcp"), ("railfda_stage1", "XMpcn"), ("railfda_stage1", "XMkc"),
                                ("railfda_stage1", "XMpc"), ("railfda_bias", "XMnc"), ("railfda_bias", "XMsc"),
                                ("railfda_bias", "XMfc")]),
    (("railfda_bias", "XMxu"), [("railfda_stage1", "XMncp"), ("railfda_stage1", "XMncn"), ("railfda_stage1", "XMnk"),
                                ("railfda_cmfb", "XMck"), ("railfda_cmfb", "XMnk"), ("railfda_bias", "XMnk"),
                                ("railfda_bias", "XMpk")]),
]


class StressError(Exception):
    pass


# INPUTS
def read_fingers(path):
    """{device: [(w, l, sa, sb), ...]} from a layout script's finger table."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"{path} is missing; draw the cell with make layout")
    lines = [line for line in path.read_text().splitlines() if not line.startswith(('"#', "#"))]
    rows = list(csv.reader(lines))
    if not rows or rows[0] != FIELDS:
        raise StressError(f"{path}: the header is not {','.join(FIELDS)}")
    fingers = {}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(FIELDS):
            raise StressError(f"{path}: line {number} has {len(row)} fields")
        try:
            w, l, sa, sb = (float(value) for value in row[2:6])
        except ValueError:
            raise StressError(f"{path}: line {number} has a field that is not a number") from None
        if not all(math.isfinite(value) and value > 0 for value in (w, l, sa, sb)):
            raise StressError(f"{path}: line {number} has a size that is not positive")
        fingers.setdefault(row[0], []).append((w, l, sa, sb))
    if not fingers:
        raise StressError(f"{path}: no fingers")
    return fingers


def cells():
    """{cell: (devices of the schematic, fingers of the drawing)} for every drawn cell that a pair names."""
    found = {}
    for cell in sorted({pair.cell for pair in PAIRS}):
        _, devices = read_schematic(ROOT / "ip" / f"{cell}.sp", cell)
        found[cell] = (devices, read_fingers(LAYOUTS / f"{cell}.fingers.csv"))
    return found


def drawn(found, cell, name):
    devices, fingers = found[cell]
    if name not in devices:
        raise StressError(f"{cell}: the schematic has no {name}")
    if len(fingers.get(name, [])) != devices[name].nf:
        raise StressError(f"{cell}: {name} has nf={devices[name].nf} but {len(fingers.get(name, []))} drawn fingers")
    return devices[name], fingers[name]


# DECKS
def instance(label, nets, device, finger, stressed):
    w, l, sa, sb = finger
    islands = f" sa={sa:g} sb={sb:g} sd=0" if stressed else ""
    return f"x{label} {' '.join(nets)} {device.model} w={w:g} l={l:g} nf=1{islands}"


def pair_lines(index, pair, current, mirror, found, stressed):
    """The reference fingers as one diode fed with the pair's current, and the mirror fingers
    with their drains held at the diode's voltage, so that only the island distances differ."""
    reference, fingers = drawn(found, pair.cell, pair.reference)
    tag = f"p{index}{'s' if stressed else 'n'}"
    pfet = "pfet" in reference.model
    rail = "vdd" if pfet else "0"
    gate = f"g{tag}"
    lines = [f"iref{tag} {gate} 0 {current:g}" if pfet else f"iref{tag} vdd {gate} {current:g}"]
    lines += [instance(f"r{tag}_{k}", (gate, gate, rail, rail), reference, finger, stressed)
              for k, finger in enumerate(fingers)]
    lines.append(f"e{tag} d{tag} 0 {gate} 0 1")
    for name in mirror:
        device, fingers_m = drawn(found, pair.cell, name)
        if device.model != reference.model:
            raise StressError(f"{pair.cell}: {name} is not the same device as {pair.reference}")
        lines += [instance(f"m{tag}_{name}_{k}", (f"d{tag}", gate, rail, rail), device, finger, stressed)
                  for k, finger in enumerate(fingers_m)]
    return lines, f"e{tag}"


def stack_lines(index, cell, name, found, vdd, stressed):
    """Every finger of a device at one bias, for its threshold."""
    device, fingers = drawn(found, cell, name)
    tag = f"t{index}{'s' if stressed else 'n'}"
    pfet = "pfet" in device.model
    nets = ("d" + tag, "g" + tag, "vdd", "vdd") if pfet else ("d" + tag, "g" + tag, "0", "0")
    lines = [f"vg{tag} g{tag} 0 {vdd - 1.2 if pfet else 1.0:g}", f"vd{tag} d{tag} 0 {vdd - 0.5 if pfet else 0.5:g}"]
    lines += [instance(f"{tag}_{k}", nets, device, finger, stressed) for k, finger in enumerate(fingers)]
    kind = "pfet_g5v0d10v5" if pfet else "nfet_g5v0d10v5"
    probes = [f"@m.x{tag}_{k}.msky130_fd_pr__{kind}[vth]" for k in range(len(fingers))]
    return lines, probes


def deck(found, vdd):
    lines = ["railfda mirror ratios with the island distances of the drawing",
             f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
             f"vdd vdd 0 {vdd:g}"]
    currents, thresholds = [], []
    for index, (pair, mode, current, mirror) in enumerate(cases()):
        for stressed in (True, False):
            body, source = pair_lines(index, pair, current, mirror, found, stressed)
            lines += body
            currents.append(source)
    devices = sorted({item for stack, cascodes in STACKS for item in [stack, *cascodes]})
    for index, (cell, name) in enumerate(devices):
        for stressed in (True, False):
            body, probes = stack_lines(index, cell, name, found, vdd, stressed)
            lines += body
            thresholds.append(probes)
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"let i{k} = abs(i({source}))" for k, source in enumerate(currents)]
    lines += [f"let v{k} = ({' + '.join(probes)})/{len(probes)}" for k, probes in enumerate(thresholds)]
    lines += [f"print i{k}" for k in range(len(currents))]
    lines += [f"print v{k}" for k in range(len(thresholds))]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), devices


def cases():
    """(pair, mode, reference current, mirror devices) for every pair in every mode it works in."""
    return [(pair, *mode) for pair in PAIRS for mode in pair.modes()]


def printed(text, names, source):
    found = {name.lower(): value for name, value in PRINTED.findall(text)}
    values = []
    for name in names:
        if name not in found:
            raise StressError(f"{source}: no value printed for {name}")
        try:
            value = float(found[name])
        except ValueError:
            raise StressError(f"{source}: {name} = {found[name]} is not a number") from None
        if not math.isfinite(value):
            raise StressError(f"{source}: {name} is not finite")
        values.append(value)
    return values


def ratio_error(stressed, plain):
    """Per cent by which stress moves a mirror's output current at the same reference current."""
    if not (stressed > 0 and plain > 0):
        raise StressError("a mirror carries no current")
    return 100 * (stressed / plain - 1)


# MAIN
def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            raise StressError(f"{name} is not set; run the bench through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    found = cells()
    text, devices = deck(found, vdd)
    (folder / "stress.sp").write_text(text)
    log = folder / "stress.log"
    with open(log, "wb") as stream:
        code = subprocess.run(["ngspice", "-b", "stress.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                              stdout=stream, stderr=subprocess.STDOUT).returncode
    output = log.read_text(errors="replace")
    if code != 0 or re.search(r"^\s*error\b|singular matrix|no such vector", output, re.I | re.M):
        raise StressError(f"ngspice failed on stress.sp (exit {code}); see {log}")

    currents = printed(output, [f"i{k}" for k in range(2 * len(cases()))], log)
    thresholds = printed(output, [f"v{k}" for k in range(2 * len(devices))], log)
    shift = {device: 1e3 * (thresholds[2 * k] - thresholds[2 * k + 1]) for k, device in enumerate(devices)}

    report = []
    for index, (pair, mode, _, mirror) in enumerate(cases()):
        error = ratio_error(currents[2 * index], currents[2 * index + 1])
        report.append((pair, mode, mirror, error))
        print(f"{pair.cell} {pair.reference} to {'+'.join(mirror)}, {mode}: {error:+.3f} %")
        print(f"{'held' if pair.held else 'other'}_pct = {error:.6g}")
    for (cell, stack), cascodes in STACKS:
        for cascode in cascodes:
            difference = shift[(cell, stack)] - shift[cascode]
            print(f"{cell} {stack} against {cascode[0]} {cascode[1]}: {difference:+.2f} mV of threshold from stress")
            print(f"sooch_dvth_mv = {difference:.6g}")
    with open(folder / "stress.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "reference", "mirror", "mode", "held", "error_pct"])
        for pair, mode, mirror, error in report:
            writer.writerow([pair.cell, pair.reference, "+".join(mirror), mode, pair.held, f"{error:.4f}"])


if __name__ == "__main__":
    try:
        main()
    except StressError as error:
        sys.exit(f"stress: {error}")
