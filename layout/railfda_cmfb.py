#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from railfda_layout import (BUS, DUMMIES, HVI, HVI_MARGIN, IMPLANT, LEVEL, LVTN, MET1, MET2, MET3, MET4,  # noqa: E402
                            MIM_PLATE, NSDM, NWELL, PSDM, RES_HEAD, RES_SPACE, SD, SIDE_GAP, TAP_GAP,
                            TAP_WIDTH, TRUNK, VIA1, VIA2, WELL_GAP, WELL_OVERLAP, Gate, Layout, Row, dummies,
                            dummies_at, finger_size, flanked, frame, island_stress, islands, main, mim,
                            read_schematic, resistor, single, snap, span, strap, units)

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
LEG_DUMMIES = 1       # at each end of each of the slow path's pfet islands, as in the bias legs
JUMPER = 0.55         # ring side to the via of a met2 jumper over it
PLATE_PITCH = 2.00    # vias from XCi's bottom plate to the well's tap
SWITCH_GAP = 1.00     # pfet islands to XMpdc at the end of their row
RES_MARGIN = 1.00     # column side to the poly of the source resistors' outer strip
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
        layout.stack(sign * cms_x, cms_track, MET2)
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
        layout.stack(sign * drop_x, y)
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
    # A column of its own left of the rings. The load, its mirror and XMpj each have a source
    # net of their own, fed from VDD through resistors, so every two-finger unit of theirs takes
    # an island of its own. The four islands are longer together than the cell is high, so they
    # are drawn as two rows and turned a quarter turn into a well along the column's left edge,
    # gate buses facing right, the load and its mirror on one diagonal and XMpj's units on the
    # other. Right of the well, XCi sits at the bottom with its bottom plate tied over to the
    # well's tap, the slow pair sits level with the error pair, whose gate buses it continues
    # over the ring side, and the source resistors stand above the pair. Every wire to the
    # islands runs straight across in met3.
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
    sources = {name: devices[name].nets[2] for name in leg_names}
    if len(set(sources.values())) != 3 or "VDD" in sources.values():
        raise SystemExit("XMpl, XMpm and XMpj need a source net each, fed from VDD through resistors")
    if any(devices[name].nets[3] != "VDD" for name in leg_names):
        raise SystemExit("XMpl, XMpm and XMpj share a well on VDD")
    if tie.nets[:3] != [cmi, pdb, cmd]:
        raise SystemExit("XMpdc ties cmi to cmd under pdb")

    # Source resistors, each from VDD to one pfet's source
    feeds = {}
    for device in devices.values():
        touched = [name for name, net in sources.items() if net in device.nets[:2]]
        if touched and ("res_" not in device.model or "VDD" not in device.nets[:2]):
            raise SystemExit(f"{device.name}: the sources of the slow path's pfets reach VDD through resistors alone")
        for name in touched:
            feeds.setdefault(name, []).append(device.name)
    if set(feeds) != set(leg_names):
        raise SystemExit("XMpl, XMpm and XMpj each need a source resistor")
    push_feeds = feeds[push.name]
    order = (push_feeds[:len(push_feeds) // 2] + feeds[load.name] + feeds[mirror.name]
             + push_feeds[len(push_feeds) // 2:])
    shared = [order.index(name) for name in feeds[load.name] + feeds[mirror.name]]
    if sum(shared) * len(push_feeds) != sum(order.index(name) for name in push_feeds) * len(shared):
        raise SystemExit("XMpj's source resistors need the centroid of the load's and its mirror's")
    sizes = {(devices[name].w, devices[name].l) for name in order}
    if len(sizes) != 1:
        raise SystemExit("the source resistors need one size, so that their ratio sets XMpj's current")
    res_width, res_length = sizes.pop()
    res_count = len(order) + 2
    res_span = snap(res_count * res_width + (res_count - 1) * RES_SPACE)

    # The slow pair runs ABBA about its cmi stripe, cmd at both ends, with as many dummies at
    # each end as XCi's width leaves room for, and one at least. Without one, the sense side
    # takes both island ends, and the stress moves its threshold a few mV from the replica's.
    unit = [cmd, Gate("cms", "XMis"), itail, Gate("VOCM", "XMir"), cmi]
    pair_island = unit
    for index in range(1, slow_sense.nf):
        pair_island = pair_island + (unit[::-1] if index % 2 else unit)[1:]
    slow_size = finger_size(devices, "XMis", "XMir")
    plate_width = snap(capacitor.w + 2 * MIM_PLATE + 2 * CAP_TAP)
    pair_dummies = next((count for count in range(DUMMIES, 1, -1)
                         if span([dummies(pair_island, count)], slow_size[1]) + 2 * SIDE_GAP <= plate_width), 1)
    slow_group = dummies(pair_island, pair_dummies)
    inner = snap(max(plate_width, span([slow_group], slow_size[1]) + 2 * SIDE_GAP,
                     RES_MARGIN + res_span + LANE + TRUNK))

    # Column widths
    leg_size = finger_size(devices, *leg_names)
    row_pitch = snap(leg_size[0] + 2 * TAP_GAP + TAP_WIDTH + 2 * LEVEL)   # a tap and the left row's buses between
    p_left = snap(-half - inner - TAP_WIDTH)
    well_right = snap(p_left - WELL_GAP - WELL_OVERLAP)
    bus_edge = snap(well_right - TAP_WIDTH - TAP_GAP - 2 * LEVEL)   # right row's diffusion edge on the bus side
    middle_tap = snap(bus_edge - leg_size[0] - TAP_GAP - TAP_WIDTH)
    side = snap(bus_edge - row_pitch - leg_size[0] - TAP_GAP - TAP_WIDTH)
    axis = snap((p_left + TAP_WIDTH - half) / 2)
    itail_lane = snap(-half - LANE)

    def rise(x, y):
        """From a met1 line that runs up the cell to a met3 pad"""
        for dy in (-0.16, 0.16):
            layout.square(VIA1, x, y + dy, 0.15)
        layout.square(MET2, x, y, TRUNK)
        layout.trunk(x, [y], y, y)

    def across(y, x0, x1):
        layout.box(MET3, min(x0, x1) - TRUNK / 2, y - TRUNK / 2, max(x0, x1) + TRUNK / 2, y + TRUNK / 2)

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
    layout.stack(axis, slow_straps[cmi], MET2)
    layout.box(MET4, axis - TRUNK / 2, top[3] - TRUNK, axis + TRUNK / 2, slow_straps[cmi])

    # itail from the tail island, and the row where cmc crosses over to its trunk
    tail_itail = strap([tail], itail, tail.slot(-1, 2), *extent(tail, itail, itail_lane))
    layout.trunk(itail_lane, [slow_straps[itail], tail_itail], slow_straps[itail], tail_itail)
    cmc_y = snap(tail_itail + LANE)

    # Source resistor array
    # Straight units in one array with a dummy at each end tied to the taps, and XMpj's units
    # outermost, so that they share the centroid of the load's and its mirror's. The VDD ends
    # meet at the top and rise to the n-tap above, and each source leaves the bottom in met3.
    wires = {sources[name]: snap(slow_tap + TAP_WIDTH + TRACK_CLEAR + index * LANE)
             for index, name in enumerate(leg_names)}
    res_middle = snap(max(wires.values()) + HEAD_CLEAR + RES_HEAD + res_length / 2)
    res_x = snap(p_left + TAP_WIDTH + RES_MARGIN + res_span / 2)
    ends = resistor(layout, res_x, res_middle, res_width, res_length, res_count)
    vdd_y = snap(res_middle + res_length / 2 + RES_HEAD + HEAD_CLEAR)
    if vdd_y + TRACK_CLEAR > ptaps[-1]:
        raise SystemExit("the source resistors do not fit between the slow pair and the power-down row")
    if ends[-2][0][0] + TRUNK + 0.3 > itail_lane:
        raise SystemExit("the source resistors run into the itail trunk")
    strips = {}
    for index, name in enumerate(order, 1):
        net = next(net for net in devices[name].nets[:2] if net != "VDD")
        (x, low), (_, high) = ends[index]
        layout.box(MET1, x - BUS / 2, wires[net] - 0.35, x + BUS / 2, low)
        rise(x, wires[net])
        strips.setdefault(net, []).append(x)
        layout.box(MET1, x - SD / 2, high, x + SD / 2, vdd_y + 0.2)
        layout.via1(x, vdd_y, (0,))
    layout.box(MET2, ends[1][1][0] - 0.4, vdd_y - TRACK / 2, ends[-2][1][0] + 0.4, vdd_y + TRACK / 2)
    layout.box(MET2, res_x - 0.4, vdd_y - TRACK / 2, res_x + 0.4, ntaps[0] + TAP_WIDTH)
    layout.via1(res_x, snap(ntaps[0] + TAP_WIDTH / 2))
    for index in (0, res_count - 1):
        (x, low), (_, high) = ends[index]
        layout.box(MET1, x - SD / 2, slow_tap + TAP_WIDTH / 2, x + SD / 2, low)
        layout.box(MET1, x - SD / 2, high, x + SD / 2, ptaps[-1] + TAP_WIDTH / 2)

    # Pfet islands
    # Four islands of one unit each, alike down to their dummies, so that every finger of the
    # load, its mirror and XMpj sees the same island stress. The right row holds an XMpj unit
    # and the load, the left row the mirror and the other XMpj unit.
    if len(units(load)) != 1 or len(units(mirror)) != 1 or len(units(push)) != 2:
        raise SystemExit("the slow path's islands are laid out for one unit each of XMpl and XMpm and two of XMpj")
    switch_size = finger_size(devices, tie.name)
    well_bottom = snap(TAP_WIDTH + WELL_GAP + WELL_OVERLAP)
    low, high = well_bottom + TAP_WIDTH + SIDE_GAP, ntaps[0] - SIDE_GAP

    def unit_island(name):
        return dummies(islands([name], devices)[0], LEG_DUMMIES)

    # Drawn lying in a layout of its own, the right row at the bottom, gate buses below each
    # row. XMpdc beyond the right row's end spans its cmi and cmd straps, which run on to it.
    flat = Layout(CELL, devices)
    flat.junctions = layout.junctions
    right = Row(flat, [unit_island(push.name), unit_island(load.name)], leg_size, 0.0, 0.0)
    left = Row(flat, [unit_island(mirror.name), unit_island(push.name)], leg_size, row_pitch, 0.0)
    for row in (right, left):
        row.gates_to(-1, {cmd: 0, cmi: 1})
        row.extend(cmd, row.buses[cmd][0])
        row.implant(PSDM)
    switch_y = snap((right.slot(-1, 0) + right.slot(-1, 1) - switch_size[0]) / 2)
    if right.slot(-1, 1) - right.slot(-1, 0) + 2 * DROP > switch_size[0]:
        raise SystemExit("XMpdc is too narrow for the cmi and cmd straps")
    switch = Row(flat, [single(tie)], switch_size, switch_y, right.x1 + SWITCH_GAP)
    switch.gates_to(-1, {pdb: 1})
    switch.implant(PSDM)
    rise_y = snap(high - (switch.x1 - right.x0))
    if rise_y < low:
        raise SystemExit("the slow path's pfet islands do not fit the column's height")

    def cell_x(y):
        """The cell's x of a y in the unturned islands"""
        return snap(bus_edge - y)

    def flat_x(y):
        """The unturned islands' x of a y in the cell"""
        return snap(y - rise_y)

    def reach(rows, net, *xs):
        found = [x for row in rows for x, name in row.stripes if name == net] + list(xs)
        return min(found) - 0.4, max(found) + 0.4

    # Straps, counted from the bus side of each row, and the y of the met3 wire each lands on
    exits = {cmi: slow_straps[cmi], cmc: cmc_y, **wires}
    slots = [(right, [cmi, cmd, cmc, sources[push.name], sources[load.name]]),
             (left, [cmi, cmc, sources[mirror.name], sources[push.name]])]
    landings = {}
    for row, nets in slots:
        for index, net in enumerate(nets):
            rows = [row, switch] if row is right and net in (cmi, cmd) else [row]
            y = row.slot(-1, index)
            strap(rows, net, y, *reach(rows, net, *([flat_x(exits[net])] if net in exits else [])))
            if net in exits:
                landings.setdefault(net, []).append(cell_x(y))

    # Gate buses carried along each row to the cmd and cmi wires from the slow pair
    buses = {}
    for row in (right, left):
        for net in (cmd, cmi):
            y, first, last = row.buses[net]
            x = flat_x(slow_straps[net])
            flat.box(MET1, min(first, x - 0.4), y - BUS / 2, max(last, x + 0.4), y + BUS / 2)
            buses.setdefault(net, []).append(cell_x(y))

    # Turned a quarter turn counterclockwise into the well. Each row numbers a device's
    # fingers from one, so XMpj's are numbered again across both rows.
    for polygon in flat.cell.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        layout.box((polygon.layer, polygon.datatype), cell_x(y1), rise_y + x0, cell_x(y0), rise_y + x1)
    counts = {}
    for finger in flat.fingers:
        counts[finger.device] = counts.get(finger.device, 0) + 1
        layout.fingers.append(finger._replace(index=counts[finger.device], x=cell_x(finger.y),
                                              y=snap(rise_y + finger.x)))

    # Wires across to the islands
    for net, y in ((cmd, slow_straps[cmd]), (cmi, slow_straps[cmi])):
        for x in buses[net]:
            rise(x, y)
        layout.trunk(pair_land, [y], y, y)
    across(slow_straps[cmd], min(buses[cmd]), pair_land)
    for net, y in exits.items():
        for x in landings[net]:
            layout.trunk(x, [y], y, y)
    across(slow_straps[cmi], min(landings[cmi]), pair_land)
    across(cmc_y, min(landings[cmc]), -out_lane)
    for net, xs in strips.items():
        across(wires[net], min(landings[net]), max(xs))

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
    for x in (side, middle_tap, well_right - TAP_WIDTH):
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
