"""A cell's edges against the template's edge rules (tech/template.toml [edges]), read from its GDS
without a DRC run, and the margin of each rule over the kit's own shapes: how far the kit's cells
draw past, or short of, their cell edges, measured from the kit GDS. The abutment arrangement
(arrange.build_abutment) then proves the edges in Magic and KLayout beside the kit's cells and
every lab."""
from __future__ import annotations

from functools import cache
from pathlib import Path

import gdstk

from .config import EcdoraError, kit_file, template
from .config import layer as _layer

EPS = 5e-4
EDGES = ("side", "top", "bottom")


def rules(edge: str) -> dict[str, dict]:
    """{rule name: {layer, setback, spacing, against}} of one [edges] table (side, top, bottom)."""
    return {name: {"against": [r["layer"]], **r} for name, r in template()["edges"][edge].items()}


def setback(layer: str, edge: str = "side") -> float:
    """The distance our shapes of layer keep from an edge: the largest setback of its rules there."""
    return max((r["setback"] for r in rules(edge).values() if r["layer"] == layer), default=0.0)


def windows() -> dict[str, float]:
    """How far inside its edge a neighbour's shape of each layer can still meet one of ours: spacing
    - setback of every side rule (negative: only shapes reaching that far past the edge), and the
    [edges] window of the layers drawn up to the edge."""
    out = dict(template()["edges"]["window"])
    for r in rules("side").values():
        for key in r["against"]:
            out[key] = max(out.get(key, -1e9), r["spacing"] - r["setback"])
    return out


def frame(cell: gdstk.Cell, source: Path | str = "") -> tuple[float, float, float, int]:
    """(x0, y0, width, rows) of the cell's areaid.standardc extent, a whole number of rows high."""
    layer, datatype = _layer("areaid_sc")
    boxes = [p.bounding_box() for p in cell.get_polygons(layer=layer, datatype=datatype)]
    if not boxes:
        raise EcdoraError(f"cell '{cell.name}' in {source} has no areaid.standardc ({layer}/{datatype}) shape")
    x0, y0 = min(b[0][0] for b in boxes), min(b[0][1] for b in boxes)
    x1, y1 = max(b[1][0] for b in boxes), max(b[1][1] for b in boxes)
    height = template()["row"]["height_um"]
    rows = round((y1 - y0) / height)
    if rows < 1 or abs(y1 - y0 - rows * height) > 1e-6:
        raise EcdoraError(f"cell '{cell.name}' areaid.standardc is {y1 - y0:.3f} um high, not a whole number "
                          f"of {height} um rows")
    return x0, y0, x1 - x0, rows


def read_cell(gds: Path, cell: str) -> gdstk.Cell:
    """Cell cell of a GDS file, its subcells flattened into it on reading its shapes."""
    top = next((c for c in gdstk.read_gds(str(gds), unit=1e-6).cells if c.name == cell), None)
    if top is None:
        raise EcdoraError(f"cell '{cell}' is not in {gds}")
    return top


def merged(cell: gdstk.Cell, key: str) -> list[gdstk.Polygon]:
    """The cell's shapes of template layer key, merged."""
    layer, datatype = _layer(key)
    return gdstk.boolean(cell.get_polygons(layer=layer, datatype=datatype), [], "or")


def shapes(cell: gdstk.Cell, key: str, box: tuple) -> list[gdstk.Polygon]:
    """The cell's shapes of layer key, merged, less the full-width rails along every row boundary
    (for the layers of [edges] rail_layers)."""
    merged_ = merged(cell, key)
    if key not in template()["edges"]["rail_layers"] or not merged_:
        return merged_
    x0, y0, width, rows = box
    row = template()["row"]
    half = {"met1": row["rail_width_um"], "li1": template()["layout"]["li_rail"]}[key] / 2
    h = row["height_um"]
    rails = [gdstk.rectangle((x0 - 1, y0 + k * h - half), (x0 + width + 1, y0 + k * h + half)) for k in range(rows + 1)]
    return gdstk.boolean(merged_, rails, "not")


def reaches(cell: gdstk.Cell, key: str, box: tuple) -> dict[str, float]:
    """How far the cell's shapes of key reach past each edge (negative: stop short of it), from
    their vertices, the rails left out; {} when it draws none."""
    x0, y0, width, rows = box
    x1, y1 = x0 + width, y0 + rows * template()["row"]["height_um"]
    out: dict[str, float] = {}
    for p in shapes(cell, key, box):
        xs, ys = p.points[:, 0], p.points[:, 1]
        for edge, r in (("left", x0 - xs.min()), ("right", xs.max() - x1),
                        ("bottom", y0 - ys.min()), ("top", ys.max() - y1)):
            out[edge] = max(out.get(edge, -1e9), float(r))
    return out


def check(gds: Path, cell: str) -> list[str]:
    """Every place where cell breaks an [edges] rule, one line each (empty: the edges hold)."""
    top = read_cell(gds, cell)
    box = frame(top, gds)
    x0, y0, width, rows = box
    x1, y1 = x0 + width, y0 + rows * template()["row"]["height_um"]
    problems = []
    for name, r in rules("side").items():
        for p in shapes(top, r["layer"], box):
            xs, ys = p.points[:, 0], p.points[:, 1]
            for side, gap in (("left", xs.min() - x0), ("right", x1 - xs.max())):
                if gap < r["setback"] - EPS:
                    problems.append(f"{r['layer']} {gap:.3f} um from the {side} edge (y {ys.min():.3f} to "
                                    f"{ys.max():.3f}); {name} needs {r['setback']} um")
    for edge in ("top", "bottom"):
        for name, r in rules(edge).items():
            d = r["setback"]
            band = (gdstk.rectangle((x0, y1 - d), (x1, y1)) if edge == "top"
                    else gdstk.rectangle((x0, y0), (x1, y0 + d)))
            cover = gdstk.boolean(shapes(top, r["layer"], box), band, "and")
            if cover and abs(sum(p.area() for p in cover) - band.area()) > EPS ** 2:
                xs = [x for p in cover for x in p.points[:, 0]]
                problems.append(f"{r['layer']} within {d} um of the {edge} edge over x {min(xs):.3f} to "
                                f"{max(xs):.3f} only: {name}: it must cover that band across the whole width "
                                f"(a copy flipped about the rail meets its ends at some site offset) or keep "
                                f"{d} um from the edge")
    return problems


@cache
def kit_reaches(kit_gds: Path) -> dict[tuple[str, str], tuple[float, str]]:
    """{(layer, edge): (reach, cell)}: the farthest any standard cell of the kit GDS draws layer past
    (or the least it keeps short of) its left or right ('side'), top or bottom edge, and where."""
    lib = gdstk.read_gds(str(kit_gds), unit=1e-6)
    keys = {k for e in EDGES for r in rules(e).values() for k in r["against"]}
    out: dict[tuple[str, str], tuple[float, str]] = {}
    layer, datatype = _layer("areaid_sc")
    for cell in lib.cells:
        if not cell.get_polygons(layer=layer, datatype=datatype, depth=0):
            continue
        box = frame(cell, kit_gds)
        for key in keys:
            r = reaches(cell, key, box)
            for edge, sides in (("side", ("left", "right")), ("top", ("top",)), ("bottom", ("bottom",))):
                for s in sides:
                    if s in r and r[s] > out.get((key, edge), (-1e9, ""))[0]:
                        out[(key, edge)] = (round(r[s], 4), f"{cell.name} ({s})")
    return out


def margins(kit_gds: Path | None = None) -> list[dict]:
    """Each [edges] rule with the setback the kit asks of it: spacing + the farthest reach of the
    kit's shapes of its against layers, and spacing / 2 against our own cells of the same layer."""
    kit_gds = Path(kit_gds or kit_file("gds"))
    reach = kit_reaches(kit_gds)
    out = []
    for edge in EDGES:
        for name, r in rules(edge).items():
            needs = []
            for key in r["against"]:
                if (key, edge) in reach:
                    far, where = reach[(key, edge)]
                    needs.append((r["spacing"] + far, f"{key} of {where}, {far:+.3f} um past its edge"))
            if r["layer"] in r["against"]:
                needs.append((r["spacing"] / 2, "our own cells"))
            required, reason = max(needs, key=lambda n: n[0])
            out.append({"edge": edge, "rule": name, "layer": r["layer"], "setback": r["setback"],
                        "required": round(required, 4), "because": reason})
    return out


def margin_problems(kit_gds: Path | None = None) -> list[str]:
    """The [edges] rules whose setback is short of what the kit asks (empty: every margin holds)."""
    return [f"{m['edge']} {m['rule']}: setback {m['setback']} um, the kit asks {m['required']} um ({m['because']})"
            for m in margins(kit_gds) if m["setback"] < m["required"] - EPS]
