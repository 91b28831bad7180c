# kitgds.py -- what tests/sasb_gds.py and tests/rnet_gds.py share: one sky130_fd_sc_hd cell
# of the kit's GDS ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds),
# read with KLayout's module, and its layers as merged regions. Bad input is one line on
# stderr starting with the script's name, and exit 1.
import os
import re
import sys

import klayout.db as db


def die(prog, msg):
    print(prog + ": " + msg, file=sys.stderr)
    sys.exit(1)


def cell_from_argv(prog):
    """The cell named by the one argument: (layout, cell, short name); dies on bad input."""
    if len(sys.argv) != 2 or not re.fullmatch(r"[A-Za-z0-9_]+", sys.argv[1]):
        die(prog, "usage: %s.py CELL (a short cell name such as lpflow_isobufsrc_1)" % prog)
    short = sys.argv[1].removeprefix("sky130_fd_sc_hd__")
    pdk = os.environ.get("PDK_ROOT", "")
    if not pdk:
        die(prog, "PDK_ROOT is not set")
    gds = os.path.join(pdk, "sky130A", "libs.ref", "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds")
    if not os.path.isfile(gds):
        die(prog, "no GDS file " + gds)
    ly = db.Layout()
    ly.read(gds)
    cell = ly.cell("sky130_fd_sc_hd__" + short)
    if cell is None:
        die(prog, "no cell sky130_fd_sc_hd__%s in %s" % (short, gds))
    return ly, cell, short


def layer(ly, cell, l, d):
    """Flattened, merged region of GDS layer l/d in the cell (empty if the layout lacks it)."""
    li = ly.find_layer(l, d)
    if li is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(li)).merged()
