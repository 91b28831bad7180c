#!/usr/bin/env python3
# sasb_gds.py -- the independent check of Usfx's own stress (LOD) distances: computes the
# BSIM4 SA and SB of every transistor of one sky130_fd_sc_hd cell straight from the kit's
# GDS ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds), not from
# Magic's .mag views. Used by the tests; shares no code with Usfx.
#
# Usage: $PYTHON_EXE tests/sasb_gds.py CELL      (CELL e.g. lpflow_isobufsrc_8)
# Output: a header, then one line per transistor sorted by x then y of the gate centre:
#   TYPE XC YC L W SA SB      (n or p, then um with 4 decimals)
#
# Definitions: gate = poly AND diff (merged). The OD of a gate is the merged diff polygon
# holding it. The length direction is the one in which the gate is bordered by diffusion
# not under poly on both opposite sides. SA (SB) is the distance from the gate's low (high)
# edge to the end of the OD on that side, along the length direction, through shared
# diffusion (other gates do not stop it). Where it varies along the width, the width is
# cut into slices of constant sa_i and 1/(SA + L/2) = sum (w_i/W) / (sa_i + L/2).
# Geometry is in database units (integers); only printing converts to um.
import os
import re
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kitgds


def die(msg):
    kitgds.die("sasb_gds", msg)


def note(msg):
    print("sasb_gds (note, not an error): " + msg, file=sys.stderr)


ly, cell, short = kitgds.cell_from_argv("sasb_gds")
dbu = ly.dbu


def layer(l, d):
    return kitgds.layer(ly, cell, l, d)


diff, poly = layer(65, 20), layer(66, 20)
nsdm, psdm, nwell = layer(93, 44), layer(94, 20), layer(64, 20)
sd = diff - poly                       # source/drain diffusion (not under poly)
gates = (poly & diff).merged()
odlist = list(diff.each())             # merged diff polygons


def touches(box):
    return not (sd & db.Region(box)).is_empty()


def kind(g):
    """n or p from implant overlap, else from nwell; fail if ambiguous."""
    p, n = not (g & psdm).is_empty(), not (g & nsdm).is_empty()
    if p and n:
        return None
    if p or n:
        return "p" if p else "n"
    return "n" if (g & nwell).is_empty() else "p"


rows = []
for gp in gates.each():
    g = db.Region(gp)
    b = gp.bbox()
    x0, y0, x1, y1 = b.left, b.bottom, b.right, b.top
    tx = touches(db.Box(x0 - 1, y0, x0, y1)) and touches(db.Box(x1, y0, x1 + 1, y1))
    ty = touches(db.Box(x0, y0 - 1, x1, y0)) and touches(db.Box(x0, y1, x1, y1 + 1))
    where = "gate at (%.4f, %.4f)" % ((x0 + x1) / 2 * dbu, (y0 + y1) / 2 * dbu)
    if tx == ty:
        die("%s: cannot tell the length direction" % where)
    t = kind(g)
    if t is None:
        die("%s: under both nsdm and psdm" % where)
    ods = [o for o in odlist if o.bbox().overlaps(b) and not (db.Region(o) & g).is_empty()]
    if len(ods) != 1:
        die("%s: in %d diff polygons" % (where, len(ods)))
    od = ods[0]
    if not (gp.is_rectilinear() and od.is_rectilinear()):
        die("%s: non-Manhattan gate or diffusion" % where)
    # Work in (u = length axis, v = width axis): transpose when the length runs along y.
    if not tx:
        tr = db.Trans(db.Trans.M45)
        g, od = g.transformed(tr), od.transformed(tr)
        gp = gp.transformed(tr)
    gb, ob = gp.bbox(), od.bbox()
    # Slice the width at every vertex coordinate of the gate and OD inside the gate's span.
    vs = {gb.bottom, gb.top}
    for poly_ in (gp, od):
        for pt in poly_.each_point_hull():
            if gb.bottom < pt.y < gb.top:
                vs.add(pt.y)
        for h in range(poly_.holes()):
            for pt in poly_.each_point_hole(h):
                if gb.bottom < pt.y < gb.top:
                    vs.add(pt.y)
    vs = sorted(vs)
    odr = db.Region(od)
    slices = []                        # (w_i, l_i, sa_i, sb_i) in dbu
    for va, vb in zip(vs, vs[1:]):
        gs = (g & db.Region(db.Box(gb.left, va, gb.right, vb))).merged()
        if gs.is_empty():
            continue
        if gs.count() != 1 or not next(gs.each()).is_box():
            die("%s: gate slice is not one rectangle" % where)
        gsb = gs.bbox()
        strip = (odr & db.Region(db.Box(ob.left, va, ob.right, vb))).merged()
        piece = [p for p in strip.each() if gsb.inside(p.bbox())]
        if len(piece) != 1 or not piece[0].is_box():
            die("%s: diffusion slice around the gate is not one rectangle" % where)
        pb = piece[0].bbox()
        slices.append((vb - va, gsb.width(), gsb.left - pb.left, pb.right - gsb.right))
    W = sum(s[0] for s in slices)
    L = sum(s[0] * s[1] for s in slices) / W     # = the gate's extent for a rectangle
    if not gp.is_box() or len({s[1] for s in slices}) > 1:
        note("%s: irregular gate (W %.4f, mean L %.4f)" % (where, W * dbu, L * dbu))
    if len({(s[2], s[3]) for s in slices}) > 1:
        note("%s: jogged diffusion, slices (w sa sb) %s" % (where, " ".join(
            "%.4f/%.4f/%.4f" % (s[0] * dbu, s[2] * dbu, s[3] * dbu) for s in slices)))

    def eff(k):
        return 1.0 / sum(s[0] / W / (s[k] + L / 2) for s in slices) - L / 2

    rows.append((b.left + b.right, b.bottom + b.top, t, L, W, eff(2), eff(3)))

print("# type xc_um yc_um l_um w_um sa_um sb_um")
for xc2, yc2, t, L, W, sa, sb in sorted(rows, key=lambda r: (r[0], r[1])):
    print("%s %.4f %.4f %.4f %.4f %.4f %.4f" % (t, xc2 / 2 * dbu, yc2 / 2 * dbu,
                                                L * dbu, W * dbu, sa * dbu, sb * dbu))
