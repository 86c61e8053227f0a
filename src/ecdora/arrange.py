"""Placement contexts for checks: the cell between kit taps, and a mirrored 2-row array."""
from __future__ import annotations

from functools import cache
from pathlib import Path

import gdstk

from .config import EcdoraError, kit_file, template


def _layer(key: str) -> tuple[int, int]:
    layer, datatype = template()["layers"][key]
    return layer, datatype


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


def _with_taps(cells: list, tap) -> list:
    """Kit taps at both row ends, and between two cells wherever the run between taps would be
    wider than twice the kit's latch-up distance (LU.2/LU.3: diffusion within 15 um of a tap), as
    a placer's tapcell step does. Cells up to 19 sites keep all three copies between the end taps;
    a wider cell (the kit's own fa_4, 22 sites, among them) gets a tap between its second and
    third copy instead of failing latch-up by the arrangement's making."""
    limit = 2 * template()["kit"]["latchup_um"]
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
