"""Draw the differential split-capacitor DAC as one GDS cell, cdac."""

import argparse
import math
import pathlib
import re

import gdstk

ROOT = pathlib.Path(__file__).resolve().parents[1]
GRID = 0.005

# layer, datatype
MIM = (36, 0)
VMIM = (129, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
BOUNDARY = (189, 0)
PIN = 2
TEXT = 25

# kit rules used below
MIM_ENCLOSURE = 0.6          # MIM.c, metal5 around the mim
VMIM_ENCLOSURE = 0.36        # MIM.d
VMIM_SIZE = 0.42             # TV1.a
VMIM_SPACE = 0.84            # the kit's cmim via pitch less one via
TOPVIA1_TM1_ENCLOSURE = 0.42  # TV1.d
TM1_WIDTH = 1.64             # TM1.a and TM1.b

# top-plate strips stay narrow and 7 um apart, so that the m and l metal of neighbouring
# columns, and each with the other column's bottom plates, couple weakly
STRIP = 1.8

UNIT = 6.7

# metal5 plates 0.3 um from a grounded metal5 mesh, 0.3 um wide, or 1.2 um wide under a
# grounded topmetal1 line where l and m columns meet
PLATE_BELOW = 1.1            # the plate reaches below the mim to land its via4 0.81 um away
SHIELD_GAP = 0.3
MESH = 0.3
WIDE_MESH = 1.2
SHIELD_LINE = 1.7
PITCH_Y = UNIT + MIM_ENCLOSURE + PLATE_BELOW + 2 * SHIELD_GAP + MESH

ROWS = 8
HALF_COLUMNS = 8

# placement of one side, rows from the top (row 7) down to row 0, half columns 0 to 7.
# m columns 2 to 5 hold top_m, l columns 0, 1, 6 and 7 hold top_l. every bit is placed
# point-symmetric about the centre of the side, so its centroid is the side's centre in
# both axes. s is the sampling unit, b the bridge.
PLACEMENT = [
    "4 0 9 9 9 9 4 4",
    "3 4 8 9 9 8 4 3",
    "4 3 9 8 8 9 3 4",
    "2 1 7 5 6 7 2 4",
    "4 2 7 6 s 7 1 2",
    "4 3 9 8 8 9 3 4",
    "3 4 8 9 9 8 4 3",
    "4 4 9 9 9 9 b 4",
]
M_COLUMNS = (2, 3, 4, 5)
L_COLUMNS = (0, 1, 6, 7)
BRIDGE_COLUMN = 6

# mesh strips after these ring-numbered columns are wide: p columns 1|2 and 5|6, the
# centre, then n columns 5|6 and 1|2
WIDE_BOUNDARIES = {2, 6, 8, 10, 14}


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def bridge_side_from_netlist(path):
    text = pathlib.Path(path).read_text()
    found = re.search(r"^\.param\s+bridge_side\s*=\s*([0-9.]+)u", text, re.MULTILINE)
    if not found:
        raise SystemExit(f"{path}: no .param bridge_side=...u")
    return float(found.group(1))


class Drawing:
    def __init__(self, mirror_at=None):
        self.shapes = {}
        self.labels = []
        self.mirror_at = mirror_at

    def rect(self, layer, x0, y0, x1, y1):
        if self.mirror_at is not None:
            x0, x1 = self.mirror_at - x1, self.mirror_at - x0
        box = gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1])
        self.shapes.setdefault(layer, []).append(box)

    def pin(self, layer, name, x0, y0, x1, y1):
        if self.mirror_at is not None:
            x0, x1 = self.mirror_at - x1, self.mirror_at - x0
        self.labels.append((layer, name, snap(x0), snap(y0), snap(x1), snap(y1)))


def via_positions(side):
    # the kit's cmim via pitch and enclosure along one side of the mim
    count = math.floor((side - 2 * VMIM_ENCLOSURE + VMIM_SPACE) / (VMIM_SIZE + VMIM_SPACE) + 1e-6)
    span = count * (VMIM_SIZE + VMIM_SPACE) - VMIM_SPACE + 2 * VMIM_ENCLOSURE
    offset = snap((side - span) / 2)
    first = offset + VMIM_ENCLOSURE
    return [first + i * (VMIM_SIZE + VMIM_SPACE) for i in range(count)]


def mim_device(drawing, x0, y0, width, length):
    """mim with one column of vias down its middle under a narrow top-plate strip"""
    drawing.rect(MIM, x0, y0, x0 + width, y0 + length)
    centre = x0 + width / 2
    ys = via_positions(length)
    for vy in ys:
        drawing.rect(VMIM, centre - VMIM_SIZE / 2, y0 + vy, centre + VMIM_SIZE / 2, y0 + vy + VMIM_SIZE)
    drawing.rect(TOPMETAL1, centre - STRIP / 2, y0 + ys[0] - TOPVIA1_TM1_ENCLOSURE,
                 centre + STRIP / 2, y0 + ys[-1] + VMIM_SIZE + TOPVIA1_TM1_ENCLOSURE)


def strip_edges(x0):
    return x0 + UNIT / 2 - STRIP / 2, x0 + UNIT / 2 + STRIP / 2


def unit_plate(drawing, x0, y0, flipped=False):
    below, above = (MIM_ENCLOSURE, PLATE_BELOW) if flipped else (PLATE_BELOW, MIM_ENCLOSURE)
    drawing.rect(METAL5, x0 - MIM_ENCLOSURE, y0 - below, x0 + UNIT + MIM_ENCLOSURE, y0 + UNIT + above)


def via_stack(drawing, x0, y0, track_y):
    """bottom plate down to its track: via4 0.81 um below the mim, a metal4 riser, via3"""
    centre = x0 + UNIT / 2
    for dx in (-0.35, 0.16):
        drawing.rect(VIA4, centre + dx, y0 - 1.04, centre + dx + 0.19, y0 - 0.85)
    drawing.rect(METAL4, centre - 0.4, y0 - 1.09, centre + 0.4, track_y + 0.2)
    drawing.rect(VIA3, centre - 0.095, track_y - 0.095, centre + 0.095, track_y + 0.095)


def dummy(drawing, x0, y0, flipped=False):
    mim_device(drawing, x0, y0, UNIT, UNIT)
    unit_plate(drawing, x0, y0, flipped)

    # top plate tied to its own plate through topvia1 in the plate's wide margin,
    # 1.17 um clear of the vmim array
    centre = x0 + UNIT / 2
    if flipped:
        via_y0, via_y1 = y0 + UNIT + 0.55, y0 + UNIT + 0.97
    else:
        via_y0, via_y1 = y0 - 0.97, y0 - 0.55
    drawing.rect(TOPVIA1, centre - 0.21, via_y0, centre + 0.21, via_y1)
    edge = TOPVIA1_TM1_ENCLOSURE
    low, high = (y0 + UNIT - 0.2, via_y1 + edge) if flipped else (via_y0 - edge, y0 + 0.2)
    drawing.rect(TOPMETAL1, centre - STRIP / 2, low, centre + STRIP / 2, high)
    return via_y0 - edge, via_y1 + edge


def column_origins():
    """left edge of the mim in every column: ring, p side, n side, ring"""
    origins = [0.0]
    for column in range(2 * HALF_COLUMNS + 1):
        origins.append(origins[-1] + UNIT + 2 * MIM_ENCLOSURE + 2 * SHIELD_GAP + mesh_width(column))
    return [snap(x) for x in origins]


def mesh_width(column):
    """shield strip between column and column + 1; wide where an l column meets an m column"""
    return WIDE_MESH if column in WIDE_BOUNDARIES else MESH


def boundary_centre(origins, column):
    return origins[column] + UNIT + MIM_ENCLOSURE + SHIELD_GAP + mesh_width(column) / 2


def shield_line(drawing, centre, low, high):
    drawing.rect(TOPMETAL1, centre - SHIELD_LINE / 2, low, centre + SHIELD_LINE / 2, high)
    for row in range(ROWS):
        for dy in (1.3, 5.0):
            vy = row * PITCH_Y + dy
            drawing.rect(TOPVIA1, centre - 0.21, vy, centre + 0.21, vy + 0.42)


def draw_side(drawing, side, bridge_side, origins):
    """one side of the dac in the left half; the right half is its mirror image"""
    bottom_nets = {str(bit): f"bot{side}{bit}" for bit in range(10)}
    bottom_nets["s"] = f"bot{side}10"
    collector_of = {str(bit): bit for bit in range(10)}
    collector_of["s"] = 10

    top_row_mim = (ROWS - 1) * PITCH_Y + UNIT
    strip_top = top_row_mim - 0.2
    # the m bus keeps 1 um more than the rule from the row 0 plates, which are bit 9
    m_bus = (0.2 - TM1_WIDTH - 1.0 - 2.0, 0.2 - TM1_WIDTH - 1.0)
    l_shield = (strip_top + TM1_WIDTH, strip_top + TM1_WIDTH + SHIELD_LINE)
    l_bus = (l_shield[1] + TM1_WIDTH, l_shield[1] + TM1_WIDTH + 2.0)
    tracks = {}

    for row_from_top, line in enumerate(PLACEMENT):
        row = ROWS - 1 - row_from_top
        y0 = row * PITCH_Y
        cells = line.split()
        present = sorted({cell for cell in cells if cell != "b"}, key=lambda cell: collector_of[cell])
        track_y = {cell: y0 + 0.3 + 0.8 * index for index, cell in enumerate(present)}
        for column, cell in enumerate(cells):
            x0 = origins[column + 1]
            if cell == "b":
                offset = snap((UNIT - bridge_side) / 2)
                bx0, by0 = x0 + offset, y0 + offset
                mim_device(drawing, bx0, by0, bridge_side, bridge_side)

                # bridge bottom plate on top_m: the plate runs down under the m bus and
                # meets it through topvia1
                plate = (bx0 - MIM_ENCLOSURE, m_bus[0] + 0.14,
                         bx0 + bridge_side + MIM_ENCLOSURE, by0 + bridge_side + MIM_ENCLOSURE)
                drawing.rect(METAL5, *plate)
                via_y = (m_bus[0] + m_bus[1]) / 2 - 0.21
                for index in (-1, 0, 1):
                    vx = x0 + UNIT / 2 - 0.21 + 0.84 * index
                    drawing.rect(TOPVIA1, vx, via_y, vx + 0.42, via_y + 0.42)
                drawing.bridge_plate = plate[:3] + (y0,)

                # grounded metal4 between the bridge plate and the bit tracks that pass
                # under it, tied up to the wide shield strip on its m side
                tie = boundary_centre(origins, column)
                drawing.rect(METAL4, tie - 0.3, plate[1], plate[2], plate[3])
                for vy in (plate[1] + 0.5, y0 + 1.3, y0 + 5.0):
                    drawing.rect(VIA4, tie - 0.095, vy, tie + 0.095, vy + 0.19)
                continue
            mim_device(drawing, x0, y0, UNIT, UNIT)
            unit_plate(drawing, x0, y0)
            via_stack(drawing, x0, y0, track_y[cell])
            reach = tracks.setdefault((cell, row), [track_y[cell], x0 + UNIT / 2])
            reach[1] = max(reach[1], x0 + UNIT / 2)

    # top-plate strips over each column, m down to its bus and l up to its bus
    for column in range(HALF_COLUMNS):
        low, high = strip_edges(origins[column + 1])
        if column in M_COLUMNS:
            drawing.rect(TOPMETAL1, low, m_bus[1], high, strip_top)
        else:
            drawing.rect(TOPMETAL1, low, 0.2, high, l_bus[1])
    m_start = strip_edges(origins[M_COLUMNS[0] + 1])[0]
    m_end = origins[BRIDGE_COLUMN + 1] + UNIT / 2 + 1.5
    drawing.rect(TOPMETAL1, m_start, m_bus[0], m_end, m_bus[1])
    l_start = strip_edges(origins[1])[0]
    l_end = strip_edges(origins[HALF_COLUMNS])[1]
    drawing.rect(TOPMETAL1, l_start, l_bus[0], l_end, l_bus[1])
    drawing.pin(TOPMETAL1, f"top_m{side}", m_start, m_bus[0], m_start + 1.8, m_bus[1])
    drawing.pin(TOPMETAL1, f"top_l{side}", l_start, l_bus[0], l_start + 1.8, l_bus[1])

    # grounded topmetal1 around the m columns, between them and the l columns and the
    # l bus, tied down to the wide shield strips and the shield under the l bus
    lines = [boundary_centre(origins, column) for column in sorted(WIDE_BOUNDARIES) if column < HALF_COLUMNS]
    for centre in lines:
        shield_line(drawing, centre, 0.2, l_shield[1])
    drawing.rect(TOPMETAL1, lines[0] - SHIELD_LINE / 2, l_shield[0], lines[-1] + SHIELD_LINE / 2, l_shield[1])
    vy = (l_shield[0] + l_shield[1]) / 2 - 0.21
    for centre in [origins[column + 1] + UNIT / 2 for column in M_COLUMNS]:
        drawing.rect(TOPVIA1, centre - 0.21, vy, centre + 0.21, vy + 0.42)

    # bottom-plate collectors in metal2 under the outer dummy column, one track of
    # metal3 a bit and row under the plates, pins at the foot of the block
    foot = -13.5
    head = (ROWS - 1) * PITCH_Y + UNIT
    for cell, collector in collector_of.items():
        cx = 0.4 + 0.6 * collector
        drawing.rect(METAL2, cx, foot, cx + 0.3, head)
        drawing.pin(METAL2, bottom_nets[cell], cx, foot, cx + 0.3, foot + 0.6)
    for (cell, row), (track, reach) in tracks.items():
        cx = 0.4 + 0.6 * collector_of[cell]
        drawing.rect(METAL3, cx, track - 0.15, reach + 0.145, track + 0.15)
        drawing.rect(VIA2, cx + 0.055, track - 0.095, cx + 0.245, track + 0.095)

    return m_bus, l_bus


def build(bridge_side, output):
    origins = column_origins()
    columns = len(origins)
    mirror_at = snap(origins[-1] + UNIT)
    drawings = [Drawing(), Drawing(mirror_at)]
    for drawing, side in zip(drawings, "pn"):
        m_bus, l_bus = draw_side(drawing, side, bridge_side, origins)

    # dummy ring: a row under the m bus, a flipped row over the l bus, a column at each end
    ring = Drawing()
    bottom_ring_y = snap(m_bus[0] - TM1_WIDTH - 0.2 - 0.2 - UNIT)
    top_ring_y = snap(l_bus[1] + TM1_WIDTH + 0.2 + 0.2)
    extents = {}
    for column in range(columns):
        x0 = origins[column]
        extents[column] = (dummy(ring, x0, bottom_ring_y), dummy(ring, x0, top_ring_y, flipped=True))
    for column in (0, columns - 1):
        x0 = origins[column]
        for row in range(ROWS):
            dummy(ring, x0, row * PITCH_Y)
        low, high = strip_edges(x0)
        ring.rect(TOPMETAL1, low, extents[column][0][0], high, extents[column][1][1])

    # grounded metal5 between every pair of plates and under both buses, so the
    # top-plate metal sees vss or its own plates and never a bottom-plate wire
    low = bottom_ring_y - PLATE_BELOW
    high = top_ring_y + UNIT + PLATE_BELOW
    left = -MIM_ENCLOSURE - SHIELD_GAP - MESH
    right = mirror_at + MIM_ENCLOSURE + SHIELD_GAP + MESH
    shield = [gdstk.rectangle((snap(left), snap(low)), (snap(left + MESH), snap(high)))]
    for column in range(columns):
        sx = origins[column] + UNIT + MIM_ENCLOSURE + SHIELD_GAP
        width = mesh_width(column)
        shield.append(gdstk.rectangle((snap(sx), snap(low)), (snap(sx + width), snap(high))))
    for row in range(ROWS - 1):
        sy = row * PITCH_Y + UNIT + MIM_ENCLOSURE + SHIELD_GAP
        shield.append(gdstk.rectangle((snap(left), snap(sy)), (snap(right), snap(sy + MESH))))
    shield.append(gdstk.rectangle((snap(left), snap(bottom_ring_y + UNIT + MIM_ENCLOSURE)),
                                  (snap(right), snap(-PLATE_BELOW - SHIELD_GAP))))
    top_row_plate = (ROWS - 1) * PITCH_Y + UNIT + MIM_ENCLOSURE
    shield.append(gdstk.rectangle((snap(left), snap(top_row_plate + SHIELD_GAP)),
                                  (snap(right), snap(top_ring_y - MIM_ENCLOSURE))))
    keep_out = []
    for drawing in drawings:
        x0, y0, x1, y1 = drawing.bridge_plate
        if drawing.mirror_at is not None:
            x0, x1 = drawing.mirror_at - x1, drawing.mirror_at - x0
        keep_out.append(gdstk.rectangle((snap(x0 - 0.25), snap(y0 - 0.25)), (snap(x1 + 0.25), snap(y1))))
    shield = gdstk.boolean(shield, keep_out, "not")
    ring.shapes.setdefault(METAL5, []).extend(shield)
    ring.pin(METAL5, "vss", 0, bottom_ring_y, 1.0, bottom_ring_y + 1.0)

    # grounded topmetal1 between the two l sides
    shield_line(ring, boundary_centre(origins, HALF_COLUMNS), 0.2, l_bus[1])

    # one cell, every layer merged
    library = gdstk.Library("cdac", unit=1e-6, precision=1e-9)
    cell = library.new_cell("cdac")
    layers = {}
    for drawing in drawings + [ring]:
        for layer, shapes in drawing.shapes.items():
            layers.setdefault(layer, []).extend(shapes)
    for layer, shapes in layers.items():
        merged = gdstk.boolean(shapes, [], "or", precision=1e-4, layer=layer[0], datatype=layer[1])
        cell.add(*merged)
    for drawing in drawings + [ring]:
        for layer, name, x0, y0, x1, y1 in drawing.labels:
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=PIN))
            cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer[0], texttype=TEXT))
    cell.add(gdstk.rectangle((snap(left), snap(-13.5)), (snap(right), snap(high)),
                             layer=BOUNDARY[0], datatype=BOUNDARY[1]))

    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=ROOT / "spice" / "cdac.spice", type=pathlib.Path)
    parser.add_argument("--output", default=ROOT / "build" / "layout" / "cdac.gds", type=pathlib.Path)
    arguments = parser.parse_args()
    build(bridge_side_from_netlist(arguments.netlist), arguments.output)


if __name__ == "__main__":
    main()
