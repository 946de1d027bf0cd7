#!/usr/bin/env python3
import argparse
import re
from collections import namedtuple
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
CELL = "railfda_stage1"

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
HVI = (75, 20)
NPC = (95, 20)
TEXT = {MET1: (68, 5), MET2: (69, 5)}

# RULES AND PITCHES (um)
GRID = 0.005
CUTS = {LICON: (0.17, 0.17), MCON: (0.17, 0.19)}
SD = 0.29             # source or drain stripe: contact plus 0.06 to each gate
POLY_END = 0.15       # gate beyond the diffusion at a free end
GATE_CONTACT = 0.30   # diffusion edge to a gate contact
LEVEL = 0.60          # gate bus pitch
BUS = 0.40
BUS_GAP = 0.23        # between the input buses of the two pair rows
ISLAND_GAP = 0.50
PAIR_GAP = 0.60       # native pair to its separating tap, room for LVTN
TAP_WIDTH = 0.41
TAP_GAP = 0.40
SIDE_GAP = 0.60       # widest row to the ring sides
WELL_GAP = 0.50       # p-tap to n-well edge
WELL_OVERLAP = 0.40   # n-well beyond its tap ring
HVI_MARGIN = 0.50
IMPLANT = 0.125
LVTN_OVERLAP = 0.30
STRAP = 0.80
STRAP_GAP = 0.40
STRAP_MARGIN = 0.30
TRUNK = 0.80
TRACK = 4.50          # x of the foldn and sinkn trunks, mirrored for foldp and sinkp

Device = namedtuple("Device", "name model nets w l nf")


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def number(text):
    return float(re.sub(r"u$", "", text.lower()))


def read_schematic(path, cell=CELL):
    """The subcircuit's ports and {instance: Device}, sizes in um."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    ports, devices, inside = None, {}, False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1] == cell
            if inside:
                ports = [word for word in words[2:] if "=" not in word]
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            model = next(index for index, word in enumerate(words) if "sky130_fd_pr__" in word)
            values = dict(word.lower().split("=") for word in words[model + 1:] if "=" in word)
            devices[words[0]] = Device(words[0], words[model], words[1:model], number(values["w"]),
                                       number(values["l"]), int(values.get("nf", 1)))
    if ports is None:
        raise SystemExit(f"{path}: no subcircuit {cell}")
    return ports, devices


# UNIT ORDER AND ISLANDS
def interleave(devices, first, second):
    """Two-finger units of two matched devices, common centroid where the count allows.
    The mirror image swaps the two devices."""
    count = len(units(devices[first]))
    if len(units(devices[second])) != count:
        raise SystemExit(f"{first} and {second} need the same number of fingers")
    half = [(first, second)["01101001"[index % 8] == "1"] for index in range(count)]
    swap = {first: second, second: first}
    return half + [swap[name] for name in reversed(half)]


def units(device):
    if device.nf % 2:
        raise SystemExit(f"{device.name}: nf must be even, so that both ends are its source")
    return [device.name] * (device.nf // 2)


def islands(order, devices):
    """Two-finger units with the source outside; neighbours whose sources agree share a stripe.
    An island lists its stripe and gate nets alternately."""
    groups = []
    for name in order:
        drain, gate, source, _ = devices[name].nets
        if groups and groups[-1][-1] == source:
            groups[-1] += [gate, drain, gate, source]
        else:
            groups.append([source, gate, drain, gate, source])
    return groups


def finger_size(devices, *names):
    sizes = {(snap(devices[name].w / devices[name].nf), devices[name].l) for name in names}
    if len(sizes) != 1:
        raise SystemExit(f"{', '.join(names)} share a row and need one finger size, not {sorted(sizes)}")
    return sizes.pop()


def span(groups, length, gap=ISLAND_GAP):
    gates = sum(len(group) // 2 for group in groups)
    return snap(gates * length + (gates + len(groups)) * SD + gap * (len(groups) - 1))


# DRAWING
class Layout:
    def __init__(self):
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell(CELL)
        self.labels = set()

    def box(self, layer, x0, y0, x1, y1):
        (x0, x1), (y0, y1) = sorted((snap(x0), snap(x1))), sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def cuts(self, layer, x0, y0, x1, y1):
        size, space = CUTS[layer]
        pitch = size + space
        columns = int((x1 - x0 - size) / pitch + 1e-6) + 1
        rows = int((y1 - y0 - size) / pitch + 1e-6) + 1
        left = snap((x0 + x1 - (columns - 1) * pitch) / 2)
        bottom = snap((y0 + y1 - (rows - 1) * pitch) / 2)
        for column in range(columns):
            for row in range(rows):
                self.square(layer, left + column * pitch, bottom + row * pitch, size)

    def label(self, layer, net, x, y):
        self.cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))
        self.labels.add(net)

    def stripe(self, x, y0, y1):
        self.cuts(LICON, x - 0.085, y0 + 0.06, x + 0.085, y1 - 0.06)
        self.box(LI, x - 0.115, y0 - 0.02, x + 0.115, y1 + 0.02)
        self.cuts(MCON, x - 0.085, y0 + 0.06, x + 0.085, y1 - 0.06)
        self.box(MET1, x - SD / 2, y0, x + SD / 2, y1)

    def poly_contact(self, x, y):
        self.square(LICON, x, y, 0.17)
        self.box(LI, x - 0.115, y - 0.165, x + 0.115, y + 0.165)
        self.box(NPC, x - 0.185, y - 0.185, x + 0.185, y + 0.185)

    def tap(self, kind, x0, y0, x1, y1, metal=True):
        (x0, x1), (y0, y1) = sorted((x0, x1)), sorted((y0, y1))
        self.box(TAP, x0, y0, x1, y1)
        self.box(PSDM if kind == "p" else NSDM, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
        self.cuts(LICON, x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)
        self.box(LI, x0, y0, x1, y1)
        if metal:
            self.cuts(MCON, x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)
            self.box(MET1, x0, y0, x1, y1)

    def via1(self, x, y, pads=(-0.16, 0.16)):
        for offset in pads:
            self.square(VIA1, x + offset, y, 0.15)

    def drop(self, x, y):
        """From a met1 bus up to a met2 pad under a trunk"""
        self.via1(x, y)
        self.square(MET2, x, y, TRUNK)

    def trunk(self, x, landings, low, high):
        self.box(MET3, x - TRUNK / 2, low - TRUNK / 2, x + TRUNK / 2, high + TRUNK / 2)
        for y in landings:
            for dx in (-0.2, 0.2):
                for dy in (-0.2, 0.2):
                    self.square(VIA2, x + dx, y + dy, 0.2)

    def strap(self, y, x0, x1):
        self.box(MET2, x0, y - STRAP / 2, x1, y + STRAP / 2)


class Row:
    """Vertical fingers in islands of shared diffusion, from the left edge x (centred if None)."""

    def __init__(self, layout, groups, size, y, x=None):
        self.layout, (self.finger, self.length) = layout, size
        self.y0, self.y1 = snap(y), snap(y + self.finger)
        left = snap(-span(groups, self.length) / 2 if x is None else x)
        self.x0, self.x1 = left, snap(left + span(groups, self.length))
        self.stripes, self.gates, self.buses = [], [], {}
        for group in groups:
            width = span([group], self.length)
            layout.box(DIFF, left, self.y0, left + width, self.y1)
            for index, net in enumerate(group):
                step = index // 2 * (self.length + SD)
                if index % 2:
                    self.gates.append((snap(left + SD + step + self.length / 2), net))
                else:
                    self.stripes.append((snap(left + SD / 2 + step), net))
            left += width + ISLAND_GAP
        for x, _ in self.stripes:
            layout.stripe(x, self.y0, self.y1)

    def edge(self, side):
        return self.y1 if side > 0 else self.y0

    def slot(self, side, index):
        """Centre of the index-th met2 strap counted from the top (side +1) or bottom (-1)."""
        return snap(self.edge(side) - side * (STRAP_MARGIN + STRAP / 2 + index * (STRAP + STRAP_GAP)))

    def contact_y(self, side, level):
        return snap(self.edge(side) + side * (GATE_CONTACT + 0.085 + level * LEVEL))

    def gates_to(self, side, levels):
        """Poly on every gate; gates on a net of levels get a contact and a met1 bus on that side."""
        for x, net in self.gates:
            bottom, top = self.y0 - POLY_END, self.y1 + POLY_END
            if net in levels:
                y = self.contact_y(side, levels[net])
                self.layout.poly_contact(x, y)
                self.layout.square(MCON, x, y, 0.17)
                bottom, top = min(bottom, y - 0.165), max(top, y + 0.165)
                first, last = self.buses.get(net, (y, x, x))[1:]
                self.buses[net] = (y, min(first, x - 0.3), max(last, x + 0.3))
            self.layout.box(POLY, x - self.length / 2, bottom, x + self.length / 2, top)
        for y, first, last in self.buses.values():
            self.layout.box(MET1, first, y - BUS / 2, last, y + BUS / 2)

    def tie(self, net, side, rail):
        """Dummies: gates and stripes on net strapped in li to the tap rail on that side."""
        y = self.contact_y(side, 0)
        for x, name in self.gates:
            if name == net:
                self.layout.poly_contact(x, y)
                self.layout.box(POLY, x - self.length / 2, self.edge(side), x + self.length / 2, y + side * 0.165)
                self.layout.box(LI, x - 0.115, y, x + 0.115, rail)
        for x, name in self.stripes:
            if name == net:
                self.layout.box(LI, x - 0.115, self.edge(side), x + 0.115, rail)

    def drops(self, net, y):
        for x, name in self.stripes:
            if name == net:
                self.layout.via1(x, y - 0.16, (0,))
                self.layout.via1(x, y + 0.16, (0,))

    def extend(self, net, y):
        for x, name in self.stripes:
            if name == net:
                self.layout.box(MET1, x - SD / 2, min(y, self.y0), x + SD / 2, max(y, self.y1))

    def implant(self, layer):
        self.layout.box(layer, self.x0 - IMPLANT, self.y0 - IMPLANT, self.x1 + IMPLANT, self.y1 + IMPLANT)


def strap(rows, net, y, x0=None, x1=None):
    rows[0].layout.strap(y, min(row.x0 for row in rows) if x0 is None else x0,
                      max(row.x1 for row in rows) if x1 is None else x1)
    for row in rows:
        row.drops(net, y)
    return y


def build(schematic):
    ports, devices = read_schematic(schematic)
    layout = Layout()
    ptaps, ntaps = [], []   # bottoms of the horizontal tap stripes
    straps = {}             # net: met2 strap centres, for the trunks
    outputs = {}            # net: (strap centre, row), run out to the cell edge

    # NMOS SINKS
    # The sources drop onto the VSS rail below, and the nb bus runs above the row.
    ptaps.append(0.0)
    order = interleave(devices, "XMskp", "XMskn")
    sinks = Row(layout, islands(order, devices), finger_size(devices, "XMskp", "XMskn"), TAP_WIDTH + TAP_GAP)
    sinks.gates_to(+1, {"nb": 0})
    sinks.extend("VSS", TAP_WIDTH / 2)
    for index, net in enumerate(("sinkp", "sinkn")):
        straps.setdefault(net, []).append(strap([sinks], net, sinks.slot(+1, index)))
    sinks.implant(NSDM)

    # NMOS CASCODES
    ptaps.append(sinks.y1 + LEVEL + TAP_GAP)
    order = interleave(devices, "XMncp", "XMncn")
    cascodes = Row(layout, islands(order, devices), finger_size(devices, "XMncp", "XMncn"),
                   ptaps[-1] + TAP_WIDTH + TAP_GAP + LEVEL)
    cascodes.gates_to(-1, {"nbc": 0})
    for index, net in enumerate(("sinkp", "sinkn")):
        straps[net].append(strap([cascodes], net, cascodes.slot(-1, index)))
    for index, net in enumerate(("ngate_p", "ngate_n")):
        outputs[net] = (strap([cascodes], net, cascodes.slot(+1, index)), cascodes)
    cascodes.implant(NSDM)

    # INPUT PAIR AND TAIL
    # Two rows, ABBA over BAAB, with a dummy at each row end. The input buses run
    # between the rows and the dummies tie to the outer taps. The tail is split into
    # a half on each side, so the block is symmetric.
    ptaps.append(cascodes.y1 + TAP_GAP)
    bottom = ptaps[-1] + TAP_WIDTH + TAP_GAP + LEVEL
    plus = sorted(name for name in devices if name.startswith("XMip"))
    minus = sorted(name for name in devices if name.startswith("XMin"))
    if len(plus) != 4 or len(minus) != 4:
        raise SystemExit("the common centroid needs four input units per side")
    dummy = ["VSS", "VSS", "VSS"]

    def pair_row(order, y):
        fingers = [unit for name in order for unit in units(devices[name])]
        return Row(layout, [dummy] + islands(fingers, devices) + [dummy], finger_size(devices, *plus, *minus), y)

    lower = pair_row([plus[0], minus[0], minus[1], plus[1]], bottom)
    upper = pair_row([minus[2], plus[2], plus[3], minus[3]],
                     lower.y1 + 2 * (GATE_CONTACT + 0.085 + LEVEL + BUS / 2) + BUS_GAP)
    inputs = {"INP": 0, "INN": 1}
    lower.gates_to(+1, inputs)
    upper.gates_to(-1, inputs)

    tail_units = units(devices["XMtail"])
    if len(tail_units) % 2:
        raise SystemExit("XMtail: nf must be a multiple of four for the two halves")
    tail_groups = islands(tail_units[:len(tail_units) // 2], devices)
    tail_size = finger_size(devices, "XMtail")
    separator = lower.x1 + PAIR_GAP
    tail_x = snap(separator + TAP_WIDTH + TAP_GAP)
    tails = [Row(layout, tail_groups, tail_size, bottom, x) for x in (-tail_x - span(tail_groups, tail_size[1]), tail_x)]
    for tail in tails:
        tail.gates_to(-1, {"nb": 0})
        tail.implant(NSDM)

    top = max(upper.y1, tails[0].y1) + LEVEL + TAP_GAP
    ptaps.append(top)
    lower.tie("VSS", -1, ptaps[-2] + TAP_WIDTH / 2)
    upper.tie("VSS", +1, top + TAP_WIDTH / 2)
    for tail in tails:
        tail.extend("VSS", top + TAP_WIDTH / 2)
    for sign in (-1, 1):
        layout.tap("p", sign * separator, ptaps[-2] + TAP_WIDTH, sign * (separator + TAP_WIDTH), top, metal=False)
    layout.box(NSDM, lower.x0 - IMPLANT, lower.y0 - IMPLANT, lower.x1 + IMPLANT, upper.y1 + IMPLANT)
    layout.box(LVTN, lower.x0 - LVTN_OVERLAP, lower.y0 - LVTN_OVERLAP, lower.x1 + LVTN_OVERLAP, upper.y1 + LVTN_OVERLAP)

    for row in (lower, upper):
        strap([row, *tails], "tail", row.slot(-1, 0), tails[0].x0, tails[1].x1)
        for index, net in enumerate(("foldp", "foldn"), 1):
            straps.setdefault(net, []).append(strap([row], net, row.slot(-1, index)))

    # Each input joins its two buses with a met2 riser at its own end of the rows.
    risers = {"INP": lower.x0 + 0.8, "INN": lower.x1 - 0.8}
    for net, x in risers.items():
        low, high = lower.buses[net][0], upper.buses[net][0]
        for row in (lower, upper):
            y, first, last = row.buses[net]
            layout.box(MET1, min(first, x - 0.3), y - BUS / 2, max(last, x + 0.3), y + BUS / 2)
            layout.via1(x, y, (0,))
        layout.box(MET2, x - 0.25, low - 0.2, x + 0.25, high + 0.2)
    input_y = snap((lower.y1 + upper.y0) / 2)

    # PMOS CASCODES
    # pcp on the left half and pcn on the right, mirrored, in the n-well above.
    ntaps.append(top + TAP_WIDTH + WELL_GAP + WELL_OVERLAP)
    pc_groups = [islands(units(devices[name]), devices)[0] for name in ("XMpcp", "XMpcn")]
    pcs = Row(layout, pc_groups, finger_size(devices, "XMpcp", "XMpcn"), ntaps[-1] + TAP_WIDTH + TAP_GAP + LEVEL)
    pcs.gates_to(-1, {"pbc": 0})
    centre = ISLAND_GAP / 2 - 0.05
    for net, x0, x1 in (("foldp", pcs.x0, -centre), ("foldn", centre, pcs.x1)):
        straps[net].append(strap([pcs], net, pcs.slot(-1, 0), x0, x1))
    for net, x0, x1 in (("pgate_p", pcs.x0, -centre), ("pgate_n", centre, pcs.x1)):
        outputs[net] = (strap([pcs], net, pcs.slot(+1, 0), x0, x1), pcs)
    pcs.implant(PSDM)

    # FOLDING SOURCES
    # The fixed part (pb) and the steered part (cmc) drop their sources onto the VDD
    # tap between them.
    ntaps.append(pcs.y1 + TAP_GAP)
    order = interleave(devices, "XMfixp", "XMfixn")
    fixed = Row(layout, islands(order, devices), finger_size(devices, "XMfixp", "XMfixn"),
                ntaps[-1] + TAP_WIDTH + TAP_GAP + LEVEL)
    fixed.gates_to(-1, {"pb": 0})
    ntaps.append(fixed.y1 + TAP_GAP)
    fixed.extend("VDD", ntaps[-1] + TAP_WIDTH / 2)
    order = interleave(devices, "XMstp", "XMstn")
    steered = Row(layout, islands(order, devices), finger_size(devices, "XMstp", "XMstn"), ntaps[-1] + TAP_WIDTH + TAP_GAP)
    steered.gates_to(+1, {"cmc": 0})
    steered.extend("VDD", ntaps[-1] + TAP_WIDTH / 2)
    ntaps.append(steered.y1 + LEVEL + TAP_GAP)
    for row in (fixed, steered):
        for index, net in enumerate(("foldp", "foldn")):
            straps[net].append(strap([row], net, row.slot(-1, index)))
        row.implant(PSDM)

    # RINGS
    rows = (sinks, cascodes, lower, upper, *tails, pcs, fixed, steered)
    half = snap(max(max(-row.x0, row.x1) for row in rows) + SIDE_GAP + TAP_WIDTH)
    for kind, taps in (("p", ptaps), ("n", ntaps)):
        for y in taps:
            layout.tap(kind, -half, y, half, y + TAP_WIDTH)
        for below, above in zip(taps, taps[1:]):
            for x in (-half, half - TAP_WIDTH):
                layout.tap(kind, x, below + TAP_WIDTH, x + TAP_WIDTH, above)

    # WELLS
    layout.box(NWELL, -half - WELL_OVERLAP, ntaps[0] - WELL_OVERLAP, half + WELL_OVERLAP,
            ntaps[-1] + TAP_WIDTH + WELL_OVERLAP)
    edge = snap(half + WELL_OVERLAP + HVI_MARGIN)
    floor, ceiling = snap(-WELL_OVERLAP - HVI_MARGIN), snap(ntaps[-1] + TAP_WIDTH + WELL_OVERLAP + HVI_MARGIN)
    layout.box(HVI, -edge, floor, edge, ceiling)

    # TRUNKS
    # Both trunks of a pair span the same heights, so the two sides carry equal wiring.
    for first, second in (("sinkp", "sinkn"), ("foldp", "foldn")):
        low = min(straps[first] + straps[second])
        high = max(straps[first] + straps[second])
        layout.trunk(-TRACK, straps[first], low, high)
        layout.trunk(TRACK, straps[second], low, high)
    for tail in tails:
        x = snap((tail.x0 + tail.x1) / 2)
        for y in (sinks.buses["nb"][0], tail.buses["nb"][0]):
            layout.drop(x, y)
        layout.trunk(x, [sinks.buses["nb"][0], tail.buses["nb"][0]], sinks.buses["nb"][0], tail.buses["nb"][0])

    # PORTS
    layout.box(MET1, -half, floor, half, TAP_WIDTH)
    layout.label(MET1, "VSS", 0, floor + 0.2)
    layout.box(MET1, -half, ntaps[-1], half, ceiling)
    layout.label(MET1, "VDD", 0, ceiling - 0.2)
    for net, row in (("nb", sinks), ("nbc", cascodes), ("pbc", pcs), ("pb", fixed), ("cmc", steered)):
        y, first, _ = row.buses[net]
        layout.via1(first + 0.3, y)
        layout.box(MET2, -edge, y - BUS / 2, first + 0.62, y + BUS / 2)
        layout.label(MET2, net, -edge + 0.2, y)
    for net, (y, row) in outputs.items():
        sign = -1 if net.endswith("_p") else 1
        layout.strap(y, sign * edge, row.x0 if sign < 0 else row.x1)
        layout.label(MET2, net, sign * (edge - 0.2), y)
    for net, sign in (("INP", -1), ("INN", 1)):
        layout.box(MET2, sign * edge, input_y - BUS / 2, risers[net], input_y + BUS / 2)
        layout.label(MET2, net, sign * (edge - 0.2), input_y)

    if missing := set(ports) - layout.labels:
        raise SystemExit(f"ports without a label: {', '.join(sorted(missing))}")
    return layout, (2 * edge, ceiling - floor)


def main():
    parser = argparse.ArgumentParser(description="Draw the first stage of railfda.")
    parser.add_argument("output", nargs="?", default=ROOT / "build" / "layout" / f"{CELL}.gds", type=Path)
    parser.add_argument("--schematic", default=ROOT / "ip" / f"{CELL}.sp", type=Path)
    arguments = parser.parse_args()
    layout, (width, height) = build(arguments.schematic)
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    layout.library.write_gds(arguments.output)
    print(f"{arguments.output}: {width:.2f} x {height:.2f} um")


if __name__ == "__main__":
    main()
