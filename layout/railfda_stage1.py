#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from railfda_layout import (BUS, GATE_CONTACT, IMPLANT, ISLAND_GAP, LEVEL, LVTN, MET1, MET2, NSDM, PSDM,  # noqa: E402
                            SIDE_GAP, TAP_GAP, TAP_WIDTH, TRUNK, WELL_GAP, WELL_OVERLAP, Gate, Layout, Row,
                            balance, balance_units, dummies, finger_size, interleave, islands, main,
                            read_schematic, single, snap, spread, strap, units)

CELL = "railfda_stage1"
BUS_GAP = 0.23        # between the input buses of the two pair rows
PAIR_GAP = 0.60       # native pair to its separating tap, room for LVTN
LVTN_OVERLAP = 0.30
TRACK = 4.50          # x of the foldn and sinkn trunks, mirrored for foldp and sinkp
LANE = 1.20           # trunk pitch beside the track


def centred(order, middle):
    """The units of order with the units of middle in the centre."""
    half = len(order) // 2
    return order[:half] + middle + order[half:]


def build(schematic):
    ports, devices = read_schematic(schematic, CELL)
    layout = Layout(CELL, devices)
    ptaps, ntaps = [], []   # bottoms of the horizontal tap stripes
    straps = {}             # net: met2 strap centres, for the trunks
    outputs = {}            # net: (strap centre, x of its end nearest the cell edge)

    def unit_x(row, name):
        return [x for x, net in row.gates if getattr(net, "device", None) == name]

    # NB ROW
    # The sinks, the tail, the tail replica and the nb diode that they all mirror share one
    # island. The tail is spread among the sinks, and the diode and the replica sit where
    # the island's stress on them is the mean that the sinks and the tail see.
    ptaps.append(0.0)
    names = ("XMskp", "XMskn", "XMtail", "XMrt", "XMnd")
    size = finger_size(devices, *names)
    order = balance(spread(interleave(devices, "XMskp", "XMskn"), units(devices["XMtail"])),
                    units(devices["XMnd"]), units(devices["XMrt"]), size[1], names)
    nbrow = Row(layout, [dummies(group) for group in islands(order, devices)], size, TAP_WIDTH + TAP_GAP)
    nbrow.gates_to(+1, {"nb": 0})
    nbrow.extend("VSS", TAP_WIDTH / 2)
    for index, net in enumerate(("sinkp", "sinkn", "tail", "rtail", "nstack")):
        straps.setdefault(net, []).append(strap([nbrow], net, nbrow.slot(+1, index)))
    nbrow.implant(NSDM)

    # NMOS CASCODES
    ptaps.append(nbrow.y1 + LEVEL + TAP_GAP)
    order = centred(interleave(devices, "XMncp", "XMncn"), units(devices["XMnk"]))
    cascodes = Row(layout, islands(order, devices), finger_size(devices, "XMncp", "XMncn", "XMnk"),
                   ptaps[-1] + TAP_WIDTH + TAP_GAP + LEVEL)
    cascodes.gates_to(-1, {"nbc": 0})
    for index, net in enumerate(("sinkp", "sinkn", "nstack")):
        straps[net].append(strap([cascodes], net, cascodes.slot(-1, index)))
    for index, net in enumerate(("ngate_p", "ngate_n")):
        outputs[net] = (strap([cascodes], net, cascodes.slot(+1, index)),
                        cascodes.x0 if net.endswith("_p") else cascodes.x1)
    straps["nb"] = [strap([cascodes], "nb", cascodes.slot(+1, 2))]
    cascodes.implant(NSDM)

    # INPUT PAIR AND REPLICA
    # Two rows, ABBA over BAAB, with a dummy at each row end. The input buses run
    # between the rows and the dummies tie to the outer taps. The replica pair sits beside
    # the lower row, behind a tap, on the same input buses.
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

    separator = lower.x1 + PAIR_GAP
    for name, net in (("XMrp", "INP"), ("XMrn", "INN")):
        if devices[name].nets[:3] != ["pst", net, "rtail"] or devices[name].nf != 1:
            raise SystemExit(f"{name}: the replica is drawn as one finger from pst to rtail, gate {net}")
    width, length = finger_size(devices, "XMrp", "XMrn")
    group = ["rtail", Gate("INP", "XMrp"), "pst", Gate("INN", "XMrn"), "rtail"]
    replica = Row(layout, [dummy, group, dummy], (width, length), lower.y1 - width,
                  snap(separator + TAP_WIDTH + PAIR_GAP))
    replica.gates_to(+1, inputs)

    top = max(upper.y1, replica.y1) + LEVEL + TAP_GAP
    ptaps.append(top)
    for row in (lower, replica):
        row.tie("VSS", -1, ptaps[-2] + TAP_WIDTH / 2)
    upper.tie("VSS", +1, top + TAP_WIDTH / 2)
    for sign in (-1, 1):
        layout.tap("p", sign * separator, ptaps[-2] + TAP_WIDTH, sign * (separator + TAP_WIDTH), top, metal=False)
    for first, last in ((lower, upper), (replica, replica)):
        layout.box(NSDM, first.x0 - IMPLANT, first.y0 - IMPLANT, first.x1 + IMPLANT, last.y1 + IMPLANT)
        layout.box(LVTN, first.x0 - LVTN_OVERLAP, first.y0 - LVTN_OVERLAP, first.x1 + LVTN_OVERLAP,
                   last.y1 + LVTN_OVERLAP)

    for row in (lower, upper):
        straps["tail"].append(strap([row], "tail", row.slot(-1, 0)))
        for index, net in enumerate(("foldp", "foldn"), 1):
            straps.setdefault(net, []).append(strap([row], net, row.slot(-1, index)))
    straps["rtail"].append(strap([replica], "rtail", replica.slot(-1, 0)))
    straps["pst"] = [strap([replica], "pst", replica.slot(+1, 0))]

    # Each input joins its two buses with a met2 riser at its own end of the rows. The
    # lower row's buses run on over the separating tap to the replica.
    risers = {"INP": lower.x0 + 0.8, "INN": lower.x1 - 0.8}
    for net, x in risers.items():
        low, high = lower.buses[net][0], upper.buses[net][0]
        for row in (lower, upper):
            y, first, last = row.buses[net]
            layout.box(MET1, min(first, x - 0.3), y - BUS / 2, max(last, x + 0.3), y + BUS / 2)
            layout.via1(x, y, (0,))
        layout.box(MET2, x - 0.25, low - 0.2, x + 0.25, high + 0.2)
        y, first, last = lower.buses[net]
        layout.box(MET1, first, y - BUS / 2, replica.buses[net][2], y + BUS / 2)
    input_y = snap((lower.y1 + upper.y0) / 2)

    # PMOS CASCODES
    # pcp on the left half and pcn on the right, mirrored, in the n-well above, with the
    # cascodes of the cmc diode on the left and of its replica on the right. The pb diode's
    # cascode, narrower, sits in a row of its own at the right end.
    ntaps.append(top + TAP_WIDTH + WELL_GAP + WELL_OVERLAP)
    names = ("XMkc", "XMpcp", "XMpcn", "XMkr")
    pc_groups = [islands(units(devices[name]), devices)[0] for name in names]
    pcs = Row(layout, pc_groups, finger_size(devices, *names), ntaps[-1] + TAP_WIDTH + TAP_GAP + LEVEL)
    pcs.gates_to(-1, {"pbc": 0})
    middle = ISLAND_GAP / 2 - 0.05
    left_edge = min(x for x, net in pcs.stripes if net == "foldp") - 0.3
    right_edge = max(x for x, net in pcs.stripes if net == "foldn") + 0.3
    for net, x0, x1 in (("foldp", left_edge, -middle), ("foldn", middle, right_edge)):
        straps[net].append(strap([pcs], net, pcs.slot(-1, 0), x0, x1))
    for net, x0, x1 in (("pgate_p", left_edge, -middle), ("pgate_n", middle, right_edge)):
        outputs[net] = (strap([pcs], net, pcs.slot(+1, 0), x0, x1), x0 if net.endswith("_p") else x1)
    for net, sign in (("dcm", -1), ("drp", 1)):
        x0, x1 = sorted((sign * pcs.x1, sign * (TRACK + LANE - TRUNK)))
        straps[net] = [strap([pcs], net, pcs.slot(-1, 1), x0, x1)]
    for net, sign in (("cmc", -1), ("crep", 1)):
        x0, x1 = sorted((sign * pcs.x1, sign * (TRACK + 2 * LANE - TRUNK)))
        straps[net] = [strap([pcs], net, pcs.slot(+1, 1), x0, x1)]
    pcs.implant(PSDM)

    pst_lane, pb_lane = snap(pcs.x1 + 1.0), snap(pcs.x1 + 1.0 + LANE)
    cascode = Row(layout, [dummies(single(devices["XMpc"]))], finger_size(devices, "XMpc"), pcs.y0,
                  snap(pb_lane + 1.5))
    cascode.gates_to(-1, {"pbc": 0})
    y, _, last = pcs.buses["pbc"]
    layout.box(MET1, last, y - BUS / 2, cascode.buses["pbc"][1], y + BUS / 2)
    straps["pst"].append(strap([cascode], "pst", cascode.slot(-1, 0), pst_lane - 0.4, cascode.x1))
    straps["pb"] = [strap([cascode], "pb", cascode.slot(+1, 0), pb_lane - 0.4, cascode.x1)]
    cascode.implant(PSDM)

    # FOLDING SOURCES
    # The fixed part (pb) and the steered part (cmc) drop their sources onto the VDD
    # tap between them. Each diode's units sit in pairs at mirrored places in the island
    # of the sources it drives, where they see the sources' mean stress. The replica of
    # the cmc diode sits in the middle.
    ntaps.append(pcs.y1 + TAP_GAP)
    names = ("XMfixp", "XMfixn", "XMpd")
    size = finger_size(devices, *names)
    diode = units(devices["XMpd"])
    order = balance(interleave(devices, "XMfixp", "XMfixn"), diode[:len(diode) // 2], diode[len(diode) // 2:],
                    size[1], names)
    fixed = Row(layout, [dummies(group) for group in islands(order, devices)], size,
                ntaps[-1] + TAP_WIDTH + TAP_GAP + LEVEL)
    fixed.gates_to(-1, {"pb": 0})
    ntaps.append(fixed.y1 + TAP_GAP)
    fixed.extend("VDD", ntaps[-1] + TAP_WIDTH / 2)
    names = ("XMstp", "XMstn", "XMdc")
    size = finger_size(devices, *names, "XMdr")
    order = balance_units(centred(interleave(devices, "XMstp", "XMstn"), units(devices["XMdr"])),
                          units(devices["XMdc"]), size[1], names)
    steered = Row(layout, [dummies(group) for group in islands(order, devices)], size, ntaps[-1] + TAP_WIDTH + TAP_GAP)
    steered.gates_to(+1, {"cmc": 0, "crep": 1})
    steered.extend("VDD", ntaps[-1] + TAP_WIDTH / 2)
    ntaps.append(steered.y1 + 2 * LEVEL + TAP_GAP)
    for row in (fixed, steered):
        for index, net in enumerate(("foldp", "foldn")):
            straps[net].append(strap([row], net, row.slot(-1, index)))
        row.implant(PSDM)
    replica_lane = snap(replica.x0 + 0.6)
    straps["pst"].append(strap([fixed], "pst", fixed.slot(-1, 2), min(unit_x(fixed, "XMpd")) - 1.0, pst_lane + 0.4))
    y, _, last = fixed.buses["pb"]
    layout.box(MET1, last, y - BUS / 2, pb_lane + 0.4, y + BUS / 2)
    y, first, _ = steered.buses["crep"]
    layout.box(MET1, first, y - BUS / 2, TRACK + 2 * LANE + 0.4, y + BUS / 2)
    for index, net in enumerate(("dcm", "drp"), 2):
        straps[net].append(strap([steered], net, steered.slot(-1, index), pcs.x0, pcs.x1))

    # RINGS
    rows = (nbrow, cascodes, lower, upper, replica, pcs, cascode, fixed, steered)
    half = snap(max(max(-row.x0, row.x1) for row in rows) + SIDE_GAP + TAP_WIDTH)
    layout.rings(ptaps, ntaps, half)

    # WELLS
    edge, floor, ceiling = layout.wells(ntaps, half)

    # TRUNKS
    # Both trunks of a pair span the same heights, so the two sides carry equal wiring.
    for first, second in (("sinkp", "sinkn"), ("foldp", "foldn")):
        low = min(straps[first] + straps[second])
        high = max(straps[first] + straps[second])
        layout.trunk(-TRACK, straps[first], low, high)
        layout.trunk(TRACK, straps[second], low, high)
    for net, x in (("dcm", -TRACK - LANE), ("drp", TRACK + LANE)):
        layout.trunk(x, straps[net], min(straps[net]), max(straps[net]))
    for net, sign, level in (("cmc", -1, 0), ("crep", 1, 1)):
        x = snap(sign * (TRACK + 2 * LANE))
        bus = steered.contact_y(+1, level)
        layout.drop(x, bus)
        layout.trunk(x, straps[net] + [bus], min(straps[net]), bus)
    layout.trunk(0.0, straps["tail"], min(straps["tail"]), max(straps["tail"]))
    layout.trunk(-LANE, straps["nstack"], min(straps["nstack"]), max(straps["nstack"]))
    bus = nbrow.buses["nb"][0]
    layout.drop(-2 * LANE, bus)
    layout.trunk(-2 * LANE, [bus] + straps["nb"], bus, max(straps["nb"]))
    layout.trunk(replica_lane, straps["rtail"], min(straps["rtail"]), max(straps["rtail"]))
    replica_pst, fixed_pst = straps["pst"][0], straps["pst"][-1]
    layout.trunk(replica_lane, [replica_pst, fixed_pst], replica_pst, fixed_pst)
    layout.trunk(pst_lane, straps["pst"][1:], min(straps["pst"][1:]), max(straps["pst"][1:]))
    bus = fixed.buses["pb"][0]
    layout.drop(pb_lane, bus)
    layout.trunk(pb_lane, straps["pb"] + [bus], min(straps["pb"] + [bus]), max(straps["pb"] + [bus]))

    # PORTS
    layout.box(MET1, -half, floor, half, TAP_WIDTH)
    layout.label(MET1, "VSS", 0, floor + 0.2)
    layout.box(MET1, -half, ntaps[-1], half, ceiling)
    layout.label(MET1, "VDD", 0, ceiling - 0.2)
    for net, row in (("nb", nbrow), ("nbc", cascodes), ("pbc", pcs), ("pb", fixed), ("cmc", steered)):
        y, first, _ = row.buses[net]
        layout.via1(first + 0.3, y)
        layout.box(MET2, -edge, y - BUS / 2, first + 0.62, y + BUS / 2)
        layout.label(MET2, net, -edge + 0.2, y)
    y, _, last = steered.buses["crep"]
    layout.via1(last - 0.3, y)
    layout.box(MET2, last - 0.62, y - BUS / 2, edge, y + BUS / 2)
    layout.label(MET2, "crep", edge - 0.2, y)
    for net, (y, x) in outputs.items():
        sign = -1 if net.endswith("_p") else 1
        layout.strap(y, sign * edge, x)
        layout.label(MET2, net, sign * (edge - 0.2), y)
    for net, sign in (("INP", -1), ("INN", 1)):
        layout.box(MET2, sign * edge, input_y - BUS / 2, risers[net], input_y + BUS / 2)
        layout.label(MET2, net, sign * (edge - 0.2), input_y)

    if missing := set(ports) - layout.labels:
        raise SystemExit(f"ports without a label: {', '.join(sorted(missing))}")
    return layout, (2 * edge, ceiling - floor)


if __name__ == "__main__":
    main(CELL, build, "Draw the first stage of railfda.")
