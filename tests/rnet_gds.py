#!/usr/bin/env python3
# rnet_gds.py -- the independent layout side of Usfx's R-network test: for every labelled
# net of one sky130_fd_sc_hd cell that reaches transistor gates, the resistance from the
# net's pin to the centre of each gate on it, computed straight from the kit's GDS
# ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds), not from Magic's
# .mag views or tech file. Used by the tests; shares no code with Usfx or Magic.
#
# Usage: $PYTHON_EXE tests/rnet_gds.py CELL      (CELL e.g. lpflow_isobufsrc_8)
# Output: a header, then one line per (net, gate), sorted by net, then x, then y:
#   NET TYPE XC_UM YC_UM NCONT R_OHM
#   TYPE n/p (p inside nwell), XC_UM YC_UM the gate centre (um), NCONT the number of licons
#   on the net's poly, R_OHM the pin-to-gate-centre resistance (ohm).
#
# Definition of R_OHM: the effective resistance between
#   - the net's pin: every pin shape (67/16 li1, 68/16 met1) under one of its labels (67/5,
#     67/16, 68/5, 68/16), all together one equipotential node (the netlist's port), and
#   - the gate's centre line: the line across the gate at half its width W (the current in
#     gate poly runs along W); the node of the rule "poly resistance on gates is extracted to
#     the centre of the gate",
# through the net's met1, mcons, li1, licons on poly and poly; other gates float, diffusion
# carries no resistance (rule: not extracted). Each layer is a resistive sheet and each
# contact a resistance spread evenly over its area; solved in 2-D by finite differences on a
# Manhattan grid through every shape edge (cells at most HMAX apart; conjugate gradients).
#
# Values: "skywater-pdk-rcx resistance values" (the SKY130 Resistance Values table): poly
# 48.2, local interconnect (li1) 12.8, metal1 0.125 ohm/sq. Its two contact rows are a
# known transcription error (the kit's issue "Please correct resistor values in the PDK
# documentation": "LICON contact 15000" and "MCON contact 152000" mohm should read LICON
# contact to poly 152000 and MCON contact 9300); the corrected values are used: 152 ohm per
# licon on poly, 9.3 ohm per mcon.
import os
import re
import sys

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")  # short vectors: threads only spin
import numpy as np  # noqa: E402
import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kitgds  # noqa: E402

RSH = (48.2, 12.8, 0.125)   # ohm/sq of the conductors: 0 poly, 1 li1, 2 met1
R_LICON_POLY = 152.0        # ohm per contact, poly <-> li1
R_MCON = 9.3                # ohm per contact, li1 <-> met1
HMAX = 30                   # largest grid step, dbu (nm); 10 moves no value over 0.6%


def die(msg):
    kitgds.die("rnet_gds", msg)


ly, cell, short = kitgds.cell_from_argv("rnet_gds")
dbu = ly.dbu


def layer(l, d):
    return kitgds.layer(ly, cell, l, d)


poly, diff, nwell = layer(66, 20), layer(65, 20), layer(64, 20)
cond = (poly, layer(67, 20), layer(68, 20))
pins = (db.Region(), layer(67, 16), layer(68, 16))
vias = ((layer(66, 44) & poly, 0, 1, R_LICON_POLY), (layer(67, 44), 1, 2, R_MCON))
labels = {}                  # net -> [Region of label points per conductor]
for k, lds in ((1, ((67, 5), (67, 16))), (2, ((68, 5), (68, 16)))):
    for ld in lds:
        li = ly.find_layer(*ld)
        if li is None:
            continue
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            if it.shape().is_text():
                t = it.shape().text.transformed(it.trans())
                at = labels.setdefault(t.string, [db.Region(), db.Region(), db.Region()])
                at[k].insert(db.Box(t.x - 1, t.y - 1, t.x + 1, t.y + 1))
            it.next()


def grid(vals):
    vals = sorted(set(vals))
    out = [vals[0]]
    for a, b in zip(vals, vals[1:]):
        n = max(1, int(np.ceil((b - a) / HMAX)))
        out += [a + (b - a) * k / n for k in range(1, n + 1)]
    return np.array(out)


def net_rows(name, at):
    """(type, xc, yc, ncont, R) for every gate reached from the labels at (per conductor)."""
    pin = [pins[k].interacting(at[k]) for k in range(3)]
    net = [cond[k].interacting(at[k]) for k in range(3)]
    if all(p.is_empty() for p in pin):
        return []
    while True:                          # conductors joined by contacts, to closure
        size = sum(r.count() for r in net)
        for via, a, b, _ in vias:
            net[b] = (net[b] + cond[b].interacting(via.interacting(net[a]))).merged()
            net[a] = (net[a] + cond[a].interacting(via.interacting(net[b]))).merged()
        if sum(r.count() for r in net) == size:
            break
    gates = list((net[0] & diff).merged().each())
    if not gates:
        return []
    cts = [via.interacting(net[a]).interacting(net[b]) for via, a, b, _ in vias]
    sd = diff - poly
    xs, ys, lines = [], [], []
    for reg in net + pin + cts:
        for p in reg.each():
            if not p.is_rectilinear():
                die("%s: non-Manhattan shape %s" % (name, p))
            for pt in p.each_point_hull():
                xs.append(pt.x)
                ys.append(pt.y)
    for g in gates:
        b = g.bbox()
        if not g.is_box():
            die("%s: gate at %s is not a rectangle" % (name, b.center()))
        # W runs along y when the source/drain diffusion borders the gate left and right.
        along_y = not (sd & db.Region(db.Box(b.left - 1, b.bottom, b.left, b.top))).is_empty()
        m = (b.bottom + b.top) / 2 if along_y else (b.left + b.right) / 2
        (ys if along_y else xs).extend([m - 0.25, m + 0.25])
        lines.append((b, along_y, m))
    X, Y = grid(xs), grid(ys)
    xc, yc = (X[1:] + X[:-1]) / 2, (Y[1:] + Y[:-1]) / 2
    dx, dy = np.diff(X), np.diff(Y)

    def mask(reg):
        m = np.zeros((len(xc), len(yc)), bool)
        for p in reg.each():
            for part in p.decompose_convex():
                b = part.bbox()
                m[np.ix_((xc > b.left) & (xc < b.right), (yc > b.bottom) & (yc < b.top))] = True
        return m

    masks = [mask(r) for r in net]
    idx = -np.ones((3,) + masks[0].shape, int)
    n = 0
    for k in range(3):
        cnt = int(masks[k].sum())
        idx[k][masks[k]] = np.arange(n, n + cnt)
        n += cnt
    ei, ej, eg = [], [], []

    def link(a, b, g):
        ok = (a >= 0) & (b >= 0)
        ei.append(a[ok])
        ej.append(b[ok])
        eg.append(np.broadcast_to(g, a.shape)[ok])

    gx = dy[None, :] / ((dx[:-1] + dx[1:]) / 2)[:, None]   # squares^-1 between cell centres
    gy = dx[:, None] / ((dy[:-1] + dy[1:]) / 2)[None, :]
    for k in range(3):
        link(idx[k][:-1, :], idx[k][1:, :], gx / RSH[k])
        link(idx[k][:, :-1], idx[k][:, 1:], gy / RSH[k])
    area = dx[:, None] * dy[None, :]
    for (_, a, b, rc), reg in zip(vias, cts):
        for c in reg.each():
            cm = mask(db.Region(c))
            link(np.where(cm, idx[a], -1), idx[b], area / (c.area() * rc))
    ei, ej, eg = np.concatenate(ei), np.concatenate(ej), np.concatenate(eg)
    deg = np.bincount(ei, eg, n) + np.bincount(ej, eg, n)

    def apply(u):                        # conductance matrix times u
        return deg * u - np.bincount(ei, eg * u[ej], n) - np.bincount(ej, eg * u[ei], n)

    # One Dirichlet problem per gate: pin at 1 V, the gate's centre line at 0 V, all other
    # cells free (Jacobi-preconditioned CG); R = 1 / (current out of the pin).
    src = np.concatenate([idx[k][mask(pin[k]) & masks[k]] for k in range(3)])
    rows = []
    for b, along_y, m in lines:
        if along_y:
            sel = ((xc > b.left) & (xc < b.right))[:, None] & (np.abs(yc - m) < 0.3)[None, :]
        else:
            sel = (np.abs(xc - m) < 0.3)[:, None] & ((yc > b.bottom) & (yc < b.top))[None, :]
        fixed = np.zeros(n, bool)
        fixed[src] = True
        fixed[idx[0][sel & masks[0]]] = True
        v = np.zeros(n)
        v[src] = 1.0
        rhs = np.where(fixed, 0.0, -apply(v))
        d = np.where(fixed, 1.0, deg)
        x, r = np.zeros(n), rhs.copy()
        z = r / d
        p = z.copy()
        rz, r0 = r @ z, rhs @ rhs
        for _ in range(20 * n):
            if r @ r <= 1e-16 * r0:
                break
            ap = apply(p)
            ap[fixed] = 0.0
            a = rz / (p @ ap)
            x += a * p
            r -= a * ap
            z = r / d
            rz, rz0 = r @ z, rz
            p = z + (rz / rz0) * p
        else:
            die("%s: the resistance solve did not converge" % name)
        i = apply(v + x)[src].sum()
        if not i > 0:
            die("%s: gate at %s is not reached from the pin" % (name, b.center()))
        t = "n" if (db.Region(b) & nwell).is_empty() else "p"
        rows.append((t, (b.left + b.right) / 2, (b.bottom + b.top) / 2, cts[0].count(), 1.0 / i))
    return rows


out = []
for name, at in sorted(labels.items()):
    for t, x, y, nc, r in net_rows(name, at):
        out.append((name, x, y, t, nc, r))
if not out:
    die("sky130_fd_sc_hd__%s has no pin reaching a transistor gate" % short)
print("NET TYPE XC_UM YC_UM NCONT R_OHM")
for name, x, y, t, nc, r in sorted(out):
    print("%s %s %.4f %.4f %d %.2f" % (name, t, x * dbu, y * dbu, nc, r))
