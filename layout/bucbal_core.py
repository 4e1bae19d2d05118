#!/usr/bin/env python3
"""Bucbal core layout (hold OTA, sample switch, hold capacitor, sink), placed and wired by hand."""

import argparse
import os
import subprocess
import sys

import gdstk

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
POLY_RES = (66, 13)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
HVI = (75, 20)
RPM = (86, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
HVNTM = (125, 20)
TEXT = {MET2: (69, 5), MET3: (70, 5)}

# drawing rules, um
GRID = 0.005
CUT = 0.17           # licon and mcon
CUT_PITCH = 0.36
SD = 0.29            # contacted source or drain, gate to gate or gate to edge
ISLAND_GAP = 0.5
WIRE = 0.26          # met1 verticals
TRACK = 0.30         # met2 tracks
TRACK_PITCH = 0.5
TRUNK = 0.40         # met3 trunks
TRUNK_PITCH = 0.8
GATE_CONTACT = 0.40  # poly contact to diffusion

cell = gdstk.Cell("bucbal_core")


def snap(value):
    return round(value / GRID) * GRID


def box(layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def cuts_along(start, stop, pitch=CUT_PITCH, size=CUT, margin=0.0):
    """Centres of a row of cuts spread evenly between start and stop."""
    room = stop - start - 2 * margin - size
    count = max(1, int(room / pitch + 1e-9) + 1)
    first = (start + stop) / 2 - (count - 1) * pitch / 2
    return [first + index * pitch for index in range(count)]


def via1(x, y):
    square(VIA1, x, y, 0.15)


def via2(x, y):
    square(VIA2, x, y, 0.20)


def via3(x, y):
    square(VIA3, x, y, 0.20)


# transistor
def mos(x, y, w, l, columns, gates):
    """One diffusion island; columns are the source and drain nets left to right, gates the finger nets."""
    fingers = len(gates)
    width = fingers * l + (fingers + 1) * SD
    box(DIFF, x, y, x + width, y + w)
    terminals = []
    for index, net in enumerate(columns):
        centre = x + SD / 2 + index * (l + SD)
        rows = cuts_along(y, y + w, margin=0.06)
        for row in rows:
            square(LICON, centre, row, CUT)
            square(MCON, centre, row, CUT)
        box(LI, centre - CUT / 2, rows[0] - CUT / 2 - 0.08, centre + CUT / 2, rows[-1] + CUT / 2 + 0.08)
        terminals.append(("sd", centre, net, rows[0] - CUT / 2 - 0.06))
    for index, net in enumerate(gates):
        left = x + SD + index * (l + SD)
        centre = left + l / 2
        contact = y - GATE_CONTACT - CUT / 2
        box(POLY, left, contact - CUT / 2 - 0.08, left + l, y + w + 0.2)
        square(LICON, centre, contact, CUT)
        square(NPC, centre, contact, CUT + 0.2)
        square(LI, centre, contact, CUT + 0.16)
        square(MCON, centre, contact, CUT)
        terminals.append(("gate", centre, net, contact + CUT / 2 + 0.06))
    return width, terminals


def unit(w, l, drain, gate, source="rail"):
    return (w, l, [source, drain], [gate])


def dummy(w, l):
    return (w, l, ["rail", "rail"], ["rail"])


class Router:
    """Horizontal met2 tracks in channels, met3 trunks at the sides and met1 drops to the devices."""

    def __init__(self, trunks):
        self.trunks = trunks                  # net: [x, ...]
        self.track_spans = []                 # (net, y, x_low, x_high)
        self.trunk_ys = {}                    # (net, x): [y, ...]

    def channel(self, nets, bottom):
        """Track heights of each net, lowest first, and the height of the top track."""
        ys = {}
        for index, net in enumerate(nets):
            ys.setdefault(net, []).append(bottom + index * TRACK_PITCH)
        return ys, bottom + (len(nets) - 1) * TRACK_PITCH

    def track(self, net, y, xs):
        xs = list(xs) + self.trunks.get(net, [])
        low, high = min(xs) - 0.3, max(xs) + 0.3
        box(MET2, low, y - TRACK / 2, high, y + TRACK / 2)
        self.track_spans.append((net, y, low, high))
        for x in self.trunks.get(net, []):
            via2(x, y)
            self.trunk_ys.setdefault((net, x), []).append(y)

    def trunk_lines(self):
        for (net, x), ys in self.trunk_ys.items():
            box(MET3, x - TRUNK / 2, min(ys) - 0.3, x + TRUNK / 2, max(ys) + 0.3)


def draw_row(router, x, y, kind, devices, gate_nets, sd_nets, rail, shielded=()):
    """A row of islands with its tap strip, gate channel below and source/drain channel above.

    The devices listed in shielded get a grounded met1 line over each gate, between their drops.
    """
    tap_y = y
    gate_ys, gate_top = router.channel(gate_nets, tap_y + 0.9)
    diff_y = gate_top + 0.9
    terminals, shields, cursor, tallest = [], [], x, 0.0
    for index, (w, l, columns, gates) in enumerate(devices):
        columns = [rail if net == "rail" else net for net in columns]
        gates = [rail if net == "rail" else net for net in gates]
        width, found = mos(cursor, diff_y, w, l, columns, gates)
        terminals += found
        if index in shielded:
            shields += [cx for role, cx, _, _ in found if role == "gate"]
        cursor += width + ISLAND_GAP
        tallest = max(tallest, w)
    right = cursor - ISLAND_GAP
    sd_ys, sd_top = router.channel(sd_nets, diff_y + tallest + 0.7)

    # implants
    implant = NSDM if kind == "n" else PSDM
    box(implant, x - 0.125, diff_y - 0.125, right + 0.125, diff_y + tallest + 0.125)
    if kind == "n":
        box(HVNTM, x - 0.185, diff_y - 0.185, right + 0.185, diff_y + tallest + 0.185)

    # drops to the tracks
    used = {}
    for role, cx, net, reach in terminals:
        if role == "sd":
            ty = sd_ys[net][0]
            box(MET1, cx - WIRE / 2, reach, cx + WIRE / 2, ty + 0.16)
        else:
            ty = gate_ys[net][0]
            box(MET1, cx - WIRE / 2, ty - 0.16, cx + WIRE / 2, reach)
        via1(cx, ty)
        used.setdefault((net, ty), []).append(cx)
    # The shield's via sits off centre, since the drops on either side leave no room for a full pad.
    for cx in shields:
        ty = sd_ys[rail][0]
        box(MET1, cx - 0.07, diff_y, cx + 0.07, ty)
        box(MET1, cx - 0.07, ty - 0.16, cx + 0.23, ty + 0.16)
        via1(cx + 0.1, ty)
        used.setdefault((rail, ty), []).append(cx + 0.1)

    for nets_ys in (gate_ys, sd_ys):
        for net, ys in nets_ys.items():
            for ty in ys:
                # supply tracks run the whole row, so that they also shield their neighbours
                xs = used.get((net, ty), []) + ([x, right] if net == rail else [])
                if xs or net in router.trunks:
                    router.track(net, ty, xs)

    # tap strip under the gate channel
    tap_implant = PSDM if kind == "n" else NSDM
    strip_y = tap_y + 0.205
    box(TAP, x, tap_y, right, tap_y + 0.41)
    box(tap_implant, x - 0.125, tap_y - 0.125, right + 0.125, tap_y + 0.535)
    for cx in cuts_along(x, right, margin=0.12):
        square(LICON, cx, strip_y, CUT)
        square(MCON, cx, strip_y, CUT)
    box(LI, x + 0.04, strip_y - 0.165, right - 0.04, strip_y + 0.165)
    rail_x = router.trunks[rail]
    box(MET1, x, strip_y - 0.165, max(rail_x) + 0.25, strip_y + 0.165)
    for trunk_x in rail_x:
        via1(trunk_x, strip_y)
        square(MET2, trunk_x, strip_y, 0.40)
        via2(trunk_x, strip_y)
        router.trunk_ys.setdefault((rail, trunk_x), []).append(strip_y)
    return sd_top + 0.6


# poly resistor (res_high_po), one straight segment
def resistor(x, y, w, l):
    """Body from y to y + l; returns the met1 head centres, bottom then top."""
    heads = []
    box(POLY, x, y - 2.08, x + w, y + l + 2.08)
    box(POLY_RES, x, y, x + w, y + l)
    for low, high in ((y - 2.0, y), (y + l, y + l + 2.0)):
        box(LICON, x + w / 2 - 0.095, low, x + w / 2 + 0.095, high)
        box(LI, x, low - 0.08, x + w, high + 0.08)
        for cy in cuts_along(low, high, margin=0.05):
            for cx in (x + w / 2 - 0.18, x + w / 2 + 0.18):
                square(MCON, cx, cy, CUT)
        box(MET1, x + w / 2 - 0.33, low + 0.04, x + w / 2 + 0.33, high - 0.04)
        heads.append((x + w / 2, (low + high) / 2))
    return heads


# MIM capacitor unit (cap_mim_m3_1); the common bottom plate is drawn apart
def mim(x, y, size):
    box(CAPM, x, y, x + size, y + size)
    box(MET4, x + 0.2, y + 0.2, x + size - 0.2, y + size - 0.2)
    for cy in cuts_along(y + 0.3, y + size - 0.3, pitch=1.0, size=0.2):
        for cx in cuts_along(x + 0.3, x + size - 0.3, pitch=1.0, size=0.2):
            via3(cx, cy)


def build():
    # Switch controls take trunks on the left and the hold node one on the right between two ground
    # trunks, so that no control track ever passes under the hold trunk.
    left_nets = ["SAMPLE", "SAMPLE_B", "OTA_ON", "OTA_ON_B", "SINK_ON", "SINK_ON_B", "CASC", "STACK", "NBIAS",
                 "PCASC", "FOLD1", "FOLD2", "NCASC", "MIRROR", "OUT", "PBIAS", "TAIL", "PBIAS_S"]
    right_nets = ["VSS_SHIELD", "HOLD", "VSS", "VDDA", "SENSE", "VREF", "IOTA", "ISINK", "DEG"]
    rows_x = len(left_nets) * TRUNK_PITCH + 1.0
    trunks = {net: [0.4 + index * TRUNK_PITCH] for index, net in enumerate(left_nets)}
    router = Router(trunks)

    # OTA unit mirrors, sink stack and switches
    n_unit = (1, 4)
    p_unit = (2, 4)
    drains = {"XNB3": "PCASC", "XNB": "NBIAS", "XN1": "FOLD1", "XN2": "FOLD2"}
    order = ["XNB3", "XNB", "XN1", "XN2", "XN2", "XN1", "XN1", "XN2", "XN2", "XN1", "XN1", "XN2", "XNB", "XNB3"]
    nmos_units = [dummy(*n_unit)] + [unit(*n_unit, drains[name], "NBIAS") for name in order] + [dummy(*n_unit)]

    rows = [
        ("n", "VSS", [
            (8, 1, ["MID", "DEG", "MID", "DEG", "MID", "SNK", "MID", "SNK", "MID"], ["HOLD"] * 4 + ["CASC"] * 4),
            (0.5, 4, ["STACK", "CASC"], ["CASC"]),
            (2, 4, ["VSS", "STACK"], ["STACK"]),
        ], ["CASC", "STACK", "VSS", "HOLD", "VSS"], ["STACK", "CASC", "MID", "DEG", "SNK", "VSS"]),
        ("n", "VSS", nmos_units, ["NBIAS", "VSS"], ["VSS", "NBIAS", "PCASC", "FOLD1", "FOLD2"]),
        ("n", "VSS", [
            dummy(2, 2),
            (2, 2, ["FOLD1", "MIRROR"], ["NCASC"]),
            (2, 2, ["OUT", "FOLD2"], ["NCASC"]),
            dummy(2, 2),
            (0.5, 9, ["VSS", "NCASC"], ["NCASC"]),
            (1, 0.5, ["VSS", "NBIAS"], ["OTA_ON_B"]),
            (1, 0.5, ["VSS", "NCASC"], ["OTA_ON_B"]),
            (1, 0.5, ["CASC", "VSS"], ["SINK_ON_B"]),
            (1, 0.5, ["OUT", "HOLD"], ["SAMPLE"]),
            (0.8, 0.5, ["HOLD", "HOLD"], ["SAMPLE_B"]),
        ], ["VSS", "NCASC", "OTA_ON_B", "SINK_ON_B", "SAMPLE", "SAMPLE_B"],
            ["HOLD", "VSS", "CASC", "NCASC", "NBIAS", "FOLD1", "MIRROR", "FOLD2", "OUT", "VSS"], {8}),
        ("p", "VDDA", [
            dummy(*p_unit),
            unit(*p_unit, "TOP1", "MIRROR"),
            unit(*p_unit, "TOP2", "MIRROR"),
            dummy(*p_unit),
            (2, 1, ["TOP1", "MIRROR"], ["PCASC"]),
            (2, 1, ["OUT", "TOP2"], ["PCASC"]),
            (0.5, 6, ["VDDA", "PCASC"], ["PCASC"]),
            (2, 0.5, ["IOTA", "PBIAS"], ["OTA_ON_B"]),
            (1, 0.5, ["VDDA", "PBIAS"], ["OTA_ON"]),
            (1, 0.5, ["VDDA", "MIRROR"], ["OTA_ON"]),
        ], ["VDDA", "MIRROR", "PCASC", "OTA_ON_B", "OTA_ON"],
            ["VDDA", "TOP1", "TOP2", "MIRROR", "OUT", "PCASC", "IOTA", "PBIAS"]),
        ("p", "VDDA", [
            dummy(4, 2),
            (4, 2, ["TAIL", "FOLD1"], ["SENSE"]),
            (4, 2, ["TAIL", "FOLD2"], ["VREF"]),
            (4, 2, ["FOLD2", "TAIL"], ["VREF"]),
            (4, 2, ["FOLD1", "TAIL"], ["SENSE"]),
            dummy(4, 2),
        ], ["VDDA", "SENSE", "VREF"], ["VDDA", "TAIL", "FOLD1", "FOLD2"]),
        ("p", "VDDA", [
            dummy(*p_unit),
            unit(*p_unit, "TAIL", "PBIAS"),
            unit(*p_unit, "NBIAS", "PBIAS"),
            unit(*p_unit, "PBIAS", "PBIAS"),
            unit(*p_unit, "TAIL", "PBIAS"),
            unit(*p_unit, "NCASC", "PBIAS"),
            unit(*p_unit, "TAIL", "PBIAS"),
            dummy(*p_unit),
            dummy(*p_unit),
            unit(*p_unit, "PBIAS_S", "PBIAS_S"),
            unit(*p_unit, "CASC", "PBIAS_S"),
            dummy(*p_unit),
            (1, 0.5, ["VDDA", "PBIAS_S"], ["SINK_ON"]),
            (2, 0.5, ["ISINK", "PBIAS_S"], ["SINK_ON_B"]),
        ], ["VDDA", "PBIAS", "PBIAS_S", "SINK_ON", "SINK_ON_B"],
            ["VDDA", "TAIL", "NBIAS", "PBIAS", "NCASC", "PBIAS_S", "CASC", "ISINK"]),
    ]

    # right trunks sit past the widest row
    widths = []
    for _, _, devices, *_ in rows:
        widths.append(sum(d[1] * len(d[3]) + (len(d[3]) + 1) * SD for d in devices) + ISLAND_GAP * (len(devices) - 1))
    rows_right = rows_x + max(widths)
    first_right = rows_right + 2.0
    for index, net in enumerate(right_nets):
        router.trunks[net] = [first_right + index * TRUNK_PITCH]
    router.trunks["VSS"] = [router.trunks["VSS_SHIELD"][0], router.trunks["VSS"][0]]
    del router.trunks["VSS_SHIELD"]
    trunks_right = first_right + len(right_nets) * TRUNK_PITCH

    # resistor lane below the rows: the hold node between ground tracks
    lane_y = 0.0
    lane_nets = ["ZERO", "VSS", "HOLD", "VSS", "DEG"]
    lane_ys = {}
    for index, net in enumerate(lane_nets):
        lane_ys.setdefault(net, []).append(lane_y + index * TRACK_PITCH)
    y = lane_y + len(lane_nets) * TRACK_PITCH + 0.8

    nwell_bottom = None
    for kind, rail, devices, *channels in rows:
        if kind == "p" and nwell_bottom is None:
            y += 0.8
            nwell_bottom = y - 0.33
        y = draw_row(router, rows_x, y, kind, devices, *channels[:2], rail, *channels[2:])
    top = y
    box(NWELL, rows_x - 0.33 - 0.5, nwell_bottom, rows_right + 0.33, top - 0.3)
    box(HVI, rows_x - 1.2, lane_y + len(lane_nets) * TRACK_PITCH + 0.2, rows_right + 1.0, top + 0.4)

    # hold capacitor and the resistors under its grounded bottom plate
    unit_size, unit_gap, margin = 25.0, 2.0, 1.0
    columns, rows_of_units = 3, 2
    mim_x = trunks_right + 2.0
    capm_x0, capm_y0 = mim_x + margin, lane_y + 3.0
    block_width = columns * unit_size + (columns - 1) * unit_gap
    block_height = rows_of_units * unit_size + (rows_of_units - 1) * unit_gap
    plate = (mim_x, lane_y - 1.0, capm_x0 + block_width + margin, capm_y0 + block_height + margin)
    for column in range(columns):
        for row in range(rows_of_units):
            mim(capm_x0 + column * (unit_size + unit_gap), capm_y0 + row * (unit_size + unit_gap), unit_size)
    box(MET3, *plate)

    # join the top plates
    for column in range(1, columns):
        x = capm_x0 + column * (unit_size + unit_gap) - unit_gap
        box(MET4, x - 0.5, capm_y0 + 1.0, x + 2.5, capm_y0 + block_height - 1.0)
    for row in range(1, rows_of_units):
        y = capm_y0 + row * (unit_size + unit_gap) - unit_gap
        box(MET4, capm_x0 + 1.0, y - 0.5, capm_x0 + block_width - 1.0, y + 2.5)

    # zero resistor, six segments of 39 um in series, both ends at the bottom
    res_x = capm_x0 + 1.0
    res_y = lane_y + len(lane_nets) * TRACK_PITCH + 2.8
    segments, segment_length = 6, 39.0
    heads = [resistor(res_x + index * 1.6, res_y, 1.0, segment_length) for index in range(segments)]
    for index in range(segments - 1):
        end = 1 if index % 2 == 0 else 0
        (x0, y0), (x1, _) = heads[index][end], heads[index + 1][end]
        box(MET1, x0 - 0.33, y0 - 0.5, x1 + 0.33, y0 + 0.5)
    # degeneration resistor beside it
    deg_x = res_x + segments * 1.6 + 1.4
    deg_heads = resistor(deg_x, res_y, 1.0, 27.0)
    box(RPM, res_x - 0.2, res_y - 2.28, deg_x + 1.2, res_y + segment_length + 2.28)
    box(PSDM, res_x - 0.2, res_y - 2.28, deg_x + 1.2, res_y + segment_length + 2.28)
    box(NPC, res_x - 0.095, res_y - 2.175, deg_x + 1.095, res_y + segment_length + 2.175)

    # lane drops from the resistor heads
    def drop(x, head_y, net):
        ty = lane_ys[net][0]
        box(MET1, x - WIRE / 2, ty - 0.16, x + WIRE / 2, head_y)
        via1(x, ty)
        return x

    hold_x = drop(heads[0][0][0], heads[0][0][1], "HOLD")
    zero_x = drop(heads[-1][0][0], heads[-1][0][1], "ZERO")
    deg_x_drop = drop(deg_heads[0][0], deg_heads[0][1], "DEG")
    ground_x = deg_x + 2.2
    box(MET1, deg_heads[1][0] - 0.33, deg_heads[1][1] - 0.5, ground_x + WIRE / 2, deg_heads[1][1] + 0.5)
    box(MET1, ground_x - WIRE / 2, lane_ys["VSS"][0] - 0.16, ground_x + WIRE / 2, deg_heads[1][1])

    # lane tracks; the plate takes ground through two vias beyond the resistors
    plate_tie = ground_x + 1.0
    zero_island = plate[2] + 1.6
    for net in lane_ys:
        xs = {"ZERO": [zero_x, zero_island], "VSS": [ground_x, plate_tie], "HOLD": [hold_x],
              "DEG": [deg_x_drop]}[net]
        for ty in lane_ys[net]:
            router.track(net, ty, xs)
            if net == "VSS":
                via1(ground_x, ty)
                via2(plate_tie, ty)

    # top plate down to the zero node: met4, via3, met3, via2 onto the lane
    zy = lane_ys["ZERO"][0]
    via2(zero_island, zy)
    box(MET3, zero_island - 0.3, zy - 0.3, zero_island + 0.3, zy + 1.3)
    via3(zero_island, zy + 1.0)
    box(MET4, zero_island - 0.3, zy + 0.7, zero_island + 0.3, capm_y0 + 3.0)
    box(MET4, capm_x0 + block_width - 1.0, capm_y0 + 1.0, zero_island + 0.3, capm_y0 + 3.0)

    router.trunk_lines()

    # port labels
    for net in ["VDDA", "VSS", "VREF", "SENSE", "HOLD", "IOTA", "ISINK", "OTA_ON", "OTA_ON_B", "SAMPLE",
                "SAMPLE_B", "SINK_ON", "SINK_ON_B"]:
        x = router.trunks[net][-1]
        ys = router.trunk_ys[(net, x)]
        label(MET3, net, x, max(ys))
    snk = [span for span in router.track_spans if span[0] == "SNK"][0]
    label(MET2, "SNK", (snk[2] + snk[3]) / 2, snk[1])
    return cell


def render(gds, png):
    """Picture of the layout through KLayout's own view, with the kit's layer colours."""
    python = os.environ.get("PYTHON_EXE", "python3")
    props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    script = f"""
import klayout.lay as lay
view = lay.LayoutView()
view.load_layout({gds!r})
view.load_layer_props({props!r})
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image({png + '.raw.png'!r}, 1100, 560)
"""
    subprocess.run([python, "-c", script], check=True)
    from PIL import Image, ImageDraw
    picture = Image.open(png + ".raw.png").convert("RGB")
    framed = Image.new("RGB", (picture.width, picture.height + 28), "white")
    framed.paste(picture, (0, 28))
    ImageDraw.Draw(framed).text((8, 8), "bucbal_core, drawn by layout/bucbal_core.py and rendered by KLayout", fill="black")
    framed = framed.quantize(colors=64)
    framed.save(png, optimize=True)
    os.remove(png + ".raw.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/bucbal_core.gds")
    parser.add_argument("--png", help="also write a picture of the layout")
    args = parser.parse_args()
    library = gdstk.Library("bucbal", unit=1e-6, precision=1e-9)
    library.add(build())
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    library.write_gds(args.out)
    if args.png:
        render(args.out, args.png)
    x0, y0 = cell.bounding_box()[0]
    x1, y1 = cell.bounding_box()[1]
    print(f"{args.out}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


if __name__ == "__main__":
    sys.exit(main())
