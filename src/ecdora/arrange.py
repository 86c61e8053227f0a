"""Placement contexts for checks: the cell between kit taps, a mirrored 2-row array, and the
abutment floor beside every kit edge and every lab."""
from __future__ import annotations

import math
from collections import defaultdict
from dataclasses import dataclass
from functools import cache
from pathlib import Path

import gdstk

from . import edges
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
def _library(path: Path) -> gdstk.Library:
    return _read(path)


def _kit_library(kit_gds: Path | None = None) -> gdstk.Library:
    """The kit standard-cell GDS (or a copy of it), read once per process."""
    return _library(Path(kit_gds or kit_file("gds")))


def _with_dependencies(lib: gdstk.Library, name: str, source: Path) -> dict[str, gdstk.Cell]:
    cells = {c.name: c for c in lib.cells}
    if name not in cells:
        raise EcdoraError(f"cell '{name}' is not in {source}")
    top = cells[name]
    return {c.name: c for c in [top, *top.dependencies(True)]}


def _standardc_box(cell: gdstk.Cell, source: Path) -> tuple[float, float, float]:
    """(x0, y0, width) of the cell's areaid.standardc extent; the height must be one row."""
    x0, y0, width, rows = edges.frame(cell, source)
    if rows != 1:
        raise EcdoraError(f"cell '{cell.name}' areaid.standardc is {rows} rows high, the row is "
                          f"{template()['row']['height_um']} um")
    return x0, y0, width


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


# ---- beside every kit edge and every lab ----------------------------------------------------------

def _edge_profile(cell: gdstk.Cell, box: tuple, side: str, windows: dict[str, float]) -> tuple:
    """What cell draws on each layer of windows within that distance inside its left or right edge,
    and everything past the edge, merged per layer, in the edge's own coordinates (depth, height):
    two cells with equal profiles present the same edge to a neighbour that keeps the [edges]
    setbacks. Shapes are taken as drawn, overhangs included."""
    x0, y0, width, rows = box
    x1, far = x0 + width, 5.0
    y1 = y0 + rows * template()["row"]["height_um"] + far
    out = []
    for key, depth in sorted(windows.items()):
        clip = (gdstk.rectangle((x0 - far, y0 - far), (x0 + depth, y1)) if side == "left"
                else gdstk.rectangle((x1 - depth, y0 - far), (x1 + far, y1)))
        for p in gdstk.boolean(edges.merged(cell, key), clip, "and"):
            out.append((key, tuple(sorted((round(x - x0 if side == "left" else x1 - x, 3), round(y - y0, 3))
                                          for x, y in p.points))))
    return rows, tuple(sorted(out))


def kit_edge_groups(kit_gds: Path | None = None) -> tuple[str, ...]:
    """Kit cells (every cell with an areaid.standardc, one or two rows high) that between them show
    every distinct left and right edge profile of the kit (_edge_profile over edges.windows()),
    chosen greedily: the cell showing most profiles not yet shown, the narrowest first."""
    return _edge_groups(Path(kit_gds or kit_file("gds")), tuple(sorted(edges.windows().items())))


@cache
def _edge_groups(kit_gds: Path, windows: tuple) -> tuple[str, ...]:
    lib = _kit_library(kit_gds)
    layer, datatype = _layer("areaid_sc")
    return _covering({c.name: (c, kit_gds) for c in lib.cells if c.get_polygons(layer=layer, datatype=datatype, depth=0)},
                     dict(windows))


def _covering(cells: dict[str, tuple[gdstk.Cell, Path]], windows: dict[str, float]) -> tuple[str, ...]:
    """Cells that between them show every distinct left and right edge profile of cells ({name:
    (cell, source)}), chosen greedily: the cell showing most profiles not yet shown, the narrowest
    first."""
    profiles, widths = {}, {}
    for name, (c, source) in cells.items():
        box = edges.frame(c, source)
        profiles[name] = {_edge_profile(c, box, side, windows) for side in ("left", "right")}
        widths[name] = box[2]
    todo = set().union(*profiles.values()) if profiles else set()
    chosen = []
    while todo:
        name = max(sorted(profiles), key=lambda n: (len(profiles[n] & todo), -widths[n]))
        chosen.append(name)
        todo -= profiles[name]
    return tuple(chosen)


def lab_edge_groups(labs: dict[str, Path]) -> tuple[str, ...]:
    """Labs ({name: GDS}) that between them show every distinct left and right edge profile of the
    labs, read by the same rule as the kit's edge groups (_edge_profile over edges.windows(),
    overhangs included): the labs a floor needs beside its cell."""
    return _covering({n: (_with_dependencies(_read(p), n, p)[n], p) for n, p in sorted(labs.items())},
                     edges.windows())


@dataclass(frozen=True)
class _Item:
    """A cell to place: its areaid frame (x0, y0, width um) in whole sites and rows."""
    cell: gdstk.Cell
    x0: float
    y0: float
    sites: int
    rows: int

    @classmethod
    def of(cls, cell: gdstk.Cell, source) -> "_Item":
        x0, y0, width, rows = edges.frame(cell, source)
        sites = round(width / template()["row"]["site_um"])
        if abs(sites * template()["row"]["site_um"] - width) > 1e-6:
            raise EcdoraError(f"cell '{cell.name}' in {source} is {width:.3f} um wide, not a whole number of sites")
        return cls(cell, x0, y0, sites, rows)


class _Floor:
    """Rows as a placer makes them: row k at y = k * height, N for even k and FS for odd k; the kit
    tap at fixed sites in a checkerboard ([kit] tap_distance_um, as the platform's tapcell step);
    cells placed around the taps; kit fill cells in every gap and a tap closing every row."""

    def __init__(self, tap: _Item, fills: list[_Item]):
        t = template()
        self.site, self.height = t["row"]["site_um"], t["row"]["height_um"]
        self.distance = t["kit"]["tap_distance_um"]
        self.tap, self.fills = tap, sorted(fills, key=lambda f: -f.sites)
        self.used: dict[int, list[tuple[int, int]]] = defaultdict(list)
        self.placed: list[tuple[_Item, int, int, bool]] = []
        self.notes: dict[int, str] = {}      # index in placed -> what the placement is for
        self.apart: set[str] = set()

    def tap_sites(self, row: int, x0: int, x1: int) -> list[int]:
        """Sites in [x0, x1) where row's taps begin."""
        offset, pitch = (row % 2) * self.distance, 2 * self.distance
        j = max(0, math.floor((x0 * self.site - offset) / pitch) - 1)
        out = []
        while True:
            s = round((offset + j * pitch) / self.site)
            if s >= x1:
                return out
            if s >= x0:
                out.append(s)
            j += 1

    def free(self, row: int, x: int, sites: int) -> bool:
        if x < 0 or self.tap_sites(row, x - self.tap.sites + 1, x + sites):
            return False
        return not any(a < x + sites and x < b for a, b in self.used[row])

    def fits(self, item: _Item, row: int, x: int) -> bool:
        return all(self.free(r, x, item.sites) for r in range(row, row + item.rows))

    def put(self, item: _Item, row: int, x: int, mirrored: bool = False, tap: bool = False) -> int:
        """Place item with its lowest row at row and its left edge at site x; the site after it."""
        if not tap and not self.fits(item, row, x):
            raise EcdoraError(f"{item.cell.name} does not fit at row {row}, site {x}")
        for r in range(row, row + item.rows):
            self.used[r].append((x, x + item.sites))
        self.placed.append((item, row, x, mirrored))
        return x + item.sites

    def first_fit(self, parts: list[tuple[_Item, int, int]], x: int) -> int | None:
        """The first site from x at which every part (item, row, offset in sites) fits, or None when
        none does within four tap periods (the parts are wider than any gap between taps)."""
        period = 4 * round(2 * self.distance / self.site)
        for start in range(x, x + period):
            if all(self.fits(item, row, start + off) for item, row, off in parts):
                return start
        return None

    def beside(self, dut: _Item, neighbours: list[tuple[_Item, bool]], row: int, x: int = 0) -> int:
        """dut abutting both sides of each neighbour (item, mirrored) along row from site x (a
        two-row neighbour from the even row at or below), as dut, neighbour, dut, the last dut shared
        with the next neighbour where it fits. Where taps leave no gap for all three, the two sides
        are placed apart (the right one after the others), so that a neighbour only ever abuts dut;
        a pair no gap holds is recorded in self.apart. The site after the last."""
        later, shared = [], False
        for n, mirrored in neighbours:
            base = row - row % 2 if n.rows == 2 else row
            if shared and self.fits(n, base, x) and self.fits(dut, row, x + n.sites):
                x = self.put(dut, row, self.put(n, base, x, mirrored))
                continue
            start = self.first_fit([(dut, row, 0), (n, base, dut.sites), (dut, row, dut.sites + n.sites)], x)
            if start is not None:
                x = self.put(dut, row, self.put(n, base, self.put(dut, row, start), mirrored))
                shared = True
                continue
            start = self.first_fit([(dut, row, 0), (n, base, dut.sites)], x)
            if start is None:
                self.apart.add(" | ".join(sorted((dut.cell.name, n.cell.name))))
                continue
            x = self.put(n, base, self.put(dut, row, start), mirrored)
            later.append((n, base, mirrored))
            shared = False
        for n, base, mirrored in later:
            start = self.first_fit([(n, base, 0), (dut, row, n.sites)], x)
            x = self.put(dut, row, self.put(n, base, start, mirrored))
        return x

    def copies_over(self, dut: _Item, row: int, end: int) -> None:
        """Copies of dut along row from its last cell until row 0's cells up to site end are all
        covered (each copy where the taps leave it room)."""
        x = max((b for _, b in self.used.get(row, [])), default=0)
        while x < end:
            start = self.first_fit([(dut, row, 0)], x)
            if start is None:
                return
            x = self.put(dut, row, start)

    def cell(self, name: str) -> gdstk.Cell:
        """The floor as one GDS cell: every row closed by a tap at its own last cell (a row does
        not run on as fill to the longest one), its taps at their sites, fill in the gaps."""
        rows = sorted(r for r, spans in self.used.items() if spans)
        for r in rows:
            end = max(b for _, b in self.used[r])
            for s in self.tap_sites(r, 0, end + 1):
                self.put(self.tap, r, s, tap=True)
            if not self.tap_sites(r, end, end + 1):
                self.put(self.tap, r, end, tap=True)
            taken = sorted(self.used[r])
            x = 0
            for a, b in taken + [(end, end)]:
                while x < a:
                    fill = next(f for f in self.fills if f.sites <= a - x)
                    x = self.put(fill, r, x)
                x = max(x, b)
        top = gdstk.Cell(name)
        for item, row, x, mirrored in self.placed:
            left, y = x * self.site, row * self.height
            upright = row % 2 == 0
            width = item.sites * self.site
            ox = left + width + item.x0 if mirrored else left - item.x0
            oy = y - item.y0 if upright else y + item.rows * self.height + item.y0
            rotation = math.pi if mirrored else 0.0
            top.add(gdstk.Reference(item.cell, (ox, oy), rotation=rotation, x_reflection=mirrored != (not upright)))
        return top


def _site_shifts(item: _Item) -> list[int]:
    """Offsets (sites, either sign) at which a copy flipped about a shared rail puts a change of its
    top or bottom band over a change of this one's: differences of the sites where a shape of a
    window or top/bottom rule layer begins or ends within 0.5 um of the top or bottom edge; 0 always."""
    site, height = template()["row"]["site_um"], template()["row"]["height_um"]
    keys = set(edges.windows()) | {r["layer"] for e in ("top", "bottom") for r in edges.rules(e).values()}
    changes = {0, item.sites}
    top = item.y0 + item.rows * height
    for key in sorted(keys):
        for p in edges.merged(item.cell, key):
            for x, y in p.points:
                if min(abs(y - item.y0), abs(y - top)) < 0.5:
                    s = (x - item.x0) / site
                    if 0 < s < item.sites:
                        changes |= {math.floor(s), math.ceil(s)}
    return sorted({a - b for a in changes for b in changes if abs(a - b) < item.sites})


def _chunks(units: list, length, limit: float) -> list[list]:
    """units cut into runs whose length(unit) adds up to at most limit (at least one unit each)."""
    out, run, total = [], [], 0.0
    for u in units:
        if run and total + length(u) > limit:
            out.append(run)
            run, total = [], 0.0
        run.append(u)
        total += length(u)
    return out + ([run] if run else [])


def build_abutment(cell_gds: Path, cell: str, workdir: Path, labs: dict[str, Path],
                   kit_gds: Path | None = None) -> dict:
    """<cell>_abut.gds: the cell as a placer may surround it, as short floors (<cell>_abut_<k>) one
    under the other ([edges] floor_segment_um long at most: Magic's time grows faster than a floor's
    length). Floors of the kit: row 0 (N) the cell beside one kit cell of every edge group
    (kit_edge_groups), each upright and mirrored, with a copy of the cell on both sides; rows 1 and
    -1 (FS, sharing VPWR and VGND with row 0) copies of the cell over all of row 0, so that every
    kit cell has the flipped lab over and under it. Floors of the labs: in rows 1 and -1 the cell
    beside one other lab of every edge profile among labs (lab_edge_groups), upright and mirrored,
    with copies of the cell under them in row 0. Floors of the two-row kit cells with the cell
    beside them in the lower row, then in the upper row; then a copy over a copy, across both
    rails, at every offset of _site_shifts. Kit taps as the placer's tapcell puts them, kit
    fill in the gaps. Returns {"gds": the file, "kit_cells": the kit cells beside it, "lab_cells":
    the labs beside it, "apart": what no gap between taps holds, which a placer cannot make (two
    cells side by side, a copy over a copy), "placed": every cell placed as {"cell", "floor",
    "box": (x0, y0, x1, y1) um in the top cell, "note": what a copy of the cell is for, or ""}}."""
    ours = _with_dependencies(_read(cell_gds), cell, cell_gds)
    kit_path = Path(kit_gds or kit_file("gds"))
    kit_lib = _kit_library(kit_path)
    groups = kit_edge_groups(kit_gds)
    fill_names = [f"{template()['edges']['fill']}{n}" for n in (8, 4, 2, 1)]
    kit_cells: dict[str, gdstk.Cell] = {}
    for name in (template()["kit"]["tap"], *fill_names, *groups):
        kit_cells.update(_with_dependencies(kit_lib, name, kit_path))
    others_gds = {n: p for n, p in labs.items() if n != cell}
    lab_groups = lab_edge_groups(others_gds)
    others: dict[str, gdstk.Cell] = {}
    for name in lab_groups:
        others.update(_with_dependencies(_read(others_gds[name]), name, others_gds[name]))
    clash = sorted((ours.keys() & kit_cells.keys()) | (ours.keys() & others.keys()) | (kit_cells.keys() & others.keys()))
    if clash:
        raise EcdoraError(f"cell names clash in the abutment arrangement: {', '.join(clash)}")
    dut = _Item.of(ours[cell], cell_gds)
    if dut.rows != 1:
        raise EcdoraError(f"cell '{cell}' is {dut.rows} rows high; a lab is one row")
    kit = {n: _Item.of(kit_cells[n], kit_path) for n in groups}
    tap = _Item.of(kit_cells[template()["kit"]["tap"]], kit_path)
    fills = [_Item.of(kit_cells[n], kit_path) for n in fill_names]
    site, height = template()["row"]["site_um"], template()["row"]["height_um"]
    limit = template()["edges"]["floor_segment_um"] / site

    def both_ways(cells: list[_Item]) -> list[tuple[_Item, bool]]:
        return [(c, False) for c in cells] + [(c, True) for c in cells]
    one_row = both_ways([kit[n] for n in groups if kit[n].rows == 1])
    two_row = both_ways([kit[n] for n in groups if kit[n].rows == 2])
    lab_row = both_ways([_Item.of(others[n], others_gds[n]) for n in lab_groups])
    floors, apart = [], set()

    def alone(rows: tuple[int, ...]):
        """A neighbour's length in sites on a floor of its own (taps and gaps included), beside the
        cell in each of rows, one after the other."""
        def length(unit) -> int:
            trial, x = _Floor(tap, fills), 0
            for row in rows:
                x = trial.beside(dut, [unit], row, x)
            return x
        return length
    for chunk in _chunks(one_row, alone((0,)), limit):
        floor = _Floor(tap, fills)
        end = floor.beside(dut, chunk, 0)
        for row in (1, -1):
            floor.copies_over(dut, row, end)
        floors.append(floor)
    for chunk in _chunks(lab_row, alone((1,)), limit):
        floor = _Floor(tap, fills)
        end = max(floor.beside(dut, chunk, 1), floor.beside(dut, chunk, -1))
        floor.copies_over(dut, 0, end)
        floors.append(floor)
    for chunk in _chunks(two_row, alone((2, 3)), limit):
        floor = _Floor(tap, fills)
        floor.beside(dut, chunk, 3, floor.beside(dut, chunk, 2))
        floors.append(floor)
    for chunk in _chunks(_site_shifts(dut), lambda shift: dut.sites + abs(shift), limit):
        floor, x = _Floor(tap, fills), 0
        for shift in chunk:
            lo = min(0, shift)
            start = floor.first_fit([(dut, 0, -lo), (dut, 1, shift - lo), (dut, -1, shift - lo)], x)
            if start is None:
                floor.apart.add(f"{cell} over {cell}, {shift} sites along")
                continue
            # the next shift starts past all three copies: no copy stands over another shift's
            x = max(floor.put(dut, 0, start - lo), floor.put(dut, 1, start - lo + shift),
                    floor.put(dut, -1, start - lo + shift))
            for k in range(len(floor.placed) - 3, len(floor.placed)):
                floor.notes[k] = f"a copy over a copy, {shift} sites along"
        floors.append(floor)
    top, placed = gdstk.Cell(f"{cell}_abut"), []
    pitch = FLOOR_PITCH_ROWS * height
    for k, floor in enumerate(floors):
        apart |= floor.apart
        if not any(floor.used.values()):
            continue
        sub = floor.cell(f"{cell}_abut_{k}")
        top.add(gdstk.Reference(sub, (0.0, -k * pitch)))
        for i, (item, row, x, _) in enumerate(floor.placed):
            placed.append({"cell": item.cell.name, "floor": sub.name, "note": floor.notes.get(i, ""),
                           "box": (round(x * site, 3), round(row * height - k * pitch, 3),
                                   round((x + item.sites) * site, 3), round((row + item.rows) * height - k * pitch, 3))})
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(top, *top.dependencies(True))
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / f"{top.name}.gds"
    lib.write_gds(str(path))
    return {"gds": path, "kit_cells": list(groups), "lab_cells": list(lab_groups), "apart": sorted(apart),
            "placed": placed}


FLOOR_PITCH_ROWS = 8   # floors one under the other, rows -1 to 3 of each, three empty rows between


def neighbours(placed: list[dict], box: tuple, cell: str, near: float = 0.5) -> tuple[str, str]:
    """(floor, whom a DRC error at box stands beside) in the top cell of build_abutment: "beside"
    the cells other than cell whose frame comes within near um of box (an error between two cells
    lies at their common edge, a neighbour's overhang may stand inside cell's frame), or else what
    the copies of cell there are placed for ("a copy over a copy, n sites along"), or "beside copies
    of cell"."""
    x0, y0, x1, y1 = box
    hits = [p for p in placed if p["box"][0] - near <= x1 and x0 <= p["box"][2] + near
            and p["box"][1] - near <= y1 and y0 <= p["box"][3] + near]
    others = sorted({p["cell"] for p in hits if p["cell"] != cell})
    notes = sorted({p["note"] for p in hits if p["cell"] == cell and p["note"]})
    where = (f"beside {', '.join(others)}" if others else "; ".join(notes) if notes else f"beside copies of {cell}")
    return (hits[0]["floor"] if hits else "outside every floor"), where
