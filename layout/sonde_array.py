# sonde-ram bitcell, tile and array layout

import pathlib

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "gds"

ROWS = 16
COLUMNS = 16
TAP_EVERY = 8

# Replica read ports on RRWL, from row 0 up; the ones above are held off. Six put SAE within 0.2 ns
# of the delay chain at ss, where four left it 0.29 ns behind, because the detector and SAE gate
# take 0.4 ns there and do not speed up with the cell.
REPLICA_ON_PORTS = 6

# IHP SG13G2 GDS layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_LABEL = (8, 25)
METAL2 = (10, 0)
METAL2_LABEL = (10, 25)
PSD = (14, 0)
VIA1 = (19, 0)
NWELL = (31, 0)

# Cell and tap pitch (um)
# Magic merges Via1 cuts that stand exactly 0.22 um apart into one cut, so the cell is 10 nm
# wider than its seven Metal2 tracks need, to keep the bitline vias of mirrored columns 0.23 um apart.
WIDTH = 2.88
HEIGHT = 2.885
TAP_WIDTH = 0.6

# Metal2 track centres across a cell
TRACKS = {"wbl": 0.21, "ref": 1.03, "rbl": 1.85, "wblb": 2.67}
SHIELDS = (0.62, 1.44, 2.26)

# Wordline and storage node wires, centres (um)
RWL_Y = 0.39
WWL_Y = 1.13
Q_POINT = (1.205, 1.905)
QB_POINT = (1.705, 2.245)

# Read-port via up to the RBL track
RBL_VIA = (1.85, 0.76)

# Start of the replica column's own wordlines, one Metal1 space from the tap's
WORDLINE_GAP = 0.195

# Break in the replica column's REF track between RRWL and VSS, either side of a row edge
TRACK_BREAK = 0.15


def rectangle(cell, layer, x0, y0, x1, y1):
    index = cell.layout().layer(*layer)
    cell.shapes(index).insert(db.DBox(x0, y0, x1, y1))


def square(cell, layer, x, y, size):
    rectangle(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def contact(cell, x, y):
    square(cell, CONT, x, y, 0.16)


def via1(cell, x, y):
    square(cell, VIA1, x, y, 0.19)


def label(cell, layer, text, x, y):
    index = cell.layout().layer(*layer)
    cell.shapes(index).insert(db.DText(text, x, y))


def draw_read_port(cell):
    # Draw the read port: VSS | RDQB (gate QB) | rx | RDWL (gate RWL) | RBL
    # Its VSS end runs down to a contact on the row edge, shared with the mirrored row.
    rectangle(cell, ACTIV, 0.75, 0.61, 1.87, 0.91)
    rectangle(cell, ACTIV, 0.72, -0.15, 1.02, 0.61)
    contact(cell, 0.87, 0.0)
    contact(cell, 1.72, 0.76)

    # Run gate QB up to its contact
    rectangle(cell, GATPOLY, 1.09, 0.43, 1.22, 2.285)
    rectangle(cell, GATPOLY, 1.09, 2.095, 1.39, 2.395)
    contact(cell, 1.24, 2.245)

    # Contact the read gate to RWL
    rectangle(cell, GATPOLY, 1.4, 0.54, 1.53, 1.09)
    rectangle(cell, GATPOLY, 1.4, 0.24, 1.7, 0.54)
    contact(cell, 1.55, RWL_Y)

    # Tie the drain to RBL
    rectangle(cell, METAL1, 1.59, 0.655, 2.03, 0.865)
    via1(cell, *RBL_VIA)


def draw_access_gate(cell, x):
    rectangle(cell, GATPOLY, x - 0.065, 1.28, x + 0.065, 1.79)
    rectangle(cell, GATPOLY, x - 0.15, 0.98, x + 0.15, 1.28)
    contact(cell, x, WWL_Y)


def draw_gate_q(cell):
    rectangle(cell, GATPOLY, 1.66, 1.28, 1.79, 2.285)
    rectangle(cell, GATPOLY, 1.575, 1.755, 1.875, 2.055)
    rectangle(cell, GATPOLY, 1.66, 2.285, 2.16, 2.795)
    contact(cell, 1.725, 1.905)


def draw_rails(cell):
    rectangle(cell, METAL1, 0.0, -0.13, WIDTH, 0.13)
    rectangle(cell, METAL1, 0.0, HEIGHT - 0.13, WIDTH, HEIGHT + 0.13)


def draw_vss_pad(cell):
    rectangle(cell, METAL1, 1.255, 1.39, 1.625, 1.645)
    via1(cell, 1.44, 1.535)


def draw_wblb_pad(cell):
    rectangle(cell, METAL1, 2.5, 1.39, 2.775, 1.72)
    via1(cell, TRACKS["wblb"], 1.535)


def draw_ref_pad(cell):
    rectangle(cell, METAL1, 0.85, 0.655, 1.29, 0.865)
    via1(cell, TRACKS["ref"], 0.76)


def draw_qb_wire(cell):
    rectangle(cell, METAL1, 1.88, 1.455, 2.32, 1.615)
    rectangle(cell, METAL1, 2.16, 1.455, 2.32, 2.545)
    rectangle(cell, METAL1, 2.16, 2.385, 2.51, 2.545)
    rectangle(cell, METAL1, 1.11, 2.165, 2.32, 2.325)


def draw_track(cell, x):
    rectangle(cell, METAL2, x - 0.1, -0.15, x + 0.1, HEIGHT + 0.15)


def draw_shields(cell):
    for x in SHIELDS:
        draw_track(cell, x)
        via1(cell, x, 0.0)


def draw_bitcell(layout):
    cell = layout.create_cell("sonde_bitcell")
    draw_read_port(cell)

    # Draw the NMOS strip: WBL | ACQ | Q | PDQ | VSS | PDQB | QB | ACQB | WBLB
    # Each contact sits on a 0.3 um widening kept 0.07 um from the gates (Gat.d).
    rectangle(cell, ACTIV, 0.15, 1.46, 2.73, 1.61)
    for x in (0.3, 0.87, 1.44, 2.01, 2.58):
        rectangle(cell, ACTIV, x - 0.15, 1.385, x + 0.15, 1.685)
        contact(cell, x, 1.535)

    # Draw the PMOS strip: Q | PUQ | VDDA | PUQB | QB
    # The VDDA source runs up to a contact on the row edge, shared with the mirrored row.
    rectangle(cell, ACTIV, 0.35, 2.465, 2.53, 2.615)
    for x in (0.5, 2.38):
        rectangle(cell, ACTIV, x - 0.15, 2.315, x + 0.15, 2.615)
        contact(cell, x, 2.465)
    rectangle(cell, ACTIV, 1.29, 2.615, 1.59, HEIGHT + 0.15)
    contact(cell, 1.44, HEIGHT)

    # Contact the access gates to WWL
    for x in (0.585, 2.295):
        draw_access_gate(cell, x)

    # Extend gate QB over the PMOS strip
    rectangle(cell, GATPOLY, 0.72, 2.285, 1.22, 2.795)

    # Draw gate Q
    draw_gate_q(cell)

    # Run rails and wordlines across
    draw_rails(cell)
    rectangle(cell, METAL1, 0.0, RWL_Y - 0.08, WIDTH, RWL_Y + 0.08)
    rectangle(cell, METAL1, 0.0, WWL_Y - 0.08, WIDTH, WWL_Y + 0.08)

    # Drop bitline and VSS vias
    rectangle(cell, METAL1, 0.105, 1.39, 0.38, 1.68)
    rectangle(cell, METAL1, 0.38, 1.39, 0.455, 1.615)
    via1(cell, TRACKS["wbl"], 1.535)
    draw_wblb_pad(cell)
    draw_vss_pad(cell)

    # Wire node Q
    rectangle(cell, METAL1, 0.79, 1.405, 0.95, 1.985)
    rectangle(cell, METAL1, 0.5, 1.825, 1.855, 1.985)
    rectangle(cell, METAL1, 0.5, 1.825, 0.66, 2.545)
    rectangle(cell, METAL1, 0.37, 2.385, 0.66, 2.545)

    # Wire node QB
    draw_qb_wire(cell)

    # Give REF the read port's pad and via, unconnected below, so that both lines extract alike
    draw_ref_pad(cell)

    # Run bitlines, REF and VSS shields down
    for x in TRACKS.values():
        draw_track(cell, x)
    draw_shields(cell)

    # Cover the PMOS pair
    rectangle(cell, NWELL, 0.0, 2.0, WIDTH, 2 * HEIGHT - 2.0)
    rectangle(cell, PSD, 0.17, 2.0, 2.71, 2 * HEIGHT - 2.0)
    return cell


def draw_replica_cell(layout, on):
    """The bitcell's read port alone, with every wire that a real cell has under and beside RBL."""
    cell = layout.create_cell("sonde_replica_on" if on else "sonde_replica_off")
    draw_read_port(cell)
    draw_access_gate(cell, 2.295)
    draw_gate_q(cell)
    draw_rails(cell)
    draw_vss_pad(cell)
    draw_wblb_pad(cell)
    draw_ref_pad(cell)
    draw_qb_wire(cell)

    # Start local wordlines clear of the tap, so the row's own RWL and WWL end there
    rectangle(cell, METAL1, WORDLINE_GAP, RWL_Y - 0.08, WIDTH, RWL_Y + 0.08)
    rectangle(cell, METAL1, WORDLINE_GAP, WWL_Y - 0.08, WIDTH, WWL_Y + 0.08)

    # Join the read gate to the line on the REF track
    rectangle(cell, METAL1, 0.85, RWL_Y + 0.08, 1.01, 0.655)

    # Hold an off port's read gate at VSS
    if not on:
        rectangle(cell, METAL1, 0.85, 0.13, 1.01, RWL_Y - 0.08)

    # Tie WWL, node Q and gate Q to the VSS pad
    rectangle(cell, METAL1, 0.5, 1.825, 1.855, 1.985)
    rectangle(cell, METAL1, 1.3, WWL_Y + 0.08, 1.46, 1.39)
    rectangle(cell, METAL1, 1.3, 1.645, 1.46, 1.825)

    # Hold gate QB at vdd on the WBLB track
    rectangle(cell, METAL1, 2.5, 2.385, 2.815, 2.545)
    rectangle(cell, METAL1, 2.525, 2.36, 2.815, 2.57)
    via1(cell, TRACKS["wblb"], 2.465)

    # Run RRBL, vdd and the VSS shields down
    # The REF track is drawn by the array, since it changes from RRWL to VSS above the last on-port.
    draw_track(cell, TRACKS["rbl"])
    draw_track(cell, TRACKS["wblb"])
    draw_shields(cell)
    return cell


def draw_tap(layout):
    cell = layout.create_cell("sonde_tap")
    middle = TAP_WIDTH / 2

    # Tie the substrate to VSS
    rectangle(cell, ACTIV, middle - 0.15, -0.225, middle + 0.15, 0.225)
    rectangle(cell, PSD, middle - 0.25, -0.3, middle + 0.25, 0.3)
    contact(cell, middle, 0.0)

    # Tie the NWell to VDDA
    rectangle(cell, ACTIV, middle - 0.15, HEIGHT - 0.225, middle + 0.15, HEIGHT + 0.225)
    rectangle(cell, NWELL, -0.1, 2.0, TAP_WIDTH + 0.1, 2 * HEIGHT - 2.0)
    contact(cell, middle, HEIGHT)

    # Carry rails and wordlines through
    rectangle(cell, METAL1, 0.0, -0.13, TAP_WIDTH, 0.13)
    rectangle(cell, METAL1, 0.0, RWL_Y - 0.08, TAP_WIDTH, RWL_Y + 0.08)
    rectangle(cell, METAL1, 0.0, WWL_Y - 0.08, TAP_WIDTH, WWL_Y + 0.08)
    rectangle(cell, METAL1, 0.0, HEIGHT - 0.13, TAP_WIDTH, HEIGHT + 0.13)

    # Join the VDDA rails of all rows
    rectangle(cell, METAL2, middle - 0.1, -0.15, middle + 0.1, HEIGHT + 0.15)
    via1(cell, middle, HEIGHT)
    return cell


def place(top, child, x, y, mirror_x, mirror_y):
    """Place child with its origin cell at (x, y), mirrored about its own vertical or horizontal edge."""
    rotation = {(False, False): db.DTrans.R0, (True, False): db.DTrans.M90,
                (False, True): db.DTrans.M0, (True, True): db.DTrans.R180}[(mirror_x, mirror_y)]
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(rotation, x, y)))


def column_origins():
    """Left edge of every cell column, of every tap column and of the replica column."""
    cells, taps, x = [], [], 0.0
    for column in range(COLUMNS):
        if column % TAP_EVERY == 0:
            taps.append(x)
            x += TAP_WIDTH
        cells.append(x)
        x += WIDTH
    taps.append(x)
    replica = x + TAP_WIDTH
    taps.append(replica + WIDTH)
    return cells, taps, replica


def track_x(column_left, column, name):
    offset = TRACKS[name]
    return column_left + (WIDTH - offset if column % 2 else offset)


def row_y(row, offset):
    return row * HEIGHT + (HEIGHT - offset if row % 2 else offset)


def draw_array(layout, bitcell, tap):
    top = layout.create_cell("sonde_array")
    replica_on = draw_replica_cell(layout, True)
    replica_off = draw_replica_cell(layout, False)
    cells, taps, replica = column_origins()

    # Place cells and taps, mirrored column to column and row to row
    # The replica column takes the place of column 16, so it is not mirrored.
    for row in range(ROWS):
        mirror_y = row % 2 == 1
        y = (row + 1) * HEIGHT if mirror_y else row * HEIGHT
        for column, left in enumerate(cells):
            mirror_x = column % 2 == 1
            place(top, bitcell, left + WIDTH if mirror_x else left, y, mirror_x, mirror_y)
        for left in taps:
            place(top, tap, left, y, False, mirror_y)
        place(top, replica_on if row < REPLICA_ON_PORTS else replica_off, replica, y, False, mirror_y)

    # Run RRWL up to the last on-port and VSS on above it
    ref = replica + TRACKS["ref"]
    split = REPLICA_ON_PORTS * HEIGHT
    rectangle(top, METAL2, ref - 0.1, -0.15, ref + 0.1, split - TRACK_BREAK)
    rectangle(top, METAL2, ref - 0.1, split + TRACK_BREAK, ref + 0.1, ROWS * HEIGHT + 0.15)

    # Label the ports
    edge = ROWS * HEIGHT - 0.05
    for column, left in enumerate(cells):
        for name in ("rbl", "ref", "wbl", "wblb"):
            label(top, METAL2_LABEL, f"{name}{column}", track_x(left, column, name), edge)
    for row in range(ROWS):
        label(top, METAL1_LABEL, f"rwl{row}", TAP_WIDTH / 2, row_y(row, RWL_Y))
        label(top, METAL1_LABEL, f"wwl{row}", TAP_WIDTH / 2, row_y(row, WWL_Y))
    label(top, METAL2_LABEL, "rrbl", replica + TRACKS["rbl"], edge)
    label(top, METAL2_LABEL, "rrwl", ref, 0.05)
    label(top, METAL2_LABEL, "vdd", replica + TRACKS["wblb"], edge)
    label(top, METAL1_LABEL, "vss", TAP_WIDTH / 2, 0.0)
    label(top, METAL1_LABEL, "vdda", TAP_WIDTH / 2, HEIGHT)
    return top


def draw_tile(layout, bitcell, tap):
    top = layout.create_cell("sonde_bitcell_tile")
    place(top, tap, 0.0, 0.0, False, False)
    place(top, bitcell, TAP_WIDTH, 0.0, False, False)

    # Label the ports
    for name in ("rbl", "wbl", "wblb"):
        label(top, METAL2_LABEL, name, TAP_WIDTH + TRACKS[name], HEIGHT / 2)
    label(top, METAL1_LABEL, "rwl", TAP_WIDTH / 2, RWL_Y)
    label(top, METAL1_LABEL, "wwl", TAP_WIDTH / 2, WWL_Y)
    label(top, METAL1_LABEL, "q", TAP_WIDTH + Q_POINT[0], Q_POINT[1])
    label(top, METAL1_LABEL, "qb", TAP_WIDTH + QB_POINT[0], QB_POINT[1])
    label(top, METAL1_LABEL, "vss", TAP_WIDTH / 2, 0.0)
    label(top, METAL1_LABEL, "vdda", TAP_WIDTH / 2, HEIGHT)
    return top


def write(top, name):
    path = OUTPUT / f"{name}.gds"
    top.write(str(path))
    box = top.dbbox()
    print(f"wrote {path.relative_to(ROOT)} ({box.width():.3f} x {box.height():.3f} um)")


def main():
    OUTPUT.mkdir(parents=True, exist_ok=True)
    for name, draw in (("sonde_bitcell_tile", draw_tile), ("sonde_array", draw_array)):
        layout = db.Layout()
        layout.dbu = 0.001
        bitcell = draw_bitcell(layout)
        tap = draw_tap(layout)
        write(draw(layout, bitcell, tap), name)
    print(f"cell {WIDTH} x {HEIGHT} um, tap column {TAP_WIDTH} um")


if __name__ == "__main__":
    main()
