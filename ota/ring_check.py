# Guard-ring check for the OTA layout (KLayout Python: it needs KLayout's region engine).
#
#   $PYTHON_EXE ota/ring_check.py LAYOUT.gds [--top CELL] [--no-nring]
#   $PYTHON_EXE ota/ring_check.py --selftest
#
# Confirms, for CELL and everything below it, that
#   - every piece of p+ substrate tap (tap Activ under pSD, outside NWell) is a closed
#     loop (a polygon with a hole: a ring, or a ring with bars across it), each loop
#     carries contacts and its metal1 is a closed loop too, and every gate (Activ &
#     GatPoly) lies inside the hole of some p+ loop;
#   - the same for the n+ taps (tap Activ in NWell without pSD) and every PMOS gate (gate
#     in NWell) (unless --no-nring).
# The kit's DRC and LVS do not see a gap in a ring; this does. A tap piece that is not
# a loop is an opened ring. Prints one line per finding and a last line
# "ring_check pass" or "ring_check fail"; exits 0 on pass, 1 on a miss, 2 on bad usage.
#
# --selftest builds small layouts in memory (no files) and checks the verdicts on cases
# just inside and just past each limit: a closed ring versus the same ring opened by
# one 5 nm grid step, a transistor 5 nm inside the hole versus one 5 nm outside the
# ring, two rings each with its own transistor, a ring with a bar (two holes), an n+
# ring around a PMOS versus a PMOS in an n-well without one.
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


def check_rings(layout, name, tap, gates, cont, m1, out):
    """True when every polygon of `tap` is a closed loop with contacts and closed metal1
    and every polygon of `gates` lies inside the hole of one of the loops."""
    ok = True
    holes = db.Region()
    loops = 0
    for poly in sorted(tap.each(), key=lambda p: (p.bbox().left, p.bbox().bottom)):
        if poly.holes() == 0:
            out.append("%s ring: open, a tap piece %s encloses nothing" % (name, um(layout, poly.bbox())))
            ok = False
            continue
        loops += 1
        ring = db.Region(poly)
        hole = db.Region(db.Polygon(list(poly.each_point_hull()))) - ring
        holes += hole
        ncont = cont.inside(ring).count()
        metal_closed = any(p.holes() > 0 for p in (m1 & ring).each())
        inside = gates.inside(hole).count()
        out.append("%s ring %d: closed loop %s, %d hole(s), %d contacts, metal1 %s, %d gates inside"
                   % (name, loops, um(layout, poly.bbox()), poly.holes(), ncont,
                      "closed" if metal_closed else "open", inside))
        if ncont == 0:
            out.append("%s ring %d: no contacts on the ring" % (name, loops))
            ok = False
        if not metal_closed:
            out.append("%s ring %d: metal1 over the ring is not a closed loop" % (name, loops))
            ok = False
        if inside == 0:
            out.append("%s ring %d: guards no gate" % (name, loops))
            ok = False
    ngate = gates.count()
    inside = gates.inside(holes).count()
    out.append("%s rings %d: %d of %d gates inside a ring" % (name, loops, inside, ngate))
    if loops == 0:
        out.append("%s ring: none closed (%d tap pieces)" % (name, tap.count()))
        ok = False
    if ngate == 0:
        out.append("%s ring: no gates to guard" % name)
        ok = False
    for g in list(gates.not_inside(holes).each())[:10]:
        out.append("%s ring: gate outside every ring at %s" % (name, um(layout, g.bbox())))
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
    ok = check_rings(layout, "p+", ptap, gate, cont, m1, out)
    if nring:
        pgate = gate & nwell
        ok = check_rings(layout, "n+", ntap, pgate, cont, m1, out) and ok
    out.append("ring_check %s" % ("pass" if ok else "fail"))
    return ok, out


# ---------------------------------------------------------------- self test
def _ring(top, L, x0, y0, size, gap=0, bar=False, layers=("a", "m", "s")):
    """A square tap ring of 0.4 um Activ with contacts and metal1, lower left at
    (x0, y0) nm; gap opens its right side by that many nm; bar adds a bar across the
    middle (two holes)."""
    outer = db.Box(x0, y0, x0 + size, y0 + size)
    inner = db.Box(x0 + 400, y0 + 400, x0 + size - 400, y0 + size - 400)
    ring = db.Region(outer) - db.Region(inner)
    if bar:
        ring += db.Region(db.Box(x0, y0 + size // 2 - 200, x0 + size, y0 + size // 2 + 200))
    if gap:
        ring -= db.Region(db.Box(x0 + size - 400, y0 + size // 2 + 1000, x0 + size, y0 + size // 2 + 1000 + gap))
    top.shapes(L["a"]).insert(ring)
    top.shapes(L["m"]).insert(ring)
    if "s" in layers:
        top.shapes(L["s"]).insert(ring.sized(200))
    for x in range(x0 + 1000, x0 + size - 1000, 1000):
        top.shapes(L["c"]).insert(db.Box(x, y0 + 120, x + 160, y0 + 280))


def _mos(top, L, xr, y, psd=False):
    """A transistor whose diffusion's right edge is at xr, bottom at y (nm)."""
    act = db.Box(xr - 2000, y, xr, y + 1000)
    top.shapes(L["a"]).insert(act)
    xc = act.center().x
    top.shapes(L["p"]).insert(db.Box(xc - 250, y - 200, xc + 250, y + 1200))
    if psd:
        top.shapes(L["s"]).insert(act.enlarged(200, 200))


def _layout():
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("t")
    L = {k: ly.layer(*v) for k, v in dict(a=ACTIV, p=GATPOLY, c=CONT, m=METAL1, s=PSD,
                                          w=NWELL).items()}
    return ly, top, L


def _case(gap=0, gate_at=9595):
    """A 10 um p+ ring (0.4 um Activ, contacts, metal1) around one transistor. gap opens
    the ring's right side by that many nm; gate_at places the transistor's diffusion
    edge nearest the ring's right side: up to 9595 it is inside the hole (whose edge is
    at x = 9600 nm), from 10005 on it is outside the ring (whose outer edge is at 10000)."""
    ly, top, L = _layout()
    _ring(top, L, 0, 0, 10000, gap=gap)
    if gate_at <= 9600:
        _mos(top, L, gate_at, 4000)
    else:
        _mos(top, L, gate_at + 2000, 4000)
    return ly, top


def _two(gap=0):
    ly, top, L = _layout()
    _ring(top, L, 0, 0, 10000)
    _ring(top, L, 12000, 0, 10000, gap=gap)
    _mos(top, L, 9000, 4000)
    _mos(top, L, 21000, 2000)
    return ly, top


def _bar():
    ly, top, L = _layout()
    _ring(top, L, 0, 0, 10000, bar=True)
    _mos(top, L, 9000, 1500)
    _mos(top, L, 9000, 7000)
    return ly, top


def _nring(with_ring=True):
    """A p+ ring around an n-well that holds a PMOS; the well has its n+ ring or not."""
    ly, top, L = _layout()
    _ring(top, L, 0, 0, 16000)
    top.shapes(L["w"]).insert(db.Box(1500, 1500, 14500, 14500))
    if with_ring:
        _ring(top, L, 2500, 2500, 11000, layers=("a", "m"))
    _mos(top, L, 11000, 7000, psd=True)
    return ly, top


def selftest():
    cases = [
        ("closed ring, transistor 5 nm inside the hole", _case, dict(gate_at=9595), False, True),
        ("same ring opened by one 5 nm step", _case, dict(gap=5, gate_at=9000), False, False),
        ("closed ring, transistor 5 nm outside the ring", _case, dict(gate_at=10005), False, False),
        ("closed ring, transistor well inside", _case, dict(gate_at=8000), False, True),
        ("two closed rings, a transistor in each", _two, dict(), False, True),
        ("two rings, the second opened by one 5 nm step", _two, dict(gap=5), False, False),
        ("a ring with a bar across, a transistor in each hole", _bar, dict(), False, True),
        ("n-well with its n+ ring around the PMOS", _nring, dict(with_ring=True), True, True),
        ("n-well without an n+ ring around the PMOS", _nring, dict(with_ring=False), True, False),
    ]
    bad = 0
    for name, make, kw, nring, want in cases:
        ly, top = make(**kw)
        ok, out = check(ly, top, nring=nring)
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
