# Every cut of a GDS that does not lie wholly inside both of the metals it joins.
# The kit's KLayout deck measures a cut's enclosure (V1.c ... TV2.c) from the cut's edges that
# lie inside the metal, so a cut with no metal at all under it is not measured there; a TopVia2
# with no TopMetal1 under it passes the deck (tests/faults/ap4_unlanded_via.patch).
# Run: CUT_GDS=build/gds/ap4.gds klayout -zz -r layout/cut_landing.py
# Prints one line a cut that is not landed, then 'cuts checked: N, not landed: M'.
import os

import klayout.db as db

# cut: (its layer, the layers below it, the layers above it), IHP SG13G2 GDS numbers
CUTS = {
    "Cont": ((6, 0), [(1, 0), (5, 0)], [(8, 0)]),  # on Activ or GatPoly, under Metal1
    "Via1": ((19, 0), [(8, 0)], [(10, 0)]),
    "Via2": ((29, 0), [(10, 0)], [(30, 0)]),
    "Via3": ((49, 0), [(30, 0)], [(50, 0)]),
    "Via4": ((66, 0), [(50, 0)], [(67, 0)]),
    "TopVia1": ((125, 0), [(67, 0)], [(126, 0)]),
    "Vmim": ((129, 0), [(36, 0)], [(126, 0)]),  # MIM top plate to TopMetal1
    "TopVia2": ((133, 0), [(126, 0)], [(134, 0)]),
}

layout = db.Layout()
layout.read(os.environ["CUT_GDS"])
top = layout.top_cell()


def region(layers):
    merged = db.Region()
    for number, datatype in layers:
        index = layout.find_layer(number, datatype)
        if index is not None:
            merged += db.Region(top.begin_shapes_rec(index))
    return merged.merged()


checked = 0
missed = 0
for name, (cut, below, above) in CUTS.items():
    cuts = region([cut])
    checked += cuts.count()
    for side, metal in (("below", region(below)), ("above", region(above))):
        for polygon in (cuts - metal).each():
            box = polygon.bbox().to_dtype(layout.dbu)
            centre = box.center()
            print(f"{name} at ({centre.x:.3f}, {centre.y:.3f}) is not wholly inside its metal {side}")
            missed += 1
print(f"cuts checked: {checked}, not landed: {missed}")
