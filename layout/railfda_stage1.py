#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from railfda_layout import (BUS, DIFF, GATE_CONTACT, HVI, HVI_MARGIN, IMPLANT, ISLAND_GAP, LEVEL, LVTN,  # noqa: E402
                            MET1, MET2, NSDM, NWELL, PSDM, SIDE_GAP, TAP_GAP, TAP_WIDTH, WELL_GAP,
                            WELL_OVERLAP, Layout, Row, finger_size, interleave, islands, main, read_schematic,
                            snap, span, strap, units)

CELL = "railfda_stage1"
BUS_GAP = 0.23        # between the input buses of the two pair rows
PAIR_GAP = 0.60       # native pair to its separating tap, room for LVTN
LVTN_OVERLAP = 0.30
TRACK = 4.50          # x of the foldn and sinkn trunks, mirrored for foldp and sinkp


def build(schematic):
    ports, devices = read_schematic(schematic, CELL)
    layout = Layout(CELL)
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
    layout.rings(ptaps, ntaps, half)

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


if __name__ == "__main__":
    main(CELL, build, "Draw the first stage of railfda.")
