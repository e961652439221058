"""usage: guard_ring.py GDS RING [CELL]"""

import re
import sys
from pathlib import Path

import klayout.db as db

TAP = (65, 44)
LI = (67, 20)
MET1 = (68, 20)
LICON = (66, 44)
MCON = (67, 44)
VIA = (68, 44)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_LABEL = (70, 5)
# no point of the diffusion or the li may lie farther than this from a
# contact; a piece holds its contact within 0.45 um of every point of it
CONTACT_REACH_UM = 0.6
DEVICE_LAYERS = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "nwell": (64, 20), "capm": (89, 44)}
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


class RingError(Exception):
    pass


def region_of(layout, top, layer, cell=None):
    """Shapes of one layer under top, leaving out every placement of cell."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = top.begin_shapes_rec(index)
    if cell is not None:
        shapes.unselect_cells([cell.cell_index()])
    region = db.Region(shapes)
    region.min_coherence = True
    return region.merged()


def placed_region(layout, top, layer, cell):
    """Shapes of one layer in every placement of cell directly under top."""
    index = layout.find_layer(*layer)
    region = db.Region()
    if index is None:
        return region
    for instance in top.each_inst():
        if instance.cell_index == cell.cell_index():
            region += db.Region(cell.begin_shapes_rec(index)).transformed(instance.cplx_trans)
    return region.merged()


def one_loop(region, what):
    polygons = list(region.each())
    if not polygons:
        raise RingError(f"no {what} in the ring")
    if len(polygons) != 1:
        raise RingError(f"the {what} falls into {len(polygons)} pieces, not one loop")
    holes = polygons[0].holes()
    if holes != 1:
        raise RingError(f"the {what} has {holes} holes, not one")
    return polygons[0]


def port_of_ring(layout, top, cell, met1):
    """R must be labelled on met3 that reaches the met1 loop through via2 and via."""
    label = layout.find_layer(*MET3_LABEL)
    points = []
    if label is not None:
        points = [shape.text.trans.disp for shape in top.shapes(label).each()
                  if shape.is_text() and shape.text.string == "R"]
    if not points:
        raise RingError("no met3 label R")
    via = region_of(layout, top, VIA, cell) & met1
    via2 = region_of(layout, top, VIA2, cell) & via
    for polygon in region_of(layout, top, MET3, cell).each():
        if any(polygon.inside(point) for point in points):
            if not (db.Region(polygon) & via2).is_empty():
                return
    raise RingError("the met3 label R does not reach the met1 loop through via2 and via")


def check(gds, ring, cell_name=None):
    for argument in [ring] + ([cell_name] if cell_name is not None else []):
        if not NAME.match(argument):
            raise RingError(f"'{argument}' is not a cell name")
    path = Path(gds)
    if not path.is_file():
        raise RingError(f"no GDS at {gds}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingError(f"{gds} is not a readable GDS: {error}") from None
    top = layout.cell(ring)
    if top is None:
        raise RingError(f"no cell {ring} in {gds}")
    cell = None
    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RingError(f"no cell {cell_name} in {gds}")
        if cell.cell_index() not in set(top.each_child_cell()):
            raise RingError(f"{ring} does not place {cell_name}")

    diffusion = one_loop(region_of(layout, top, TAP, cell), "tap diffusion")
    li = region_of(layout, top, LI, cell)
    one_loop(li, "li")
    met1 = region_of(layout, top, MET1, cell)
    one_loop(met1, "met1")
    reach = int(round(CONTACT_REACH_UM / layout.dbu))
    for region, contacts, what in [(db.Region(diffusion), LICON, "tap diffusion"), (li, MCON, "li")]:
        far = region - region_of(layout, top, contacts, cell).sized(reach)
        if not far.is_empty():
            box = far.bbox()
            raise RingError(f"the {what} has no contact within {CONTACT_REACH_UM} um near "
                            f"{box.center().x * layout.dbu:.3f} {box.center().y * layout.dbu:.3f} um")
    port_of_ring(layout, top, cell, met1)
    if cell is None:
        return f"{ring}: tap diffusion, li and met1 each one closed loop"

    hole = db.Region(db.Polygon(list(diffusion.each_point_hole(0))))
    if all(placed_region(layout, top, layer, cell).is_empty() for layer in DEVICE_LAYERS.values()):
        raise RingError(f"{cell_name} has no device shapes to lie in the hole")
    for name, layer in DEVICE_LAYERS.items():
        outside = placed_region(layout, top, layer, cell) - hole
        if not outside.is_empty():
            box = outside.bbox()
            raise RingError(f"{cell_name} has {name} outside the hole, "
                            f"{box.left * layout.dbu:.3f} {box.bottom * layout.dbu:.3f} "
                            f"{box.right * layout.dbu:.3f} {box.top * layout.dbu:.3f} um")
    return f"{ring}: tap diffusion, li and met1 each one closed loop, {cell_name} inside the hole"


def main(arguments):
    if len(arguments) not in (2, 3):
        print("guard_ring: usage: guard_ring.py GDS RING [CELL]")
        return 2
    try:
        print(f"guard_ring: pass {check(*arguments)}")
    except RingError as error:
        print(f"guard_ring: fail {arguments[1]}: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
