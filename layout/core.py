import math
import os
import sys

import klayout.db as db

# DEVICE SIZES (W, L in um)
SIZES = {
    "pair": (20, 1),  # xinp, xinn, drawn as two fingers each
    "tail": (8, 2),  # xtail0..15, xtailload
    "switch": (2, 0.15),  # xswitch0..15, xdcswitch0..15
    "pload": (16, 1),  # xloadp, xloadn, xsrc1, xsrc2, xturn1, xturn2
    "pcas": (16, 0.5),  # xsrccas, one finger at each end of the row
    "ncas": (4, 0.5),  # xdiodecas, xsinkcas
    "nmirror": (16, 2),  # xdiode, xsink
    "sense": (2, 2),
    "senseload": (0.42, 20),
    "senseinvp": (0.42, 0.15),
    "senseinvn": (0.42, 0.15),
    "pullup": (0.42, 1),  # xpullupm, xpullupa
    "vasense": (0.42, 8),
    "vaload": (0.42, 20),
    "start": (1, 0.5),  # xstarta, xstartenablea, xstartm, xstartenablem
}
DC_WIDTHS = [7.87, 8.17, 8.57, 8.98, 9.41, 9.87, 10.49, 11.22, 12.0, 13.11, 14.41, 16.11, 18.6, 21.94, 27.45,
             37.34]  # xdccas0..15
DC_LENGTH = 0.5
# The mirror and the loads are single fingers, because the extracted netlist simulates each
# finger at its own width: 4 and 8 um fingers cost up to 8 dB of rail ripple at ss_cold.
FINGER = 16.0  # widest finger, the height of the PMOS row and of the mirror's row
FAR = FINGER + 0.8  # far tap strip, past the gate contacts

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


class Bands:
    """Several bands seen as one by a row whose nets go to more than one of them."""

    def __init__(self, *bands):
        self.bands = bands
        self.y = {net: y for band in bands for net, y in band.y.items()}

    def hit(self, net, x):
        next(band for band in self.bands if net in band.y).hit(net, x)


def island(sheet, x, base, sign, kind, columns, gates, width, band, tap_net, dummy=False, far=None):
    """One diffusion strip: columns of source and drain, gates between them.

    Local v runs from the tap side of the diffusion (v = 0) towards the band. Columns on the
    tap net reach the far tap strip too, when the row has one starting at v = far."""

    def box(layer, x1, v1, x2, v2, net=None):
        sheet.box(layer, x1, base + sign * v1, x2, base + sign * v2, net)

    def to_v(y):
        return (y - base) * sign

    total = SD * len(columns) + sum(length for _, length in gates)
    box("diff", x, 0, x + total, width)
    count = max(1, int((width - 0.24 - CUT) / 0.36) + 1)
    first = snap((width - (count - 1) * 0.36) / 2)
    rows = [first + 0.36 * index for index in range(count)]
    centres = []
    left = x
    for index, net in enumerate(columns):
        centre = left + SD / 2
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
        left += SD
        if index < len(gates):
            net, length = gates[index]
            middle = left + length / 2
            box("poly", left, -0.13, left + length, width + 0.5)
            box("poly", middle - 0.135, width + 0.17, middle + 0.135, width + 0.5)
            contact = width + 0.25 + CUT / 2
            box("licon", middle - CUT / 2, contact - CUT / 2, middle + CUT / 2, contact + CUT / 2)
            box("npc", middle - 0.185, contact - 0.185, middle + 0.185, contact + 0.185)
            box("li", middle - CUT / 2, contact - CUT / 2 - 0.1, middle + CUT / 2, contact + CUT / 2 + 0.1)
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
        box("lvtn", x - margin, -0.15, x + total + margin, width + 0.2)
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
ncas_w, ncas_l = SIZES["ncas"]
nmirror_w, nmirror_l = SIZES["nmirror"]

# tail row: dummy, load-tracking tail, switch, pair of tails, switch pair, ..., switch, dummy
tails = [(["VSS", "VSS"], [("VSS", tail_l)], tail_w), (["VSS", "TAIL"], [("NL", tail_l)], tail_w),
         (["TAIL", "t0"], [("SEL0", switch_l)], switch_w)]
for index in range(0, 16, 2):
    first, second = f"t{index}", f"t{index + 1}"
    tails.append(([first, "VSS", second], [("NB", tail_l), ("NB", tail_l)], tail_w))
    if index + 2 < 16:
        tails.append(([second, "TAIL", f"t{index + 2}"],
                      [(f"SEL{index + 1}", switch_l), (f"SEL{index + 2}", switch_l)], switch_w))
tails += [(["t15", "TAIL"], [("SEL15", switch_l)], switch_w), (["VSS", "VSS"], [("VSS", tail_l)], tail_w)]

band2 = Band(tail_w + 0.95, [f"SEL{index}" for index in range(16)] + ["NB", "NL", "TAIL", "VSS"])
tail_end, _ = row(ota, INNER, 0, 1, "n", tails, band2)

middle_base = band2.top() + 0.95 + TAP_H + TAP_GAP
band1 = Band(middle_base + FAR + TAP_H + 0.95,
             ["INP", "INN", "TAIL", "NC", "VSS", "md", ("dp", *(f"dc{index}" for index in range(16))), "dn", "OUT",
              "sp", "sn", "PC", "VDD"])
selects = Band(middle_base + switch_w + 0.95, [f"DSEL{index}" for index in range(16)])  # above the DC switches

# PMOS row: output cascode, source and turn pairs round the loads, output cascode
main = [(["OUT", "sp"], [("PC", pcas_l)], pcas_w / 2),
        (["sp", "VDD", "sn"], [("dp", pload_l), ("dn", pload_l)], pload_w),
        (["dp", "VDD", "dn"], [("dp", pload_l), ("dn", pload_l)], pload_w),
        (["sn", "VDD", "sp"], [("dn", pload_l), ("dp", pload_l)], pload_w),
        (["sp", "OUT"], [("PC", pcas_l)], pcas_w / 2)]
main_lefts = pack(INNER, main)

# The pair sits under the loads, which keeps its dn strap clear of the dp straps coming down.
pair_span = 5 * SD + 4 * pair_l
pair_x = snap(main_lefts[2] + span(*main[2][:2]) / 2 - pair_span / 2)
pair_margin = 0.4 + pair_l  # dummy poly and the lvtn edge
row(ota, pair_x, middle_base, 1, "nlvt",
    [(["dp", "TAIL", "dn", "TAIL", "dp"],
      [("INP", pair_l), ("INN", pair_l), ("INN", pair_l), ("INP", pair_l)], pair_w / 2)],
    band1, tap=False, dummy=True, far=FAR)

# mirror beside the pair, OUT at the outer end, away from the straps of the PMOS row
mirror = [(["md", "mc"], [("NC", ncas_l)], ncas_w),
          (["mc", "VSS", "ms"], [("md", nmirror_l), ("md", nmirror_l)], nmirror_w),
          (["ms", "OUT"], [("NC", ncas_l)], ncas_w)]
mirror_x = pair_x + pair_span + pair_margin + GAP
mirror_end, _ = row(ota, mirror_x, middle_base, 1, "n", mirror, band1, tap=False, far=FAR)

# DC array: one island a cascode, its fingers sharing the source, dummies at both ends
dc_islands = []
for index, total in enumerate(DC_WIDTHS):
    fingers = math.ceil(total / FINGER)
    columns = [f"dc{index}" if column % 2 == 0 else "sn" for column in range(fingers + 1)]
    dc_islands.append((columns, [("PC", DC_LENGTH)] * fingers, snap(total / fingers)))
dc_dummies = [(["VDD", "VDD"], [("VDD", DC_LENGTH)], dc_islands[end][2]) for end in (0, -1)]
dc_row = dc_dummies[:1] + dc_islands + dc_dummies[1:]

# DC switches: each under its own cascode with its dc column in line, so the dc nets share one track height
switches = [([f"dc{index}", "md"], [(f"DSEL{index}", switch_l)], switch_w) for index in range(16)]
switch_dummy = (["VSS", "VSS"], [("VSS", switch_l)], switch_w)
switch_dummy_span = span(*switch_dummy[:2])
dc_offset = span(*dc_row[0][:2]) - switch_dummy_span  # from the DC dummy to the switch dummy
dc_x = snap(max(main_lefts[-1] + span(*main[-1][:2]) + GAP, mirror_end + GAP - dc_offset))
dc_lefts = pack(dc_x, dc_row)
pmos_top = band1.top() + 0.95 + TAP_H + FAR
pmos_end, _ = row(ota, INNER, pmos_top, -1, "plvt", main + dc_row, band1, starts=main_lefts + dc_lefts,
                  far=FAR)

switch_lefts = dc_lefts[1:17]
switch_end, _ = row(ota, 0, middle_base, 1, "n", [switch_dummy] + switches + [switch_dummy], Bands(band1, selects),
                    tap=False,
                    starts=[switch_lefts[0] - GAP - switch_dummy_span] + switch_lefts
                    + [switch_lefts[-1] + span(*switches[-1][:2]) + GAP], far=FAR)
strips(ota, pair_x - pair_margin, switch_end, middle_base, 1, "p", FAR)
width = max(tail_end, pmos_end, switch_end) + OUTER

# risers and track ends
for band in (band1, band2):
    ota.via2(TAIL_RISER, band.y["TAIL"])
    band.hit("TAIL", TAIL_RISER)
ota.box("met3", TAIL_RISER - 0.2, band2.y["TAIL"] - 0.2, TAIL_RISER + 0.2, band1.y["TAIL"] + 0.2)
for net in ("INP", "INN", "NC", "PC", "VDD", "OUT"):
    band1.hit(net, 0.3)
for net in ("NB", "NL", "VSS"):
    band2.hit(net, 0.3)
for index in range(16):
    band2.hit(f"SEL{index}", width - 0.3)
    selects.hit(f"DSEL{index}", width - 0.3)
band2.hit("VSS", width - 0.3)
band1.hit("VSS", width - 0.3)
band1.hit("VDD", width - 0.3)
for band in (band1, band2, selects):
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

ota_y = band3.top() + 1.5 + TAP_GAP + TAP_H
left_edge = -half - width
right_edge = half + width
core.cell.insert(db.DCellInstArray(ota.cell.cell_index(), db.DTrans(half, ota_y)))
core.cell.insert(db.DCellInstArray(ota.cell.cell_index(), db.DTrans(db.DTrans.M90, db.DVector(-half, ota_y))))


def y1(net):
    return ota_y + band1.y[net]


def y2(net):
    return ota_y + band2.y[net]


def y3(net):
    return ota_y + selects.y[net]


# shared nets straight across the channel
for net in ("NC", "PC", "VDD"):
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

# main OTA's select inputs: SEL0 and DSEL8 to VDD, the others to VSS
tie = left_edge + 0.5
core.box("met1", tie - 0.16, y2("SEL1") - 0.16, tie + 0.16, y2("VSS") + 0.16, "VSS")
for index in range(1, 16):
    core.via1(tie, y2(f"SEL{index}"), "VSS")
core.via1(tie, y2("VSS"), "VSS")
core.box("met1", tie - 0.16, y3("DSEL0") - 0.16, tie + 0.16, y1("VSS") + 0.16, "VSS")
for index in range(16):
    if index != 8:
        core.via1(tie, y3(f"DSEL{index}"), "VSS")
core.via1(tie, y1("VSS"), "VSS")
tie = left_edge + 1.0
core.box("met1", tie - 0.16, y2("SEL0") - 0.16, tie + 0.16, y1("VDD") + 0.16, "VDD")
core.via1(tie, y2("SEL0"), "VDD")
core.via1(tie, y3("DSEL8"), "VDD")
core.via1(tie, y1("VDD"), "VDD")

# guard ring on VSS
low_x = snap(min(left_edge, -half - start_span - 3 - pullup_span) - 2.0)
high_x = snap(max(right_edge, small_end) + 2.0)
low_y = -TAP_GAP - TAP_H - 2.0
high_y = ota_y + ota_height + 2.0
span_x = round((high_x - low_x) / 0.5) * 0.5
span_y = round((high_y - low_y) / 0.5) * 0.5
high_x, high_y = low_x + span_x, low_y + span_y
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
ports = {
    "VDD": (half + 0.5, y1("VDD")), "VREF": (-half - 0.5, y1("INN")), "X": (half + 0.5, y1("INN")),
    "FBA": (half + 0.5, y1("INP")), "GM": (-half - 0.5, y1("OUT")), "GA": (half + 0.5, y1("OUT")),
    "NB": (half + 0.5, y2("NB")), "NL": (half + 0.5, y2("NL")), "NC": (half + 0.5, y1("NC")),
    "PC": (half + 0.5, y1("PC")),
    "VA": (small_end + 0.8, band3.y["VA"]),
}
for index in range(16):
    ports[f"SEL{index}"] = (right_edge - 0.5, y2(f"SEL{index}"))
    ports[f"DSEL{index}"] = (right_edge - 0.5, y3(f"DSEL{index}"))
for name, (x, y) in ports.items():
    core.via1(x, y, name)
    core.cell.shapes(LAYER["label"]).insert(db.DText(name, db.DTrans(x, y)))
core.cell.shapes(LAYER["label"]).insert(db.DText("VSS", db.DTrans(low_x, (low_y + high_y) / 2)))
core.finish()

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
box = core.cell.dbbox()
print(f"core {box.width():.2f} x {box.height():.2f} um")
