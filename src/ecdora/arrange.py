"""Placement contexts for checks: the cell between kit taps, and a mirrored 2-row array."""
from __future__ import annotations

from functools import cache
from pathlib import Path

import gdstk

from .config import EcdoraError, kit_file, template
from .config import layer as _layer


def _read(path: Path) -> gdstk.Library:
    if not Path(path).is_file():
        raise EcdoraError(f"GDS file not found: {path}")
    try:
        return gdstk.read_gds(str(path), unit=1e-6)
    except OSError:
        raise EcdoraError(f"not a readable GDS file: {path}") from None


@cache
def _kit_library() -> gdstk.Library:
    """The kit standard-cell GDS, read once per process."""
    return _read(kit_file("gds"))


def _with_dependencies(lib: gdstk.Library, name: str, source: Path) -> dict[str, gdstk.Cell]:
    cells = {c.name: c for c in lib.cells}
    if name not in cells:
        raise EcdoraError(f"cell '{name}' is not in {source}")
    top = cells[name]
    return {c.name: c for c in [top, *top.dependencies(True)]}


def _standardc_box(cell: gdstk.Cell, source: Path) -> tuple[float, float, float]:
    """(x0, y0, width) of the cell's areaid.standardc extent; the height must be one row."""
    layer, datatype = _layer("areaid_sc")
    polys = cell.get_polygons(layer=layer, datatype=datatype)
    if not polys:
        raise EcdoraError(f"cell '{cell.name}' in {source} has no areaid.standardc ({layer}/{datatype}) shape")
    boxes = [p.bounding_box() for p in polys]
    x0, y0 = min(b[0][0] for b in boxes), min(b[0][1] for b in boxes)
    x1, y1 = max(b[1][0] for b in boxes), max(b[1][1] for b in boxes)
    height = template()["row"]["height_um"]
    if abs((y1 - y0) - height) > 1e-6:
        raise EcdoraError(f"cell '{cell.name}' areaid.standardc is {y1 - y0:.3f} um high, the row is {height} um")
    return x0, y0, x1 - x0


def _row(top: gdstk.Cell, cells: list[tuple[gdstk.Cell, tuple[float, float, float]]], y: float, mirror: bool):
    """Abut cells left to right from x=0; a mirrored row hangs below y (MX)."""
    x = 0.0
    for cell, (x0, y0, width) in cells:
        oy = y + y0 if mirror else y - y0
        top.add(gdstk.Reference(cell, (x - x0, oy), x_reflection=mirror))
        x += width


def _with_taps(cells: list, tap, limit: float | None = None) -> list:
    """Kit taps at both row ends, and between two cells wherever the run between taps would be
    wider than twice the kit's latch-up distance (LU.2/LU.3: diffusion within 15 um of a tap), as
    a placer's tapcell step does. Cells up to 19 sites keep all three copies between the end taps;
    a wider cell (the kit's own fa_4, 22 sites, among them) gets a tap between its second and
    third copy instead of failing latch-up by the arrangement's making."""
    limit = limit or 2 * template()["kit"]["latchup_um"]
    row, run = [tap], 0.0
    for item in cells:
        width = item[1][2]
        if run and run + width > limit:
            row.append(tap)
            run = 0.0
        row.append(item)
        run += width
    return row + [tap]


def build_arrangements(cell_gds: Path, cell: str, workdir: Path) -> dict[str, Path]:
    """Write <cell>_taps.gds (tap|cell|tap) and <cell>_array.gds (2 rows: tap inv cell*3 inv tap,
    with a tap between copies only where latch-up distance needs one)."""
    ours = _with_dependencies(_read(cell_gds), cell, cell_gds)
    kit = template()["kit"]
    kit_cells: dict[str, gdstk.Cell] = {}
    for name in (kit["tap"], kit["neighbour"]):
        kit_cells.update(_with_dependencies(_kit_library(), name, kit_file("gds")))
    clash = sorted(ours.keys() & kit_cells.keys())
    if clash:
        raise EcdoraError(f"cell names in {cell_gds} clash with kit cells: {', '.join(clash)}")
    dut = (ours[cell], _standardc_box(ours[cell], cell_gds))
    tap, inv = ((kit_cells[n], _standardc_box(kit_cells[n], kit_file("gds"))) for n in (kit["tap"], kit["neighbour"]))
    height = template()["row"]["height_um"]

    workdir.mkdir(parents=True, exist_ok=True)
    out = {}
    taps = gdstk.Cell(f"{cell}_taps")
    _row(taps, [tap, dut, tap], 0.0, False)
    array = gdstk.Cell(f"{cell}_array")
    row = _with_taps([inv, dut, dut, dut, inv], tap)
    _row(array, row, 0.0, False)
    _row(array, row, 2 * height, True)
    for key, top in (("taps", taps), ("array", array)):
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        lib.add(top, *top.dependencies(True))
        path = workdir / f"{top.name}.gds"
        lib.write_gds(str(path))
        out[key] = path
    return out


def kit_cell_gds(name: str, workdir: Path) -> Path:
    """Write one kit cell (with its dependencies) from $PDK_ROOT into workdir/<name>.gds."""
    cells = _with_dependencies(_kit_library(), name, kit_file("gds"))
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(*cells.values())
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / f"{name}.gds"
    lib.write_gds(str(path))
    return path


# ---- abutment with every kit edge and every lab ---------------------------------------------------

def _edge_band(cell: gdstk.Cell, box: tuple[float, float, float], side: str) -> tuple:
    """What cell draws on the [edges] profile layers within profile_um of one edge (left, right,
    bottom, top), in that edge's own coordinates, merged per layer: cells with equal bands
    present the same edge to a neighbour."""
    x0, y0, width = box
    height, depth = template()["row"]["height_um"], template()["edges"]["profile_um"]
    x1, y1 = x0 + width, y0 + height
    band = {"left": (x0, y0 - 1, x0 + depth, y1 + 1), "right": (x1 - depth, y0 - 1, x1, y1 + 1),
            "bottom": (x0 - 1, y0, x1 + 1, y0 + depth), "top": (x0 - 1, y1 - depth, x1 + 1, y1)}[side]
    rect = gdstk.rectangle(band[:2], band[2:])
    out = []
    for key in template()["edges"]["profile_layers"]:
        layer, datatype = _layer(key)
        merged = gdstk.boolean(cell.get_polygons(layer=layer, datatype=datatype), [], "or")
        for p in gdstk.boolean(merged, rect, "and"):
            (a0, b0), (a1, b1) = p.bounding_box()
            rel = {"left": (a0 - x0, b0 - y0, a1 - x0, b1 - y0), "right": (x1 - a1, b0 - y0, x1 - a0, b1 - y0),
                   "bottom": (a0 - x0, b0 - y0, a1 - x0, b1 - y0), "top": (a0 - x0, y1 - b1, a1 - x0, y1 - b0)}[side]
            out.append((key, len(p.points), *(round(v, 3) for v in rel)))
    return tuple(sorted(out))


@cache
def kit_edge_neighbours() -> tuple[str, ...]:
    """Kit cells that between them show every distinct left and every distinct right edge of the
    kit's one-row cells (grouped by _edge_band), chosen greedily, the smallest first."""
    kit = _kit_library()
    prefix = template()["kit"]["library"] + "__"
    height = template()["row"]["height_um"]
    profiles = {}
    for c in kit.cells:
        if not c.name.startswith(prefix):
            continue
        layer, datatype = _layer("areaid_sc")
        boxes = [p.bounding_box() for p in c.get_polygons(layer=layer, datatype=datatype)]
        if len(boxes) != 1 or abs(boxes[0][1][1] - boxes[0][0][1] - height) > 1e-6:
            continue                     # not a one-row cell (the spare-cell macro)
        box = _standardc_box(c, kit_file("gds"))
        profiles[c.name] = (box[2], {("left", _edge_band(c, box, "left")), ("right", _edge_band(c, box, "right"))})
    todo = set().union(*(p for _, p in profiles.values()))
    chosen = []
    while todo:
        name = max(sorted(profiles), key=lambda n: (len(profiles[n][1] & todo), -profiles[n][0]))
        chosen.append(name)
        todo -= profiles[name][1]
    return tuple(chosen)


def _site_shifts(cell: gdstk.Cell, box: tuple[float, float, float]) -> list[int]:
    """Site offsets at which a copy of the cell above or below (sharing a rail) puts a change of
    its edge band over a change of this one's: the differences, modulo the width, between the
    x positions (in whole sites) where the bottom or top edge band begins or ends; 0 always."""
    site = template()["row"]["site_um"]
    sites = round(box[2] / site)
    changes = {0}
    for side in ("bottom", "top"):
        for item in _edge_band(cell, box, side):
            changes |= {int(x // site) for x in (item[2], item[4]) if 0 < x < box[2]}
    return sorted({(a - b) % sites for a in changes for b in changes})


def _fill(sites: int) -> list:
    """Kit fill cells (fill_8, fill_4, fill_2, fill_1) making up sites sites, for a shifted copy."""
    out = []
    for size in (8, 4, 2, 1):
        name = f"{template()['edges']['fill']}{size}"
        cell = _with_dependencies(_kit_library(), name, kit_file("gds"))[name]
        out += [(cell, _standardc_box(cell, kit_file("gds")))] * (sites // size)
        sites %= size
    return out


def build_abutment(cell_gds: Path, cell: str, workdir: Path, labs: dict[str, Path]) -> Path:
    """<cell>_abut.gds, the cell as a placer may surround it, a tap at least every latch-up
    distance: row 0, the cell between the kit cells of kit_edge_neighbours() (every kit edge on
    both its sides); row 1, flipped about the shared VPWR rail, and row -1, flipped about the
    shared VGND rail: the cell beside every other lab of labs (both sides), over row 0's kit cells
    and copies; then, in all three rows, pairs of copies that stand each _site_shifts offset apart
    across the shared rails."""
    ours = _with_dependencies(_read(cell_gds), cell, cell_gds)
    kit = template()["kit"]
    kit_cells: dict[str, gdstk.Cell] = {}
    for name in (kit["tap"], *kit_edge_neighbours()):
        kit_cells.update(_with_dependencies(_kit_library(), name, kit_file("gds")))
    others: dict[str, gdstk.Cell] = {}
    for name, path in labs.items():
        if name != cell:
            others.update(_with_dependencies(_read(path), name, path))
    clash = sorted((ours.keys() & kit_cells.keys()) | (ours.keys() & others.keys()) | (kit_cells.keys() & others.keys()))
    if clash:
        raise EcdoraError(f"cell names clash in the abutment arrangement: {', '.join(clash)}")
    box = _standardc_box(ours[cell], cell_gds)
    dut = (ours[cell], box)
    tap = (kit_cells[kit["tap"]], _standardc_box(kit_cells[kit["tap"]], kit_file("gds")))
    kit_row = [dut]
    for name in kit_edge_neighbours():
        kit_row += [(kit_cells[name], _standardc_box(kit_cells[name], kit_file("gds"))), dut]
    lab_row = [dut]
    for name in sorted(labs):
        if name != cell:
            lab_row += [(others[name], _standardc_box(others[name], labs[name])), dut]
    pitch = template()["kit"]["latchup_um"]       # a tap at least every latch-up distance, as a placer's tapcell step
    site = template()["row"]["site_um"]

    def width(row):
        return sum(w for _, (_, _, w) in row)

    def padded(rows):
        """Rows filled at their ends to the widest one."""
        return [r + _fill(round((max(map(width, rows)) - width(r)) / site)) for r in rows]
    # fill before the taps go in, so a long fill gets its taps as a placer's would; then the few
    # sites the taps made unequal
    rows = padded([_with_taps(r, tap, pitch)[:-1] for r in padded([kit_row, lab_row])])
    rows = padded([r + [tap] for r in rows])
    # the copy sharing a rail, shifted: row 0 holds tap, cell, cell, tap and the flipped rows
    # tap, fill(s), cell, fill(w - s), tap, so that copy stands s sites right of the first and
    # w - s left of the second
    below, above = list(rows[1]), list(rows[1])
    row0 = rows[0]
    sites = round(box[2] / site)
    for s in _site_shifts(ours[cell], box):
        row0 += [tap, dut, dut, tap]
        for r in (below, above):
            r += [tap, *_fill(s), dut, *_fill(sites - s), tap]
    height = template()["row"]["height_um"]
    top = gdstk.Cell(f"{cell}_abut")
    _row(top, row0, 0.0, False)
    _row(top, above, 2 * height, True)
    _row(top, below, 0.0, True)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(top, *top.dependencies(True))
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / f"{top.name}.gds"
    lib.write_gds(str(path))
    return path
