# Guard-ring check for the OTA layout (KLayout Python: it needs KLayout's region engine).
#
#   $PYTHON_EXE ota/ring_check.py LAYOUT.gds [--top ota] [--no-nring]
#   $PYTHON_EXE ota/ring_check.py --selftest
#
# Confirms that
#   - the p+ substrate ring (tap Activ under pSD, outside NWell) is one closed loop, its
#     metal1 is closed too and it carries contacts, and every gate (Activ & GatPoly) of
#     the cell lies inside the hole of that ring;
#   - the n+ ring (tap Activ in NWell without pSD) is closed likewise and every PMOS gate
#     (gate in NWell) lies inside its hole (unless --no-nring).
# Prints one line per finding and a last line "ring_check pass" or "ring_check fail";
# exits 0 on pass, 1 on a miss, 2 on bad usage.
#
# --selftest builds small rings in memory (no files) and checks the verdicts on cases
# just inside and just past each limit: a closed ring versus the same ring opened by
# one 5 nm grid step, a transistor 5 nm inside the hole versus one 5 nm outside the ring.
import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)


def region(layout, cell, ld):
    li = layout.find_layer(ld[0], ld[1])
    if li is None:
        return db.Region()
    r = db.Region(cell.begin_shapes_rec(li))
    r.merge()
    return r


def um(layout, box):
    d = layout.dbu
    return "(%.3f,%.3f;%.3f,%.3f)" % (box.left * d, box.bottom * d, box.right * d, box.top * d)


def rings_of(tap):
    """The closed loops in a tap region: each merged polygon with a hole, and the area
    it encloses (hull minus the polygon itself)."""
    found = []
    for poly in tap.each():
        if poly.holes() == 0:
            continue
        hole = db.Region(db.Polygon(list(poly.each_point_hull()))) - db.Region(poly)
        found.append((poly, hole))
    return found


def check_ring(layout, name, tap, gates, cont, m1, out):
    """True when one closed ring of `tap` encloses every polygon of `gates`."""
    loops = rings_of(tap)
    if not loops:
        out.append("%s ring: not closed (no %s tap loop encloses an area; %d tap shapes)"
                   % (name, name, tap.count()))
        return False
    # the loop whose hole holds the most gates is the guard ring
    best = max(loops, key=lambda pl: gates.inside(pl[1]).count())
    poly, hole = best
    ring = db.Region(poly)
    ok = True
    ngate = gates.count()
    inside = gates.inside(hole).count()
    outside = gates.not_inside(hole)
    out.append("%s ring: closed loop %s, %d of %d gates inside the hole"
               % (name, um(layout, poly.bbox()), inside, ngate))
    if ngate == 0:
        out.append("%s ring: no gates to guard" % name)
        ok = False
    for g in list(outside.each())[:10]:
        out.append("%s ring: gate outside the ring at %s" % (name, um(layout, g.bbox())))
        ok = False
    ncont = cont.inside(ring).count()
    metal = m1 & ring
    metal_closed = any(p.holes() > 0 for p in metal.each())
    out.append("%s ring: %d contacts, metal1 %s" % (name, ncont, "closed" if metal_closed else "open"))
    if ncont == 0:
        out.append("%s ring: no contacts on the ring" % name)
        ok = False
    if not metal_closed:
        out.append("%s ring: metal1 over the ring is not a closed loop" % name)
        ok = False
    return ok


def check(layout, cell, nring=True):
    out = []
    activ = region(layout, cell, ACTIV)
    poly = region(layout, cell, GATPOLY)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    cont = region(layout, cell, CONT)
    m1 = region(layout, cell, METAL1)
    gate = activ & poly
    tap = activ.not_interacting(poly)
    ptap = (tap & psd) - nwell
    ntap = (tap & nwell) - psd
    ok = check_ring(layout, "p+", ptap, gate, cont, m1, out)
    if nring:
        pgate = gate & nwell
        ok = check_ring(layout, "n+", ntap, pgate, cont, m1, out) and ok
    out.append("ring_check %s" % ("pass" if ok else "fail"))
    return ok, out


# ---------------------------------------------------------------- self test
def _case(gap=0, gate_at=9595):
    """A 10 um p+ ring (0.4 um Activ, contacts, metal1) around one transistor. gap opens
    the ring's right side by that many nm; gate_at places the transistor's diffusion
    edge nearest the ring's right side: up to 9595 it is inside the hole (whose edge is
    at x = 9600 nm), from 10005 on it is outside the ring (whose outer edge is at 10000)."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("t")
    L = {k: ly.layer(*v) for k, v in dict(a=ACTIV, p=GATPOLY, c=CONT, m=METAL1, s=PSD).items()}
    outer = db.Box(0, 0, 10000, 10000)
    inner = db.Box(400, 400, 9600, 9600)
    ring = db.Region(outer) - db.Region(inner)
    if gap:
        ring -= db.Region(db.Box(9600, 5000, 10000, 5000 + gap))
    top.shapes(L["a"]).insert(ring)
    top.shapes(L["m"]).insert(ring)
    top.shapes(L["s"]).insert(ring.sized(200))
    for x in range(1000, 9000, 1000):
        top.shapes(L["c"]).insert(db.Box(x, 120, x + 160, 280))
    if gate_at <= 9600:
        act = db.Box(gate_at - 2000, 4000, gate_at, 5000)
    else:
        act = db.Box(gate_at, 4000, gate_at + 2000, 5000)
    top.shapes(L["a"]).insert(act)
    xc = act.center().x
    top.shapes(L["p"]).insert(db.Box(xc - 250, 3800, xc + 250, 5200))
    return ly, top


def selftest():
    cases = [
        ("closed ring, transistor 5 nm inside the hole", dict(gate_at=9595), True),
        ("same ring opened by one 5 nm step", dict(gap=5, gate_at=9000), False),
        ("closed ring, transistor 5 nm outside the ring", dict(gate_at=10005), False),
        ("closed ring, transistor well inside", dict(gate_at=8000), True),
    ]
    bad = 0
    for name, kw, want in cases:
        ly, top = _case(**kw)
        ok, out = check(ly, top, nring=False)
        good = ok == want
        bad += 0 if good else 1
        print("%s selftest %s: ring_check %s (want %s)"
              % ("PASS" if good else "FAIL", name, "pass" if ok else "fail",
                 "pass" if want else "fail"))
        print("   " + " | ".join(out))
    return 0 if bad == 0 else 1


def main(argv):
    args = argv[1:]
    if args and args[0] == "--selftest":
        return selftest()
    if not args:
        sys.stderr.write(__doc__ if __doc__ else "usage: ring_check.py LAYOUT.gds [--top NAME]\n")
        return 2
    gds = args[0]
    top = None
    nring = True
    i = 1
    while i < len(args):
        if args[i] == "--top" and i + 1 < len(args):
            top = args[i + 1]
            i += 2
        elif args[i] == "--no-nring":
            nring = False
            i += 1
        else:
            sys.stderr.write("ring_check: unknown argument %s\n" % args[i])
            return 2
    ly = db.Layout()
    ly.read(gds)
    cell = ly.cell(top) if top else ly.top_cell()
    if cell is None:
        print("ring_check fail: no cell %s in %s" % (top, gds))
        return 1
    ok, out = check(ly, cell, nring)
    bb = cell.dbbox()
    out.insert(0, "cell %s extent_um %.3f x %.3f = %.0f um2" % (cell.name, bb.width(), bb.height(), bb.area()))
    print("\n".join(out))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
