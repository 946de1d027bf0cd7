import argparse
import csv
import re
from collections import namedtuple
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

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
TEXT = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

# RULES AND PITCHES (um)
GRID = 0.005
CUTS = {LICON: (0.17, 0.17), MCON: (0.17, 0.19)}
SD = 0.29             # source or drain stripe: contact plus 0.06 to each gate
POLY_END = 0.15       # gate beyond the diffusion at a free end
GATE_CONTACT = 0.30   # diffusion edge to a gate contact
LEVEL = 0.60          # gate bus pitch
BUS = 0.40
ISLAND_GAP = 0.50
TAP_WIDTH = 0.41
TAP_GAP = 0.40
SIDE_GAP = 0.60       # widest row to the ring sides
WELL_GAP = 0.50       # p-tap to n-well edge
WELL_OVERLAP = 0.40   # n-well beyond its tap ring
HVI_MARGIN = 0.50
IMPLANT = 0.125
STRAP = 0.80
STRAP_GAP = 0.40
STRAP_MARGIN = 0.30
TRUNK = 0.80
DUMMIES = 2           # dummy fingers at each end of a mirror's island

Device = namedtuple("Device", "name model nets w l nf")
Finger = namedtuple("Finger", "device index w l sa sb x y")


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def number(text):
    return float(re.sub(r"u$", "", text.lower()))


def read_schematic(path, cell):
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
class Gate(str):
    """A gate net that knows the device it belongs to (None for a dummy)."""

    def __new__(cls, net, device=None):
        gate = super().__new__(cls, net)
        gate.device = device
        return gate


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
            groups[-1] += [Gate(gate, name), drain, Gate(gate, name), source]
        else:
            groups.append([source, Gate(gate, name), drain, Gate(gate, name), source])
    return groups


def single(device):
    """One island of a device with its own stripes, for an odd finger count: drain and source alternate."""
    drain, gate, source, _ = device.nets
    group = [source]
    for index in range(device.nf):
        group += [Gate(gate, device.name), drain if index % 2 == 0 else source]
    return group


def dummies(group, count=DUMMIES):
    """The island with dummy fingers at each end, their gates and stripes on the outer net, so
    that the end fingers of a mirror sit far enough from the island's ends."""
    return [group[0], Gate(group[0])] * count + group + [Gate(group[-1]), group[-1]] * count


def spread(order, others):
    """The units of others spread evenly among those of order, at slots mirrored about the middle."""
    total = len(order) + len(others)
    slots = {int((index + 0.5) * total / len(others)): name for index, name in enumerate(others)} if others else {}
    rest = iter(order)
    return [slots[slot] if slot in slots else next(rest) for slot in range(total)]


def stress(order, length, names=None):
    """Mean BSIM4 length-of-diffusion term, 1/(sa + l/2) + 1/(sb + l/2), of each device's fingers,
    for two-finger units in one island with the dummies of dummies() at each end."""
    pitch = length + SD
    gates = 2 * len(order) + 2 * DUMMIES
    island = gates * length + (gates + 1) * SD
    terms = {}
    for index, name in enumerate(order):
        for finger in (2 * index + DUMMIES, 2 * index + DUMMIES + 1):
            sa = SD + finger * pitch
            sb = island - sa - length
            terms.setdefault(name, []).append(1 / (sa + length / 2) + 1 / (sb + length / 2))
    return {name: sum(values) / len(values) for name, values in terms.items() if names is None or name in names}


def balance(order, left, right, length, names):
    """Insert the units of left, and of right at the mirrored slot, where the devices of names
    see the least spread of island stress between them, so that stress moves no mirror ratio."""
    def placed(slot):
        return order[:slot] + left + order[slot:len(order) - slot] + right + order[len(order) - slot:]

    def spread_of(slot):
        terms = stress(placed(slot), length, names).values()
        return max(terms) - min(terms)

    return placed(min(range(len(order) // 2 + 1), key=spread_of))


def balance_units(order, reference, length, names):
    """Insert the units of reference one pair at a time, each pair at mirrored slots, searching
    every combination of slots, so that a reference of several units can sample its island's
    stress more finely than balance() does with two blocks."""
    def placements(current, pairs):
        if not pairs:
            yield current
            return
        left, right = pairs[0]
        for slot in range(len(current) // 2 + 1):
            yield from placements(current[:slot] + [left] + current[slot:len(current) - slot] + [right]
                                  + current[len(current) - slot:], pairs[1:])

    if len(reference) % 2:
        raise SystemExit(f"{reference[0]}: an even number of units is needed to place them in pairs")
    pairs = list(zip(reference[::2], reference[1::2]))

    def spread_of(candidate):
        terms = stress(candidate, length, names).values()
        return max(terms) - min(terms)

    return min(placements(order, pairs), key=spread_of)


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
    def __init__(self, cell, devices=None):
        self.name = cell
        self.nets = {name: device.nets for name, device in (devices or {}).items()}
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell(cell)
        self.labels = set()
        self.fingers = []
        self.junctions = {}     # device: [ad, as, pd, ps]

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

    def rings(self, ptaps, ntaps, half):
        """Tap stripes across the cell at each y of ptaps and ntaps (their bottoms), joined at the sides."""
        for kind, taps in (("p", ptaps), ("n", ntaps)):
            for y in taps:
                self.tap(kind, -half, y, half, y + TAP_WIDTH)
            for below, above in zip(taps, taps[1:]):
                for x in (-half, half - TAP_WIDTH):
                    self.tap(kind, x, below + TAP_WIDTH, x + TAP_WIDTH, above)

    def stack(self, x, y, bottom=MET1):
        """Vias from bottom (met1 or met2) up to met4 at (x, y), each metal a 0.8 um pad."""
        if bottom == MET1:
            self.via1(x, y)
        for dx in (-0.2, 0.2):
            for dy in (-0.2, 0.2):
                self.square(VIA2, x + dx, y + dy, 0.2)
                self.square(VIA3, x + dx, y + dy, 0.2)
        for metal in (MET2, MET3, MET4):
            self.square(metal, x, y, TRUNK)

    def wells(self, ntaps, half):
        """The n-well over the rows from the lowest n-tap stripe to the top, and the HVI layer
        around the whole cell, whose p-tap ring starts at y = 0. Returns the HVI layer's half
        width, bottom and top."""
        self.box(NWELL, -half - WELL_OVERLAP, ntaps[0] - WELL_OVERLAP, half + WELL_OVERLAP,
                 ntaps[-1] + TAP_WIDTH + WELL_OVERLAP)
        edge = snap(half + WELL_OVERLAP + HVI_MARGIN)
        floor, ceiling = snap(-WELL_OVERLAP - HVI_MARGIN), snap(ntaps[-1] + TAP_WIDTH + WELL_OVERLAP + HVI_MARGIN)
        self.box(HVI, -edge, floor, edge, ceiling)
        return edge, floor, ceiling

    def junction_lines(self):
        return [f"{name} ad={ad:.4g} as={area:.4g} pd={pd:.4g} ps={ps:.4g}"
                for name, (ad, area, pd, ps) in sorted(self.junctions.items())]

    def write(self, output):
        output.parent.mkdir(parents=True, exist_ok=True)
        self.library.write_gds(output)
        table = output.with_suffix(".fingers.csv")
        with table.open("w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["# Generated by layout/" + self.name + ".py with the GDS beside it: "
                             "the island distances of every drawn finger, in um."])
            writer.writerow(Finger._fields)
            for finger in self.fingers:
                writer.writerow([finger.device, finger.index, *(f"{value:.3f}" for value in finger[2:])])
        return table


class Row:
    """Vertical fingers in islands of shared diffusion, from the left edge x (centred if None)."""

    def __init__(self, layout, groups, size, y, x=None):
        self.layout, (self.finger, self.length) = layout, size
        self.y0, self.y1 = snap(y), snap(y + self.finger)
        left = snap(-span(groups, self.length) / 2 if x is None else x)
        self.x0, self.x1 = left, snap(left + span(groups, self.length))
        self.stripes, self.gates, self.buses = [], [], {}
        counts = {}
        for group in groups:
            self.share(group)
            width = span([group], self.length)
            layout.box(DIFF, left, self.y0, left + width, self.y1)
            for index, net in enumerate(group):
                step = index // 2 * (self.length + SD)
                if index % 2:
                    x = snap(left + SD + step + self.length / 2)
                    self.gates.append((x, net))
                    owner = getattr(net, "device", None)
                    if owner:
                        counts[owner] = counts.get(owner, 0) + 1
                        gate_left, gate_right = x - self.length / 2, x + self.length / 2
                        layout.fingers.append(Finger(owner, counts[owner], self.finger, self.length,
                                                     snap(gate_left - left), snap(left + width - gate_right),
                                                     x, snap((self.y0 + self.y1) / 2)))
                else:
                    self.stripes.append((snap(left + SD / 2 + step), net))
            left += width + ISLAND_GAP
        for x, _ in self.stripes:
            layout.stripe(x, self.y0, self.y1)

    def share(self, group):
        """Add each stripe of the island to the junctions of the devices beside it; a stripe
        between two devices' gates is split between them, and a dummy takes no share."""
        owners = [getattr(gate, "device", None) for gate in group[1::2]]
        for index, net in enumerate(group[::2]):
            beside = [owner for owner in owners[max(index - 1, 0):index + 1] if owner]
            for owner in beside:
                if owner not in self.layout.nets:
                    continue
                drain = self.layout.nets[owner][0] == net
                totals = self.layout.junctions.setdefault(owner, [0.0, 0.0, 0.0, 0.0])
                totals[0 if drain else 1] += SD * self.finger / len(beside)
                totals[2 if drain else 3] += (2 * self.finger + 2 * SD) / len(beside)

    def edge(self, side):
        return self.y1 if side > 0 else self.y0

    def slot(self, side, index):
        """Centre of the index-th met2 strap counted from the top (side +1) or bottom (-1)."""
        return snap(self.edge(side) - side * (STRAP_MARGIN + STRAP / 2 + index * (STRAP + STRAP_GAP)))

    def contact_y(self, side, level):
        return snap(self.edge(side) + side * (GATE_CONTACT + 0.085 + level * LEVEL))

    def gates_to(self, side, levels):
        """Poly on every gate; gates on a net of levels get a contact and a met1 bus on that side.
        A dummy gate is tied in li to the stripe beside it on the side away from the devices."""
        def near(points, x):
            return any(abs(point - x) < 0.01 for point in points)

        real = [gx for gx, net in self.gates if getattr(net, "device", True) is not None]
        for x, net in self.gates:
            bottom, top = self.y0 - POLY_END, self.y1 + POLY_END
            if net in levels and getattr(net, "device", True) is not None:
                y = self.contact_y(side, levels[net])
                self.layout.poly_contact(x, y)
                self.layout.square(MCON, x, y, 0.17)
                bottom, top = min(bottom, y - 0.165), max(top, y + 0.165)
                first, last = self.buses.get(net, (y, x, x))[1:]
                self.buses[net] = (y, min(first, x - 0.3), max(last, x + 0.3))
            elif getattr(net, "device", True) is None:
                y = self.contact_y(side, 0)
                self.layout.poly_contact(x, y)
                bottom, top = min(bottom, y - 0.165), max(top, y + 0.165)
                pitch = (self.length + SD) / 2
                stripe = next(sx for sx, name in self.stripes
                              if name == net and near([x - pitch, x + pitch], sx) and not near(real, 2 * sx - x))
                self.layout.box(LI, min(x, stripe) - 0.115, self.edge(side), max(x, stripe) + 0.115,
                                y + side * 0.165)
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


# COMMAND LINE
def main(cell, build, description):
    """Draw cell with build(schematic) -> (Layout, (width, height)), and write its GDS and finger table."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("output", nargs="?", default=ROOT / "build" / "layout" / f"{cell}.gds", type=Path)
    parser.add_argument("--schematic", default=ROOT / "ip" / f"{cell}.sp", type=Path)
    parser.add_argument("--junctions", action="store_true", help="print each device's drawn ad, as, pd and ps")
    arguments = parser.parse_args()
    layout, (width, height) = build(arguments.schematic)
    table = layout.write(arguments.output)
    print(f"{arguments.output}: {width:.2f} x {height:.2f} um, {len(layout.fingers)} fingers in {table.name}")
    if arguments.junctions:
        print("\n".join(layout.junction_lines()))


# PASSIVES
MET4 = (71, 20)
VIA3 = (70, 44)
CAPM = (89, 44)
RPM = (86, 20)
POLY_RES = (66, 13)
TEXT[MET4] = (71, 5)

RES_CONTACT = 2.00    # the licon of a poly resistor end is 0.19 by 2.0
RES_HEAD = 2.08       # poly beyond the body at each end
RES_SPACE = 0.48      # between neighbouring strips
RES_PSDM = 0.11
RES_NPC = 0.095
RES_RPM = 0.20        # rpm beyond the poly, at least 1.27 wide
MIM_PLATE = 0.20      # met3 bottom plate beyond capm
MIM_VIA = 0.30        # capm edge to the nearest via3
MIM_TOP = 0.10        # capm edge to the met4 top plate


def resistor(layout, x, y, w, l, count=1, space=RES_SPACE):
    """count straight res_high_po strips, w wide with bodies l long, side by side under one implant,
    the group centred on (x, y) and the bodies running up. Returns the centres of each strip's
    (bottom, top) contacts, where a met1 wire can join its end."""
    pitch = w + space
    ends = []
    for index in range(count):
        centre = snap(x + (index - (count - 1) / 2) * pitch)
        low, high = y - l / 2, y + l / 2
        layout.box(POLY, centre - w / 2, low - RES_HEAD, centre + w / 2, high + RES_HEAD)
        layout.box(POLY_RES, centre - w / 2, low, centre + w / 2, high)
        contacts = []
        for sign, edge in ((-1, low), (1, high)):
            far = edge + sign * RES_CONTACT
            layout.box(LICON, centre - 0.095, edge, centre + 0.095, far)
            layout.box(LI, centre - w / 2, edge - sign * 0.08, centre + w / 2, edge + sign * RES_HEAD)
            layout.cuts(MCON, centre - w / 2 + 0.08, min(edge, far), centre + w / 2 - 0.08, max(edge, far))
            layout.box(MET1, centre - w / 2 + 0.05, edge - sign * 0.055, centre + w / 2 - 0.05, far + sign * 0.055)
            contacts.append((centre, snap(edge + sign * RES_CONTACT / 2)))
        ends.append(tuple(contacts))
    left, right = ends[0][0][0] - w / 2, ends[-1][0][0] + w / 2
    bottom, top = y - l / 2 - RES_HEAD, y + l / 2 + RES_HEAD
    layout.box(PSDM, left - RES_PSDM, bottom - RES_PSDM, right + RES_PSDM, top + RES_PSDM)
    layout.box(NPC, left - RES_NPC, bottom - RES_NPC, right + RES_NPC, top + RES_NPC)
    side = max(RES_RPM, (1.27 - w) / 2)
    layout.box(RPM, left - side, bottom - RES_RPM, right + side, top + RES_RPM)
    return ends


def mim(layout, x, y, w, l):
    """A cap_mim_m3_1 of w by l centred on (x, y). Returns the boxes of its met3 bottom plate
    and met4 top plate; keep other met3 1.34 um from the capm, which is the plate less 0.2."""
    x0, y0, x1, y1 = x - w / 2, y - l / 2, x + w / 2, y + l / 2
    layout.box(CAPM, x0, y0, x1, y1)
    bottom = tuple(snap(value) for value in (x0 - MIM_PLATE, y0 - MIM_PLATE, x1 + MIM_PLATE, y1 + MIM_PLATE))
    top = tuple(snap(value) for value in (x0 + MIM_TOP, y0 + MIM_TOP, x1 - MIM_TOP, y1 - MIM_TOP))
    layout.box(MET3, *bottom)
    columns = int((w - 2 * MIM_VIA - 0.2) / 0.4 + 1e-6) + 1
    rows = int((l - 2 * MIM_VIA - 0.2) / 0.4 + 1e-6) + 1
    for column in range(columns):
        for row in range(rows):
            layout.square(VIA3, x + (column - (columns - 1) / 2) * 0.4, y + (row - (rows - 1) / 2) * 0.4, 0.2)
    layout.box(MET4, *top)
    return bottom, top


# ODD FINGER COUNTS AND SIDE BLOCKS
def flanked(order, devices, first=None, last=None):
    """One island of the two-finger units of order, sources outside, between a single finger of
    first at the left end and one of last at the right end, each with its drain outward. This is
    how a device of odd finger count joins an island without a dummy between two nets."""
    group = []
    if first:
        drain, gate, source, _ = devices[first].nets
        group = [drain, Gate(gate, first), source]
    for name in order:
        drain, gate, source, _ = devices[name].nets
        if group and group[-1] != source:
            raise SystemExit(f"{name} does not share its source with the finger before it")
        group += ([] if group else [source]) + [Gate(gate, name), drain, Gate(gate, name), source]
    if last:
        drain, gate, source, _ = devices[last].nets
        if group and group[-1] != source:
            raise SystemExit(f"{last} does not share its source with the finger before it")
        group += ([] if group else [source]) + [Gate(gate, last), drain]
    return group


def island_stress(group, length, names=None):
    """Mean 1/(sa + l/2) + 1/(sb + l/2) of each device's fingers in one drawn island, dummies included."""
    gates = len(group) // 2
    island = gates * length + (gates + 1) * SD
    terms = {}
    for index, gate in enumerate(group[1::2]):
        owner = getattr(gate, "device", None)
        if owner and (names is None or owner in names):
            sa = SD + index * (length + SD)
            sb = island - sa - length
            terms.setdefault(owner, []).append(1 / (sa + length / 2) + 1 / (sb + length / 2))
    return {name: sum(values) / len(values) for name, values in terms.items()}


def frame(layout, kind, taps, x0, x1, left=True, right=True):
    """Tap stripes from x0 to x1 at each y of taps (their bottoms), joined at the sides asked for.
    A block beside the rings of Layout.rings() shares their side and leaves its own off."""
    for y in taps:
        layout.tap(kind, x0, y, x1, y + TAP_WIDTH)
    for below, above in zip(taps, taps[1:]):
        for x, wanted in ((x0, left), (x1 - TAP_WIDTH, right)):
            if wanted:
                layout.tap(kind, x, below + TAP_WIDTH, x + TAP_WIDTH, above)


def dummies_at(group, left, right):
    """The island with left dummy fingers at its left end and right at its right end, on the
    outer nets as dummies() draws them. A reference that cannot sit at its mirror's mean
    stress with the same count at each end is matched this way."""
    return [group[0], Gate(group[0])] * left + group + [Gate(group[-1]), group[-1]] * right
