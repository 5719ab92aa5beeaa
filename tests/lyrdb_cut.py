"""Writes the DRC gate's test cases (tests/cases/layout_drc_*.lyrdb.xml) from the kit
DRC's own report databases: keeps the named rule categories of a *_full.lyrdb (as the
kit's run_drc.py merges it) and their items, drops every other category, and heads the
file with what it holds and the command that wrote it. KLayout's rdb module reads and
writes the database.

    $PYTHON_EXE tests/lyrdb_cut.py --categories M2.b,TGO.f --about TEXT IN OUT

`make drc-cases` writes both cases: the flow's own top DRC (no item) and the spacing
fault's (its planted copy's top DRC: one M2.b item).
"""
import argparse
import sys

import klayout.rdb as rdb


def cut(src, cats):
    old = rdb.ReportDatabase("")
    old.load(src)
    new = rdb.ReportDatabase("")
    new.description = old.description
    # the deck's name, not the path of the kit it ran from
    new.generator = "drc: the kit's run_drc.py (ihp-sg13g2.drc)"
    new.top_cell_name = old.top_cell_name
    have = {c.name(): c for c in old.each_category()}
    missing = [c for c in cats if c not in have]
    if missing:
        raise SystemExit("lyrdb_cut.py: %s has no category %s" % (src, ", ".join(missing)))
    newcat = {}
    for c in cats:
        nc = new.create_category(c)
        nc.description = have[c].description
        newcat[have[c].rdb_id()] = nc
    cells = {}
    for it in old.each_item():
        if it.category_id() not in newcat:
            continue
        oc = old.cell_by_id(it.cell_id())
        if oc.name() not in cells:
            cells[oc.name()] = new.create_cell(oc.name())
        ni = new.create_item(cells[oc.name()].rdb_id(), newcat[it.category_id()].rdb_id())
        for v in it.each_value():
            ni.add_value(v)
    if not cells:
        # the top cell, as the kit's report names it even with no item
        new.create_cell(old.top_cell_name)
    return new


def main():
    ap = argparse.ArgumentParser(prog="lyrdb_cut.py")
    ap.add_argument("--categories", required=True, help="rule names to keep, comma separated")
    ap.add_argument("--about", required=True, help="what the case holds and what the gate must say")
    ap.add_argument("src")
    ap.add_argument("out")
    ap.add_argument("--src-name", default=None, help="the input's name in the header (a path under build/)")
    ap.add_argument("--out-name", default=None, help="the output's name in the header")
    a = ap.parse_args()
    cats = [c for c in a.categories.split(",") if c]
    db = cut(a.src, cats)
    db.save(a.out)
    text = open(a.out).read()
    src = a.src_name or a.src
    out = a.out_name or a.out
    if "'" in a.about or "--" in a.about:
        raise SystemExit("lyrdb_cut.py: --about must hold no ' and no --, it is quoted in the header")
    words = a.about.split()
    lines, line = [], "ILMA test case for ota/signoff.tcl's DRC reader:"
    for w in words:
        if len(line) + 1 + len(w) > 84:
            lines.append(line)
            line = w
        else:
            line += " " + w
    lines.append(line)
    lines.append("Cut from the kit DRC's report %s" % src)
    lines.append("to the rule categories %s and their items, by `make drc-cases`:" % ", ".join(cats))
    lines.append("  $PYTHON_EXE tests/lyrdb_cut.py --categories %s --about '%s' %s %s"
                 % (a.categories, a.about, src, out))
    head = "<!-- " + "\n     ".join(lines) + " -->\n"
    first, rest = text.split("\n", 1)
    if not first.startswith("<?xml"):
        first, rest = "", text
    open(a.out, "w").write((first + "\n" if first else "") + head + rest)
    return 0


if __name__ == "__main__":
    sys.exit(main())
