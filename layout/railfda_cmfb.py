#!/usr/bin/env python3
import sys
from itertools import permutations
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from railfda_layout import (BUS, DUMMIES, HVI, HVI_MARGIN, IMPLANT, LEVEL, LVTN, MET1, MET2, MET3, MET4,  # noqa: E402
                            MIM_PLATE, NSDM, NWELL, PSDM, RES_HEAD, RES_SPACE, SD, SIDE_GAP, TAP_GAP, TAP_WIDTH, TRUNK,
                            VIA1, VIA2, VIA3, WELL_GAP, WELL_OVERLAP, Gate, Layout, Row, dummies, dummies_at,
                            finger_size, flanked, frame, island_stress, islands, main, mim, read_schematic, resistor,
                            single, snap, span, strap, units)

CELL = "railfda_cmfb"
LVTN_OVERLAP = 0.30
TRACK = 0.40          # met2 tracks at the resistor ends
TRACK_PITCH = 0.80
TRACK_CLEAR = 0.55    # tap stripe to the nearest track centre
HEAD_CLEAR = 0.50     # resistor end to the nearest track centre
CAP_CLEAR = 1.34      # capm to unrelated met3
CAP_TAP = 0.30        # bottom plate to a tap stripe
CAP_GAP = 1.80        # axis to each capm, so VOCM passes between the two
RISER = 1.30          # OUTP and OUTN risers beyond the resistor array
LANE = 1.20           # trunk pitch
LEG_DUMMIES = 1       # fewest at each end of the slow path's pfet island, as in the bias legs
JUMPER = 0.55         # ring side to the via of a met2 jumper over it
PLATE_PITCH = 2.00    # vias from XCi's bottom plate to the well's tap
SWITCH_GAP = 1.00     # pfet island to XMpdc at its end
DROP = 0.29           # centre of a via pair to the end of the met1 line under it
EXTRA_DUMMIES = 3     # most dummies beyond the default that the tail island may take
STRESS_GAIN = 0.002   # least drop of an island's stress mismatch, in 1/um, that an extra dummy must buy


def chain(devices, start, end):
    """The resistor units from start to end, in series order."""
    parts = {name: device for name, device in devices.items() if "res_" in device.model}
    names, net = [], start
    while net != end:
        name = next((name for name, part in parts.items() if name not in names and net in part.nets[:2]), None)
        if name is None:
            raise SystemExit(f"no resistor chain from {start} to {end}")
        names.append(name)
        first, second = parts[name].nets[:2]
        net = second if first == net else first
    return names


def tracks(spans, clear=0.5):
    """Levels for the (net, low, high) spans, so that spans on one level keep clear of each other."""
    ends, levels = [], {}
    for net, low, high in sorted(spans, key=lambda item: item[1]):
        level = next((index for index, end in enumerate(ends) if end + clear <= low), len(ends))
        ends[level:level + 1] = [high]
        levels[net] = level
    return levels


def stack(layout, x, y, bottom=MET1):
    """Vias from bottom (met1 or met2) up to met4 at (x, y), each metal a 0.8 um pad."""
    if bottom == MET1:
        layout.via1(x, y)
    for dx in (-0.2, 0.2):
        for dy in (-0.2, 0.2):
            layout.square(VIA2, x + dx, y + dy, 0.2)
            layout.square(VIA3, x + dx, y + dy, 0.2)
    for metal in (MET2, MET3, MET4):
        layout.square(metal, x, y, TRUNK)


def part(device, count):
    """One island of count fingers of a device that mirrors nothing. The fingers pair up with the
    source outside when count is even, and alternate drain and source when it is odd."""
    piece = device._replace(nf=count)
    return islands(units(piece), {device.name: piece})[0] if count % 2 == 0 else single(piece)


def build(schematic):
    ports, devices = read_schematic(schematic, CELL)
    layout = Layout(CELL, devices)
    ptaps, ntaps = [0.0], []   # bottoms of the horizontal tap stripes

    # SENSE RESISTORS
    # One array of equal units, the two sides in common centroid and mirrored about the
    # axis, with a dummy unit at each end. OUTP enters at the left and OUTN at the right.
    # Both chains have an even count, so that each starts and ends at the top.
    sides = chain(devices, "OUTP", "cms"), chain(devices, "OUTN", "cms")
    sizes = {(devices[name].w, devices[name].l) for side in sides for name in side}
    if len(sizes) != 1 or len(sides[0]) != len(sides[1]) or len(sides[0]) % 2:
        raise SystemExit("the sense resistors need an even number of equal units per side")
    width, length = sizes.pop()
    count = len(sides[0])
    half = [int("01101001"[index % 8]) for index in range(count)]
    pattern = half + [1 - side for side in reversed(half)]
    places = [[index + 1 for index, side in enumerate(pattern) if side == which] for which in (0, 1)]
    places[1].reverse()
    strip = {}
    for side, slots in zip(sides, places):
        strip.update(zip(side, slots))

    links = {"top": [], "bottom": []}   # (net, [strips])
    for side, start in zip(sides, ("OUTP", "OUTN")):
        links["top"].append((start, [strip[side[0]]]))
        for index, (one, other) in enumerate(zip(side, side[1:])):
            net = (set(devices[one].nets[:2]) & set(devices[other].nets[:2])).pop()
            links["bottom" if index % 2 == 0 else "top"].append((net, [strip[one], strip[other]]))
    links["top"].append(("cms", [strip[sides[0][-1]], strip[sides[1][-1]]]))

    pitch = width + RES_SPACE
    strips = 2 * count + 2
    array_x = (strips - 1) / 2 * pitch + width / 2
    riser = snap(array_x + RISER)
    cms_x = snap(riser - 1.5)
    reach = {"OUTP": -riser, "OUTN": riser}

    def x_of(index):
        return snap((index - (strips - 1) / 2) * pitch)

    def spans(side):
        found = []
        for net, members in links[side]:
            xs = [x_of(index) for index in members]
            if net in reach:
                xs.append(reach[net])
            if net == "cms":
                xs += [-cms_x, cms_x]
            found.append((net, min(xs) - 0.4, max(xs) + 0.4))
        return found

    levels = {side: tracks(spans(side)) for side in links}
    below = max(levels["bottom"].values()) + 1
    head_low = TAP_WIDTH + TRACK_CLEAR + (below - 1) * TRACK_PITCH + HEAD_CLEAR
    middle = snap(head_low + RES_HEAD + length / 2)
    ends = resistor(layout, 0.0, middle, width, length, strips)
    head_high = middle + length / 2 + RES_HEAD
    track_y = {"bottom": {net: snap(head_low - HEAD_CLEAR - level * TRACK_PITCH)
                          for net, level in levels["bottom"].items()},
               "top": {net: snap(head_high + HEAD_CLEAR + level * TRACK_PITCH) for net, level in levels["top"].items()}}
    for side, spans_of in (("bottom", spans("bottom")), ("top", spans("top"))):
        end = 0 if side == "bottom" else 1
        for (net, members), (_, low, high) in zip(links[side], spans_of):
            y = track_y[side][net]
            layout.box(MET2, low, y - TRACK / 2, high, y + TRACK / 2)
            for index in members:
                x, contact = ends[index][end]
                layout.box(MET1, x - SD / 2, contact, x + SD / 2, y + (0.2 if end else -0.2))
                layout.via1(x, y, (0,))
    ptaps.append(snap(max(track_y["top"].values()) + TRACK_CLEAR))
    for index in (0, strips - 1):
        (x, low), (_, high) = ends[index]
        layout.box(MET1, x - SD / 2, TAP_WIDTH / 2, x + SD / 2, low)
        layout.box(MET1, x - SD / 2, high, x + SD / 2, ptaps[-1] + TAP_WIDTH / 2)

    # BYPASS CAPACITORS
    # Mirrored about the axis, bottom plates on the outputs. The cms wires reach each top
    # plate in met4 from pads that keep clear of the plates.
    caps = {}
    cms_track = track_y["top"]["cms"]
    for name, sign in (("XCsp", -1), ("XCsn", 1)):
        top_net, bottom_net = devices[name].nets
        if top_net != "cms":
            raise SystemExit(f"{name}: the top plate (first terminal) belongs on cms")
        cap_w, cap_l = devices[name].w, devices[name].l
        floor_y = max(ptaps[-1] + TAP_WIDTH + CAP_TAP + 0.2, cms_track + TRUNK / 2 + CAP_CLEAR)
        centre = snap(floor_y + cap_l / 2)
        inner = max(CAP_GAP, riser + TRUNK / 2 + 0.6 - cap_w)
        plate, top = mim(layout, sign * (inner + cap_w / 2), centre, cap_w, cap_l)
        caps[bottom_net] = plate
        stack(layout, sign * cms_x, cms_track, MET2)
        layout.box(MET4, sign * cms_x - TRUNK / 2, cms_track, sign * cms_x + TRUNK / 2, top[1] + 0.4)
    plate_top = max(plate[3] for plate in caps.values())
    plate_side = max(max(-plate[0], plate[2]) for plate in caps.values())
    plate_inner = min(min(-plate[2], plate[0]) for plate in caps.values())

    # ERROR PAIR
    # Each island holds one finger of each side, mirrored in the next, so the sides see
    # the same island stress and form ABBA across the row. The buses run below.
    ptaps.append(snap(plate_top + CAP_TAP))
    pair_tap = ptaps[-1]
    sense, replica = devices["XMcs"], devices["XMcr"]
    if sense.nets[2] != replica.nets[2] or sense.nf != replica.nf or sense.nf % 2:
        raise SystemExit("XMcs and XMcr need one source and the same even finger count")
    unit = [sense.nets[0], Gate(sense.nets[1], "XMcs"), sense.nets[2], Gate(replica.nets[1], "XMcr"), replica.nets[0]]
    groups = [dummies(unit if index % 2 == 0 else unit[::-1], 1) for index in range(sense.nf)]
    pair = Row(layout, groups, finger_size(devices, "XMcs", "XMcr"), ptaps[-1] + TAP_WIDTH + TAP_GAP + 2 * LEVEL)
    pair.gates_to(-1, {"cms": 0, "VOCM": 1})
    straps = {"ctail": [strap([pair], "ctail", pair.slot(+1, 2))]}
    layout.box(NSDM, pair.x0 - IMPLANT, pair.y0 - IMPLANT, pair.x1 + IMPLANT, pair.y1 + IMPLANT)
    layout.box(LVTN, pair.x0 - LVTN_OVERLAP, pair.y0 - LVTN_OVERLAP, pair.x1 + LVTN_OVERLAP,
               pair.y1 + LVTN_OVERLAP)
    y, _, last = pair.buses["cms"]
    drop_x = snap(min(cms_x, last - 0.5))
    if not max(plate_inner + 0.6, LANE) <= min(drop_x, cms_x, riser) <= max(drop_x, cms_x, riser) <= plate_side - 0.6:
        raise SystemExit("the cms and output wires no longer land on the capacitor plates")
    for sign in (-1, 1):
        stack(layout, sign * drop_x, y)
        layout.box(MET4, sign * drop_x - TRUNK / 2, plate_top - 0.6, sign * drop_x + TRUNK / 2, y)

    # TAIL CASCODES
    # The diode's cascode splits the tail cascode in two.
    ptaps.append(snap(pair.y1 + LEVEL + TAP_GAP))
    names = ("XMck", "XMnk")
    cascode = devices["XMck"]
    groups = [part(cascode, cascode.nf // 2), part(devices["XMnk"], devices["XMnk"].nf),
              part(cascode, cascode.nf - cascode.nf // 2)]
    cascodes = Row(layout, groups, finger_size(devices, *names), ptaps[-1] + TAP_WIDTH + TAP_GAP)
    cascodes.gates_to(+1, {"nbc": 0})
    cascodes.implant(NSDM)

    # Trunk lanes, from the diode's cascode outwards: nb, nstack and nbc beside it, then
    # ctail and ctx, then cmc and crep at the ends of the pair.
    diode = [x for x, net in cascodes.stripes if net == "nb"][0]
    nb_lane, stack_lane, nbc_lane = (snap(diode + step * LANE) for step in (-1, 1, 2))
    tail_lane = snap(max(abs(nb_lane), nbc_lane) + LANE)
    out_lane = snap(max(tail_lane + 2 * LANE, pair.x1 - LANE))
    if tail_lane > min(pair.x1, cascodes.x1) - TRUNK:
        raise SystemExit("the pair and the tail cascodes are too narrow for the trunks between them")
    span_end = max(out_lane + TRUNK / 2, pair.x1)
    for index, net in enumerate(("cmc", "crep")):
        straps[net] = [strap([pair], net, pair.slot(+1, index), -span_end, span_end)]

    def extent(row, net, *lanes):
        found = [x for x, name in row.stripes if name == net] + list(lanes)
        return min(found) - 0.4, max(found) + 0.4

    ctail_span = extent(cascodes, "ctail", -tail_lane, tail_lane)
    straps["ctail"].append(strap([cascodes], "ctail", cascodes.slot(-1, 0), *ctail_span))
    straps["ctx"] = [strap([cascodes], "ctx", cascodes.slot(+1, 0))]
    straps["nstack"] = [strap([cascodes], "nstack", cascodes.slot(+1, 1), *extent(cascodes, "nstack", stack_lane))]
    straps["nb"] = [strap([cascodes], "nb", cascodes.slot(+1, 2), nb_lane - 0.4, diode + 0.4)]

    # TAIL AND NB DIODE
    # The slow pair's tail finger ends the island on the left and an odd finger of the tail,
    # if it has one, ends it on the right, drains outward, so that no dummy stands between
    # two nets. The diode is the reference of both, so its slot and the dummies at each end
    # are chosen to leave it closest to the mean stress of each, and an extra dummy must buy
    # a clear gain.
    ptaps.append(snap(cascodes.y1 + LEVEL + TAP_GAP))
    tail_device, copy = devices["XMct"], devices["XMit"]
    names = ("XMct", "XMnd", "XMit")
    size = finger_size(devices, *names)
    tail_units = [tail_device.name] * (tail_device.nf // 2)
    first = copy.name if copy.nf % 2 else None
    last = tail_device.name if tail_device.nf % 2 else None

    def worst(group):
        terms = island_stress(group, size[1], names)
        return max(abs(terms[name] - terms["XMnd"]) for name in ("XMct", "XMit"))

    trials = []
    for total in range(2 * DUMMIES, 2 * DUMMIES + EXTRA_DUMMIES + 1):
        for left in range(DUMMIES, total - DUMMIES + 1):
            for slot in range(len(tail_units) + 1):
                order = [copy.name] * (copy.nf // 2) + tail_units[:slot] + units(devices["XMnd"]) + tail_units[slot:]
                trials.append(dummies_at(flanked(order, devices, first, last), left, total - left))
    island = trials[0]
    for group in trials[1:]:
        if worst(group) < worst(island) - STRESS_GAIN:
            island = group
    tail = Row(layout, [island], size, ptaps[-1] + TAP_WIDTH + TAP_GAP + LEVEL)
    tail.gates_to(-1, {"nb": 0})
    if tail_lane > tail.x1 - TRUNK:
        raise SystemExit("the tail row is too narrow for the ctx trunks")
    straps["ctx"].append(strap([tail], "ctx", tail.slot(-1, 0)))
    straps["nstack"].append(strap([tail], "nstack", tail.slot(-1, 1), *extent(tail, "nstack", stack_lane)))
    ptaps.append(snap(tail.y1 + TAP_GAP))
    tail.extend("VSS", ptaps[-1] + TAP_WIDTH / 2)
    tail.implant(NSDM)

    # POWER DOWN
    # The pull-up's drain sits on the cmc trunk with the inverter's pfet outside it, and
    # the inverter's nfet below the well under that pfet's drain, so pdb rises straight up
    # in met2. PD rises beside it and leaves the cell at the left edge.
    inverter, pull_up, pull_down = devices["XMpdi"], devices["XMpuc"], devices["XMpdj"]
    if inverter.nets[2] != pull_up.nets[2]:
        raise SystemExit("XMpdi and XMpuc share their source stripe")
    group = [inverter.nets[0], Gate(inverter.nets[1], "XMpdi"), inverter.nets[2], Gate(pull_up.nets[1], "XMpuc"),
             pull_up.nets[0]]
    size = finger_size(devices, "XMpdi", "XMpuc")
    left = snap(-out_lane + SD / 2 - span([group], size[1]))
    pdb_x = snap(left + SD / 2)
    low_group = single(pull_down)
    nfet = Row(layout, [low_group], finger_size(devices, "XMpdj"), ptaps[-1] + TAP_WIDTH + TAP_GAP,
               snap(pdb_x - span([low_group], pull_down.l) + SD / 2))
    nfet.gates_to(+1, {"PD": 0})
    nfet.extend("VSS", ptaps[-1] + TAP_WIDTH / 2)
    nfet.implant(NSDM)
    ptaps.append(snap(nfet.y1 + LEVEL + TAP_GAP))
    ntaps.append(snap(ptaps[-1] + TAP_WIDTH + WELL_GAP + WELL_OVERLAP))
    pfets = Row(layout, [group], size, ntaps[-1] + TAP_WIDTH + TAP_GAP + 2 * LEVEL, left)
    pfets.gates_to(-1, {"PD": 0, "pdb": 1})
    ntaps.append(snap(pfets.y1 + TAP_GAP))
    pfets.extend("VDD", ntaps[-1] + TAP_WIDTH / 2)
    pfets.implant(PSDM)

    pd_x = snap(pdb_x - TRUNK)
    for row in (nfet, pfets):
        y, _, last = row.buses["PD"]
        layout.box(MET1, pd_x - 0.3, y - BUS / 2, last, y + BUS / 2)
        layout.via1(pd_x, y, (0,))
    pd_y = pfets.buses["PD"][0]
    layout.box(MET2, pd_x - 0.2, nfet.buses["PD"][0] - 0.2, pd_x + 0.2, pd_y + 0.2)
    y, _, last = pfets.buses["pdb"]
    layout.box(MET1, pdb_x - 0.3, y - BUS / 2, last, y + BUS / 2)
    layout.via1(pdb_x, y, (0,))
    middle_low, middle_high = snap((nfet.y0 + nfet.y1) / 2), snap((pfets.y0 + pfets.y1) / 2)
    nfet.drops("pdb", middle_low)
    pfets.drops("pdb", middle_high)
    layout.box(MET2, pdb_x - 0.2, middle_low - 0.4, pdb_x + 0.2, middle_high + 0.4)
    pfets.drops("cmc", middle_high)
    layout.square(MET2, -out_lane, middle_high, TRUNK)

    # RINGS AND WELLS
    rows = (pair, cascodes, tail, nfet, pfets)
    # The bypass plates keep CAP_CLEAR from XCi's plate across the ring's side.
    half = snap(max(max(max(-row.x0, row.x1) + SIDE_GAP for row in rows),
                    plate_side + max(CAP_TAP, CAP_CLEAR - TAP_WIDTH - CAP_TAP),
                    out_lane + TRUNK / 2 + SIDE_GAP, -pd_x + 0.2 + SIDE_GAP) + TAP_WIDTH)
    layout.rings(ptaps, ntaps, half)
    edge = snap(half + WELL_OVERLAP + HVI_MARGIN)
    floor, ceiling = snap(-WELL_OVERLAP - HVI_MARGIN), snap(ntaps[-1] + TAP_WIDTH + WELL_OVERLAP + HVI_MARGIN)

    # SLOW PATH
    # A column of its own left of the rings. The island of the load, its mirror and XMpj is
    # longer than the cell is wide, so it is drawn as a row and turned a quarter turn into a
    # well along the column's left edge, its gate buses facing right. Right of the well, XCi
    # sits at the bottom with its bottom plate tied over to the well's tap, and the slow pair
    # sits level with the error pair, whose gate buses it continues over the ring side, with
    # the clamps above it. The cmd and cmi wires of both run straight across to the island in met3.
    slow_sense, slow_replica = devices["XMis"], devices["XMir"]
    if (slow_sense.nets[1], slow_replica.nets[1]) != ("cms", "VOCM") or slow_sense.nets[2] != slow_replica.nets[2]:
        raise SystemExit("XMis and XMir need the gates of the error pair and one source")
    if slow_sense.nf != slow_replica.nf:
        raise SystemExit("XMis and XMir need the same finger count")
    cmd, itail, cmi = slow_sense.nets[0], slow_sense.nets[2], slow_replica.nets[0]
    if copy.nets[0] != itail:
        raise SystemExit("XMit's drain is the slow pair's tail")
    capacitor = devices["XCi"]
    if capacitor.nets[:2] != [cmi, "VDD"]:
        raise SystemExit("XCi needs its top plate (first terminal) on the slow pair's output and its bottom on VDD")
    load, mirror, push, tie = devices["XMpl"], devices["XMpm"], devices["XMpj"], devices["XMpdc"]
    leg_names = (load.name, mirror.name, push.name)
    pdb, cmc = inverter.nets[0], push.nets[0]
    if load.nets[:2] != [cmd, cmd] or mirror.nets[:2] != [cmi, cmd] or push.nets[1] != cmi:
        raise SystemExit("XMpl is the diode on cmd, XMpm its mirror on cmi, and XMpj takes its gate from cmi")
    if any(devices[name].nets[2:] != ["VDD", "VDD"] for name in leg_names):
        raise SystemExit("XMpl, XMpm and XMpj share one island only with their sources on VDD")
    if tie.nets[:3] != [cmi, pdb, cmd]:
        raise SystemExit("XMpdc ties cmi to cmd under pdb")

    # The slow pair runs ABBA about its cmi stripe, cmd at both ends, with as many dummies at
    # each end as XCi's width leaves room for.
    unit = [cmd, Gate("cms", "XMis"), itail, Gate("VOCM", "XMir"), cmi]
    pair_island = unit
    for index in range(1, slow_sense.nf):
        pair_island = pair_island + (unit[::-1] if index % 2 else unit)[1:]
    slow_size = finger_size(devices, "XMis", "XMir")
    plate_width = snap(capacitor.w + 2 * MIM_PLATE + 2 * CAP_TAP)
    pair_dummies = next((count for count in range(DUMMIES, 0, -1)
                         if span([dummies(pair_island, count)], slow_size[1]) + 2 * SIDE_GAP <= plate_width), 0)
    slow_group = dummies(pair_island, pair_dummies)
    inner = snap(max(plate_width, span([slow_group], slow_size[1]) + 2 * SIDE_GAP))

    # Column widths
    leg_size = finger_size(devices, *leg_names)
    p_left = snap(-half - inner - TAP_WIDTH)
    well_right = snap(p_left - WELL_GAP - WELL_OVERLAP)
    bus_edge = snap(well_right - TAP_WIDTH - TAP_GAP - 2 * LEVEL)   # island's diffusion edge on the bus side
    side = snap(bus_edge - leg_size[0] - TAP_GAP - TAP_WIDTH)
    axis = snap((p_left + TAP_WIDTH - half) / 2)
    itail_lane = snap(-half - LANE)

    # Slow pair
    slow = Row(layout, [slow_group], slow_size, pair.y0, axis - span([slow_group], slow_size[1]) / 2)
    slow.gates_to(-1, {"cms": 0, "VOCM": 1})
    slow.implant(NSDM)
    inside, outside = snap(-half + TAP_WIDTH + JUMPER), snap(-half - JUMPER)
    for net in ("cms", "VOCM"):
        y, first, _ = pair.buses[net]
        last = slow.buses[net][2]
        layout.box(MET1, inside - 0.32, y - BUS / 2, first, y + BUS / 2)
        layout.box(MET1, last, y - BUS / 2, outside + 0.32, y + BUS / 2)
        layout.via1(inside, y)
        layout.via1(outside, y)
        layout.box(MET2, outside - 0.3, y - BUS / 2, inside + 0.3, y + BUS / 2)
    if -drop_x - TRUNK / 2 < inside + 0.6:
        raise SystemExit("the gate bus jumpers run into the cms drop")
    pair_land = snap(slow.x0 - TRUNK / 2)
    slow_straps = {net: strap([slow], net, slow.slot(+1, index), *extent(slow, net, lane))
                   for index, (net, lane) in enumerate(((cmd, pair_land), (cmi, pair_land), (itail, itail_lane)))}
    slow_tap = snap(slow.y1 + TAP_GAP)

    # XCi, its top plate reached in met4 from the pair's cmi strap
    plate, top = mim(layout, axis, snap(TAP_WIDTH + CAP_TAP + MIM_PLATE + capacitor.l / 2), capacitor.w,
                     capacitor.l)
    if plate[3] + CAP_TAP > pair_tap:
        raise SystemExit("XCi does not fit below the slow pair")
    stack(layout, axis, slow_straps[cmi], MET2)
    layout.box(MET4, axis - TRUNK / 2, top[3] - TRUNK, axis + TRUNK / 2, slow_straps[cmi])

    # Clamps, cmi bus below and cmd bus above, both reaching left to the column's edge
    high_clamp, low_clamp = devices["XMkh"], devices["XMkl"]
    if high_clamp.nets[:3] != [cmi, cmi, cmd] or low_clamp.nets[:3] != [cmd, cmd, cmi]:
        raise SystemExit("XMkh and XMkl are diodes from cmi to cmd and from cmd to cmi")
    group = [cmi, Gate(cmi, "XMkh"), cmd, Gate(cmd, "XMkl"), cmi]
    clamp_land = snap(p_left + TAP_WIDTH + SIDE_GAP + TRUNK / 2)
    clamps = Row(layout, [group], finger_size(devices, "XMkh", "XMkl"), slow_tap + TAP_WIDTH + TAP_GAP + LEVEL,
                 clamp_land + TRUNK / 2 + SIDE_GAP)
    clamps.gates_to(-1, {cmi: 0})
    clamps.gates_to(+1, {cmd: 0})
    clamp_cmi, clamp_cmd = clamps.buses[cmi][0], clamps.buses[cmd][0]
    last = max(x for x, net in clamps.stripes if net == cmi)
    layout.box(MET1, clamp_land - 0.4, clamp_cmi - BUS / 2, last + SD / 2, clamp_cmi + BUS / 2)
    layout.box(MET1, clamp_land - 0.4, clamp_cmd - BUS / 2, clamps.buses[cmd][2], clamp_cmd + BUS / 2)
    clamps.extend(cmi, clamp_cmi)
    clamps.extend(cmd, clamp_cmd)
    for y in (clamp_cmi, clamp_cmd):
        layout.drop(clamp_land, y)
    clamps.implant(NSDM)
    layout.box(LVTN, clamps.x0 - LVTN_OVERLAP, clamps.y0 - LVTN_OVERLAP, clamps.x1 + LVTN_OVERLAP,
               clamps.y1 + LVTN_OVERLAP)
    if clamp_cmd + BUS / 2 + TAP_GAP > ptaps[-1]:
        raise SystemExit("the clamps do not fit under the power-down row")

    # itail from the tail island, and the row where cmc crosses over to its trunk
    tail_itail = strap([tail], itail, tail.slot(-1, 2), *extent(tail, itail, itail_lane))
    layout.trunk(itail_lane, [slow_straps[itail], tail_itail], slow_straps[itail], tail_itail)
    cmc_y = snap(tail_itail + LANE)

    # Pfet island
    # One dummy or more at each end, and the fingers ordered so that the load, its mirror and
    # XMpj see the least spread of island stress. An extra dummy must buy a clear gain, and
    # the island and XMpdc beyond its upper end must fit the well.
    switch_size = finger_size(devices, tie.name)
    well_bottom = snap(TAP_WIDTH + WELL_GAP + WELL_OVERLAP)
    low, high = well_bottom + TAP_WIDTH + SIDE_GAP, ntaps[0] - SIDE_GAP
    room = high - low - SWITCH_GAP - span([single(tie)], switch_size[1])

    def stress_spread(group):
        terms = island_stress(group, leg_size[1], leg_names)
        return max(terms.values()) - min(terms.values())

    mirrors = [load.name] * (load.nf // 2) + [mirror.name] * (mirror.nf // 2)
    pushes = units(push)
    orders = [islands(list(order), devices)[0] for order in sorted(set(permutations(mirrors + pushes)))]
    orders += [flanked(list(order), devices, push.name, push.name)
               for order in sorted(set(permutations(mirrors + pushes[1:])))]
    island, total = None, 2 * LEG_DUMMIES
    while True:
        trials = [dummies_at(group, left, total - left) for group in orders
                  for left in range(LEG_DUMMIES, total - LEG_DUMMIES + 1)]
        trials = [group for group in trials if span([group], leg_size[1]) <= room]
        if not trials:
            break
        best = min(trials, key=stress_spread)
        if island is None or stress_spread(best) < stress_spread(island) - STRESS_GAIN:
            island = best
        total += 1
    if island is None:
        raise SystemExit("the slow path's pfet island does not fit the column's height")
    rise_y = snap(high - span([island], leg_size[1]) - SWITCH_GAP - span([single(tie)], switch_size[1]))

    def cell_x(y):
        """The cell's x of a y in the unturned island"""
        return snap(bus_edge - y)

    def flat_x(y):
        """The unturned island's x of a y in the cell"""
        return snap(y - rise_y)

    # Drawn lying in a layout of its own, gate buses below and sources up to the tap above.
    # XMpdc beyond its right end spans the cmi and cmd straps, which run on to it.
    flat = Layout(CELL, devices)
    flat.junctions = layout.junctions
    legs = Row(flat, [island], leg_size, 0.0, 0.0)
    legs.gates_to(-1, {cmd: 0, cmi: 1})
    legs.extend(cmd, legs.buses[cmd][0])
    legs.extend("VDD", leg_size[0] + TAP_GAP + TAP_WIDTH / 2)
    legs.implant(PSDM)
    switch_y = snap((legs.slot(-1, 0) + legs.slot(-1, 1) - switch_size[0]) / 2)
    if legs.slot(-1, 1) - legs.slot(-1, 0) + 2 * DROP > switch_size[0]:
        raise SystemExit("XMpdc is too narrow for the cmi and cmd straps")
    switch = Row(flat, [single(tie)], switch_size, switch_y, legs.x1 + SWITCH_GAP)
    switch.gates_to(-1, {pdb: 1})
    switch.implant(PSDM)
    cmi_exits = [flat_x(slow_straps[cmi]), flat_x(clamp_cmi)]
    if not legs.x0 < flat_x(cmc_y) < legs.x1:
        raise SystemExit("the cmc wire misses the pfet island")

    def reach(rows, net, *xs):
        found = [x for row in rows for x, name in row.stripes if name == net] + list(xs)
        return min(found) - 0.4, max(found) + 0.4

    for index, (rows, net, xs) in enumerate((([legs, switch], cmi, cmi_exits), ([legs, switch], cmd, []),
                                              ([legs], cmc, [flat_x(cmc_y)]))):
        strap(rows, net, legs.slot(-1, index), *reach(rows, net, *xs))
    for net, xs in ((cmd, [flat_x(slow_straps[cmd]), flat_x(clamp_cmd)]), (cmi, cmi_exits)):
        _, first, last = legs.buses[net]
        if min(xs) < first + DROP or max(xs) > last - DROP:
            raise SystemExit(f"the {net} bus of the pfet island misses the wires from the slow pair and clamps")

    # Turned a quarter turn counterclockwise into the well
    for polygon in flat.cell.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        layout.box((polygon.layer, polygon.datatype), cell_x(y1), rise_y + x0, cell_x(y0), rise_y + x1)
    layout.fingers += [finger._replace(x=cell_x(finger.y), y=snap(rise_y + finger.x)) for finger in flat.fingers]
    cmd_bus, cmi_bus = cell_x(legs.buses[cmd][0]), cell_x(legs.buses[cmi][0])
    cmi_strap, cmc_strap = cell_x(legs.slot(-1, 0)), cell_x(legs.slot(-1, 2))

    def rise(x, y):
        """From a met1 line that runs up the cell to a met3 pad"""
        for dy in (-0.16, 0.16):
            layout.square(VIA1, x, y + dy, 0.15)
        layout.square(MET2, x, y, TRUNK)
        layout.trunk(x, [y], y, y)

    def across(y, x0, x1):
        layout.box(MET3, min(x0, x1) - TRUNK / 2, y - TRUNK / 2, max(x0, x1) + TRUNK / 2, y + TRUNK / 2)

    # Wires across to the island
    for y, land in ((slow_straps[cmd], pair_land), (clamp_cmd, clamp_land)):
        rise(cmd_bus, y)
        layout.trunk(land, [y], y, y)
        across(y, cmd_bus, land)
    for y, land in ((slow_straps[cmi], pair_land), (clamp_cmi, clamp_land)):
        rise(cmi_bus, y)
        layout.trunk(cmi_strap, [y], y, y)
        layout.trunk(land, [y], y, y)
        across(y, cmi_strap, land)
    layout.trunk(cmc_strap, [cmc_y], cmc_y, cmc_y)
    across(cmc_y, cmc_strap, -out_lane)

    # pdb comes over in met3 from the power-down row
    gate_x, gate_y = cell_x(switch.buses[pdb][0]), snap(rise_y + switch.gates[0][0])
    if not middle_low - 0.2 <= gate_y <= middle_high + 0.2:
        raise SystemExit("the pdb line misses the pdb riser of the power-down row")
    rise(gate_x, gate_y)
    layout.square(VIA2, pdb_x, gate_y, 0.2)
    across(gate_y, gate_x, pdb_x)

    # XCi's bottom plate reaches over to the right side of the well's ring
    tap_x = snap(well_right - TAP_WIDTH / 2)
    layout.box(MET3, tap_x - TRUNK / 2, plate[1], plate[0], plate[3])
    bottom, top_y = max(plate[1], well_bottom + TAP_WIDTH) + TRUNK / 2, plate[3] - TRUNK / 2
    vias = int((top_y - bottom) / PLATE_PITCH) + 1
    for index in range(vias):
        rise(tap_x, snap(bottom + index * (top_y - bottom) / max(vias - 1, 1)))

    # Column taps and wells
    layout.tap("p", side, 0.0, p_left, TAP_WIDTH)
    frame(layout, "p", [0.0, pair_tap, slow_tap, ptaps[-1]], p_left, -half, right=False)
    frame(layout, "n", ntaps, side, -half, right=False)
    layout.tap("n", side, well_bottom, well_right, well_bottom + TAP_WIDTH)
    for x in (side, well_right - TAP_WIDTH):
        layout.tap("n", x, well_bottom + TAP_WIDTH, x + TAP_WIDTH, ntaps[0])
    layout.box(NWELL, side - WELL_OVERLAP, well_bottom - WELL_OVERLAP, well_right + WELL_OVERLAP,
               ntaps[0] + TAP_WIDTH)
    layout.box(NWELL, side - WELL_OVERLAP, ntaps[0] - WELL_OVERLAP, half + WELL_OVERLAP,
               ntaps[-1] + TAP_WIDTH + WELL_OVERLAP)
    left_edge = snap(side - WELL_OVERLAP - HVI_MARGIN)
    layout.box(HVI, left_edge, floor, edge, ceiling)

    # TRUNKS
    for sign in (-1, 1):
        x = sign * tail_lane
        layout.trunk(x, straps["ctail"], min(straps["ctail"]), max(straps["ctail"]))
        layout.trunk(x, straps["ctx"], min(straps["ctx"]), max(straps["ctx"]))
    layout.trunk(stack_lane, straps["nstack"], min(straps["nstack"]), max(straps["nstack"]))
    bus = tail.buses["nb"][0]
    layout.drop(nb_lane, bus)
    layout.trunk(nb_lane, straps["nb"] + [bus], min(straps["nb"]), ceiling - TRUNK / 2)
    bus = cascodes.buses["nbc"][0]
    layout.drop(nbc_lane, bus)
    layout.trunk(nbc_lane, [bus], bus, ceiling - TRUNK / 2)
    layout.trunk(-out_lane, straps["cmc"] + [middle_high], min(straps["cmc"]), ceiling - TRUNK / 2)
    layout.trunk(out_lane, straps["crep"], min(straps["crep"]), ceiling - TRUNK / 2)

    # Each output rises from the cell's bottom edge through its track into its plate.
    for net, sign in (("OUTP", -1), ("OUTN", 1)):
        y = track_y["top"][net]
        layout.square(MET2, sign * riser, y, TRUNK)
        layout.trunk(sign * riser, [y], floor + TRUNK / 2, caps[net][1] + 0.4)
    bus = pair.buses["VOCM"][0]
    layout.drop(0.0, bus)
    layout.trunk(0.0, [bus], floor + TRUNK / 2, bus)

    # PORTS
    layout.box(MET1, side, floor, half, TAP_WIDTH)
    layout.label(MET1, "VSS", 0, floor + 0.2)
    layout.box(MET1, side, ntaps[-1], half, ceiling)
    layout.label(MET1, "VDD", 0, ceiling - 0.2)
    for net, x in (("OUTP", -riser), ("VOCM", 0.0), ("OUTN", riser)):
        layout.label(MET3, net, x, floor + 0.2)
    for net, x in (("cmc", -out_lane), ("nb", nb_lane), ("nbc", nbc_lane), ("crep", out_lane)):
        layout.label(MET3, net, x, ceiling - 0.2)
    layout.box(MET2, left_edge, pd_y - BUS / 2, pd_x + 0.2, pd_y + BUS / 2)
    layout.label(MET2, "PD", left_edge + 0.2, pd_y)

    if missing := set(ports) - layout.labels:
        raise SystemExit(f"ports without a label: {', '.join(sorted(missing))}")
    return layout, (edge - left_edge, ceiling - floor)


if __name__ == "__main__":
    main(CELL, build, "Draw the CMFB amplifier of railfda.")
