import os
import sys

import klayout.db as db

# DEVICE SIZES (W, L in um)
SIZES = {
    "pair": (20, 1),  # xinp, xinn, drawn as two fingers each
    "tail": (8, 2),  # xtail0..15, xtailload
    "switch": (2, 0.15),  # xswitch0..15
    "pload": (24, 1),  # xloadp, xloadn, xsrc1, xsrc2, xturn1, xturn2
    "pcas": (16, 1),  # xsrccas, one finger of twelve
    "turncas": (24, 0.5),  # xturncas, one finger of two
    "ncas": (4, 0.5),  # xdiodecas, xsinkcas
    "nmirror": (16, 2),  # xdiode, xsink
    "dcsource": (0.47, 2.6),  # xdcsource0..30
    "dcsink": (0.47, 10.4),  # xdcsink0..30
    "dcswitch": (1, 0.15),  # xdcswitch0..30
    "sense": (2, 2),
    "senseload": (0.42, 20),
    "senseinvp": (0.42, 0.15),
    "senseinvn": (0.42, 0.15),
    "pullup": (0.42, 1),  # xpullupm, xpullupa
    "vasense": (0.42, 8),
    "vaload": (0.42, 20),
    "start": (1, 0.5),  # xstarta, xstartenablea, xstartm, xstartenablem
}
DC_UNITS = 31
MAIN_DC_CODE = 16
DC_PITCH = 1.0
# The loads, sources and turn devices are single fingers at their schematic width, because the
# extracted netlist simulates each finger at its own width: 4 and 8 um fingers once cost up to
# 8 dB of rail ripple at ss_cold. The output cascode is drawn as the twelve fingers it has.
FINGER = 24.0  # height of the PMOS row
FAR = FINGER + 0.8  # far tap strip, past the gate contacts
MIDDLE_FAR = 16.8  # the same for the pair and the mirror

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds"

# LAYERS
layout = db.Layout()
layout.dbu = 0.001
LAYER = {name: layout.layer(number, datatype) for name, (number, datatype) in {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44), "label": (68, 5),
}.items()}

# GEOMETRY (um)
SD = 0.8  # source and drain column width
GAP = 0.4  # between islands of a row
PITCH = 0.6  # metal 2 tracks
TAP_GAP = 0.4  # diffusion to tap strip
TAP_H = 0.41
CUT = 0.17
BOTTOM = -TAP_GAP - TAP_H - 0.3  # where the select stubs leave an OTA


def snap(value):
    return round(value * 200) / 200


class Sheet:
    """Shapes of one cell, with the metal 1 of every net kept for a short check."""

    def __init__(self, name):
        self.cell = layout.create_cell(name)
        self.shapes = {name: db.Region() for name in LAYER}
        self.metal1 = []

    def box(self, layer, x1, y1, x2, y2, net=None):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.shapes[layer].insert(db.DBox(x1, y1, x2, y2).to_itype(layout.dbu))
        if layer == "met1" and net is not None:
            self.metal1.append((net, db.DBox(x1, y1, x2, y2)))

    def cut(self, layer, x, y, size=CUT):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, x, y, net):
        self.cut("via", x, y, 0.15)
        self.box("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16, net)
        self.box("met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    def via2(self, x, y):
        self.cut("via2", x, y, 0.2)
        self.box("met2", x - 0.185, y - 0.16, x + 0.185, y + 0.16)
        self.box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def strap(self, x, y, band, net):
        """li to a metal 2 track: a contact on li at (x, y), metal 1 up or down to the track."""
        self.cut("mcon", x, y)
        track = band.y[net]
        reach = 0.145 if track > y else -0.145
        self.box("met1", x - 0.115, y - reach, x + 0.115, track, net)
        self.via1(x, track, net)
        band.hit(net, x)

    def finish(self):
        # Implant, npc and threshold gaps below the spacing rules are filled in.
        for name in ("nsdm", "psdm", "lvtn", "npc", "nwell"):
            self.shapes[name] = self.shapes[name].merged().sized(200).sized(-200)
        for name, region in self.shapes.items():
            self.cell.shapes(LAYER[name]).insert(region.merged())
        for index, (net, first) in enumerate(self.metal1):
            for other, second in self.metal1[index + 1:]:
                # 0.14 um spacing
                if net != other and first.enlarged(0.069, 0.069).overlaps(second.enlarged(0.069, 0.069)):
                    raise RuntimeError(f"metal 1 of {net} and {other} too close near {first}")


class Band:
    """Metal 2 tracks, one a net, bottom to top from y."""

    def __init__(self, y, nets):
        # nets in a tuple share a track height, each on its own side
        self.y = {}
        for index, entry in enumerate(nets):
            for net in entry if isinstance(entry, tuple) else (entry,):
                self.y[net] = snap(y + index * PITCH)
        self.hits = {net: [] for net in self.y}

    def top(self):
        return max(self.y.values())

    def hit(self, net, x):
        self.hits[net].append(x)

    def draw(self, sheet):
        spans = {}
        for net, xs in self.hits.items():
            if xs:
                spans[net] = (min(xs) - 0.3, max(xs) + 0.3)
                sheet.box("met2", spans[net][0], self.y[net] - 0.16, spans[net][1], self.y[net] + 0.16)
        for net, (x1, x2) in spans.items():
            for other, (u1, u2) in spans.items():
                if net < other and self.y[net] == self.y[other] and x1 < u2 + 0.3 and u1 < x2 + 0.3:
                    raise RuntimeError(f"tracks of {net} and {other} overlap")


class Stubs:
    """Select lines that leave a row vertically, each from a via at one height."""

    def __init__(self, y, nets):
        self.y = {net: y for net in nets}
        self.x = {}

    def hit(self, net, x):
        self.x[net] = x


class Bands:
    """Several bands seen as one by a row whose nets go to more than one of them."""

    def __init__(self, *bands):
        self.bands = bands
        self.y = {net: y for band in bands for net, y in band.y.items()}

    def hit(self, net, x):
        next(band for band in self.bands if net in band.y).hit(net, x)


def island(sheet, x, base, sign, kind, columns, gates, width, band, tap_net, dummy=False, far=None, sd=SD):
    """One diffusion strip: columns of source and drain, gates between them.

    Local v runs from the tap side of the diffusion (v = 0) towards the band. Columns on the
    tap net reach the far tap strip too, when the row has one starting at v = far."""

    def box(layer, x1, v1, x2, v2, net=None):
        sheet.box(layer, x1, base + sign * v1, x2, base + sign * v2, net)

    def to_v(y):
        return (y - base) * sign

    total = sd * len(columns) + sum(length for _, length in gates)
    box("diff", x, 0, x + total, width)
    count = max(1, int((width - 0.24 - CUT) / 0.36) + 1)
    first = snap((width - (count - 1) * 0.36) / 2)
    rows = [first + 0.36 * index for index in range(count)]
    centres = []
    left = x
    for index, net in enumerate(columns):
        centre = left + sd / 2
        centres.append(centre)
        for v in rows:
            box("licon", centre - CUT / 2, v - CUT / 2, centre + CUT / 2, v + CUT / 2)
        low = min(rows[0] - CUT / 2 - 0.1, 0.025) if net != tap_net else -TAP_GAP - TAP_H / 2
        high = far + TAP_H / 2 if far is not None and net == tap_net else rows[-1] + CUT / 2 + 0.1
        box("li", centre - CUT / 2, low, centre + CUT / 2, high)
        if net in band.y:
            for v in rows:
                box("mcon", centre - CUT / 2, v - CUT / 2, centre + CUT / 2, v + CUT / 2)
            track = to_v(band.y[net])
            box("met1", centre - 0.115, rows[0] - CUT / 2 - 0.06, centre + 0.115, track, net)
            sheet.via1(centre, band.y[net], net)
            band.hit(net, centre)
        left += sd
        if index < len(gates):
            net, length = gates[index]
            middle = left + length / 2
            box("poly", left, -0.13, left + length, width + 0.5)
            box("poly", middle - 0.135, width + 0.17, middle + 0.135, width + 0.5)
            contact = width + 0.25 + CUT / 2
            box("licon", middle - CUT / 2, contact - CUT / 2, middle + CUT / 2, contact + CUT / 2)
            box("npc", middle - 0.185, contact - 0.185, middle + 0.185, contact + 0.185)
            box("li", middle - CUT / 2, contact - CUT / 2 - 0.1, middle + CUT / 2, contact + CUT / 2 + 0.1)
            if net in band.y:
                box("mcon", middle - CUT / 2, contact - CUT / 2, middle + CUT / 2, contact + CUT / 2)
                box("met1", middle - 0.115, contact - CUT / 2 - 0.06, middle + 0.115, to_v(band.y[net]), net)
                sheet.via1(middle, band.y[net], net)
                band.hit(net, middle)
            left += length
    # dummy poly off both ends, so that the outer fingers see a neighbour gate like the inner ones
    margin = 0.2
    if dummy:
        length = gates[0][1]
        box("poly", x - 0.2 - length, -0.13, x - 0.2, width + 0.13)
        box("poly", x + total + 0.2, -0.13, x + total + 0.2 + length, width + 0.13)
        margin += 0.2 + length
    implant = "psdm" if kind.startswith("p") else "nsdm"
    box(implant, x - 0.125, -TAP_GAP / 2, x + total + 0.125, width + 0.125)
    if kind.endswith("lvt"):
        # lvtn encloses every gate by 0.2 um or more on every side, over the kit's 0.18 (lvtn.4b)
        box("lvtn", x - margin, -0.2, x + total + margin, width + 0.2)
    return total, centres, rows


def row(sheet, x, base, sign, kind, islands, band, tap=True, dummy=False, starts=None, far=None):
    """Islands left to right, packed from x or at the given starts; packed neighbours that end on
    the same net are joined in li. A second tap strip starting at v = far keeps tall devices within
    the latch-up distance of a tap."""
    tap_net = "VDD" if kind.startswith("p") else "VSS"
    starts = list(starts) if starts else None
    start = starts[0] if starts else x
    lefts = []
    previous = None
    for index, (columns, gates, width) in enumerate(islands):
        if starts:
            x = starts[index]
        lefts.append(x)
        total, centres, rows = island(sheet, x, base, sign, kind, columns, gates, width, band, tap_net, dummy, far)
        if previous and previous[0] == columns[0] and not starts:
            v = rows[0] if width <= previous[2] else previous[3]
            sheet.box("li", previous[1], base + sign * (v - CUT / 2), centres[0], base + sign * (v + CUT / 2))
        previous = (columns[-1], centres[-1], width, rows[0])
        x += total + GAP
    end = x - GAP
    if tap:
        strips(sheet, start, end, base, sign, "n" if kind.startswith("p") else "p", far)
    if kind.startswith("p"):
        height = max(width for _, _, width in islands)
        top = far + TAP_H + 0.3 if far is not None else height + 0.18
        sheet.box("nwell", start - 0.3, base - sign * (TAP_GAP + TAP_H + 0.3), end + 0.3, base + sign * top)
    return end, lefts


def strips(sheet, x1, x2, base, sign, kind, far=None):
    strip(sheet, x1, x2, base - sign * (TAP_GAP + TAP_H), base - sign * TAP_GAP, kind)
    if far is not None:
        strip(sheet, x1, x2, base + sign * far, base + sign * (far + TAP_H), kind)


def pack(x, islands):
    lefts = []
    for columns, gates, _ in islands:
        lefts.append(x)
        x += span(columns, gates) + GAP
    return lefts


def span(columns, gates):
    return SD * len(columns) + sum(length for _, length in gates)


def strip(sheet, x1, x2, y1, y2, kind):
    y1, y2 = sorted((y1, y2))
    middle = (y1 + y2) / 2
    sheet.box("tap", x1, y1, x2, y2)
    sheet.box("psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - TAP_GAP / 2, x2 + 0.125, y2 + TAP_GAP / 2)
    x = x1 + 0.2
    while x + CUT + 0.2 <= x2:
        sheet.cut("licon", x + CUT / 2, middle)
        x += 0.5
    sheet.box("li", x1 + 0.1, middle - CUT / 2, x2 - 0.1, middle + CUT / 2)


def li_path(sheet, points):
    """li 0.17 um wide along horizontal and vertical legs."""
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        sheet.box("li", min(x1, x2) - CUT / 2, min(y1, y2) - CUT / 2, max(x1, x2) + CUT / 2, max(y1, y2) + CUT / 2)


def gate_contact(sheet, x, y):
    sheet.cut("licon", x, y)
    sheet.box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    sheet.box("li", x - CUT / 2, y - CUT / 2 - 0.1, x + CUT / 2, y + CUT / 2 + 0.1)


def contact(sheet, x, y):
    sheet.cut("licon", x, y)
    sheet.box("li", x - CUT / 2, y - CUT / 2 - 0.1, x + CUT / 2, y + CUT / 2 + 0.1)


def dc_position(unit):
    """Place of a DC unit in its row, counted from the left: centre out, one side then the other,
    so that a linear gradient cancels in pairs along the thermometer code."""
    centre = DC_UNITS // 2
    step = (unit + 1) // 2
    return centre + step if unit % 2 else centre - step


def dc_levels(floor):
    """Heights in the DC array, from the select vias up to the top of its n-well."""
    levels = {"via2": floor + 0.16}
    levels["via1"] = levels["via2"] + 0.45
    levels["switch"] = levels["via1"] + 0.85
    levels["top"] = levels["switch"] + SIZES["dcswitch"][0]
    levels["tap"] = levels["top"] + 0.42
    levels["sink"] = levels["tap"] + TAP_H + TAP_GAP
    levels["source"] = levels["sink"] + SIZES["dcsink"][1] + 0.6 + 0.6
    levels["ntap"] = levels["source"] + SIZES["dcsource"][1] + 0.6 + TAP_GAP
    levels["well"] = levels["ntap"] + TAP_H + 0.26
    return levels


def dc_array(sheet, x0, floor, band_low, band_high):
    """The DC units as columns of source over sink, with the switches in a row below.

    The sources and the sinks share one gate plate each, so a unit costs only its column. The
    switches pair up on a shared md contact, and their gate contacts face the stubs below.
    Returns the right-hand end and the x of each select stub."""
    source_w, source_l = SIZES["dcsource"]
    sink_w, sink_l = SIZES["dcsink"]
    switch_w, switch_l = SIZES["dcswitch"]
    columns = DC_UNITS + 2  # a dummy at each end
    xs = [x0 + index * DC_PITCH for index in range(columns)]
    unit_at = {dc_position(unit) + 1: unit for unit in range(DC_UNITS)}
    sdv = 0.3  # contact rows above and below the vertical gates
    levels = dc_levels(floor)

    # SWITCH ROW
    # The stub vias sit below the gate contacts, which sit below the switch diffusion.
    via2_y, via1_y, switch_low, top = levels["via2"], levels["via1"], levels["switch"], levels["top"]
    stubs = Stubs(via1_y, [f"DSEL{unit}" for unit in range(DC_UNITS)])
    sd = 0.45
    pairs = [(index, index + 1) for index in range(0, columns - 1, 2)]
    lone = columns - 1 if columns % 2 else None
    switch_x = {}
    for left_index, right_index in pairs:
        names = [unit_at.get(left_index), unit_at.get(right_index)]
        _, _, rows = island(sheet, xs[left_index] - 0.1 - sd / 2, top, -1, "n",
               [f"u{names[0]}", "md", f"u{names[1]}"],
               [(f"DSEL{name}" if name is not None else "dummy", switch_l) for name in names],
               switch_w, stubs, "-", sd=sd)
        switch_x[left_index] = (xs[left_index] - 0.1, xs[left_index] + 0.2)
        switch_x[right_index] = (xs[right_index] + 0.1, xs[right_index] - 0.2)
    if lone is not None:
        island(sheet, xs[lone] - 0.1 - sd / 2, top, -1, "n", ["dummy", "md"], [("dummy", switch_l)],
               switch_w, stubs, "-", sd=sd)
        switch_x[lone] = (xs[lone] - 0.1, xs[lone] + 0.2)

    # md bus above the switches; the dummies' three terminals are tied onto it
    bus_y = top + 0.265
    md_x = xs[0] - 1.3
    li_path(sheet, [(md_x, bus_y), (xs[-1] + 0.5, bus_y)])
    for index in range(columns):
        contact_x, gate_x = switch_x[index]
        md_column = contact_x + (0.6 if gate_x > contact_x else -0.6)
        li_path(sheet, [(md_column, top - 0.1), (md_column, bus_y)])
        if index not in unit_at:
            head = switch_low - 0.335
            li_path(sheet, [(contact_x, bus_y), (contact_x, head)])
            sheet.box("li", min(contact_x, gate_x) - CUT / 2, head - 0.185, max(contact_x, gate_x) + CUT / 2,
                      head + 0.185)

    # VSS tap strip between the switches and the sinks
    tap_low = levels["tap"]
    vss_x = xs[0] - 1.9
    strip(sheet, vss_x - 0.2, xs[-1] + 0.5, tap_low, tap_low + TAP_H, "p")
    tap_middle = tap_low + TAP_H / 2

    # SINKS
    sink_low = levels["sink"]
    sink_gate = sink_low + sdv
    sink_high = sink_gate + sink_l + sdv
    half = sink_w / 2
    for x in xs:
        sheet.box("diff", x - half, sink_low, x + half, sink_high)
        for y in (sink_low + 0.13, sink_high - 0.13):
            contact(sheet, x, y)
    ends = (xs[0] - 0.7, xs[-1] + 0.7)  # gate contacts of both plates
    nb_y = sink_gate + 0.3
    sheet.box("poly", ends[0] - 0.2, sink_gate, ends[1] + 0.2, sink_gate + sink_l)
    sheet.box("nsdm", xs[0] - half - 0.125, sink_low - TAP_GAP / 2, xs[-1] + half + 0.125, sink_high + 0.125)
    for x in ends:
        gate_contact(sheet, x, nb_y)
    sheet.strap(ends[0], nb_y, band_low, "NB")

    # SOURCES
    source_low = levels["source"]
    source_gate = source_low + sdv
    source_high = source_gate + source_l + sdv
    half = source_w / 2
    for x in xs:
        sheet.box("diff", x - half, source_low, x + half, source_high)
        for y in (source_low + 0.13, source_high - 0.13):
            contact(sheet, x, y)
    pb_y = source_gate + 0.3
    sheet.box("poly", ends[0] - 0.2, source_gate, ends[1] + 0.2, source_gate + source_l)
    sheet.box("psdm", xs[0] - half - 0.125, source_low - 0.125, xs[-1] + half + 0.125, source_high + TAP_GAP / 2)
    sheet.box("lvtn", xs[0] - half - 0.2, source_gate - 0.45, xs[-1] + half + 0.2, source_gate + source_l + 0.45)
    for x in ends:
        gate_contact(sheet, x, pb_y)
    sheet.strap(ends[1], pb_y, band_high, "PB")

    # VDD tap strip and well
    vdd_x = xs[-1] + 1.5
    tap_high = levels["ntap"]
    strip(sheet, xs[0] - 0.4, vdd_x + 0.3, tap_high, tap_high + TAP_H, "n")
    vdd_middle = tap_high + TAP_H / 2
    sheet.box("nwell", xs[0] - 0.6, source_low - 0.18, vdd_x + 0.6, levels["well"])
    sheet.strap(vdd_x, vdd_middle, band_high, "VDD")

    # COLUMN WIRING
    # A unit joins its source and sink in li and runs down to its switch in metal 1. A dummy
    # source or sink has all three terminals on its gate plate instead, so that LVS drops it.
    for index, x in enumerate(xs):
        if index not in unit_at:
            end = ends[0] if index == 0 else ends[1]
            li_path(sheet, [(x, source_low + 0.13), (x, source_high - 0.13)])
            li_path(sheet, [(x, pb_y), (end, pb_y)])
            li_path(sheet, [(x, sink_low + 0.13), (x, sink_high - 0.13)])
            li_path(sheet, [(x, nb_y), (end, nb_y)])
            continue
        li_path(sheet, [(x, source_high - 0.13), (x, vdd_middle)])
        li_path(sheet, [(x, tap_middle), (x, sink_low + 0.13 + 0.1)])
        net = f"u{unit_at[index]}"
        node = (sink_high + source_low) / 2
        li_path(sheet, [(x, sink_high - 0.13), (x, source_low + 0.13)])
        sheet.cut("mcon", x, node)
        contact_x, _ = switch_x[index]
        for v in rows:
            sheet.cut("mcon", contact_x, top - v)
        sheet.box("met1", x - 0.115, top - rows[-1] - 0.145, x + 0.115, node + 0.145, net)
        sheet.box("met1", min(x, contact_x) - 0.115, top - rows[-1] - 0.145, max(x, contact_x) + 0.115,
                  top - rows[0] + 0.145, net)

    # md up to its track, the tap strip down to VSS
    sheet.strap(md_x, bus_y, band_high, "md")
    sheet.strap(vss_x, tap_middle, band_low, "VSS")

    # SELECT STUBS
    # Each gate contact steps over to its column, where metal 3 runs down out of the amplifier.
    lines = {}
    for index, unit in unit_at.items():
        _, gate_x = switch_x[index]
        x = xs[index]
        sheet.box("met2", min(x, gate_x) - 0.185, via2_y - 0.16, max(x, gate_x) + 0.185, via1_y + 0.16)
        sheet.via2(x, via2_y)
        sheet.box("met3", x - 0.15, BOTTOM, x + 0.15, via2_y + 0.16)
        lines[f"DSEL{unit}"] = x
    return vdd_x + 0.9, lines


# OTA
# Drawn for the right-hand side, with its inner edge (towards the other OTA) at x = 0.
ota = Sheet("ota")
INNER = 3.0
OUTER = 1.5
TAIL_RISER = 1.3

pair_w, pair_l = SIZES["pair"]
tail_w, tail_l = SIZES["tail"]
switch_w, switch_l = SIZES["switch"]
pload_w, pload_l = SIZES["pload"]
pcas_w, pcas_l = SIZES["pcas"]
turncas_w, turncas_l = SIZES["turncas"]
ncas_w, ncas_l = SIZES["ncas"]
nmirror_w, nmirror_l = SIZES["nmirror"]

# TAIL ROW
# dummy, load-tracking tail, the sixteen tails in pairs on a shared source, dummy
tails = [(["VSS", "VSS"], [("VSS", tail_l)], tail_w), (["VSS", "TAIL"], [("NL", tail_l)], tail_w)]
for index in range(0, 16, 2):
    tails.append(([f"t{index}", "VSS", f"t{index + 1}"], [("NB", tail_l), ("NB", tail_l)], tail_w))
tails.append((["VSS", "VSS"], [("VSS", tail_l)], tail_w))

# Tail switches sit in a row above the tails, each pair over the gap between two tail islands.
switch_low = tail_w + 0.6
select_y = switch_low + switch_w + 0.85
selects = Stubs(select_y, [f"SEL{index}" for index in range(16)])
band2 = Band(select_y + 0.65, ["NB", "NL", "TAIL", "VSS"])
tail_end, tail_lefts = row(ota, INNER, 0, 1, "n", tails, band2)
drains = {}
for left, (columns, gates, _) in zip(tail_lefts, tails):
    for index, net in enumerate(columns):
        if net.startswith("t"):
            drains[net] = left + SD / 2 + index * SD + sum(length for _, length in gates[:index])

# the tail-side column of each switch sits 0.35 um in from its tail drain
switches = [(["TAIL", "t0"], [("SEL0", switch_l)], drains["t0"] + 0.35 - 0.95)]
for index in range(1, 15, 2):
    switches.append(([f"t{index}", "TAIL", f"t{index + 1}"],
                     [(f"SEL{index}", switch_l), (f"SEL{index + 1}", switch_l)], drains[f"t{index}"] - 0.35))
switches.append((["t15", "TAIL"], [("SEL15", switch_l)], drains["t15"] - 0.35))
for columns, gates, first in switches:
    _, centres, _ = island(ota, first - SD / 2, switch_low, 1, "n", columns, gates, switch_w,
                           Bands(band2, selects), "VSS")
    for net, x in zip(columns, centres):
        if net in drains:
            bend = (tail_w + switch_low) / 2
            li_path(ota, [(drains[net], tail_w - 0.3), (drains[net], bend), (x, bend), (x, switch_low + 0.3)])
for net, x in selects.x.items():
    ota.box("met2", x - 0.16, BOTTOM, x + 0.16, select_y + 0.16)

# MIDDLE ROW
middle_base = band2.top() + 0.95 + TAP_H + TAP_GAP
dc_floor = band2.top() + 0.4
band1 = Band(dc_levels(dc_floor)["ntap"] + TAP_H + 0.95, ["INP", "INN", "TAIL", "NC", "VSS", "md", "PB", "OUT", "dp", "dn", "sp", "sn",
                                "PC", "VDD"])

# PMOS row: output cascode, source and turn pairs round the loads with the turn cascode between
pcas_half = (["sp", "OUT", "sp", "OUT", "sp", "OUT", "sp"], [("PC", pcas_l)] * 6, pcas_w)
main = [pcas_half,
        (["sp", "VDD", "sn"], [("dp", pload_l), ("dn", pload_l)], pload_w),
        (["sn", "md"], [("PC", turncas_l)], turncas_w),
        (["dp", "VDD", "dn"], [("dp", pload_l), ("dn", pload_l)], pload_w),
        (["md", "sn"], [("PC", turncas_l)], turncas_w),
        (["sn", "VDD", "sp"], [("dn", pload_l), ("dp", pload_l)], pload_w),
        pcas_half]
main_lefts = pack(INNER, main)

# The pair sits under the loads, which keeps its dn strap clear of the dp straps coming down.
pair_span = 5 * SD + 4 * pair_l
pair_x = snap(main_lefts[3] + span(*main[3][:2]) / 2 - pair_span / 2)
pair_margin = 0.4 + pair_l  # dummy poly and the lvtn edge
row(ota, pair_x, middle_base, 1, "nlvt",
    [(["dp", "TAIL", "dn", "TAIL", "dp"],
      [("INP", pair_l), ("INN", pair_l), ("INN", pair_l), ("INP", pair_l)], pair_w / 2)],
    band1, tap=False, dummy=True, far=MIDDLE_FAR)

# mirror left of the pair, under the output cascode
mirror = [(["md", "mc"], [("NC", ncas_l)], ncas_w),
          (["mc", "VSS", "ms"], [("md", nmirror_l), ("md", nmirror_l)], nmirror_w),
          (["ms", "OUT"], [("NC", ncas_l)], ncas_w)]
mirror_span = sum(span(*island_[:2]) for island_ in mirror) + GAP * (len(mirror) - 1)
mirror_x = snap(pair_x - pair_margin - GAP - mirror_span)
row(ota, mirror_x, middle_base, 1, "n", mirror, band1, tap=False, far=MIDDLE_FAR)
strips(ota, mirror_x, pair_x + pair_span + pair_margin, middle_base, 1, "p", MIDDLE_FAR)

# DC array right of the pair
dc_x = snap(pair_x + pair_span + pair_margin + 3.0)
dc_end, dc_selects = dc_array(ota, dc_x, dc_floor, band2, band1)

pmos_top = band1.top() + 0.95 + TAP_H + FAR
pmos_end, _ = row(ota, INNER, pmos_top, -1, "plvt", main, band1, far=FAR)
width = max(tail_end, pmos_end, dc_end) + OUTER

# risers and track ends
for band in (band1, band2):
    ota.via2(TAIL_RISER, band.y["TAIL"])
    band.hit("TAIL", TAIL_RISER)
ota.box("met3", TAIL_RISER - 0.2, band2.y["TAIL"] - 0.2, TAIL_RISER + 0.2, band1.y["TAIL"] + 0.2)
for net in ("INP", "INN", "NC", "PC", "PB", "VDD", "OUT"):
    band1.hit(net, 0.3)
for net in ("NB", "NL", "VSS"):
    band2.hit(net, 0.3)
band2.hit("VSS", width - 0.3)
band1.hit("VSS", width - 0.3)
band1.hit("VDD", width - 0.3)
for band in (band1, band2):
    band.draw(ota)
ota.finish()
ota_height = pmos_top + TAP_GAP + TAP_H

# CORE
core = Sheet("core")
CHANNEL = 6.0
CENTRE = {"GM": -2.4, "X": 0.0, "GA": 2.4}
BIAS = (-1.2, 1.2)  # NB risers, one each side so that GM and GA see the same neighbour

small_w = max(SIZES[name][0] for name in ("sense", "senseload", "senseinvp", "senseinvn", "pullup",
                                           "vasense", "vaload", "start"))
band3 = Band(small_w + 0.95, ["biaslow", "valow", "VA", "NB", "biasok", "VDD", "VSS", ("GM", "GA")])

start_w, start_l = SIZES["start"]
pullup_w, pullup_l = SIZES["pullup"]
start_span = 3 * SD + 2 * start_l
pullup_span = 2 * SD + pullup_l
half = CHANNEL / 2
row(core, -half - start_span, 0, 1, "n", [(["VSS", "pdm", "GM"], [("VSS", start_l), ("VSS", start_l)], start_w)], band3)
row(core, half, 0, 1, "n", [(["GA", "pda", "VSS"], [("valow", start_l), ("biasok", start_l)], start_w)], band3)
row(core, -half - start_span - 3 - pullup_span, 0, 1, "p", [(["VDD", "GM"], [("biasok", pullup_l)], pullup_w)], band3)
x, _ = row(core, half + start_span + 3, 0, 1, "p",
           [(["GA", "VDD"], [("biasok", pullup_l)], pullup_w),
            (["VDD", "biasok"], [("biaslow", SIZES["senseinvp"][1])], SIZES["senseinvp"][0]),
            (["VDD", "biaslow"], [("VSS", SIZES["senseload"][1])], SIZES["senseload"][0]),
            (["VDD", "valow"], [("VSS", SIZES["vaload"][1])], SIZES["vaload"][0])], band3)
small_end, _ = row(core, x + 3, 0, 1, "n",
                   [(["biaslow", "VSS"], [("NB", SIZES["sense"][1])], SIZES["sense"][0]),
                    (["VSS", "biasok"], [("biaslow", SIZES["senseinvn"][1])], SIZES["senseinvn"][0]),
                    (["VSS", "valow"], [("VA", SIZES["vasense"][1])], SIZES["vasense"][0])], band3)

# The select lines of both OTAs end in a channel below them: tie bars for the main OTA on the
# left, ports for the auxiliary OTA on the right.
ota_y = snap(band3.top() + 3.1 - BOTTOM)
select_end = ota_y + BOTTOM - 0.3
vdd_bar = select_end - 0.6
vss_bar = vdd_bar - 0.6
left_edge = -half - width
right_edge = half + width
core.cell.insert(db.DCellInstArray(ota.cell.cell_index(), db.DTrans(half, ota_y)))
core.cell.insert(db.DCellInstArray(ota.cell.cell_index(), db.DTrans(db.DTrans.M90, db.DVector(-half, ota_y))))


def y1(net):
    return ota_y + band1.y[net]


def y2(net):
    return ota_y + band2.y[net]


# shared nets straight across the channel
for net in ("NC", "PC", "PB", "VDD"):
    core.box("met2", -half - 0.3, y1(net) - 0.16, half + 0.3, y1(net) + 0.16)
for net in ("NB", "NL", "VSS"):
    core.box("met2", -half - 0.3, y2(net) - 0.16, half + 0.3, y2(net) + 0.16)

# X joins the main OTA's INP to the auxiliary OTA's INN
core.box("met2", -half - 0.3, y1("INP") - 0.16, CENTRE["X"] + 0.2, y1("INP") + 0.16)
core.box("met2", CENTRE["X"] - 0.2, y1("INN") - 0.16, half + 0.3, y1("INN") + 0.16)
core.via2(CENTRE["X"], y1("INP"))
core.via2(CENTRE["X"], y1("INN"))
core.box("met3", CENTRE["X"] - 0.2, y1("INP") - 0.2, CENTRE["X"] + 0.2, y1("INN") + 0.2)

# risers from the small-device tracks up to the OTAs
core.box("met2", -half - 0.3, y1("OUT") - 0.16, CENTRE["GM"] + 0.2, y1("OUT") + 0.16)
core.box("met2", CENTRE["GA"] - 0.2, y1("OUT") - 0.16, half + 0.3, y1("OUT") + 0.16)
# VDD comes down outside both OTAs, away from GM and GA
core.box("met2", left_edge - 1.0, y1("VDD") - 0.16, left_edge + 0.3, y1("VDD") + 0.16)
core.box("met2", right_edge - 0.3, y1("VDD") - 0.16, right_edge + 1.0, y1("VDD") + 0.16)
for net, x, top in (("GM", CENTRE["GM"], y1("OUT")), ("GA", CENTRE["GA"], y1("OUT")),
                    ("NB", BIAS[0], y2("NB")), ("NB", BIAS[1], y2("NB")),
                    ("VDD", left_edge - 0.8, y1("VDD")), ("VDD", right_edge + 0.8, y1("VDD"))):
    core.via2(x, band3.y[net])
    core.via2(x, top)
    band3.hit(net, x)
    core.box("met3", x - 0.2, band3.y[net] - 0.2, x + 0.2, top + 0.2)

# SELECT CHANNEL
# The main OTA holds SEL0 and its first sixteen DC units on VDD and the rest on VSS.
ports = {}
for name, x in selects.x.items():
    for side in (-1, 1):
        at = side * (half + x)
        low = vdd_bar if side < 0 and name == "SEL0" else select_end
        core.box("met2", at - 0.16, low - 0.16, at + 0.16, ota_y + BOTTOM)
        if side > 0:
            ports[name] = (at, select_end)
        elif name != "SEL0":
            core.via1(at, select_end, "VSS")
for name, x in dc_selects.items():
    for side in (-1, 1):
        at = side * (half + x)
        core.box("met3", at - 0.15, vss_bar - 0.2, at + 0.15, ota_y + BOTTOM)
        if side > 0:
            ports[name] = (at, vss_bar)
        else:
            core.via2(at, vdd_bar if int(name[4:]) < MAIN_DC_CODE else vss_bar)
main_selects = [-(half + x) for x in selects.x.values()]
main_dc = {name: -(half + x) for name, x in dc_selects.items()}
held = [x for name, x in main_dc.items() if int(name[4:]) < MAIN_DC_CODE] + [-(half + selects.x["SEL0"])]
released = [x for name, x in main_dc.items() if int(name[4:]) >= MAIN_DC_CODE]

# guard ring on VSS
low_x = snap(min(left_edge, -half - start_span - 3 - pullup_span) - 2.0)
high_x = snap(max(right_edge, small_end) + 2.0)
low_y = -TAP_GAP - TAP_H - 2.0
high_y = ota_y + ota_height + 2.0
span_x = round((high_x - low_x) / 0.5) * 0.5
span_y = round((high_y - low_y) / 0.5) * 0.5
high_x, high_y = low_x + span_x, low_y + span_y

core.box("met1", low_x, select_end - 0.16, max(main_selects) + 0.16, select_end + 0.16, "VSS")
core.box("met2", left_edge - 1.0, vdd_bar - 0.16, max(held) + 0.185, vdd_bar + 0.16)
core.via2(left_edge - 0.8, vdd_bar)
core.box("met2", low_x - 0.3, vss_bar - 0.16, max(released) + 0.185, vss_bar + 0.16)
core.via1(low_x, vss_bar, "VSS")

ring = [(low_x, low_y, high_x, low_y), (low_x, high_y, high_x, high_y),
        (low_x, low_y, low_x, high_y), (high_x, low_y, high_x, high_y)]
points = set()
for x1, ya, x2, yb in ring:
    core.box("tap", x1 - 0.3, ya - 0.3, x2 + 0.3, yb + 0.3)
    core.box("psdm", x1 - 0.425, ya - 0.425, x2 + 0.425, yb + 0.425)
    core.box("li", x1 - 0.165, ya - 0.165, x2 + 0.165, yb + 0.165)
    core.box("met1", x1 - 0.3, ya - 0.3, x2 + 0.3, yb + 0.3, "VSS")
    steps = int(round(max(x2 - x1, yb - ya) / 0.5))
    for step in range(steps + 1):
        points.add((snap(x1 + (x2 - x1) * step / steps), snap(ya + (yb - ya) * step / steps)))
for x, y in points:
    core.cut("licon", x, y)
    core.cut("mcon", x, y)
for y in (y2("VSS"), y1("VSS")):
    core.box("met2", low_x - 0.3, y - 0.16, left_edge + 0.3, y + 0.16)
    core.box("met2", right_edge - 0.3, y - 0.16, high_x + 0.3, y + 0.16)
    core.via1(low_x, y, "VSS")
    core.via1(high_x, y, "VSS")
band3.hit("VSS", low_x)
band3.hit("VSS", high_x)
core.via1(low_x, band3.y["VSS"], "VSS")
core.via1(high_x, band3.y["VSS"], "VSS")
band3.hit("VA", small_end + 0.8)
band3.draw(core)

# PORTS
ports.update({
    "VDD": (half + 0.5, y1("VDD")), "VREF": (-half - 0.5, y1("INN")), "X": (half + 0.5, y1("INN")),
    "FBA": (half + 0.5, y1("INP")), "GM": (-half - 0.5, y1("OUT")), "GA": (half + 0.5, y1("OUT")),
    "NB": (half + 0.5, y2("NB")), "NL": (half + 0.5, y2("NL")), "NC": (half + 0.5, y1("NC")),
    "PC": (half + 0.5, y1("PC")), "PB": (half + 0.5, y1("PB")),
    "VA": (small_end + 0.8, band3.y["VA"]),
})
LABELS = {"met1": layout.layer(68, 5), "met2": layout.layer(69, 5), "met3": layout.layer(70, 5)}
for name, (x, y) in ports.items():
    if name.startswith("DSEL"):
        layer = "met3"
    elif name.startswith("SEL"):
        layer = "met2"
    else:
        layer = "met1"
        core.via1(x, y, name)
    core.cell.shapes(LABELS[layer]).insert(db.DText(name, db.DTrans(x, y)))
core.cell.shapes(LABELS["met1"]).insert(db.DText("VSS", db.DTrans(low_x, (low_y + high_y) / 2)))
core.finish()

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
box = core.cell.dbbox()
print(f"core {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
