#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from railfda_layout import (BUS, HVI, HVI_MARGIN, LEVEL, LICON, MET1, MET2, MET3, MET4, MIM_PLATE, NSDM, NWELL,  # noqa: E402
                            PSDM, RES_HEAD, RES_SPACE, SIDE_GAP, STRAP_GAP, TAP_GAP, TAP_WIDTH, TRUNK, VIA1,
                            WELL_GAP, WELL_OVERLAP, Gate, Layout, Row, finger_size, frame, islands, main, mim,
                            read_schematic, resistor, single, snap, span, strap, units)

CELL = "railfda_comp"
LANE = 1.20           # trunk pitch
CHANNEL = 3.60        # axis to the innermost lane of each side
CAP_CLEAR = 1.34      # capm to unrelated met3
CAP_GAP = 1.00        # between the capms of one side, which share their bottom plate
CAP_TAP = 0.30        # bottom plate to a tap stripe
RES_TAP = 1.00        # resistor poly to its tap ring
RING_GAP = 0.60       # outermost lane to a resistor ring
STACK_GAP = 0.30      # resistor ring to the met2 pad of a top plate's stack
SWITCH_GAP = 1.00     # outermost lane to the mode switch
HOLDER_GAP = 1.00     # mode switch to its holder
TAIL = 2.00           # width of the output's met3 down to the cell edge
SLOT = 0.19           # licon slot of a poly resistor end, 2.0 long
SLOT_PITCH = 0.71     # with 0.52 between slots, as the kit's cell draws them
SLOT_MARGIN = 0.08    # poly beyond a slot
VIA_PITCH = 0.32


def head(layout, x, y, w):
    """A row of via1 across a resistor end of width w, under a met2 wire."""
    count = int((w - 0.1 - 2 * 0.085 - 0.15) / VIA_PITCH + 1e-6) + 1
    for index in range(count):
        layout.square(VIA1, x + (index - (count - 1) / 2) * VIA_PITCH, y, 0.15)


def slots(layout, ends, w):
    """More licon slots across a wide resistor's ends. resistor() draws the middle one, so the
    count stays odd."""
    count = int((w - 2 * SLOT_MARGIN - SLOT) / SLOT_PITCH + 1e-6) + 1
    count -= 1 - count % 2
    for bottom, top in ends:
        for x, y in (bottom, top):
            for index in range(count):
                offset = (index - (count - 1) / 2) * SLOT_PITCH
                if abs(offset) > 0.01:
                    layout.box(LICON, x + offset - SLOT / 2, y - 1.0, x + offset + SLOT / 2, y + 1.0)


def nulling(layout, sign, outer, y, part, reach):
    """A nulling resistor between two dummy strips in a tap ring, drawn with its bodies running
    up and turned a quarter turn onto the side of sign, its bottom end outward, the ring's outer
    edge at outer (from the axis) and its middle on y. The ring's inner edges lie reach from the
    body's middle. Returns the x of the real strip's outer and inner ends and the ring's half
    height."""
    local = Layout(CELL)
    ends = resistor(local, 0.0, 0.0, part.w, part.l, 3)
    slots(local, ends, part.w)
    low_tap, high_tap = snap(-reach - TAP_WIDTH), snap(reach)
    half = snap(1.5 * part.w + RES_SPACE + RES_TAP + TAP_WIDTH)
    frame(local, "p", [low_tap, high_tap], -half, half)
    for index in (0, 2):
        (x, low), (_, high) = ends[index]
        local.box(MET1, x - BUS / 2, low_tap + TAP_WIDTH / 2, x + BUS / 2, low)
        local.box(MET1, x - BUS / 2, high, x + BUS / 2, high_tap + TAP_WIDTH / 2)
    (x, low), (_, high) = ends[1]
    for contact in (low, high):
        local.box(MET2, x - part.w / 2, contact - TRUNK / 2, x + part.w / 2, contact + TRUNK / 2)
        head(local, x, contact, part.w)

    middle = outer + low_tap
    for polygon in local.cell.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        layout.box((polygon.layer, polygon.datatype), sign * (middle - y0), y + x0, sign * (middle - y1), y + x1)
    return snap(sign * (middle - low)), snap(sign * (middle - high)), half


def network(devices, ports, output):
    """The capacitors on output, top down, each as (capacitor, resistor, far net): the switched
    capacitor first, then the others in the order of their gate ports."""
    found = []
    for device in devices.values():
        if "cap_mim" not in device.model or output not in device.nets:
            continue
        top, bottom = device.nets
        if bottom != output:
            raise SystemExit(f"{device.name}: the bottom plate (second terminal) belongs on {output}")
        parts = [part for part in devices.values() if "res_" in part.model and top in part.nets[:2]]
        if len(parts) != 1:
            raise SystemExit(f"{device.name}: one nulling resistor is drawn beside each capacitor")
        far = next(net for net in parts[0].nets[:2] if net != top)
        found.append((device, parts[0], far))
    return sorted(found, key=lambda item: ports.index(item[2]) if item[2] in ports else -1)


def build(schematic):
    ports, devices = read_schematic(schematic, CELL)
    layout = Layout(CELL, devices)
    sides = {sign: network(devices, ports, output) for sign, output in ((-1, "OUTP"), (1, "OUTN"))}
    if [len(side) for side in sides.values()] != [3, 3]:
        raise SystemExit("each output needs a switched capacitor and one to each gate line")
    for side in sides.values():
        if side[0][2] in ports or any(far not in ports for _, _, far in side[1:]):
            raise SystemExit("the switched capacitor needs an inner node, and the others a gate port")
    ptaps, ntaps = [0.0], []   # bottoms of the horizontal tap stripes

    # MODE SWITCHES AND HOLDERS
    fets = [device for device in devices.values() if "fet" in device.model]
    switches, holders = {}, {}
    for sign, side in sides.items():
        inner = side[0][2]
        pair = [device for device in fets if device.nets[0] == inner]
        switch = next((device for device in pair if device.nets[2] == side[1][2]), None)
        holder = next((device for device in pair if device is not switch), None)
        if switch is None or holder is None or len(pair) != 2:
            raise SystemExit(f"{inner} needs a switch to {side[1][2]} and a holder")
        switches[sign], holders[sign] = switch, holder
    switch_gate, holder_gate = switches[-1].nets[1], holders[-1].nets[1]
    hold = holders[-1].nets[2]
    if (switches[1].nets[1], holders[1].nets[1], holders[1].nets[2]) != (switch_gate, holder_gate, hold):
        raise SystemExit("both sides' switches and holders share their gate lines and vhold")

    # Two MODE inverters in a chain, the first driving the holders and the second the switches
    buffers = [device for device in fets if device not in switches.values() and device not in holders.values()]
    chains, chain_sizes = {}, {}
    for kind in ("pfet", "nfet"):
        chain = [device for device in buffers if kind in device.model]
        first = next((device for device in chain if device.nets[1] == "MODE"), None)
        second = next((device for device in chain if first and device.nets[1] == first.nets[0]), None)
        if len(chain) != 2 or second is None or first.nets[2] != second.nets[2]:
            raise SystemExit(f"the MODE buffer's {kind}s are two inverters in a chain with one source")
        if (first.nets[0], second.nets[0]) != (holder_gate, switch_gate):
            raise SystemExit("the first inverter drives the holders and the second the switches")
        chains[kind] = [first.nets[0], Gate("MODE", first.name), first.nets[2], Gate(first.nets[0], second.name),
                        second.nets[0]]
        chain_sizes[kind] = finger_size(devices, first.name, second.name)

    # PLAN ACROSS THE CELL
    # From the axis out on each side: the lanes that rise to the strip, the column of
    # nulling resistors, each in a tap ring at its capacitor's height, then the capacitors.
    lane_u = {far: snap(CHANNEL + index * LANE) for index, (_, _, far) in enumerate(sides[-1])}
    lane_u.update({far: lane_u[left] for (_, _, far), (_, _, left) in zip(sides[1], sides[-1])})
    ring_inner = snap(max(lane_u.values()) + TRUNK / 2 + RING_GAP)
    reach = snap(max(part.l for side in sides.values() for _, part, _ in side) / 2 + RES_HEAD + RES_TAP)
    ring_outer = snap(ring_inner + 2 * (reach + TAP_WIDTH))
    stack_u = snap(ring_outer + STACK_GAP + TRUNK / 2)
    capm_u = snap(stack_u + TRUNK / 2 + CAP_CLEAR)

    # CAPACITORS, BOTTOM UP
    centres, y = {}, TAP_WIDTH + CAP_TAP + MIM_PLATE
    for capacitor, _, _ in reversed(sides[-1]):
        centres[capacitor.nets[0]] = snap(y + capacitor.l / 2)
        y += capacitor.l + CAP_GAP
    for (capacitor, _, _), (left, _, _) in zip(sides[1], sides[-1]):
        if (capacitor.w, capacitor.l) != (left.w, left.l):
            raise SystemExit(f"{capacitor.name} and {left.name} are mirrored and need one size")
        centres[capacitor.nets[0]] = centres[left.nets[0]]
    plates_top = snap(y - CAP_GAP + MIM_PLATE)
    widest = max(capacitor.w for capacitor, _, _ in sides[-1])

    heads = {}   # (sign, far net): y of the met2 wire from the resistor's inner end
    for sign, side in sides.items():
        plates, rungs = [], [TAP_WIDTH, snap(plates_top + CAP_TAP)]
        for capacitor, part, far in side:
            top_net = capacitor.nets[0]
            centre = centres[top_net]
            plate, _ = mim(layout, sign * (capm_u + capacitor.w / 2), centre, capacitor.w, capacitor.l)
            plates.append(plate)

            # The top plate leaves in met4 to a stack clear of the plate, and met2 joins it to
            # the resistor's outer end. The inner end goes to its lane.
            if part.nets[:2] != [top_net, far]:
                raise SystemExit(f"{part.name}: the first terminal is the capacitor's, the second {far}")
            outer, inner, ring_half = nulling(layout, sign, ring_outer, centre, part, reach)
            if ring_half > min(centre - plate[1], plate[3] - centre):
                raise SystemExit(f"{part.name}'s ring is taller than its capacitor")
            rungs += [snap(centre - ring_half), snap(centre + ring_half)]
            layout.stack(sign * stack_u, centre, MET2)
            layout.box(MET4, sign * (stack_u - TRUNK / 2), centre - TRUNK / 2, sign * (capm_u + TRUNK),
                       centre + TRUNK / 2)
            layout.box(MET2, sign * stack_u, centre - TRUNK / 2, outer, centre + TRUNK / 2)
            layout.box(MET2, sign * (lane_u[far] - TRUNK / 2), centre - TRUNK / 2, inner, centre + TRUNK / 2)
            heads[sign, far] = centre

        # The rings' sides run on as taps to the cell's ring, so every ring has metal to VSS.
        rungs.sort()
        for low, high in zip(rungs[::2], rungs[1::2]):
            for u in (ring_inner, ring_outer - TAP_WIDTH):
                layout.tap("p", sign * u, low, sign * (u + TAP_WIDTH), high)

        # The bottom plates are one sheet of met3. Joined only between the plates, the wider
        # plate's overhang leaves a notch that the deck reads as two plates too close.
        extents = [abs(value) for plate in plates for value in (plate[0], plate[2])]
        layout.box(MET3, sign * min(extents), min(plate[1] for plate in plates), sign * max(extents),
                   max(plate[3] for plate in plates))
    floor = snap(-WELL_OVERLAP - HVI_MARGIN)
    tail_u = snap(capm_u + min(capacitor.w for capacitor, _, _ in sides[-1]) / 2)
    for sign, output in ((-1, "OUTP"), (1, "OUTN")):
        bottom = min(centres[capacitor.nets[0]] - capacitor.l / 2 for capacitor, _, _ in sides[sign]) - MIM_PLATE
        layout.box(MET3, sign * (tail_u - TAIL / 2), floor, sign * (tail_u + TAIL / 2), bottom + 0.4)

    # BUFFER NFETS
    ptaps.append(snap(plates_top + CAP_TAP))
    nfets = Row(layout, [chains["nfet"]], chain_sizes["nfet"], ptaps[-1] + TAP_WIDTH + TAP_GAP)
    nfets.gates_to(+1, {"MODE": 0, holder_gate: 1})
    nfets.extend("VSS", ptaps[-1] + TAP_WIDTH / 2)
    nfets.implant(NSDM)
    ptaps.append(snap(nfets.y1 + 2 * LEVEL + TAP_GAP))

    # PFET STRIP
    # The switches sit next to the lanes and the holders outside them, on one baseline with
    # the buffer's pfets, so the gate buses below run straight across: the switches' line
    # nearest, then the holders' line, then MODE.
    ntaps.append(snap(ptaps[-1] + TAP_WIDTH + WELL_GAP + WELL_OVERLAP))
    base = snap(ntaps[-1] + TAP_WIDTH + TAP_GAP + 3 * LEVEL)
    levels = {switch_gate: 0, holder_gate: 1, "MODE": 2}
    pfets = Row(layout, [chains["pfet"]], chain_sizes["pfet"], base)
    pfets.gates_to(-1, levels)
    pfets.implant(PSDM)
    switch_u = snap(max(lane_u.values()) + TRUNK / 2 + SWITCH_GAP)
    switch_rows, holder_rows = {}, {}
    for sign in (-1, 1):
        switch, holder = switches[sign], holders[sign]
        group = islands(units(switch), devices)[0]
        size = finger_size(devices, switch.name)
        width = span([group], size[1])
        row = Row(layout, [group], size, base, switch_u if sign > 0 else -switch_u - width)
        row.gates_to(-1, levels)
        row.implant(PSDM)
        switch_rows[sign] = row
        group = single(holder)
        size = finger_size(devices, holder.name)
        holder_span = span([group], size[1])
        start = snap(switch_u + width + HOLDER_GAP)
        row = Row(layout, [group if sign < 0 else group[::-1]], size, base, start if sign > 0 else -start - holder_span)
        row.gates_to(-1, levels)
        row.implant(PSDM)
        holder_rows[sign] = row
    rows = [pfets, *switch_rows.values(), *holder_rows.values()]
    ntaps.append(snap(max(row.y1 for row in rows) + TAP_GAP))
    pfets.extend("VDD", ntaps[-1] + TAP_WIDTH / 2)

    # Gate lines across the strip
    for net, members in ((switch_gate, [switch_rows[-1], switch_rows[1], pfets]),
                         (holder_gate, [holder_rows[-1], holder_rows[1], pfets]), ("MODE", [pfets])):
        buses = [row.buses[net] for row in members if net in row.buses]
        y = buses[0][0]
        layout.box(MET1, min(bus[1] for bus in buses), y - BUS / 2, max(bus[2] for bus in buses), y + BUS / 2)

    # Switch and holder straps, the gate lines' lane landings, and vhold across both holders
    # just above the buffer's pfets
    switch_y, inner_y = (switch_rows[1].slot(+1, index) for index in range(2))
    hold_y = snap(max(pfets.y1, holder_rows[1].y1) + STRAP_GAP + TRUNK / 2)
    if inner_y - hold_y < TRUNK + STRAP_GAP:
        raise SystemExit("the mode switches are too short for their straps above the vhold line")
    landings = {}
    for sign, side in sides.items():
        inner, gate = side[0][2], side[1][2]
        switch_row, holder_row = switch_rows[sign], holder_rows[sign]
        edges = sorted((switch_row.x0, switch_row.x1), key=abs)
        strap([switch_row], gate, switch_y, *sorted((sign * (lane_u[gate] - TRUNK / 2), edges[1])))
        holder_row.extend(inner, inner_y + 0.35)
        reach = next(x for x, net in holder_row.stripes if net == inner) + sign * 0.4
        strap([switch_row, holder_row], inner, inner_y, *sorted((sign * (lane_u[inner] - TRUNK / 2), reach)))
        holder_row.extend(hold, hold_y + 0.35)
        holder_row.drops(hold, hold_y)
        landings[sign, gate] = switch_y
        landings[sign, inner] = inner_y
    outer = [next(x for x, net in holder_rows[sign].stripes if net == hold) for sign in (-1, 1)]
    layout.strap(hold_y, outer[0] - 0.4, outer[1] + 0.4)

    # Buffer jumpers in met2: each drain from the nfet to the pfet and onto its gate line,
    # and MODE from the nfets' bus to the pfets'.
    mode_x = snap(-CHANNEL + LANE)
    for row in (nfets, pfets):
        y, _, last = row.buses["MODE"]
        layout.box(MET1, mode_x - 0.3, y - BUS / 2, last, y + BUS / 2)
        layout.via1(mode_x, y, (0,))
    layout.box(MET2, mode_x - BUS / 2, nfets.buses["MODE"][0] - 0.3, mode_x + BUS / 2,
               pfets.buses["MODE"][0] + TRUNK / 2)
    layout.square(MET2, mode_x, pfets.buses["MODE"][0], TRUNK)
    for net in (holder_gate, switch_gate):
        x = next(x for x, name in nfets.stripes if name == net)
        low, high = snap((nfets.y0 + nfets.y1) / 2), snap((pfets.y0 + pfets.y1) / 2)
        nfets.drops(net, low)
        pfets.drops(net, high)
        layout.box(MET2, x - BUS / 2, low - 0.4, x + BUS / 2, high + 0.4)
        layout.via1(x, pfets.contact_y(-1, levels[net]), (0,))
    y, _, last = nfets.buses[holder_gate]
    x = next(x for x, name in nfets.stripes if name == holder_gate)
    layout.box(MET1, x - 0.3, y - BUS / 2, last, y + BUS / 2)
    layout.via1(x, y, (0,))

    # RINGS AND WELLS
    half = snap(max(capm_u + widest + MIM_PLATE + CAP_TAP, max(max(-row.x0, row.x1) for row in rows) + SIDE_GAP)
                + TAP_WIDTH)
    layout.rings(ptaps, ntaps, half)
    layout.box(NWELL, -half - WELL_OVERLAP, ntaps[0] - WELL_OVERLAP, half + WELL_OVERLAP,
               ntaps[-1] + TAP_WIDTH + WELL_OVERLAP)
    edge = snap(half + WELL_OVERLAP + HVI_MARGIN)
    ceiling = snap(ntaps[-1] + TAP_WIDTH + WELL_OVERLAP + HVI_MARGIN)
    layout.box(HVI, -edge, floor, edge, ceiling)

    # LANES
    # The gate lines and vhold run through the cell from edge to edge, labelled at both, so the
    # top cell joins stage 1 above and the output stage below with straight straps.
    through = [(hold, 0.0)]
    for sign, side in sides.items():
        for _, _, far in side:
            x = sign * lane_u[far]
            marks = [heads[sign, far], landings[sign, far]] if (sign, far) in landings else [heads[sign, far]]
            if far in ports:
                layout.trunk(x, marks, floor + TRUNK / 2, ceiling - TRUNK / 2)
                through.append((far, x))
            else:
                layout.trunk(x, marks, min(marks), max(marks))
    layout.trunk(0.0, [hold_y], floor + TRUNK / 2, ceiling - TRUNK / 2)
    layout.trunk(mode_x, [pfets.buses["MODE"][0]], pfets.buses["MODE"][0], ceiling - TRUNK / 2)

    # PORTS
    for net, x in through:
        layout.label(MET3, net, x, ceiling - 0.2)
        layout.label(MET3, net, x, floor + 0.2)
    layout.label(MET3, "MODE", mode_x, ceiling - 0.2)
    layout.box(MET1, -half, floor, half, TAP_WIDTH)
    layout.label(MET1, "VSS", -half / 2, floor + 0.2)
    layout.box(MET1, -half, ntaps[-1], half, ceiling)
    layout.label(MET1, "VDD", -half / 2, ceiling - 0.2)
    for sign, output in ((-1, "OUTP"), (1, "OUTN")):
        layout.label(MET3, output, sign * tail_u, floor + 0.2)

    if missing := set(ports) - layout.labels:
        raise SystemExit(f"ports without a label: {', '.join(sorted(missing))}")
    return layout, (2 * edge, ceiling - floor)


if __name__ == "__main__":
    main(CELL, build, "Draw the compensation network of railfda.")
