#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from railfda_layout import (BUS, GATE_CONTACT, LEVEL, MET1, MET2, MET3, NSDM, NWELL, PSDM, SIDE_GAP, STRAP,  # noqa: E402
                            TAP_GAP, TAP_WIDTH, TRUNK, VIA1, VIA2, WELL_GAP, WELL_OVERLAP, Device, Gate,
                            Layout, Row, balance, dummies, finger_size, flanked, islands, main, read_schematic,
                            single, snap, span, strap, units)

CELL = "railfda_outstage"
LANE = 1.20           # trunk pitch
WELL_SPACE = 2.00     # between n-wells on different nets
BUS_CLEAR = 0.50      # between the facing gate buses of two rows
SPARE = "spare"       # a dummy unit in the place of a replica's unit in the other half

# Trunks of the nets that both halves share, in lanes from the axis
CENTRE = {"vhold": -2, "stackn": -1, "iabn": 0, "iabp": 1, "PD": 2}

# OUTPUT WIRES
# A full-scale step of the gain-of-two loop (2 V differential, fast mode) peaks at 1.31 mA in
# the output pfet at ss_hot (1.23 mA at tt). The kit rates met2 at 2.8 mA/um and met3 at
# 6.8 mA/um (average, 90 C), so that peak needs 0.47 um of met2. Each output runs on two
# 0.8 um met2 straps over each of its rows, over three times the need because the rating falls
# at 125 C, into a 2 um met3 trunk at its edge.
OUT_PEAK = 1.31e-3    # A
OUT_DENSITY = 2.8e-3  # A per um of met2
OUT_STRAPS = 2
OUT_TRUNK = 2.00      # um


def bus_reach(level):
    """A row's diffusion edge to the far side of its gate bus at level"""
    return snap(GATE_CONTACT + 0.085 + level * LEVEL + BUS / 2)


def copies(devices, name, count):
    """The units of a device in islands of count units, one dummy at each end, so that every
    island of it is alike with its replica's island of count units."""
    found = units(devices[name])
    if len(found) % count:
        raise SystemExit(f"{name}: {len(found)} units do not make islands of {count}")
    return [dummies(islands(found[index:index + count], devices)[0], 1) for index in range(0, len(found), count)]


def halves(devices, left, right, replica, rail):
    """One island of the two output devices, left in the left half, with the replica's units where
    they see the devices' mean island stress and a dummy unit at the mirrored place on the right."""
    names = (left, right, replica)
    size = finger_size(devices, *names)
    copy = devices[replica]
    if any(devices[name].nets[2] != rail for name in names):
        raise SystemExit(f"{', '.join(names)} need their sources on {rail}")
    count = len(units(copy))
    order = balance(units(devices[left]) + units(devices[right]), units(copy), [SPARE] * count, size[1], names)
    spare = Device(SPARE, copy.model, [rail] * 4, copy.w, copy.l, copy.nf)
    group = islands(order, {**devices, SPARE: spare})
    if len(group) != 1:
        raise SystemExit(f"{', '.join(names)} do not make one island")
    island = [Gate(net) if getattr(net, "device", None) == SPARE else net for net in group[0]]
    return dummies(island), size


def pad(layout, x, y):
    """From a vertical met1 stripe up to a met2 pad under a trunk"""
    for dy in (-0.16, 0.16):
        layout.square(VIA1, x, y + dy, 0.15)
    layout.square(MET2, x, y, TRUNK)


def wide_trunk(layout, x, width, landings, low, high):
    """A met3 trunk of width, with two rows of via2 across it on each landing strap"""
    layout.box(MET3, x - width / 2, low - STRAP / 2, x + width / 2, high + STRAP / 2)
    columns = int((width - 0.4) / 0.4 + 1e-6) + 1
    for y in landings:
        for column in range(columns):
            for dy in (-0.2, 0.2):
                layout.square(VIA2, x + (column - (columns - 1) / 2) * 0.4, y + dy, 0.2)


def build(schematic):
    ports, devices = read_schematic(schematic, CELL)
    layout = Layout(CELL, devices)
    landings = {}           # net: [y where its trunk lands]
    tops = {}               # net: x of its trunk up to the top edge

    def stripe_x(row, net):
        return [x for x, name in row.stripes if name == net]

    def land(net, y):
        landings.setdefault(net, []).append(y)
        return y

    def strap_to(row, net, y, lane):
        """A strap over every stripe of net in row, carried on to a trunk lane"""
        xs = stripe_x(row, net) + [lane]
        return land(net, strap([row], net, y, min(xs) - 0.4, max(xs) + 0.4))

    def bus_to(row, net, lane):
        """The gate bus of net in row carried on to a trunk lane, with a pad under the trunk"""
        y, first, last = row.buses[net]
        layout.box(MET1, min(first, lane - 0.4), y - BUS / 2, max(last, lane + 0.4), y + BUS / 2)
        layout.drop(lane, y)
        return land(net, y)

    # OUTPUT NFETS
    # One island across both halves, XMon on the left and XMnn on the right, with the replica's
    # unit where its island stress is the output devices' mean.
    ptaps = [0.0]
    island, size = halves(devices, "XMon", "XMnn", "XMrn1", "VSS")
    nfets = Row(layout, [island], size, TAP_WIDTH + TAP_GAP)
    nfets.gates_to(+1, {"ngate_p": 0, "ngate_n": 0, "stackn": 1})
    nfets.extend("VSS", TAP_WIDTH / 2)
    nfets.implant(NSDM)

    # FLOATING NFETS
    # XMrn2's source is stackn, so it cannot share the floating nfets' islands. Each floating
    # nfet is drawn instead in islands of XMrn2's unit count, alike with XMrn2's own between them.
    ptaps.append(snap(nfets.y1 + 2 * LEVEL + TAP_GAP))
    floor_y = snap(ptaps[-1] + TAP_WIDTH + TAP_GAP + 2 * LEVEL)
    count = len(units(devices["XMrn2"]))
    groups = [group for name in ("XMfnp", "XMrn2", "XMfnn") for group in copies(devices, name, count)]
    floating = Row(layout, groups, finger_size(devices, "XMfnp", "XMrn2", "XMfnn"), floor_y)
    floating.gates_to(-1, {"iabn": 0})
    ptaps.append(snap(floating.y1 + TAP_GAP))
    floating.implant(NSDM)

    # Each half's pgate and ngate trunks run beside the floating nfets, mirrored.
    lanes = {"pgate": snap(floating.x1 + 1.0)}
    lanes["ngate"] = snap(lanes["pgate"] + LANE)

    # Power-down nfets, gates on PD below the floating row's: each ngate pull-down outside its
    # half's lanes, and the iabn switch with the inverter's nfet beyond the right one.
    pulls = {}
    for name, sign in (("XMpdp", -1), ("XMpdn", 1)):
        group = single(devices[name])
        pull_size = finger_size(devices, name)
        width = span([group], pull_size[1])
        x0 = snap(lanes["ngate"] + 1.0) if sign > 0 else snap(-lanes["ngate"] - 1.0 - width)
        pulls[name] = Row(layout, [group if sign < 0 else group[::-1]], pull_size, floor_y, x0)
    switch = Row(layout, [flanked([], devices, "XMpsn", "XMpdj")], finger_size(devices, "XMpsn", "XMpdj"), floor_y,
                 snap(pulls["XMpdn"].x1 + LANE))
    pd_rows = [pulls["XMpdp"], pulls["XMpdn"], switch]
    for row in pd_rows:
        row.gates_to(-1, {"PD": 1})
        row.extend("VSS", ptaps[-1] + TAP_WIDTH / 2)
        row.implant(NSDM)
    pd_y = pd_rows[0].buses["PD"][0]
    layout.box(MET1, pd_rows[0].buses["PD"][1], pd_y - BUS / 2, switch.buses["PD"][2], pd_y + BUS / 2)

    # FLOATING PFETS
    # Three wells on their own nets, XMfpp's on pgate_p, XMrp2's on vhold and XMfpn's on
    # pgate_n, so the floating pfets are drawn in islands of XMrp2's unit count, alike with its own.
    well_floor = snap(ptaps[-1] + TAP_WIDTH + WELL_GAP)
    ring_floor = snap(well_floor + WELL_OVERLAP)
    high_y = snap(ring_floor + TAP_WIDTH + TAP_GAP + LEVEL)
    count = len(units(devices["XMrp2"]))
    size = finger_size(devices, "XMfpp", "XMrp2", "XMfpn")
    centre = Row(layout, copies(devices, "XMrp2", count), size, high_y)
    groups = copies(devices, "XMfpp", count)
    width = span(groups, size[1])
    reach = SIDE_GAP + TAP_WIDTH + WELL_OVERLAP          # diffusion to the well's edge
    x0 = snap(centre.x0 - 2 * reach - WELL_SPACE - width)
    wells = {"pgate_p": Row(layout, groups, size, high_y, x0), "vhold": centre,
             "pgate_n": Row(layout, copies(devices, "XMfpn", count), size, high_y, snap(-x0 - width))}
    ring_ceiling = snap(centre.y1 + TAP_GAP)
    for net, row in wells.items():
        row.gates_to(-1, {"iabp": 0})
        row.extend(net, ring_ceiling + TAP_WIDTH / 2)
        row.implant(PSDM)
        x0, x1 = snap(row.x0 - SIDE_GAP - TAP_WIDTH), snap(row.x1 + SIDE_GAP + TAP_WIDTH)
        layout.tap("n", x0, ring_floor, x1, ring_floor + TAP_WIDTH)
        layout.tap("n", x0, ring_ceiling, x1, ring_ceiling + TAP_WIDTH)
        # The ring's sides carry li alone, so that the iabp bus crosses them in met1.
        for x in (x0, x1 - TAP_WIDTH):
            layout.tap("n", x, ring_floor + TAP_WIDTH, x + TAP_WIDTH, ring_ceiling, metal=False)
        layout.box(NWELL, x0 - WELL_OVERLAP, well_floor, x1 + WELL_OVERLAP, ring_ceiling + TAP_WIDTH + WELL_OVERLAP)
    iabp_y = centre.buses["iabp"][0]
    layout.box(MET1, wells["pgate_p"].buses["iabp"][1], iabp_y - BUS / 2, wells["pgate_n"].buses["iabp"][2],
               iabp_y + BUS / 2)

    # POWER-DOWN PFETS
    # In the VDD well below the output pfets, gates up: each pgate pull-up beside its half's
    # pgate lane, the inverter and the iabp switch on the axis, and the vhold switch beside them.
    ntaps = [snap(ring_ceiling + TAP_WIDTH + WELL_OVERLAP + WELL_SPACE + WELL_OVERLAP)]
    names = ("XMpup", "XMpun", "XMpdi", "XMpsp", "XMpsv")
    top_y = snap(ntaps[0] + TAP_WIDTH + TAP_GAP + max(devices[name].w / devices[name].nf for name in names))
    pull_size = finger_size(devices, "XMpup", "XMpun")
    ups = {}
    for name, sign in (("XMpup", -1), ("XMpun", 1)):
        group = single(devices[name])
        width = span([group], pull_size[1])
        x0 = snap(lanes["pgate"] - 0.6 - width) if sign > 0 else snap(-lanes["pgate"] + 0.6)
        ups[name] = Row(layout, [group if sign > 0 else group[::-1]], pull_size, top_y - pull_size[0], x0)
    group = flanked([], devices, "XMpdi", "XMpsp")
    inverter_size = finger_size(devices, "XMpdi", "XMpsp")
    iabp_x = CENTRE["iabp"] * LANE
    inverter = Row(layout, [group], inverter_size, top_y - inverter_size[0],
                   snap(iabp_x + 0.145 - span([group], inverter_size[1])))
    # The vhold switch with its drain under the vhold lane
    group = single(devices["XMpsv"])
    holder_size = finger_size(devices, "XMpsv")
    holder = Row(layout, [group], holder_size, top_y - holder_size[0],
                 snap(CENTRE["vhold"] * LANE + 0.145 - span([group], holder_size[1])))
    up_rows = [ups["XMpup"], holder, inverter, ups["XMpun"]]
    for row in up_rows:
        row.gates_to(+1, {"pdb": 0, "PD": 1})
        row.extend("VDD", ntaps[0] + TAP_WIDTH / 2)
        row.implant(PSDM)
    inverter.extend("pdb", inverter.buses["pdb"][0])

    # OUTPUT PFETS
    # As the output nfets, gates down, facing the power-down pfets' buses.
    island, size = halves(devices, "XMop", "XMnp", "XMrp1", "VDD")
    pfets = Row(layout, [island], size, snap(top_y + 2 * bus_reach(1) + BUS_CLEAR))
    pfets.gates_to(-1, {"pgate_p": 0, "pgate_n": 0, "vhold": 1})
    ntaps.append(snap(pfets.y1 + TAP_GAP))
    pfets.extend("VDD", ntaps[-1] + TAP_WIDTH / 2)
    pfets.implant(PSDM)

    # RINGS AND WELLS
    rows = [nfets, floating, *wells.values(), pfets, *pd_rows, *up_rows]
    half = snap(max(max(-row.x0, row.x1) for row in rows) + SIDE_GAP + TAP_WIDTH)
    layout.rings(ptaps, ntaps, half)
    edge, floor, ceiling = layout.wells(ntaps, half)

    # OUTPUTS
    # Two straps over each output row, from the axis out to the output's trunk at the cell edge
    if OUT_STRAPS * STRAP < 3 * OUT_PEAK / OUT_DENSITY:
        raise SystemExit("the output straps are too narrow for a full-scale slew")
    for net, sign in (("OUTP", -1), ("OUTN", 1)):
        ys = []
        for row in (nfets, pfets):
            inner = min(abs(x) for x in stripe_x(row, net)) - 0.4
            for index in range(OUT_STRAPS):
                x0, x1 = sorted((sign * edge, sign * inner))
                ys.append(strap([row], net, row.slot(+1, index), x0, x1))
        x = snap(sign * (edge - OUT_TRUNK / 2))
        wide_trunk(layout, x, OUT_TRUNK, ys, min(ys), max(ys))
        layout.label(MET3, net, x, snap((min(ys) + max(ys)) / 2))

    # GATE LINES
    # pgate and ngate of each half on their own lanes, from the output rows' buses up through
    # the floating pair to the top edge
    for suffix, sign in (("_p", -1), ("_n", 1)):
        pgate, ngate = "pgate" + suffix, "ngate" + suffix
        px, nx = snap(sign * lanes["pgate"]), snap(sign * lanes["ngate"])
        well = wells[pgate]
        strap_to(floating, pgate, floating.slot(+1, 0), px)
        strap_to(floating, ngate, floating.slot(+1, 1), nx)
        strap_to(well, ngate, well.slot(+1, 0), nx)
        strap_to(well, pgate, well.slot(+1, 1), px)
        pull = pulls["XMpdp" if sign < 0 else "XMpdn"]
        strap_to(pull, ngate, pull.slot(+1, 0), nx)
        up = ups["XMpup" if sign < 0 else "XMpun"]
        strap_to(up, pgate, up.slot(+1, 0), px)
        bus_to(nfets, ngate, nx)
        bus_to(pfets, pgate, px)
        tops[pgate], tops[ngate] = px, nx

    # SHARED LINES
    lane = {net: snap(index * LANE) for net, index in CENTRE.items()}

    # Each replica's diode trunk keeps a lane clear of every trunk that passes its row.
    passing = [*tops.values(), *(lane[net] for net in ("vhold", "iabn", "iabp", "PD")),
               *(sign * (edge - OUT_TRUNK + TRUNK / 2) for sign in (-1, 1))]

    def clear(xs):
        if any(abs(x - other) < LANE - 0.01 for x in xs for other in passing):
            raise SystemExit("a replica's diode trunk runs into a lane; move the lanes")
        return xs

    # stackn: XMrn1, a diode, out to XMrn2's source
    stackn = clear(stripe_x(nfets, "stackn"))
    y = strap_to(nfets, "stackn", nfets.slot(+1, 2), lane["stackn"])
    for x in stackn:
        layout.drop(x, nfets.buses["stackn"][0])
        layout.trunk(x, [y, nfets.buses["stackn"][0]], y, nfets.buses["stackn"][0])
    strap_to(floating, "stackn", floating.slot(+1, 3), lane["stackn"])

    # iabn: XMrn2, a diode, and the iabn switch on the floating nfets' gate bus
    strap_to(floating, "iabn", floating.slot(+1, 2), lane["iabn"])
    bus_to(floating, "iabn", lane["iabn"])
    y, _, last = floating.buses["iabn"]
    switch.extend("iabn", y)
    layout.box(MET1, last, y - BUS / 2, max(stripe_x(switch, "iabn")) + 0.3, y + BUS / 2)

    # iabp: XMrp2, a diode, and the iabp switch
    strap_to(centre, "iabp", centre.slot(+1, 0), lane["iabp"])
    bus_to(centre, "iabp", lane["iabp"])
    for x in stripe_x(inverter, "iabp"):
        pad(layout, x, snap((inverter.y0 + inverter.y1) / 2))
        land("iabp", snap((inverter.y0 + inverter.y1) / 2))

    # vhold: XMrp1, a diode, over to XMrp2's source and well
    vhold = clear(stripe_x(pfets, "vhold"))
    y = strap_to(pfets, "vhold", pfets.slot(-1, 0), lane["vhold"])
    for x in vhold:
        layout.drop(x, pfets.buses["vhold"][0])
        layout.trunk(x, [y, pfets.buses["vhold"][0]], pfets.buses["vhold"][0], y)
    strap_to(centre, "vhold", centre.slot(+1, 1), lane["vhold"])
    for x in stripe_x(holder, "vhold"):
        pad(layout, x, snap((holder.y0 + holder.y1) / 2))
        land("vhold", snap((holder.y0 + holder.y1) / 2))

    # PD: the inverter's gate and the nfets' PD line
    bus_to(inverter, "PD", lane["PD"])
    layout.drop(lane["PD"], pd_y)
    land("PD", pd_y)

    # pdb: the inverter's drain joins the pull-ups' gate line, which runs over to the inverter's
    # nfet beside the right pull-down.
    pdb_x = stripe_x(switch, "pdb")[0]
    y = ups["XMpup"].buses["pdb"][0]
    layout.box(MET1, ups["XMpup"].buses["pdb"][1], y - BUS / 2, pdb_x + 0.4, y + BUS / 2)
    layout.drop(pdb_x, y)
    pad(layout, pdb_x, snap((switch.y0 + switch.y1) / 2))
    layout.trunk(pdb_x, [y, snap((switch.y0 + switch.y1) / 2)], snap((switch.y0 + switch.y1) / 2), y)

    # TRUNKS
    for net in ("vhold", "iabn", "iabp", "PD"):
        tops[net] = lane[net]
    for net, x in tops.items():
        layout.trunk(x, landings[net], min(landings[net]), ceiling - TRUNK / 2)
        layout.label(MET3, net, x, ceiling - 0.4)
    layout.trunk(lane["stackn"], landings["stackn"], min(landings["stackn"]), max(landings["stackn"]))

    # RAILS
    layout.box(MET1, -half, floor, half, TAP_WIDTH)
    layout.label(MET1, "VSS", 0, floor + 0.2)
    layout.box(MET1, -half, ntaps[-1], half, ceiling)
    layout.label(MET1, "VDD", 0, ceiling - 0.2)

    if missing := set(ports) - layout.labels:
        raise SystemExit(f"ports without a label: {', '.join(sorted(missing))}")
    return layout, (2 * edge, ceiling - floor)


if __name__ == "__main__":
    main(CELL, build, "Draw the output stage of railfda.")
