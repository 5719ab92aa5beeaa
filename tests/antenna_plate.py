"""Plants an antenna fault on a COPY of a layout and measures the net's antenna ratio.

    antenna_plate.py IN.gds OUT.gds --cell C --pin P --plate X1 Y1 X2 Y2
                     [--edge under|over --limit R] [--top T]

A metal2 plate (X1..X2, Y1..Y2 in cell C's coordinates, um) joins the metal2 of pin P
of cell C by a 0.3 um strip on the pin's track, from the track's lower end down to the
plate's top edge. With --edge the plate keeps X1, X2 and its top edge Y2, and its bottom
edge moves on the 5 nm grid to the last step that keeps the net's cumulative metal ratio
(Metal1 .. TopMetal2 area over the net's gate area, rule Ant.b) under R (under), or to
the first step at or past R (over). OUT.gds is written; IN.gds is only read.

The net is found by its own flood fill over the conductors (GatPoly, diffusion, Cont,
Metal1 .. TopMetal2 and their vias), flat and merged in cell T (default C), from the
metal2 under the pin's label: a computation apart from the kit deck's net extraction.
Prints key value lines: the plate, the net's gates and their area, each metal's area,
the cumulative ratio after each metal, whether a diffusion joins the net (a diode).
"""
import argparse
import math
import sys

import klayout.db as db

GRID = 5  # nm, the kit's grid (dbu 1 nm)
COND = [("poly", 5, 0), ("activ", 1, 0), ("cont", 6, 0),
        ("Metal1", 8, 0), ("via1", 19, 0), ("Metal2", 10, 0), ("via2", 29, 0),
        ("Metal3", 30, 0), ("via3", 49, 0), ("Metal4", 50, 0), ("via4", 66, 0),
        ("Metal5", 67, 0), ("topvia1", 125, 0), ("TopMetal1", 126, 0),
        ("topvia2", 133, 0), ("TopMetal2", 134, 0)]
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
LINKS = [("poly", "cont"), ("diff", "cont"), ("cont", "Metal1"), ("Metal1", "via1"),
         ("via1", "Metal2"), ("Metal2", "via2"), ("via2", "Metal3"), ("Metal3", "via3"),
         ("via3", "Metal4"), ("Metal4", "via4"), ("via4", "Metal5"), ("Metal5", "topvia1"),
         ("topvia1", "TopMetal1"), ("TopMetal1", "topvia2"), ("topvia2", "TopMetal2")]


def fail(msg):
    print(f"antenna_plate.py: {msg}", file=sys.stderr)
    sys.exit(1)


def layer(ly, l, d):
    li = ly.find_layer(l, d)
    return ly.layer(l, d) if li is None else li


def pin_point(ly, cell, pin):
    """The label of pin in cell itself: its position (dbu)."""
    for li in ly.layer_indexes():
        for s in cell.shapes(li).each(db.Shapes.STexts):
            if s.text_string == pin:
                return s.text.trans.disp
    names = sorted({s.text_string for li in ly.layer_indexes()
                    for s in cell.shapes(li).each(db.Shapes.STexts)})
    fail(f"cell {cell.name} has no label {pin}; its labels: {', '.join(names)}")


def plant(ly, cell, pin, box, bottom=None):
    """Adds the strip and the plate (dbu box; bottom overrides its lower edge)."""
    m2 = layer(ly, 10, 0)
    p = pin_point(ly, cell, pin)
    track = db.Region(cell.begin_shapes_rec(m2))
    track.merge()
    hit = [q for q in track.each() if q.inside(p)]
    if not hit:
        fail(f"no metal2 under the label {pin} of {cell.name}")
    tb = hit[0].bbox()
    x1, y1, x2, y2 = box
    if bottom is not None:
        y1 = bottom
    if not (x1 <= p.x - 150 and p.x + 150 <= x2):
        fail(f"the plate {box} does not reach under the track of {pin} at x {p.x}")
    if y2 >= tb.bottom:
        fail(f"the plate's top {y2} is not below the track's end {tb.bottom}")
    strip = db.Box(p.x - 150, y2, p.x + 150, tb.bottom)
    plate = db.Box(x1, y1, x2, y2)
    cell.shapes(m2).insert(strip)
    cell.shapes(m2).insert(plate)
    return strip, plate


def net_of(ly, top, cell, pin):
    """The pin's net in top, flat: {conductor: merged Region}, and the gate Region."""
    L = {}
    for name, l, d in COND:
        r = db.Region(top.begin_shapes_rec(layer(ly, l, d)))
        r.merge()
        L[name] = r
    gate = L["poly"] & L["activ"]
    L["diff"] = L["activ"] - L["poly"]
    # the label's point in top's coordinates (cell placed once in top, or top itself)
    pts = []
    for li in ly.layer_indexes():
        it = top.begin_shapes_rec(li)
        it.shape_flags = db.Shapes.STexts
        while not it.at_end():
            s = it.shape()
            if it.cell().cell_index() == cell.cell_index() and s.text_string == pin:
                pts.append(it.trans() * db.Point(s.text.x, s.text.y))
            it.next()
    if len(pts) != 1:
        fail(f"the label {pin} of {cell.name} stands {len(pts)} times in {top.name}, not once")
    p = pts[0]
    seed = db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))
    net = {k: db.Region() for k in L}
    net["Metal2"] = L["Metal2"].interacting(seed)
    if net["Metal2"].is_empty():
        fail(f"no metal2 under {pin} in {top.name}")
    grown = True
    while grown:
        grown = False
        for a, b in LINKS:
            for x, y in ((a, b), (b, a)):
                if net[x].is_empty():
                    continue
                # merged polygons never touch: the union of two selections of them
                # stays a selection, and grows only by whole polygons
                more = (net[y] + L[y].interacting(net[x])).merged()
                if more.count() > net[y].count():
                    net[y] = more
                    grown = True
    return net, gate & net["poly"]


def measure(ly, top, cell, pin):
    net, gates = net_of(ly, top, cell, pin)
    um2 = (ly.dbu) ** 2
    g = gates.area() * um2
    out = {"gates": gates.count(), "gate_area_um2": g}
    total = 0.0
    for m in METALS:
        a = net[m].area() * um2
        out[f"area_{m}_um2"] = a
        total += a
        out[f"ratio_{m}"] = total / g if g > 0 else float("inf")
    out["diode_area_um2"] = net["diff"].area() * um2
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("gds_in")
    ap.add_argument("gds_out")
    ap.add_argument("--cell", required=True)
    ap.add_argument("--pin", required=True)
    ap.add_argument("--plate", nargs=4, type=float, required=True, metavar=("X1", "Y1", "X2", "Y2"))
    ap.add_argument("--edge", choices=["under", "over"])
    ap.add_argument("--limit", type=float)
    ap.add_argument("--top")
    a = ap.parse_args()
    if a.edge and not a.limit:
        fail("--edge needs --limit (the rule's ratio)")
    ly = db.Layout()
    ly.read(a.gds_in)
    if abs(ly.dbu - 0.001) > 1e-12:
        fail(f"dbu {ly.dbu}, not 0.001 um")
    cell = ly.cell(a.cell)
    top = ly.cell(a.top or a.cell)
    if cell is None or top is None:
        fail(f"no cell {a.cell if cell is None else a.top} in {a.gds_in}; cells: {', '.join(c.name for c in ly.each_cell())}")
    box = [round(v * 1000) for v in a.plate]
    if any(v % GRID for v in box):
        fail(f"the plate {a.plate} is off the {GRID} nm grid")
    bottom = None
    if a.edge:
        # the net with the strip alone, then the plate's height from the limit: the
        # plate lies apart from every other shape of the net, so its area adds
        probe = db.Layout()
        probe.read(a.gds_in)
        plant(probe, probe.cell(a.cell), a.pin, box, bottom=box[3] - GRID)
        m0 = measure(probe, probe.cell(a.top or a.cell), probe.cell(a.cell), a.pin)
        base = m0["ratio_TopMetal2"] * m0["gate_area_um2"] - (box[2] - box[0]) * GRID * 1e-6
        width = (box[2] - box[0]) * 1e-3
        h = (a.limit * m0["gate_area_um2"] - base) / width
        steps = math.floor(h * 1000 / GRID)
        if (base + width * steps * GRID * 1e-3) / m0["gate_area_um2"] >= a.limit:
            steps -= 1
        if a.edge == "over":
            steps += 1
        if steps < 1:
            fail(f"the net's ratio is {m0['ratio_TopMetal2']:.3f} before any plate: no {a.edge} edge to plant")
        bottom = box[3] - steps * GRID
    strip, plate = plant(ly, cell, a.pin, box, bottom)
    ly.write(a.gds_out)
    m = measure(ly, top, cell, a.pin)
    print(f"plate_um {plate.to_dtype(ly.dbu)}")
    print(f"strip_um {strip.to_dtype(ly.dbu)}")
    print(f"plate_area_um2 {plate.area() * ly.dbu ** 2:.6f}")
    for k, v in m.items():
        print(f"{k} {v:.6f}" if isinstance(v, float) else f"{k} {v}")


if __name__ == "__main__":
    main()
