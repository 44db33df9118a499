"""The drawn slice: four cells of one channel and their replica, from the kit's PCells.

Each device is made once through KLayout's Python from IHP SG13G2's PCell library and placed with gdstk;
the wiring, straps and port labels are drawn here. Run: python3 layout/slice.py build/layout/slice.gds
(make layout). The GDS stays in build/; signoff/slice.toml checks it (DRC, LVS, extraction, bandwidth)."""
import argparse
import os
import sys
from pathlib import Path

import gdstk

# LAYERS (GDS layer, datatype)
ACTIV, POLY, CONT, NWELL, PSD, TGO = (1, 0), (5, 0), (6, 0), (31, 0), (14, 0), (44, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
LABEL = 25

# KIT PCELLS, one variant each: (PCell, parameters)
DEVICES = {
    "gate_n": ("nmosHV", {"w": "4u", "l": "0.45u", "ng": 2}),
    "gate_p": ("pmosHV", {"w": "4u", "l": "0.4u", "ng": 2}),
    "sf1": ("nmosHV", {"w": "20u", "l": "2u", "ng": 2}),
    "sink": ("nmosHV", {"w": "2u", "l": "4u", "ng": 1}),
    "boost_switch": ("nmosHV", {"w": "2u", "l": "0.45u", "ng": 1}),
    "boost": ("nmosHV", {"w": "10u", "l": "4u", "ng": 5}),  # half of the 20u ng=10 leg
    "sf2": ("pmosHV", {"w": "40u", "l": "0.4u", "ng": 4}),
    "select": ("nmosHV", {"w": "8u", "l": "0.45u", "ng": 2}),
    "unit": ("pmosHV", {"w": "2u", "l": "4u", "ng": 1}),
    "hold": ("cmim", {"w": "25.77u", "l": "25.77u"}),
    "well_tap": ("ntap1", {"w": "1u", "l": "10u"}),  # 1 um wide for NBL.a
    "well_tap_short": ("ntap1", {"w": "1u", "l": "2u"}),
    "substrate_tap": ("ptap1", {"w": "31.2u", "l": "0.8u"}),
}


def pcells(path):
    """The kit's PCells through KLayout, one at a time, as plain cells in one GDS."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
    sys.path += [str(kit), str(kit / "pycell4klayout-api/source/python")]
    import pya
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    layout = pya.Layout()
    layout.dbu = 0.001
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    for name, (pcell, parameters) in DEVICES.items():
        variant = layout.create_cell(pcell, "SG13_dev", parameters)
        if variant is None:
            raise SystemExit(f"the kit has no PCell {pcell}")
        plain = layout.create_cell(name)
        plain.copy_tree(variant)
        plain.flatten(True)
        # The PCell's pin and text layers are not drawn
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            # nBuLay too: the deck derives it from a wide NWell, and the tap's own leaves notches (NBL.b)
            if info.datatype == 2 or (info.layer, info.datatype) in ((63, 0), (32, 0)):
                plain.shapes(index).clear()
        options.add_cell(plain.cell_index())
    layout.write(str(path), options)


# GEOMETRY
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def wire(self, level, x0, y0, x1, y1, width=0.3):
        """A straight wire on one metal, from centre to centre."""
        half = width / 2
        self.box(METAL[level], min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    def via(self, x, y, low, high, flat=False):
        """A via stack from metal low to metal high, with pads for V*.c1 and the area rules; flat keeps the Metal1 pad
        inside a 0.26 um strap."""
        for level in range(low, high):
            if level < 5:
                self.box(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
                for metal in (level, level + 1):
                    if metal == 1 and flat:
                        self.box(METAL[1], x - 0.25, y - 0.13, x + 0.25, y + 0.13)
                    elif metal < 6:
                        self.box(METAL[metal], x - 0.195, y - 0.195, x + 0.195, y + 0.195)
            else:
                self.box(VIA[5], x - 0.21, y - 0.21, x + 0.21, y + 0.21)
                self.box(METAL[5], x - 0.35, y - 0.35, x + 0.35, y + 0.35)
                self.box(METAL[6], x - 0.85, y - 0.85, x + 0.85, y + 0.85)

    def label(self, level, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=METAL[level][0], texttype=LABEL))


def layers_of(cell):
    found = {}
    for polygon in cell.get_polygons():
        found.setdefault((polygon.layer, polygon.datatype), []).append(polygon.bounding_box())
    return found


class Mos:
    """A kit transistor placed at x, y (its active's lower left) with its straps.

    Stripes alternate source (even) and drain (odd). The gate strap is poly with contacts and Metal1
    above the active ('up') or below it; the source strap is Metal1 on the other side; each drain
    stripe has a Via1 at mid-height to Metal2, joined by a Metal2 bar where there are several."""

    def __init__(self, drawing, library, name, x, y, gate="up", source=True, gate_strap=True):
        self.d, cell = drawing, library[name]
        drawing.cell.add(gdstk.Reference(cell, (x, y)))
        found = layers_of(cell)
        self.stripes = sorted(((a[0] + x, b[0] + x) for a, b in found[METAL[1]]))
        self.fingers = sorted(((a[0] + x, b[0] + x) for a, b in found[POLY]))
        (ax0, ay0), (ax1, ay1) = max(found[ACTIV], key=lambda box: (box[1][0] - box[0][0]) * (box[1][1] - box[0][1]))
        self.left, self.right, self.bottom, self.top = ax0 + x, ax1 + x, ay0 + y, ay1 + y
        self.middle = (self.bottom + self.top) / 2
        self.up = gate == "up"
        sign = 1 if self.up else -1
        edge = self.top if self.up else self.bottom
        far = self.bottom if self.up else self.top
        # gate strap
        self.gate_y = edge + sign * 0.32
        if gate_strap:
            drawing.box(POLY, self.fingers[0][0], edge + sign * 0.1, self.fingers[-1][1], edge + sign * 0.52)
            for f0, f1 in self.fingers:
                count = max(1, int((f1 - f0 - 0.1) / 0.5))
                pitch = (f1 - f0) / count
                for k in range(count):
                    cx = f0 + pitch * (k + 0.5)
                    drawing.box(CONT, cx - 0.08, self.gate_y - 0.08, cx + 0.08, self.gate_y + 0.08)
            drawing.box(METAL[1], self.fingers[0][0], edge + sign * 0.19, self.fingers[-1][1], edge + sign * 0.45)
        # source strap
        self.source_y = far - sign * 0.65
        if source:
            for s0, s1 in self.stripes[0::2]:
                drawing.box(METAL[1], s0, far, s1, self.source_y)
            drawing.box(METAL[1], self.stripes[0][0], far - sign * 0.5, self.stripes[-1][1] if len(self.stripes) % 2 else self.stripes[-2][1],
                        far - sign * 0.8)
        # drains
        self.drains = [(s0 + s1) / 2 for s0, s1 in self.stripes[1::2]]
        for cx in self.drains:
            drawing.via(cx, self.middle, 1, 2)
        if len(self.drains) > 1:
            drawing.wire(2, self.drains[0], self.middle, self.drains[-1], self.middle)

    def source_stripes_to(self, y):
        for s0, s1 in self.stripes[0::2]:
            self.d.box(METAL[1], s0, self.bottom if y < self.bottom else self.top, s1, y)

    def drain_stripes_to(self, y):
        for s0, s1 in self.stripes[1::2]:
            self.d.box(METAL[1], s0, self.bottom if y < self.bottom else self.top, s1, y)


# FLOORPLAN (um): one half of a cell is a tile, the hold capacitor over its tracks
TILE = 32.0
RAIL_LOW, RAIL_HIGH, VBN_RAIL = 0.8, 8.6, 4.6  # substrate ties at VSSA; the sinks' gate line
ROW1, ROW2, ROW3 = 2.0, 5.2, 10.5  # bottom of each row's active
LINE_LOW = 10.0  # Metal3 under row 3: SF1's source to the sinks and SF2's gate
HOLD_LINE = 20.82  # Metal1 from SF1's gate to the gate's drains and the capacitor
STACK_X = 29.2
CAP = (1.0, 23.0)
# Metal3 tracks, bottom up. Each bus lies between a VSSA shield and the VDDA track: supply ripple reaches both
# buses alike, and neither sees the input or the reference. The lowest shield keeps the input track off the
# hold nodes' stacks, which stand just below it.
TRACKS = {"SHIELD": 22.2, "VIN": 23.4, "SHIELDS": 24.6, "BUSS": 25.8, "VDDA": 27.2, "BUSR": 28.6, "SHIELDR": 29.8, "VREF": 31.0,
          "RSEL": 32.2, "WE": 33.4, "WEB": 34.6, "CSEL": 35.8, "VBP": 37.0}
SHIELDS = ("SHIELD", "SHIELDS", "SHIELDR")
PLATE_Y = 38.6


def tile_base(d, library):
    """What every tile has: substrate ties, the sinks' gate line, the capacitor, its two feeds, thick oxide."""
    d.cell.add(gdstk.Reference(library["substrate_tap"], (0.4, RAIL_LOW - 0.4)))
    d.cell.add(gdstk.Reference(library["substrate_tap"], (0.4, RAIL_HIGH - 0.4)))
    d.box(METAL[1], 0, RAIL_LOW - 0.5, TILE, RAIL_LOW + 0.5)
    d.box(METAL[1], 0, RAIL_HIGH - 0.5, TILE, RAIL_HIGH + 0.5)
    d.box(METAL[1], 0, VBN_RAIL - 0.15, TILE, VBN_RAIL + 0.15)
    d.box(TGO, 0, 0, TILE, HOLD_LINE + 0.8)
    d.cell.add(gdstk.Reference(library["hold"], CAP))
    # bottom plate and both tie rails to VSSA, down the tile's edge
    d.via(0.75, RAIL_LOW, 1, 2)
    d.via(0.75, RAIL_HIGH, 1, 2)
    d.wire(2, 0.75, RAIL_LOW, 0.75, PLATE_Y)
    d.via(0.75, PLATE_Y, 2, 5)
    for shield in SHIELDS:
        d.via(0.75, TRACKS[shield], 2, 3)
    # top plate down to Metal1 beside the plate
    d.via(STACK_X, HOLD_LINE, 1, 6)
    d.box(METAL[6], STACK_X - 0.85, HOLD_LINE, STACK_X + 0.85, CAP[1] + 3.0)
    d.box(METAL[6], CAP[0] + 24.0, CAP[1] + 1.3, STACK_X + 0.85, CAP[1] + 3.0)


def well_tap(d, library, name, x, y):
    """An ntap1 with the NWell 0.62 um around it that thick oxide asks (NW.e1)."""
    d.cell.add(gdstk.Reference(library[name], (x, y)))
    found = layers_of(library[name])[ACTIV][0]
    d.box(NWELL, x + found[0][0] - 0.62, y + found[0][1] - 0.62, x + found[1][0] + 0.62, y + found[1][1] + 0.62)


def sink_gate_line(d, x0, x1):
    """Poly across the fingers of rows 1 and 2 with contacts, under the VBN rail."""
    d.box(POLY, x0, ROW1 + 2.1, x1, ROW2 - 0.1)
    x = x0 + 0.2
    while x + 0.2 < x1:
        d.box(CONT, x - 0.08, VBN_RAIL - 0.08, x + 0.08, VBN_RAIL + 0.08)
        x += 0.5


def sink_to_sf1(d, sink, sf1):
    """The sink's drain up to the Metal3 line under row 3, and SF1's source down to it."""
    d.wire(2, sink.drains[0], sink.middle, sink.drains[0], LINE_LOW)
    d.via(sink.drains[0], LINE_LOW, 2, 3)
    d.via(sf1.drains[0], sf1.source_y, 1, 3, flat=True)


def half(library, name, signal):
    """One half of a cell: transmission gate, hold capacitor and follower. signal picks VIN and BUSS."""
    d = Drawing(gdstk.Cell(name))
    tile_base(d, library)
    bus, source = ("BUSS", "VIN") if signal else ("BUSR", "VREF")

    # ROWS 1 AND 2: sink and boost leg, gates on the VBN rail
    sink = Mos(d, library, "sink", 1.0, ROW1, gate_strap=False, source=False)
    boost_low = Mos(d, library, "boost", 7.0, ROW1, gate_strap=False, source=False)
    boost_high = Mos(d, library, "boost", 7.0, ROW2, gate="down", gate_strap=False, source=False)
    sink_gate_line(d, sink.fingers[0][0], boost_low.fingers[-1][1])
    for device in (sink, boost_low):
        device.source_stripes_to(RAIL_LOW)
    boost_high.source_stripes_to(RAIL_HIGH)
    d.wire(2, boost_low.drains[-1], boost_low.middle, boost_high.drains[-1], boost_high.middle)

    # ROW 3
    sf2 = Mos(d, library, "sf2", 1.2, ROW3, gate="down")
    tap = 1.2 + 3.42 + 0.8
    well_tap(d, library, "well_tap", tap, ROW3)
    d.box(METAL[1], sf2.stripes[0][0], ROW3 + 10.5, tap + 0.92, ROW3 + 10.8)
    d.box(METAL[1], tap + 0.08, ROW3 + 9.8, tap + 0.92, ROW3 + 10.8)
    column = Mos(d, library, "select", 8.0, ROW3, source=False)
    column.source_stripes_to(RAIL_HIGH)
    row = Mos(d, library, "select", 8.0, ROW3 + 5.5)
    sf1 = Mos(d, library, "sf1", 12.0, ROW3)
    switch = Mos(d, library, "boost_switch", 19.5, ROW3, source=False)
    gate_n = Mos(d, library, "gate_n", 22.5, ROW3)
    gate_p = Mos(d, library, "gate_p", 22.5, ROW3 + 5.0)
    tap_p = 22.5 + 1.86 + 0.8
    well_tap(d, library, "well_tap_short", tap_p, ROW3 + 5.0)

    # S1: sink, SF1's source, SF2's gate, the boost switch
    sink_to_sf1(d, sink, sf1)
    d.via(3.0, sf2.gate_y, 1, 3, flat=True)
    d.wire(2, switch.drains[0], switch.middle, switch.drains[0], LINE_LOW)
    d.via(switch.drains[0], LINE_LOW, 2, 3)
    d.box(METAL[3], 2.8, LINE_LOW - 0.35, switch.drains[0] + 0.2, LINE_LOW + 0.35)

    # BOOSTD: boost drains to the switch's source stripe
    boost_x = switch.stripes[0][0] + 0.08
    d.wire(2, boost_x, boost_high.middle, boost_x, switch.middle)
    d.via(boost_x, switch.middle, 1, 2)

    # WE: the switch's and the nmos gate's straps joined
    d.box(METAL[1], switch.fingers[0][0], switch.top + 0.19, gate_n.fingers[-1][1], switch.top + 0.45)
    we_x = 21.0
    d.via(we_x, switch.gate_y, 1, 2, flat=True)
    d.wire(2, we_x, switch.gate_y, we_x, TRACKS["WE"])

    # HOLD NODE: gate drains, SF1's gate strap, the stack to the top plate
    hold_x = gate_n.drains[0]
    d.wire(2, hold_x, gate_n.middle, hold_x, HOLD_LINE)
    d.via(hold_x, HOLD_LINE, 1, 2, flat=True)
    d.wire(1, sf1.fingers[0][0] + 0.15, HOLD_LINE, STACK_X, HOLD_LINE, width=0.26)

    # WEB
    web_x = 21.6
    d.box(METAL[1], web_x - 0.2, gate_p.top + 0.19, gate_p.fingers[0][0], gate_p.top + 0.45)
    d.via(web_x, gate_p.gate_y, 1, 2, flat=True)
    d.wire(2, web_x, gate_p.gate_y, web_x, TRACKS["WEB"])

    # INPUT: both source straps to the input track
    in_x = 31.0
    d.box(METAL[1], gate_n.stripes[-1][1], gate_n.source_y - 0.15, in_x + 0.2, gate_n.source_y + 0.15)
    d.box(METAL[1], gate_p.stripes[-1][1], gate_p.source_y - 0.15, in_x + 0.2, gate_p.source_y + 0.15)
    d.via(in_x, gate_n.source_y, 1, 2)
    d.via(in_x, gate_p.source_y, 1, 2)
    d.wire(2, in_x, gate_n.source_y, in_x, TRACKS[source])

    # VDDA: SF1's drain and the gate pmos's well
    d.wire(2, sf1.drains[0], sf1.middle, sf1.drains[0], TRACKS["VDDA"])
    vdda_x = tap_p + 0.5
    d.via(vdda_x, ROW3 + 6.6, 1, 2)
    d.wire(2, vdda_x, ROW3 + 6.6, vdda_x, TRACKS["VDDA"])

    # SELECTS: SF2's drain to the row select, the row select to the column select
    d.wire(2, sf2.drains[-1], sf2.middle, 7.3, sf2.middle)
    d.wire(2, 7.3, sf2.middle, 7.3, row.middle)
    d.wire(2, 7.3, row.middle, row.drains[0], row.middle)
    d.wire(2, column.drains[0], column.middle, column.drains[0], row.source_y)
    d.via(column.drains[0], row.source_y, 1, 2)
    csel_x = 10.45
    d.box(METAL[1], column.fingers[-1][1], column.top + 0.19, csel_x + 0.2, column.top + 0.45)
    d.via(csel_x, column.gate_y, 1, 2, flat=True)
    d.wire(2, csel_x, column.gate_y, csel_x, TRACKS["CSEL"])
    d.via(row.drains[0], row.gate_y, 1, 2, flat=True)
    d.wire(2, row.drains[0], row.gate_y, row.drains[0], TRACKS["RSEL"])

    # BUS: SF2's source and well
    d.via(3.0, sf2.source_y, 1, 2, flat=True)
    d.wire(2, 3.0, sf2.source_y, 3.0, TRACKS[bus])

    # TRACK VIAS
    for x, track in ((we_x, "WE"), (web_x, "WEB"), (in_x, source), (sf1.drains[0], "VDDA"), (vdda_x, "VDDA"), (csel_x, "CSEL"),
                     (row.drains[0], "RSEL"), (3.0, bus)):
        d.via(x, TRACKS[track], 2, 3)
    return d.cell


def replica(library):
    """The replica: copies of the sink and SF1 where a half has them, the shifter, the diode, the unit, the loop capacitor."""
    d = Drawing(gdstk.Cell("replica"))
    tile_base(d, library)
    sink = Mos(d, library, "sink", 1.0, ROW1, gate_strap=False, source=False)
    diode = Mos(d, library, "sink", 7.0, ROW1, gate_strap=False, source=False)
    sink_gate_line(d, sink.fingers[0][0], diode.fingers[-1][1])
    for device in (sink, diode):
        device.source_stripes_to(RAIL_LOW)
    diode.drain_stripes_to(VBN_RAIL)
    shift = Mos(d, library, "sink", 14.0, ROW2, source=False)
    shift.source_stripes_to(VBN_RAIL)
    sf1 = Mos(d, library, "sf1", 12.0, ROW3)
    unit = Mos(d, library, "unit", 21.0, ROW3 + 5.0)
    tap = 21.0 + 4.68 + 0.8
    well_tap(d, library, "well_tap_short", tap, ROW3 + 5.0)

    # SOURCE: the sink's copy to SF1's copy
    sink_to_sf1(d, sink, sf1)
    d.box(METAL[3], sink.drains[0] - 0.2, LINE_LOW - 0.35, sf1.drains[0] + 0.2, LINE_LOW + 0.35)

    # CONTROL: SF1's drain, the unit's drain, the shifter's gate, the top plate
    control_y = sf1.middle
    d.via(sf1.drains[0], control_y, 2, 3)
    d.wire(2, unit.drains[0], unit.middle, unit.drains[0], control_y)
    d.via(unit.drains[0], control_y, 2, 3)
    shift_x = 17.0
    d.via(shift_x, shift.gate_y, 1, 2, flat=True)
    d.wire(2, shift_x, shift.gate_y, shift_x, control_y)
    d.via(shift_x, control_y, 2, 3)
    d.wire(3, sf1.drains[0], control_y, STACK_X, control_y)
    d.wire(3, STACK_X, control_y, STACK_X, HOLD_LINE)

    # VDDA: the shifter's drain, the unit's source and well
    d.wire(2, shift.drains[0], shift.middle, shift.drains[0], TRACKS["VDDA"])
    d.box(METAL[1], unit.stripes[0][0], unit.source_y - 0.15, tap + 0.92, unit.source_y + 0.15)
    d.box(METAL[1], tap + 0.08, unit.source_y, tap + 0.92, ROW3 + 5.5)
    vdda_x = tap + 0.5
    d.via(vdda_x, ROW3 + 6.6, 1, 2)
    d.wire(2, vdda_x, ROW3 + 6.6, vdda_x, TRACKS["VDDA"])

    # VREF and VBP
    d.via(13.0, sf1.gate_y, 1, 2, flat=True)
    d.wire(2, 13.0, sf1.gate_y, 13.0, TRACKS["VREF"])
    d.via(22.0, unit.gate_y, 1, 2, flat=True)
    d.wire(2, 22.0, unit.gate_y, 22.0, TRACKS["VBP"])
    for x, track in ((shift.drains[0], "VDDA"), (vdda_x, "VDDA"), (13.0, "VREF"), (22.0, "VBP")):
        d.via(x, TRACKS[track], 2, 3)
    return d.cell


# SLICE: halves interleaved S0 R0 R1 S1 | replica | S2 R2 R3 S3. Each cell's halves are mirrored about their common
# edge with their capacitors facing, so a hold node's nearest neighbour is its own other half; the wiring sides face
# the next cell, the replica and the next slice. No signal half borders another cell's signal half.
ORDER = [("S", 0), ("R", 0), ("R", 1), ("S", 1), ("replica", None), ("S", 2), ("R", 2), ("R", 3), ("S", 3)]
# A tile drawn unmirrored has its capacitor on the left and its wiring stack on the right
MIRRORED = [True, False, True, False, True, True, False, True, False]


def slice_cell(library):
    top = gdstk.Cell("slice")
    d = Drawing(top)
    halves = {"S": half(library, "half_signal", True), "R": half(library, "half_reference", False)}
    spare = replica(library)
    for n, (kind, cell) in enumerate(ORDER):
        mirrored = MIRRORED[n]
        placed = spare if kind == "replica" else halves[kind]
        origin = ((n + 1) * TILE if mirrored else n * TILE, 0)
        top.add(gdstk.Reference(placed, origin, rotation=3.141592653589793 if mirrored else 0, x_reflection=mirrored))
    width = len(ORDER) * TILE
    # TRACKS AND PORTS
    for net in ("VDDA", "BUSS", "BUSR", "VIN", "VREF", "RSEL") + SHIELDS:
        d.wire(3, 0, TRACKS[net], width, TRACKS[net], width=1.0 if net == "VDDA" else 0.6)
        if net not in SHIELDS:
            d.label(3, net, 0.5, TRACKS[net])
    for n, (kind, cell) in enumerate(ORDER):
        if kind == "replica":
            d.wire(3, n * TILE + 0.5, TRACKS["VBP"], (n + 1) * TILE - 0.5, TRACKS["VBP"], width=0.6)
            d.label(3, "VBP", n * TILE + 1.0, TRACKS["VBP"])
        elif n in (0, 2, 5, 7):
            for net in ("WE", "WEB", "CSEL"):
                d.wire(3, n * TILE + 0.5, TRACKS[net], (n + 2) * TILE - 0.5, TRACKS[net], width=0.6)
                d.label(3, f"{net}{cell}", n * TILE + 1.0, TRACKS[net])
    d.label(1, "VSSA", 0.5, RAIL_LOW)
    # Every hold node, named as in the flattened schematic so that benches can probe it, on the Metal1 line from
    # SF1's gate to the capacitor
    for n, (kind, cell) in enumerate(ORDER):
        if kind != "replica":
            d.label(1, f"xc{cell}_h{kind.lower()}", n * TILE + (TILE - 20.0 if MIRRORED[n] else 20.0), HOLD_LINE)
    return top


def main():
    parser = argparse.ArgumentParser(description="the drawn slice: four cells and their replica")
    parser.add_argument("gds", type=Path)
    args = parser.parse_args()
    args.gds.parent.mkdir(parents=True, exist_ok=True)
    devices = args.gds.with_name("slice_devices.gds")
    pcells(devices)
    library = {cell.name: cell for cell in gdstk.read_gds(str(devices)).cells}
    out = gdstk.Library("illstore", unit=1e-6, precision=1e-9)
    top = slice_cell(library)
    out.add(top, *top.dependencies(True))
    out.write_gds(str(args.gds))


if __name__ == "__main__":
    main()
