"""Small SG13G2 layouts for the rule tests, written as GDS at test time."""
import klayout.db as db

# GDS layers from the kit's layers_def.drc, kept apart from the script's own table
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
IND = (27, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1, y1, x2, y2))]


def n_plus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


# A transistor-like pair that meets LU.b, placed away from the shapes under test so that every
# layout can be judged on LU.b (2 um from its tie).
DEVICE = tie(-100, -100, -99, -99) + n_plus(-98, -100, -97, -99)


def write_gds(path, shapes, dbu=0.001, cell="lewsc_case", child=None):
    """Write shapes [(layer, (x1, y1, x2, y2)), ...] in um; child is (shapes, (dx, dy))."""
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell(cell)

    def draw(target, items):
        for layer, box in items:
            target.shapes(layout.layer(*layer)).insert(db.DBox(*box))

    draw(top, shapes)
    if child:
        child_shapes, offset = child
        sub = layout.create_cell(cell + "_child")
        draw(sub, child_shapes)
        top.insert(db.DCellInstArray(sub.cell_index(), db.DTrans(db.DVector(*offset))))
    layout.write(str(path))
    return path
