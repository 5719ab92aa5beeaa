# Each net's parasitic capacitance estimated from the layout itself (KLayout Python), the
# reference the sign-off holds Magic's extraction against (ota/signoff.tcl, pex step).
#
#   $PYTHON_EXE ota/pex_cap.py LAYOUT.gds --top CELL --tech EXTRACT.tech --out FILE
#   $PYTHON_EXE ota/pex_cap.py --selftest --tech EXTRACT.tech
#
# EXTRACT.tech is the kit's Magic extraction rules,
# $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech: its nominal section
# (`variants ()`) gives every coefficient used here (aF/um2 for areas, aF/um for edges;
# the file says they come from the kit's PEX cap_models). Nothing of Magic's extraction
# run is read: the nets, their areas, edges and
# what lies under them come from the GDS through KLayout's LayoutToNetlist and Region
# operations. GDS layer numbers are those of the kit's KLayout map
# (libs.tech/klayout/tech/sg13g2.map).
#
# The model, per conductor layer L (field GatPoly, Metal1..Metal5, TopMetal1) and net n:
#   area     n's shapes on L looked down the stack (TopMetal1 less the MIM device's
#            area, Metal5 .. Metal1, GatPoly with the gates, Activ off the gates): the
#            first conductor met is another net's -> overlap(L,K) per um2 to that net; the
#            same net's -> nothing (shielded); none -> areacap(L) to the n-well's net
#            inside NWell, else to the substrate (the net of the p+ taps);
#   fringe   a strip of STRIP_UM outside every edge of n on L, less L's own shapes (a
#            neighbour takes the field there: that is its sidewall), looked down the same
#            way: sideoverlap(L,K) or perimeter(L) per um of edge, pro rata of the strip's
#            area (an isolated edge gets exactly its perimeter coefficient);
#   sidewall the nearest facing edge of another net on L within SIDE_REACH_UM:
#            sidewall(L) * length / (separation + offset).
# A net's figure is the sum of its capacitances to everything else (a coupling counts on
# both of its nets); the substrate net's is every other net's capacitance to the
# substrate plus its own couplings. Gates and the MIM plates between them are devices
# (their capacitance is in the models), Activ has no parasitic of its own (junctions are
# in the models), as in the extraction rules.
#
# Output FILE: `net NAME FF aliases A,B,...` per net (fF), `total FF` (each capacitance
# once), the substrate net, the coefficients' file. --selftest holds the estimate against
# hand figures on small layouts built in memory (a plate alone, a plate over another
# net's plate, wires side by side with and without a shield, metal over its own net's
# diffusion) and prints PASS/FAIL per case; exit 0 only if all pass. Exit 2 on bad usage.
import sys
import time

import klayout.db as db

# the fringe strip's width; the figures move by under 5 % for 0.5 to 2 um (measured on
# the OTA): the strip only shares an edge's fringe among what lies beyond it
STRIP_UM = 1.0
# how far a sidewall reaches: the rules' sidehalo is 8 um, but from 4 to 8 um the OTA's
# figures move by 1.6 % in total and 4.6 % on its most moved net (measured) for three
# times the run time (9 s against 3 s of one core)
SIDE_REACH_UM = 4.0

# GDS layers (sg13g2.map): drawing and text (datatype 25) of each conductor
GDS = {"nwell": (31, 0), "activ": (1, 0), "psd": (14, 0), "thickox": (44, 0),
       "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "v1": (19, 0), "m2": (10, 0),
       "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0), "v4": (66, 0),
       "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0), "mim": (36, 0), "vmim": (129, 0)}
TEXTS = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25), "m5": (67, 25),
         "tm1": (126, 25)}
# the conductor stack from the top down; diffusion split by its oxide (the rules give
# thick- and thin-oxide diffusion their own coefficients)
CONDUCTORS = ["tm1", "m5", "m4", "m3", "m2", "m1", "poly", "diff_hv", "diff_lv"]
WIRES = ["tm1", "m5", "m4", "m3", "m2", "m1", "poly"]
# Magic's type groups in the extraction rules -> this script's layers
GROUPS = {"allpoly": "poly", "allm1": "m1", "allm2": "m2", "allm3": "m3", "allm4": "m4",
          "allm5": "m5", "allm6": "tm1", "alldiffhvnonfet": "diff_hv",
          "alldifflvnonfet": "diff_lv", "pwell": "well", "nwell": "well"}


class UsageError(Exception):
    pass


# ---------------------------------------------------------------- coefficients
def read_coefficients(path):
    """The nominal section's default* statements of the Magic extraction rules."""
    try:
        lines = open(path).read().split("\n")
    except OSError as e:
        raise UsageError("no extraction rules %s (%s)" % (path, e.strerror))
    on = False
    c = {"area": {}, "perim": {}, "side": {}, "ov": {}, "sov": {}}
    for num, raw in enumerate(lines, 1):
        f = raw.split("#")[0].split()
        if not f:
            continue
        if f[0] == "variants":
            names = "".join(f[1:]).split(",")
            on = "()" in names or "*" in names
            continue
        if not on or not f[0].startswith("default"):
            continue
        a = GROUPS.get(f[1].split(",")[0])
        if a is None:
            continue
        try:
            if f[0] == "defaultareacap":
                c["area"][a] = float(f[3])
            elif f[0] == "defaultperimeter":
                c["perim"][a] = float(f[3])
            elif f[0] == "defaultsidewall":
                c["side"][a] = (float(f[3]), float(f[4]))
            elif f[0] in ("defaultoverlap", "defaultsideoverlap"):
                b = GROUPS.get(f[3].split(",")[0])
                if b is not None:
                    key = "ov" if f[0] == "defaultoverlap" else "sov"
                    if b == "well" and (a, b) in c[key] and c[key][(a, b)] != float(f[5]):
                        raise UsageError("%s:%d: p-well and n-well differ for %s" % (path, num, a))
                    c[key][(a, b)] = float(f[5])
        except (IndexError, ValueError):
            raise UsageError("%s:%d: cannot read '%s'" % (path, num, raw.strip()))
    missing = []
    for L in WIRES:
        for k in ("area", "perim", "side"):
            if L not in c[k]:
                missing.append("%s %s" % (k, L))
        for K in CONDUCTORS[CONDUCTORS.index(L) + 1:]:
            if L == "poly" and K.startswith("diff"):
                continue    # poly over Activ is a gate, a device
            for k in ("ov", "sov"):
                if (L, K) not in c[k]:
                    missing.append("%s %s over %s" % (k, L, K))
    if missing:
        raise UsageError("%s: no nominal coefficient for %s" % (path, ", ".join(missing[:6])))
    return c


# ---------------------------------------------------------------- the estimate
class Estimate:
    """Capacitances of a set of named nets. shapes: {layer: {net: Region}} in database
    units for the layers of CONDUCTORS and 'nwell'; mim and activ: Regions (the MIM
    device's area, all of Activ)."""

    def __init__(self, coef, dbu, shapes, mim, activ, substrate):
        self.c = coef
        self.dbu = dbu
        self.shp = shapes
        self.mim = mim
        self.activ = activ
        self.sub = substrate
        self.cap = {}        # (a, b) sorted -> aF
        self.parts = {}      # net -> {kind: aF}
        self.all = {}
        for L in CONDUCTORS:
            r = db.Region()
            for x in shapes.get(L, {}).values():
                r += x
            r.merge()
            self.all[L] = r

    def add(self, a, b, v, kind):
        if a == b or v == 0:
            return
        k = (a, b) if a < b else (b, a)
        self.cap[k] = self.cap.get(k, 0.0) + v
        for x in (a, b):
            p = self.parts.setdefault(x, {})
            p[kind] = p.get(kind, 0.0) + v

    def down(self, net, L, rem, per_area, coef_to, fallback, kind):
        """Looks rem (a Region) down the stack under layer L: each piece over another
        net's conductor K gets coef_to[(L, K)] * per_area per um2, over nothing the
        fallback coefficient to the n-well's net or the substrate."""
        a2 = self.dbu * self.dbu
        for K in CONDUCTORS[CONDUCTORS.index(L) + 1:]:
            if rem.is_empty():
                return
            under = rem & self.all[K]
            if under.is_empty():
                continue
            box = under.bbox()
            for other, r in self.shp.get(K, {}).items():
                if other == net or not r.bbox().overlaps(box):
                    continue
                x = under & r
                if not x.is_empty():
                    self.add(net, other, x.area() * a2 * per_area * coef_to[(L, K)], kind)
            rem = rem - self.all[K]
        for other, r in self.shp.get("nwell", {}).items():
            x = rem & r
            if not x.is_empty():
                self.add(net, other, x.area() * a2 * per_area * fallback, kind)
                rem = rem - r
        self.add(net, self.sub, rem.area() * self.dbu * self.dbu * per_area * fallback, kind)

    def run(self):
        c = self.c
        strip = int(round(STRIP_UM / self.dbu))
        halo = int(round(SIDE_REACH_UM / self.dbu))
        for L in WIRES:
            for net, r in self.shp.get(L, {}).items():
                area = r
                if L == "tm1":
                    area = r - self.mim
                if L == "poly":
                    area = r - self.activ
                self.down(net, L, area, 1.0, c["ov"], c["area"][L], "area")
                fr = r.edges().extended_out(strip)
                fr.merge()
                fr = fr - r - self.all[L]
                if L == "poly":
                    fr = fr - self.activ
                if L == "tm1":
                    fr = fr - self.mim
                self.down(net, L, fr, 1.0 / STRIP_UM, c["sov"], c["perim"][L], "fringe")
                # the sidewall, seen from this net; the other net sees the same edges
                cw, off = c["side"][L]
                # only what lies within the halo can face n's edges
                others = (self.all[L] - r).interacting(r.sized(halo))
                eps = r.separation_check(others, halo, False, db.Metrics.Projection,
                                         None, None, None, True)
                for ep in eps.each():
                    d = ep.distance() * self.dbu
                    ln = 0.5 * (ep.first.length() + ep.second.length()) * self.dbu
                    p = self.parts.setdefault(net, {})
                    p["side"] = p.get("side", 0.0) + cw * ln / (d + off)
        return self

    def totals(self):
        """{net: fF}: couplings on both nets, sidewalls as seen from each net."""
        t = {}
        for (a, b), v in self.cap.items():
            t[a] = t.get(a, 0.0) + v
            t[b] = t.get(b, 0.0) + v
        for n, p in self.parts.items():
            t[n] = t.get(n, 0.0) + p.get("side", 0.0)
        return {n: v / 1000.0 for n, v in t.items()}

    def total(self):
        """All capacitance once, fF."""
        s = sum(self.cap.values()) + 0.5 * sum(p.get("side", 0.0) for p in self.parts.values())
        return s / 1000.0


# ---------------------------------------------------------------- from a GDS
def region(layout, cell, name):
    li = layout.find_layer(*GDS[name])
    if li is None:
        return db.Region()
    r = db.Region(cell.begin_shapes_rec(li))
    r.merge()
    return r


def from_gds(path, top, coef):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as e:
        raise UsageError("cannot read %s: %s" % (path, str(e).split("\n")[0]))
    cell = layout.cell(top)
    if cell is None:
        raise UsageError("no cell %s in %s; its cells: %s"
                         % (top, path, ", ".join(c.name for c in layout.each_cell())))
    dbu = layout.dbu
    R = {k: region(layout, cell, k) for k in GDS}
    sd = R["activ"] - R["poly"]
    ntap = (sd & R["nwell"]) - R["psd"]
    ptap = (sd & R["psd"]) - R["nwell"]
    sdx = sd - ntap
    l2n = db.LayoutToNetlist(top, dbu)
    reg = {}
    for name, r in (("nwell", R["nwell"]), ("ntap", ntap), ("sd", sdx), ("poly", R["poly"]),
                    ("cont", R["cont"]), ("m1", R["m1"]), ("v1", R["v1"]), ("m2", R["m2"]),
                    ("v2", R["v2"]), ("m3", R["m3"]), ("v3", R["v3"]), ("m4", R["m4"]),
                    ("v4", R["v4"]), ("m5", R["m5"]), ("tv1", R["tv1"]), ("tm1", R["tm1"]),
                    ("vmim", R["vmim"]), ("mim", R["mim"])):
        l2n.register(r, name)
        reg[name] = r
    for a, b in (("nwell", "ntap"), ("ntap", "cont"), ("sd", "cont"), ("poly", "cont"),
                 ("cont", "m1"), ("m1", "v1"), ("v1", "m2"), ("m2", "v2"), ("v2", "m3"),
                 ("m3", "v3"), ("v3", "m4"), ("m4", "v4"), ("v4", "m5"), ("m5", "tv1"),
                 ("tv1", "tm1"), ("tm1", "vmim"), ("vmim", "mim")):
        l2n.connect(reg[a], reg[b])
    for r in reg.values():
        l2n.connect(r)
    l2n.extract_netlist()
    circ = l2n.netlist().circuit_by_name(top)
    # labels: the top's by their text, a subcell's as cell.text (as the flattened
    # extraction names them, less Magic's instance number)
    names = {}
    for L, ld in TEXTS.items():
        li = layout.find_layer(*ld)
        if li is None:
            continue
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                t = s.text_string if it.cell().name == top else it.cell().name + "." + s.text_string
                p = (it.trans() * s.text_trans).disp
                n = l2n.probe_net(reg[L], db.DPoint(p.x * dbu, p.y * dbu))
                if n is not None:
                    names.setdefault(n.cluster_id, set()).add(t)
            it.next()

    def netname(n):
        s = names.get(n.cluster_id)
        if not s:
            return "unnamed_%d" % n.cluster_id
        tops = sorted(x for x in s if "." not in x)
        return tops[0] if tops else sorted(s)[0]

    hv = R["thickox"]
    shapes = {}
    aliases = {}
    subs = set()
    for n in circ.each_net():
        nm = netname(n)
        aliases[nm] = sorted(names.get(n.cluster_id, [nm]))
        got = {}
        for L in ("m1", "m2", "m3", "m4", "m5", "tm1", "poly", "nwell"):
            got[L] = l2n.shapes_of_net(n, reg[L], True)
        d = l2n.shapes_of_net(n, reg["sd"], True) + l2n.shapes_of_net(n, reg["ntap"], True)
        if not (d & ptap).is_empty():
            subs.add(nm)
        got["diff_hv"] = d & hv
        got["diff_lv"] = d - hv
        for L, r in got.items():
            r.merge()
            if not r.is_empty():
                shapes.setdefault(L, {})[nm] = r
    if len(subs) != 1:
        raise UsageError("%s: the p+ taps of %s are on %d nets (%s), not one substrate net"
                         % (path, top, len(subs), ", ".join(sorted(subs)) or "none"))
    sub = subs.pop()
    return Estimate(coef, dbu, shapes, R["mim"], R["activ"], sub).run(), aliases


# ---------------------------------------------------------------- self test
def selftest(coef):
    """Hand figures from the coefficients on layouts built in memory (um, aF)."""
    dbu = 0.001
    u = lambda x: int(round(x / dbu))

    def box(x1, y1, x2, y2):
        r = db.Region(db.Box(u(x1), u(y1), u(x2), u(y2)))
        return r

    def est(shapes, mim=None):
        activ = db.Region()
        for L in ("diff_hv", "diff_lv"):
            for r in shapes.get(L, {}).values():
                activ += r
        return Estimate(coef, dbu, shapes, mim or db.Region(), activ, "sub").run().totals()

    c = coef
    out = []

    def check(name, got, want):
        ok = abs(got - want) <= 1e-6 * max(1.0, abs(want)) + 1e-6
        out.append("%s selftest %s: %.4f fF, by hand %.4f fF" % ("PASS" if ok else "FAIL", name, got, want))
        return ok

    ok = True
    # 1. a Metal1 plate 10 x 10 um alone: area and perimeter to the substrate
    t = est({"m1": {"a": box(0, 0, 10, 10)}})
    ok &= check("metal1 plate alone", t["a"], (100 * c["area"]["m1"] + 40 * c["perim"]["m1"]) / 1000)
    # 2. a Metal2 plate 10 x 10 um over a Metal1 plate 20 x 20 um of another net: overlap,
    #    the Metal2 fringe wholly on the Metal1 plate; the Metal1 plate's whole area (the
    #    Metal2 is above it) and perimeter to the substrate
    t = est({"m2": {"a": box(5, 5, 15, 15)}, "m1": {"b": box(0, 0, 20, 20)}})
    cab = 100 * c["ov"][("m2", "m1")] + 40 * c["sov"][("m2", "m1")]
    ok &= check("metal2 plate over another net's metal1", t["a"], cab / 1000)
    ok &= check("the metal1 plate under it", t["b"],
                (cab + 400 * c["area"]["m1"] + 80 * c["perim"]["m1"]) / 1000)
    # 3. the same Metal2 over its own net's Metal1: shielded, only the Metal1 plate counts
    t = est({"m2": {"a": box(5, 5, 15, 15)}, "m1": {"a": box(0, 0, 20, 20)}})
    ok &= check("metal2 over its own net's metal1", t["a"],
                (400 * c["area"]["m1"] + 80 * c["perim"]["m1"]) / 1000)
    # 4. two Metal1 wires 10 x 1 um, 0.5 um apart: the sidewall, the inner fringe strip
    #    halved by the neighbour
    cw, off = c["side"]["m1"]
    side = cw * 10 / (0.5 + off)
    t = est({"m1": {"a": box(0, 0, 10, 1), "b": box(0, 1.5, 10, 2.5)}})
    wire = 10 * c["area"]["m1"] + (10 + 0.5 * 10 / STRIP_UM * 1 + 2) * c["perim"]["m1"]
    ok &= check("two metal1 wires 0.5 um apart", t["a"], (wire + side) / 1000)
    # 5. a third wire of net c 3 um above b: a sees b only (b shields c)
    side_bc = cw * 10 / (2.0 + off)
    t = est({"m1": {"a": box(0, 0, 10, 1), "b": box(0, 1.5, 10, 2.5), "c": box(0, 4.5, 10, 5.5)}})
    ok &= check("a wire shielded by the one between", t["a"], (wire + side) / 1000)
    ok &= check("the wire between sees both", t["b"],
                (10 * c["area"]["m1"] + (0.5 * 10 + 10 + 2) * c["perim"]["m1"] + side + side_bc) / 1000)
    # 6. Metal1 over its own net's (thick-oxide) diffusion: nothing under the metal
    t = est({"m1": {"a": box(0, 0, 10, 10)}, "diff_hv": {"a": box(-2, -2, 12, 12)}})
    ok &= check("metal1 over its own net's diffusion", t.get("a", 0.0), 0.0)
    # 7. and over another net's: overlap and the fringe onto it
    t = est({"m1": {"a": box(0, 0, 10, 10)}, "diff_hv": {"b": box(-2, -2, 12, 12)}})
    ok &= check("metal1 over another net's diffusion", t["a"],
                (100 * c["ov"][("m1", "diff_hv")] + 40 * c["sov"][("m1", "diff_hv")]) / 1000)
    for l in out:
        print(l)
    print("selftest %s" % ("pass" if ok else "fail"))
    return ok


# ---------------------------------------------------------------- main
def main(argv):
    args = list(argv)
    opts = {"--top": None, "--tech": None, "--out": None}
    gds = None
    test = False
    while args:
        a = args.pop(0)
        if a in opts:
            if not args:
                raise UsageError("%s needs a value" % a)
            opts[a] = args.pop(0)
        elif a == "--selftest":
            test = True
        elif a.startswith("-"):
            raise UsageError("unknown option %s; the options are --top, --tech, --out, --selftest" % a)
        else:
            gds = a
    if opts["--tech"] is None:
        raise UsageError("usage: pex_cap.py LAYOUT.gds --top CELL --tech EXTRACT.tech --out FILE | --selftest --tech EXTRACT.tech")
    coef = read_coefficients(opts["--tech"])
    if test:
        return 0 if selftest(coef) else 1
    if gds is None or opts["--top"] is None or opts["--out"] is None:
        raise UsageError("usage: pex_cap.py LAYOUT.gds --top CELL --tech EXTRACT.tech --out FILE")
    t0 = time.time()
    e, aliases = from_gds(gds, opts["--top"], coef)
    tot = e.totals()
    lines = ["pex_cap estimate", "gds %s" % gds, "top %s" % opts["--top"],
             "coefficients %s (variants ())" % opts["--tech"],
             "strip_um %g side_reach_um %g" % (STRIP_UM, SIDE_REACH_UM), "substrate %s" % e.sub]
    for n in sorted(tot, key=lambda k: (-tot[k], k)):
        p = e.parts.get(n, {})
        lines.append("net %s %.4f aliases %s parts %s" % (
            n, tot[n], ",".join(aliases.get(n, [n])),
            ",".join("%s=%.4f" % (k, p.get(k, 0.0) / 1000) for k in ("area", "fringe", "side"))))
    lines.append("total %.4f" % e.total())
    lines.append("nets %d" % len(tot))
    lines.append("seconds %.2f" % (time.time() - t0))
    with open(opts["--out"], "w") as f:
        f.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except UsageError as e:
        sys.stderr.write("pex_cap.py: %s\n" % e)
        sys.exit(2)
