#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from railfda_layout import (BUS, HVI, HVI_MARGIN, IMPLANT, ISLAND_GAP, LEVEL, MET1, MET2, MET3, NSDM,  # noqa: E402
                            NWELL, PSDM, RES_HEAD, RES_SPACE, SD, SIDE_GAP, STRAP, TAP_GAP, TAP_WIDTH, TRUNK,
                            WELL_GAP, WELL_OVERLAP, Gate, Layout, Row, dummies, finger_size, islands, main,
                            read_schematic, resistor, single, snap, span, units)

CELL = "railfda_bias"
LANE = 1.20           # trunk pitch
SWITCH_CLEAR = 2.30   # leg row to the switch row, room for two gate levels
CONTACT_CLEAR = 0.45  # tap stripe to the nearest gate contact
GROUP_GAP = 1.50      # between groups of nfet rows
RES_CLEAR = 1.50      # nfet diffusion to the core resistor
Z_GAP = 0.80          # an island to the power-down switch beside it
LOGIC_GAP = 2.60      # between two logic nfets with trunk landings between them
LOGIC_CLOSE = 1.60    # between two logic nfets with none
ROW_GAP = 1.00        # between the rows of two columns in the cascode row
HEAD = 0.385          # row edge to its first gate level
LATCH_REACH = 14.0    # tallest nfet row with only the rail below it for a p-tap

# PMOS COLUMNS
# Each column makes one line from pmirror: its legs as (switch, mirror) and the cascode on pbc.
COLUMNS = {
    "iabn": ((("XMas1", "XMam1"), ("XMas2", "XMam2")), None),
    "iabp": ((("XMbs1", "XMbm1"), ("XMbs2", "XMbm2")), "XMbc"),
    "nmirror": ((("XMcs1", "XMcp1"),), None),
    "nb": ((("XMns1", "XMnm1"), ("XMns2", "XMnm2")), "XMnc"),
    "nbs": ((("XMss1", "XMsm1"), ("XMss2", "XMsm2")), "XMsc"),
    "pbc": ((("XMws1", "XMwm1"), ("XMws2", "XMwm2")), None),
    "pmirror": ((("XMcs2", "XMcp2"),), None),
    "nbc": ((("XMxs1", "XMxm1"),), "XMxc"),
    "nbf": ((("XMfs1", "XMfm1"), ("XMfs2", "XMfm2")), "XMfc"),
}

# LEG TIERS, BOTTOM UP, EACH LEFT TO RIGHT
# The upper tier has the reference XMcp2 on the centre line and the held nbs and nbf legs on
# either side of it. The nbf islands are drawn in reverse order, so that the two are mirror images.
TIERS = [("iabn", "iabp", "nmirror", "nb"), ("nbs", "pbc", "pmirror", "nbc", "nbf")]
REVERSED = {"nbf"}
HELD = ("XMcp2", (("XMsm1", "XMfm1"), ("XMsm2", "XMfm2")))


# ISLANDS
def unit_islands(devices, legs):
    """The legs' fingers in two-finger islands with a dummy at each end, so that every finger
    of the array sees the same island. A finger left without a partner on its drain gets a
    dummy in the partner's place."""
    fingers = [devices[name] for _, name in legs for _ in range(devices[name].nf)]
    groups, index = [], 0
    while index < len(fingers):
        left = fingers[index]
        drain, gate, source, _ = left.nets
        group = [source, Gate(gate, left.name), drain]
        right = fingers[index + 1] if index + 1 < len(fingers) else None
        if right is not None and right.nets[0] == drain:
            group += [Gate(right.nets[1], right.name), right.nets[2]]
            index += 2
        else:
            group += [Gate(drain), drain]
            index += 1
        groups.append(dummies(group, 1))
    return groups


def chain(groups):
    """One island from several, joined end to end where their outer stripes agree."""
    island = list(groups[0])
    for group in groups[1:]:
        for first, second in ((island, group), (island, group[::-1]), (island[::-1], group),
                              (island[::-1], group[::-1])):
            if first[-1] == second[0]:
                island = list(first) + list(second[1:])
                break
        else:
            raise SystemExit(f"no shared stripe to join {island[0]}..{island[-1]} and {group[0]}..{group[-1]}")
    return island


def stack(devices, lower, upper):
    """A device and its cascode finger by finger in one island, the node between them shared."""
    low, high = devices[lower], devices[upper]
    if low.nf != high.nf or low.nets[0] != high.nets[2]:
        raise SystemExit(f"{upper} is not a cascode of {lower} finger for finger")
    half = [low.nets[2], Gate(low.nets[1], lower), low.nets[0], Gate(high.nets[1], upper), high.nets[0]]
    return chain([half if index % 2 == 0 else half[::-1] for index in range(low.nf)])


def island_stress(group, length):
    """Mean 1/(sa + l/2) + 1/(sb + l/2) of each device's fingers in one island."""
    gates = len(group) // 2
    island = gates * length + (gates + 1) * SD
    terms = {}
    for index, gate in enumerate(group[1::2]):
        if gate.device:
            sa = SD + index * (length + SD)
            sb = island - sa - length
            terms.setdefault(gate.device, []).append(1 / (sa + length / 2) + 1 / (sb + length / 2))
    return {name: sum(values) / len(values) for name, values in terms.items()}


def balanced(group, length, reference, copy, most=6):
    """The island with dummies at both ends, as many at each end as leaves copy's stress
    closest to its reference's. A reference that cannot sit in the middle of its island
    (one finger on a node of its own) is matched this way instead."""
    best = None
    for total in range(2, most + 1):
        for left in range(1, total):
            trial = [group[0], Gate(group[0])] * left + group + [Gate(group[-1]), group[-1]] * (total - left)
            terms = island_stress(trial, length)
            error = abs(terms[reference] - terms[copy])
            if best is None or error < best[0] - 0.002:
                best = (error, trial)
    return best[1]


def whole(device):
    """One island of a device that mirrors nothing, its source outside where the count allows."""
    return islands(units(device), {device.name: device})[0] if device.nf % 2 == 0 else single(device)


def centred(devices, inner, outer):
    """Two-finger unit islands, those of inner in the middle and those of outer split around them."""
    middle, rest = units(devices[inner]), units(devices[outer])
    if len(rest) % 2:
        raise SystemExit(f"{outer} needs an even number of units to sit around {inner}")
    order = rest[:len(rest) // 2] + middle + rest[len(rest) // 2:]
    return [dummies(islands([name], devices)[0], 1) for name in order]


# WIRING
class Trunks:
    """Vertical met3 trunks; two nets never come within a lane of each other where both run."""

    def __init__(self, layout):
        self.layout, self.drawn = layout, []

    def clash(self, net, x, low, high):
        for other, other_x, other_low, other_high in self.drawn:
            if other != net and abs(other_x - x) < LANE - 0.01 and low < other_high + 1 and other_low < high + 1:
                return other
        return None

    def add(self, net, x, landings, low=None, high=None):
        x = snap(x)
        low = min(landings + ([low] if low is not None else []))
        high = max(landings + ([high] if high is not None else []))
        if other := self.clash(net, x, low, high):
            raise SystemExit(f"trunks {net} and {other} clash at x = {x:.2f}")
        self.drawn.append((net, x, low, high))
        self.layout.trunk(x, landings, low, high)
        return x

    def lane(self, net, ys, *ranges, near=None):
        """A free position for a trunk of net that spans ys, inside every one of ranges and nearest to near.
        The two tiers share every lane, so a trunk is checked against all others where both run."""
        x0, x1 = max(low for low, _ in ranges), min(high for _, high in ranges)
        steps = int((x1 - x0 - 2 * TRUNK) / 0.3) + 1 if x1 - x0 >= 2 * TRUNK else 0
        free = [snap(x0 + TRUNK + step * 0.3) for step in range(steps)]
        free = [x for x in free if self.clash(net, x, min(ys), max(ys)) is None]
        if not free:
            raise SystemExit(f"no free trunk lane for {net} between {x0:.2f} and {x1:.2f}")
        return min(free, key=lambda x: abs(x - near)) if near is not None else free[0]


def run(layout, rows, net, y, x0, x1, reach=None):
    """A met2 strap from x0 to x1 at y with vias to the stripes of net under it. Where reach is
    given, a stripe that stops short of the strap is carried to it in met1 first."""
    layout.strap(y, x0, x1)
    for row in rows:
        for x, name in row.stripes:
            if name != net or not x0 <= x <= x1:
                continue
            low, high = row.y0, row.y1
            if reach and (y - STRAP / 2 < low or y + STRAP / 2 > high):
                low, high = min(low, y - STRAP / 2), max(high, y + STRAP / 2)
                layout.box(MET1, x - SD / 2, low, x + SD / 2, high)
            if high - low >= 0.64:
                centre = min(max(y, low + 0.32), high - 0.32)
                layout.via1(x, centre - 0.16, (0,))
                layout.via1(x, centre + 0.16, (0,))
            else:
                layout.via1(x, min(max(y, low + 0.16), high - 0.16), (0,))
    return y


def apart(bands, spans=None):
    """Refuse rows that overlap, or that leave the column whose legs they serve."""
    rows = sorted((row for band in bands.values() for row in band), key=lambda row: row.x0)
    for left, right in zip(rows, rows[1:]):
        if right.x0 < left.x1 + ISLAND_GAP:
            raise SystemExit(f"rows at x = {left.x0:.2f} and {right.x0:.2f} overlap; the floor plan needs more room")
    for name, band in bands.items():
        if spans and name in spans and any(row.x0 < spans[name][0] or row.x1 > spans[name][1] for row in band):
            raise SystemExit(f"the rows above the {name} legs are wider than the legs")


def mirrored(layout, reference, pairs):
    """Refuse legs that are not mirror images of each other about the reference's fingers, or whose
    fingers see other island distances."""
    fingers = {}
    for finger in layout.fingers:
        fingers.setdefault(finger.device, []).append(finger)
    axis = sum(finger.x for finger in fingers[reference]) / len(fingers[reference])
    for left, right in pairs:
        image = sorted((snap(2 * axis - finger.x), finger.y, finger.sb, finger.sa) for finger in fingers[left])
        if image != sorted((finger.x, finger.y, finger.sa, finger.sb) for finger in fingers[right]):
            raise SystemExit(f"{left} and {right} are not mirror images about {reference}")


def pad(layout, x, y, vertical=True):
    """met1 up to a met2 pad under a trunk, on a stripe (vertical) or a bus."""
    if vertical:
        layout.via1(x, y - 0.16, (0,))
        layout.via1(x, y + 0.16, (0,))
    else:
        layout.via1(x, y)
    layout.square(MET2, x, y, TRUNK)


def on_bus(layout, row, net, x):
    """A met2 pad under a trunk at x on the gate bus of net, the bus carried to x if it stops short."""
    y, first, last = row.buses[net]
    if not first + 0.3 <= x <= last - 0.3:
        layout.box(MET1, min(first, x - 0.4), y - BUS / 2, max(last, x + 0.4), y + BUS / 2)
    pad(layout, x, y, vertical=False)
    return y


def line(layout, y, x0, x1, taps=()):
    """A met2 line of bus width, with vias down to the met1 buses at the x of taps."""
    layout.box(MET2, x0, y - BUS / 2, x1, y + BUS / 2)
    for x in taps:
        layout.via1(x, y, (0,))


def bus_middles(rows, net):
    return [snap((row.buses[net][1] + row.buses[net][2]) / 2) for row in rows if net in row.buses]


def extent(*rows):
    return snap(min(row.x0 for row in rows)), snap(max(row.x1 for row in rows))


def stripe_x(row, net):
    return next(x for x, name in row.stripes if name == net)


def middle(row):
    return snap((row.y0 + row.y1) / 2)


class Tier:
    """A row of leg islands, with the switch row above it and the strap slots of both."""

    def __init__(self, legs, switch_y):
        self.legs, self.switch_y = legs, switch_y
        self.bus = legs.buses["pmirror"][0]
        self.slots = [legs.slot(+1, index) for index in range(3)]
        self.switch_slots = [snap(switch_y + 0.6 + index * 1.2) for index in range(3)]
        self.slow_y, self.vss_y = snap(switch_y - HEAD), snap(switch_y - HEAD - 2 * LEVEL)
        self.switches = []


def build(schematic):
    ports, devices = read_schematic(schematic, CELL)
    layout = Layout(CELL, devices)
    trunks = Trunks(layout)

    def size(*names):
        return finger_size(devices, *names)

    # HEIGHTS
    # The nfet rows hang from one top edge, so that their gate levels line up across the
    # cell and the nbc and PD lines run straight above them.
    nfets = ["XMbd", "XMbk", "XMbo", "XMbp", "XMwd", "XMyn", "XMxu", "XMxl", "XMcn1", "XMcn2",
             "XMnd", "XMnk", "XMps", "XMpk", "XMza", "XMzw", "XMzn", "XMzc", "XMzb", "XMzf"]
    top = snap(TAP_WIDTH + TAP_GAP + max(devices[name].w / devices[name].nf for name in nfets))

    def level(k):
        return snap(top + HEAD + k * LEVEL)

    floor = snap(-HVI_MARGIN - WELL_OVERLAP)
    nbc_y, pd_y = level(2), level(4)
    channel = {"nmirror": snap(pd_y + 1.2), "iabp": snap(pd_y + 2.4)}
    ptaps = [0.0, snap(channel["iabp"] + STRAP / 2 + TAP_GAP)]
    well = snap(ptaps[-1] + TAP_WIDTH + WELL_GAP)
    ntaps = [snap(well + WELL_OVERLAP)]
    leg_size = size(*[mirror for legs, _ in COLUMNS.values() for _, mirror in legs])
    switch_height = max(devices[name].w / devices[name].nf
                        for name in ["XMys"] + [switch for legs, _ in COLUMNS.values() for switch, _ in legs])

    # LEG TIERS
    # The legs' sources are their switches' drains, so legs cannot share an island. Every finger
    # sits instead in an identical two-finger island with one dummy at each end, in both tiers,
    # which gives each finger the same stress and holds every ratio to the unit.
    tiers, tier_of, spans = [], {}, {}  # spans: x of each column's legs
    for index, names in enumerate(TIERS):
        column_groups = []
        for name in names:
            groups = unit_islands(devices, COLUMNS[name][0])
            column_groups.append(groups[::-1] if name in REVERSED else groups)
        legs = Row(layout, [group for groups in column_groups for group in groups], leg_size,
                   snap(ntaps[-1] + TAP_WIDTH + TAP_GAP + LEVEL))
        legs.gates_to(-1, {"pmirror": 0})
        legs.implant(PSDM)
        left = legs.x0
        for name, groups in zip(names, column_groups):
            width = span(groups, leg_size[1])
            spans[name] = (snap(left), snap(left + width))
            tier_of[name] = index
            left += width + ISLAND_GAP
        tiers.append(Tier(legs, snap(legs.y1 + SWITCH_CLEAR)))
        ntaps.append(snap(tiers[-1].switch_y + switch_height + TAP_GAP))
    mirrored(layout, *HELD)
    lower, upper_tier = tiers

    # SWITCH ROWS
    # The start-up pull-up is long and low, and shares the lower switch row with the iabn
    # switches, which sit at the right end of their legs to leave it room.
    switches = {}
    for name, (legs, _) in COLUMNS.items():
        names = [switch for switch, _ in legs]
        island = chain([single(devices[switch]) for switch in names])
        width = span([island], size(*names)[1])
        x0, x1 = spans[name]
        x = x1 - width - 0.5 if name == "iabn" else (x0 + x1) / 2 - width / 2
        switches[name] = [Row(layout, [island], size(*names), tiers[tier_of[name]].switch_y, snap(x))]
    switches["pbc"].append(Row(layout, [single(devices["XMys"])], size("XMys"), upper_tier.switch_y,
                               snap(switches["pbc"][0].x1 + 1.0)))
    startup = chain([single(devices["XMsu0"]), single(devices["XMsu1"])])
    pullup = Row(layout, [startup], size("XMsu0", "XMsu1"), lower.switch_y, snap(spans["iabn"][0] + 0.2))
    pullup.gates_to(-1, {"PD": 0})
    for index, tier in enumerate(tiers):
        bands = {name: rows for name, rows in switches.items() if tier_of[name] == index}
        apart({**bands, "start-up": [pullup] if index == 0 else []}, spans)
        tier.switches = [row for rows in bands.values() for row in rows]
        for row in tier.switches:
            row.gates_to(-1, {"slow": 0, "VSS": 2})
        rows = tier.switches + ([pullup] if index == 0 else [])
        for row in rows:
            row.extend("VDD", ntaps[index + 1] + TAP_WIDTH / 2)
        layout.box(PSDM, min(row.x0 for row in rows) - IMPLANT, tier.switch_y - IMPLANT,
                   max(row.x1 for row in rows) + IMPLANT, tier.switch_y + switch_height + IMPLANT)

    # NFET BAND, LEFT TO RIGHT
    # A one-finger device on a node of its own (XMps, XMbd) can only sit near an island end,
    # so the end dummies are counted to give it the mean stress of its mirror partner.
    b_island = balanced(chain([stack(devices, "XMbd", "XMbk"), stack(devices, "XMbo", "XMbp")]),
                        size("XMbd")[1], "XMbd", "XMbo")
    w_island = dummies(chain([single(devices["XMwd"]), single(devices["XMyn"])]), 1)
    n_island = balanced(chain([stack(devices, "XMps", "XMpk"), stack(devices, "XMnd", "XMnk")]),
                        size("XMnd")[1], "XMnd", "XMps")
    parts = {
        "core": [(centred(devices, "XMcn1", "XMcn2"), ["XMcn1", "XMcn2"]), ([single(devices["XMzn"])], ["XMzn"])],
        "pbc": [([w_island], ["XMwd", "XMyn"]), ([single(devices["XMzw"])], ["XMzw"])],
        "iabp": [([b_island], ["XMbd", "XMbk", "XMbo", "XMbp"]), ([single(devices["XMza"])], ["XMza"])],
        "nbc": [([single(devices["XMxl"])], ["XMxl"]), ([dummies(single(devices["XMxu"]))], ["XMxu"]),
                ([single(devices["XMzc"])[::-1]], ["XMzc"])],
        "nb": [([n_island], ["XMnd", "XMnk", "XMps", "XMpk"]), ([single(devices["XMzb"])], ["XMzb"])],
        "nbf": [([single(devices["XMzf"])], ["XMzf"])],
    }
    resistor_width = 3 * devices["XRcore"].w + 2 * RES_SPACE
    groups_n, x = {}, snap(lower.legs.x0 + 0.8)
    for name, part in parts.items():
        groups_n[name] = []
        for groups, names in part:
            finger = size(*names)
            groups_n[name].append(Row(layout, groups, finger, top - finger[0], snap(x)))
            x = groups_n[name][-1].x1 + Z_GAP
        x = groups_n[name][-1].x1 + GROUP_GAP
        if name == "core":
            x = groups_n[name][-1].x1 + 2 * RES_CLEAR + resistor_width
    (cn, zn), (w_row, zw), (b_row, za), x_rows, (n_row, zb), (zf,) = groups_n.values()

    nfet_rows = [row for rows in groups_n.values() for row in rows]
    for row in nfet_rows:
        row.gates_to(+1, {"nab": 0, "w": 0, "nmirror": 0, "nb": 0, "nbc": 2, "PD": 4})
        if row is not cn:
            row.extend("VSS", TAP_WIDTH / 2)
    for rows in groups_n.values():
        left = min(row.x0 for row in rows)
        layout.box(NSDM, left - IMPLANT, min(row.y0 for row in rows) - IMPLANT,
                   max(row.x1 for row in rows) + IMPLANT, top + IMPLANT)
        if top - min(row.y0 for row in rows) > LATCH_REACH:
            layout.tap("p", left - TAP_GAP - TAP_WIDTH, TAP_WIDTH, left - TAP_GAP, top)
    nfet_slots = [snap(top - 0.7 - index * 1.2) for index in range(4)]

    # The logic nfets sit on the rail under the core diodes, so the VSS stripes of XMcn1 reach
    # the rail through a strap to the source of XMzn instead of running down through them.
    run(layout, [cn, zn], "VSS", nfet_slots[3], cn.x0 - 0.2, zn.x1 + 0.2, reach=True)

    # CORE RESISTOR
    resistor_x = snap(zn.x1 + RES_CLEAR + resistor_width / 2)
    body = devices["XRcore"].l
    ends = resistor(layout, resistor_x, snap(top - RES_HEAD - body / 2), devices["XRcore"].w, body, 3)
    degen_y = nfet_slots[1]
    for index, ((x, low), (_, high)) in enumerate(ends):
        layout.box(MET1, x - SD / 2, TAP_WIDTH / 2, x + SD / 2, low if index == 1 else high)
    layout.via1(ends[1][1][0], degen_y, (0,))
    run(layout, [cn], devices["XMcn2"].nets[2], degen_y, cn.x0 - 0.2, ends[2][1][0] + 0.6)

    # START-UP, PD AND MODE NFETS
    logic_y = TAP_WIDTH + TAP_GAP
    logic_rows, x = [], snap(cn.x0 + LANE)
    for group, names, gap in ((chain([single(devices["XMsu4"])[::-1], single(devices["XMpdn"])]), ["XMsu4", "XMpdn"],
                               LOGIC_CLOSE),
                              (single(devices["XMzs"]), ["XMzs"], LOGIC_CLOSE),
                              (single(devices["XMsu3"])[::-1], ["XMsu3"], LOGIC_GAP),
                              (single(devices["XMmdn"])[::-1], ["XMmdn"], LOGIC_GAP),
                              (single(devices["XMsu2"]), ["XMsu2"], 0)):
        logic_rows.append(Row(layout, [group], size(*names), logic_y, x))
        x = snap(logic_rows[-1].x1 + gap)
    apart({"logic": logic_rows})
    for row in logic_rows:
        row.gates_to(+1, {"start": 0, "nmirror": 0, "PD": 0})
        row.extend("VSS", TAP_WIDTH / 2)
    layout.box(NSDM, logic_rows[0].x0 - IMPLANT, logic_y - IMPLANT, logic_rows[-1].x1 + IMPLANT,
               max(row.y1 for row in logic_rows) + IMPLANT)
    track = {"start": snap(max(row.y1 for row in logic_rows) + HEAD + 1.2),
             "nmirror": snap(max(row.y1 for row in logic_rows) + HEAD + 2.4)}
    if track["nmirror"] + STRAP > cn.y0:
        raise SystemExit("the logic nfets and their tracks reach the core diodes above them")

    # CASCODES, PBC STACK AND LOGIC PFETS
    # The columns go in from the left, each at the x it asks for or just past the one before.
    # The logic pfets come first, since their PD bus shares a level with the pbc bus of the rest.
    # The stack devices and the cascodes on their lines have end dummies like those of the
    # stage 1 cascodes, so that island stress moves their thresholds alike.
    cascode_y = snap(ntaps[-1] + TAP_WIDTH + CONTACT_CLEAR + 0.165 + HEAD + 4 * LEVEL)

    def cascode(name):
        return dummies(whole(devices[name])), [name]

    def width(item):
        group, names = item
        return span([group], size(*names)[1])

    logic = chain([single(devices[name]) for name in ("XMpdp", "XMmdp", "XMmdq", "XMzp")])
    plan = {
        "iabn": ([(logic, ["XMpdp", "XMmdp", "XMmdq", "XMzp"])], spans["iabn"][0] + 0.4),
        "nbs": ([cascode("XMsc")], spans["nbs"][0]),
        "pbc": ([(single(devices["XMyt"]), ["XMyt"]), cascode("XMyc"), (single(devices["XMyf"])[::-1], ["XMyf"]),
                 (single(devices["XMzr"])[::-1], ["XMzr"])], spans["pbc"][0]),
        "iabp": ([cascode("XMbc")], (b_row.x0 + b_row.x1 - width(cascode("XMbc"))) / 2),
        "nbc": ([cascode("XMxc")], spans["nbc"][0] + 0.5),
        "nb": ([cascode("XMnc"), (single(devices["XMzq"]), ["XMzq"])], spans["nb"][0] + 0.5),
        "nbf": ([cascode("XMfc")], spans["nbf"][1] - width(cascode("XMfc"))),
    }
    upper, x = {}, None
    for name, (items, wanted) in plan.items():
        x = wanted if x is None else max(wanted, x + ROW_GAP)
        upper[name] = []
        for group, names in items:
            upper[name].append(Row(layout, [group], size(*names), cascode_y, snap(x)))
            x = upper[name][-1].x1 + ISLAND_GAP + 0.1
        x = upper[name][-1].x1
    inputs, stack_rows = upper["iabn"][0], upper["pbc"]
    apart(upper)
    cascode_rows = [row for rows in upper.values() for row in rows]
    for row in cascode_rows:
        row.gates_to(-1, {"pbc": 0, "PD": 0, "pdb": 2, "MODE": 4})
    cascode_height = max(row.y1 for row in cascode_rows) - cascode_y
    ntaps.append(snap(cascode_y + cascode_height + TAP_GAP))
    for row in cascode_rows:
        row.extend("VDD", ntaps[-1] + TAP_WIDTH / 2)
    layout.box(PSDM, min(row.x0 for row in cascode_rows) - IMPLANT, cascode_y - IMPLANT,
               max(row.x1 for row in cascode_rows) + IMPLANT, cascode_y + cascode_height + IMPLANT)
    cascode_slots = [snap(cascode_y + 0.6 + index * 1.2) for index in range(5)]
    pbc_bus = cascode_y - HEAD
    pbc_rows = [row for row in cascode_rows if "pbc" in row.buses]
    layout.box(MET1, min(row.buses["pbc"][1] for row in pbc_rows), pbc_bus - BUS / 2,
               max(row.buses["pbc"][2] for row in pbc_rows), pbc_bus + BUS / 2)
    pdb_y, mode_y = snap(cascode_y - HEAD - 2 * LEVEL), snap(cascode_y - HEAD - 4 * LEVEL)
    ceiling = snap(ntaps[-1] + TAP_WIDTH + WELL_OVERLAP + HVI_MARGIN)

    # STRAPS
    def leg_run(name, net, slot):
        tier = tiers[tier_of[name]]
        return run(layout, [tier.legs], net, tier.slots[slot], *spans[name])

    def around(rows, x, margin=0.2):
        x0, x1 = extent(*rows)
        return snap(min(x0, x - 0.4) - margin), snap(max(x1, x + 0.4) + margin)

    def switch_run(name, net, slot, x):
        tier = tiers[tier_of[name]]
        return run(layout, switches[name], net, tier.switch_slots[slot], *around(switches[name], x), reach=True)

    def cascode_run(name, net, slot, x, rows=None):
        rows = rows or upper[name]
        return run(layout, rows, net, cascode_slots[slot], *around(rows, x), reach=True)

    def nfet_run(net, slot, rows, x=None):
        x0, x1 = around(rows, x) if x is not None else wide(rows, 0.2)
        return run(layout, rows, net, nfet_slots[slot], x0, x1)

    def bus(row, net):
        """The stretch where a trunk lands on the gate bus of net without carrying it further."""
        _, first, last = row.buses[net]
        return first + 0.3 - TRUNK, last - 0.3 + TRUNK

    def wide(rows, margin=0.0):
        x0, x1 = extent(*rows)
        return x0 - margin, x1 + margin

    # TRUNKS OF THE LOGIC
    # Stripe and bus landings go first, since the rows fix their lanes. The short trunks meet two
    # met2 tracks over the rows, and the long start and nmirror trunks leave from those.
    pdn, zs, su3, mdn, su2 = logic_rows
    landings = {"start": [], "nmirror": []}
    for row, net in ((pdn, "start"), (su3, "nmirror"), (su2, "start")):
        x = stripe_x(row, net)
        pad(layout, x, middle(row))
        landings[net].append((x, middle(row)))
    x = snap(stripe_x(su3, "nmirror") + LANE)
    landings["start"].append((x, on_bus(layout, su3, "start", x)))
    x = stripe_x(mdn, "VSS")
    landings["nmirror"].append((x, on_bus(layout, mdn, "nmirror", x)))
    x = snap(su2.buses["nmirror"][1] - 0.6)
    landings["nmirror"].append((x, on_bus(layout, su2, "nmirror", x)))
    for net, points in landings.items():
        for x, low in points:
            trunks.add(net, x, [low, track[net]])

    x_pd = snap(pdn.x0 - LANE)
    if max(inputs.buses["PD"][2], x_pd + TRUNK / 2) + 0.4 > min(row.buses["pbc"][1] for row in pbc_rows):
        raise SystemExit("the PD bus of the logic pfets runs into the pbc bus")
    trunks.add("PD", x_pd, [on_bus(layout, pdn, "PD", x_pd), on_bus(layout, zs, "PD", x_pd), pd_y,
                            on_bus(layout, pullup, "PD", x_pd), on_bus(layout, inputs, "PD", x_pd)],
               low=floor + TRUNK / 2)
    layout.square(MET2, x_pd, pd_y, TRUNK)

    # The straps of the logic pfets take the cascode slots above those of XMsc, so that they
    # may run on over it.
    x_pdb = stripe_x(pdn, "pdb")
    pad(layout, x_pdb, middle(pdn))
    layout.square(MET2, x_pdb, pdb_y, TRUNK)
    trunks.add("pdb", x_pdb, [middle(pdn), pdb_y,
                              run(layout, [inputs], "pdb", cascode_slots[2], *around([inputs], x_pdb), reach=True)])

    nbs = devices["XMsc"].nets[0]
    x_nbs = stripe_x(zs, nbs)
    pad(layout, x_nbs, middle(zs))
    trunks.add(nbs, x_nbs, [middle(zs), cascode_run("nbs", nbs, 1, x_nbs)], high=ceiling - TRUNK / 2)

    x_pmirror = stripe_x(su3, "pmirror")
    pad(layout, x_pmirror, middle(su3))
    for tier in tiers:
        layout.drop(x_pmirror, tier.bus)
    trunks.add("pmirror", x_pmirror, [middle(su3), nfet_run("pmirror", 2, [cn], x_pmirror)]
               + [tier.bus for tier in tiers]
               + [run(layout, [inputs], "pmirror", cascode_slots[4], *around([inputs], x_pmirror), reach=True)])

    x_slow = stripe_x(mdn, "slow")
    pad(layout, x_slow, middle(mdn))
    for tier in tiers:
        layout.square(MET2, x_slow, tier.slow_y, TRUNK)
    trunks.add("slow", x_slow, [middle(mdn)] + [tier.slow_y for tier in tiers]
               + [run(layout, [inputs], "slow", cascode_slots[3], *around([inputs], x_slow), reach=True)])

    logic_span = (su2.x1 + 0.4, cn.x1)
    ys = [track["start"], lower.switch_slots[2]]
    x_start = trunks.lane("start", ys, logic_span)
    trunks.add("start", x_start, [track["start"], run(layout, [pullup], "start", lower.switch_slots[2],
                                                         *around([pullup], x_start), reach=True)])
    nmirror = devices["XMcn1"].nets[0]
    ys = [track["nmirror"], nfet_slots[0], channel["nmirror"]]
    x_nmirror = trunks.lane(nmirror, ys, logic_span, bus(cn, nmirror))
    trunks.add(nmirror, x_nmirror, [track["nmirror"], nfet_run(nmirror, 0, [cn, zn]),
                                    on_bus(layout, cn, nmirror, x_nmirror), channel["nmirror"]])
    for net, points in landings.items():
        xs = [x for x, _ in points] + [x_start if net == "start" else x_nmirror]
        layout.strap(track[net], min(xs) - 0.4, max(xs) + 0.4)
    x_mode = trunks.lane("MODE", [floor, mode_y], logic_span)
    trunks.add("MODE", x_mode, [on_bus(layout, inputs, "MODE", x_mode)], low=floor + TRUNK / 2)

    # LINES ACROSS THE CELL
    for tier in tiers:
        taps = bus_middles(tier.switches, "slow")
        line(layout, tier.slow_y, min(taps + [x_slow]) - 0.4, max(taps) + 0.4, taps)
    taps = bus_middles(cascode_rows, "pdb")
    line(layout, pdb_y, min(taps + [x_pdb]) - 0.4, max(taps) + 0.4, taps)
    taps_pd = bus_middles(nfet_rows, "PD")
    line(layout, pd_y, x_pd - 0.4, max(taps_pd) + 0.4, taps_pd)
    if x_pd + TRUNK / 2 + 0.4 > x_slow - 0.4:
        raise SystemExit("the slow line of the lower tier runs into the PD pad of the pull-up")

    # gates of the switch dummies
    vss_taps = {tier: bus_middles(tier.switches, "VSS") for tier in tiers}
    every = sorted(x for xs in vss_taps.values() for x in xs)
    ys = [ptaps[1] + TAP_WIDTH / 2] + [tier.vss_y for tier in tiers]
    x_vss = trunks.lane("VSS", ys, wide([lower.legs]), near=every[len(every) // 2])
    layout.drop(x_vss, ptaps[1] + TAP_WIDTH / 2)
    for tier in tiers:
        taps = vss_taps[tier]
        line(layout, tier.vss_y, min(taps + [x_vss]) - 0.4, max(taps + [x_vss]) + 0.4, taps)
        layout.square(MET2, x_vss, tier.vss_y, TRUNK)
    trunks.add("VSS", x_vss, ys)

    # TRUNKS OF THE COLUMNS
    def tops(name):
        """The switched legs' sources, each on a trunk from its leg strap to its switch strap."""
        tier = tiers[tier_of[name]]
        for slot, (_, mirror) in enumerate(COLUMNS[name][0]):
            net = devices[mirror].nets[2]
            ys = [tier.slots[slot + 1], tier.switch_slots[slot]]
            x = trunks.lane(net, ys, spans[name], near=sum(extent(*switches[name][:1])) / 2)
            trunks.add(net, x, [leg_run(name, net, slot + 1), switch_run(name, net, slot, x)])

    def cascode_leg(name):
        """The legs' drain on a trunk up to the source of its cascode."""
        leg = devices[COLUMNS[name][0][0][1]].nets[0]
        ys = [tiers[tier_of[name]].slots[0], cascode_slots[0]]
        x = trunks.lane(leg, ys, spans[name], wide(upper[name][:1]), near=sum(extent(*upper[name][:1])) / 2)
        trunks.add(leg, x, [leg_run(name, leg, 0), cascode_run(name, leg, 0, x, upper[name][:1])])

    top_ports = {"nbs": x_nbs}

    # iabn legs, out on the left edge
    tops("iabn")
    iabn_y = leg_run("iabn", devices["XMam1"].nets[0], 0)

    # iabp legs, cascode and diode island, out along the channel
    nab = devices["XMbd"].nets[1]
    ys = [cascode_slots[1], nfet_slots[0], b_row.buses[nab][0]]
    x = trunks.lane(nab, ys, wide(upper["iabp"]), bus(b_row, nab), near=sum(bus(b_row, nab)) / 2)
    trunks.add(nab, x, [cascode_run("iabp", nab, 1, x), nfet_run(nab, 0, [b_row, za], x),
                        on_bus(layout, b_row, nab, x)])
    iabp_y = channel["iabp"]
    iabp_x = trunks.lane("iabp", [nfet_slots[1], iabp_y], wide([b_row]))
    trunks.add("iabp", iabp_x, [nfet_run("iabp", 1, [b_row]), iabp_y])
    nfet_run(devices["XMbo"].nets[0], 2, [b_row])
    tops("iabp")
    cascode_leg("iabp")

    # pbc stack, out at the top
    w = devices["XMwd"].nets[0]
    ys = [tiers[tier_of["pbc"]].slots[0], nfet_slots[0], w_row.buses[w][0]]
    x = trunks.lane(w, ys, spans["pbc"], bus(w_row, w), near=sum(bus(w_row, w)) / 2)
    trunks.add(w, x, [leg_run("pbc", w, 0), nfet_run(w, 0, [w_row, zw], x), on_bus(layout, w_row, w, x)])
    ytri = devices["XMyc"].nets[2]
    run(layout, stack_rows[:3], ytri, cascode_slots[0], *wide(stack_rows[:3], 0.2), reach=True)
    ys = [nfet_slots[1], pbc_bus, cascode_slots[1], ceiling]
    x = trunks.lane("pbc", ys, wide([w_row, zw]), wide(upper["pbc"]))
    layout.drop(x, pbc_bus)
    trunks.add("pbc", x, [nfet_run("pbc", 1, [w_row, zw], x), pbc_bus, cascode_run("pbc", "pbc", 1, x)],
               high=ceiling - TRUNK / 2)
    top_ports["pbc"] = x
    tops("pbc")
    yfast = devices["XMys"].nets[0]
    ys = [upper_tier.switch_slots[2], cascode_slots[2]]
    x = trunks.lane(yfast, ys, spans["pbc"], wide(switches["pbc"]), wide(upper["pbc"]))
    trunks.add(yfast, x, [switch_run("pbc", yfast, 2, x), cascode_run("pbc", yfast, 2, x)])

    # beta multiplier, its two legs in the two tiers
    ys = [lower.slots[0], channel["nmirror"]]
    x = trunks.lane(nmirror, ys, spans["nmirror"])
    trunks.add(nmirror, x, [leg_run("nmirror", nmirror, 0), channel["nmirror"]])
    layout.strap(channel["nmirror"], min(x, x_nmirror) - 0.4, max(x, x_nmirror) + 0.4)
    pmirror = devices["XMcp2"].nets[0]
    ys = [upper_tier.slots[0], upper_tier.bus]
    x = trunks.lane(pmirror, ys, spans["pmirror"])
    layout.drop(x, upper_tier.bus)
    trunks.add(pmirror, x, [leg_run("pmirror", pmirror, 0), upper_tier.bus])
    tops("nmirror")
    tops("pmirror")

    # nbc stack, out at the top and on the right
    ys = [nfet_slots[0], nbc_y, cascode_slots[1], ceiling]
    x = trunks.lane("nbc", ys, wide(x_rows[1:]), wide(upper["nbc"]))
    layout.square(MET2, x, nbc_y, TRUNK)
    trunks.add("nbc", x, [nfet_run("nbc", 0, x_rows[1:], x), nbc_y, cascode_run("nbc", "nbc", 1, x)],
               high=ceiling - TRUNK / 2)
    top_ports["nbc"] = x
    nfet_run(devices["XMxl"].nets[0], 1, x_rows[:2])
    tops("nbc")
    cascode_leg("nbc")

    # nb line and pbs sink, pbs out at the top
    ys = [cascode_slots[1], nfet_slots[0], n_row.buses["nb"][0]]
    x = trunks.lane("nb", ys, wide(upper["nb"][:1]), bus(n_row, "nb"), near=sum(extent(*upper["nb"][:1])) / 2)
    trunks.add("nb", x, [cascode_run("nb", "nb", 1, x, upper["nb"][:1]), nfet_run("nb", 0, [n_row, zb], x),
                         on_bus(layout, n_row, "nb", x)])
    nfet_run(devices["XMnd"].nets[0], 1, [n_row])
    ys = [nfet_slots[2], cascode_slots[2], ceiling]
    x = trunks.lane("pbs", ys, wide([n_row]), wide(upper["nb"]), near=upper["nb"][1].x0)
    trunks.add("pbs", x, [nfet_run("pbs", 2, [n_row]), cascode_run("nb", "pbs", 2, x)], high=ceiling - TRUNK / 2)
    top_ports["pbs"] = x
    tops("nb")
    cascode_leg("nb")

    # nbs legs, their discharge switch among the logic nfets
    tops("nbs")
    cascode_leg("nbs")

    # nbf legs and discharge switch, out on the right
    ys = [nfet_slots[0], cascode_slots[1]]
    x = trunks.lane("nbf", ys, wide([zf], LANE), wide(upper["nbf"]))
    trunks.add("nbf", x, [nfet_run("nbf", 0, [zf], x), cascode_run("nbf", "nbf", 1, x)])
    nbf_y = cascode_slots[1]
    tops("nbf")
    cascode_leg("nbf")

    # nbc line over the nfets
    taps = bus_middles(nfet_rows, "nbc")
    rows = [tier.legs for tier in tiers] + [row for tier in tiers for row in tier.switches] + [pullup]
    rows += cascode_rows + nfet_rows + logic_rows
    half = snap(max(max(-row.x0, row.x1) for row in rows) + SIDE_GAP + TAP_WIDTH)
    edge = snap(half + WELL_OVERLAP + HVI_MARGIN)
    line(layout, nbc_y, min(taps) - 0.4, edge, taps)

    # RINGS AND WELLS
    layout.rings(ptaps, ntaps, half)
    layout.box(NWELL, -half - WELL_OVERLAP, well, half + WELL_OVERLAP, ntaps[-1] + TAP_WIDTH + WELL_OVERLAP)
    layout.box(HVI, -edge, floor, edge, ceiling)

    # PORTS
    layout.box(MET1, -half, floor, half, TAP_WIDTH)
    layout.label(MET1, "VSS", 0, floor + 0.2)
    layout.box(MET1, -half, ntaps[-1], half, ceiling)
    layout.label(MET1, "VDD", 0, ceiling - 0.2)
    for net, x in top_ports.items():
        layout.label(MET3, net, x, ceiling - 0.4)
    layout.strap(iabn_y, -edge, spans["iabn"][0])
    layout.label(MET2, "iabn", -edge + 0.4, iabn_y)
    layout.strap(iabp_y, -edge, iabp_x + 0.4)
    layout.label(MET2, "iabp", -edge + 0.4, iabp_y)
    layout.strap(nbf_y, upper["nbf"][0].x1, edge)
    layout.label(MET2, "nbf", edge - 0.4, nbf_y)
    layout.label(MET2, "nbc", edge - 0.4, nbc_y)
    for net, x in (("PD", x_pd), ("MODE", x_mode)):
        layout.label(MET3, net, x, floor + 0.4)

    if missing := set(ports) - layout.labels:
        raise SystemExit(f"ports without a label: {', '.join(sorted(missing))}")
    return layout, (2 * edge, ceiling - floor)


if __name__ == "__main__":
    main(CELL, build, "Draw the bias of railfda.")
