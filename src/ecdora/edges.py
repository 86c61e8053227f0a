"""A cell's edges against the template's edge rules (tech/template.toml [edges]), read from its
GDS without a DRC run: what may come near the left and right edges, and how a vt implant meets
the top and bottom edges. The abutment arrangement (arrange.build_abutment) then proves it in
Magic and KLayout beside every kit edge and every lab."""
from __future__ import annotations

from pathlib import Path

import gdstk

from .config import EcdoraError, template
from .config import layer as _layer

EPS = 5e-4


def check(gds: Path, cell: str) -> list[str]:
    """Every place where cell breaks an [edges] rule, one line each (empty: the edges hold)."""
    lib = gdstk.read_gds(str(gds), unit=1e-6)
    top = next((c for c in lib.cells if c.name == cell), None)
    if top is None:
        raise EcdoraError(f"cell '{cell}' is not in {gds}")
    area = top.get_polygons(layer=_layer("areaid_sc")[0], datatype=_layer("areaid_sc")[1])
    if not area:
        raise EcdoraError(f"cell '{cell}' has no areaid.standardc shape")
    (x0, y0), (x1, y1) = area[0].bounding_box()
    rules = template()["edges"]
    problems = []
    for key, d in rules["side_setback"].items():
        layer, datatype = _layer(key)
        shapes = gdstk.boolean(top.get_polygons(layer=layer, datatype=datatype), [], "or")
        for p in shapes:
            (a0, b0), (a1, b1) = p.bounding_box()
            if key in rules["rail_layers"] and a0 <= x0 + EPS and a1 >= x1 - EPS:
                continue                                    # a rail across the width
            for side, gap in (("left", a0 - x0), ("right", x1 - a1)):
                if gap < d - EPS:
                    problems.append(f"{key} {gap:.3f} um from the {side} edge (y {b0:.3f} to {b1:.3f}); "
                                    f"the rule is {d} um")
    for key, d in rules["rail_gap"].items():
        layer, datatype = _layer(key)
        shapes = gdstk.boolean(top.get_polygons(layer=layer, datatype=datatype), [], "or")
        for p in shapes:
            (a0, b0), (a1, b1) = p.bounding_box()
            for side, gap in (("bottom", b0 - y0), ("top", y1 - b1)):
                if gap >= d - EPS:
                    continue
                if gap > EPS:
                    problems.append(f"{key} {gap:.3f} um from the {side} edge (x {a0:.3f} to {a1:.3f}); "
                                    f"it must reach the edge across the whole width or keep {d} um from it")
                elif not (a0 <= x0 + EPS and a1 >= x1 - EPS):
                    problems.append(f"{key} reaches the {side} edge over x {a0:.3f} to {a1:.3f} only: a "
                                    "copy flipped about that rail meets its ends at some site offset")
    return problems
