"""The abutment array: three abutting copies between end taps, and a tap between copies only where
the kit's latch-up distance needs one (the kit's own fa_4 fails latch-up without it)."""
from __future__ import annotations

import gdstk

from ecdora.arrange import build_arrangements, kit_cell_gds
from ecdora.config import template
from ecdora.drc import magic_drc

KIT = template()["kit"]


def _row_cells(gds, top):
    cell = next(c for c in gdstk.read_gds(str(gds)).cells if c.name == top)
    row = sorted((r for r in cell.references if r.origin[1] == 0), key=lambda r: r.origin[0])
    return [r.cell_name for r in row]


def test_narrow_cell_keeps_three_abutting_copies(tmp_path):
    name = "sky130_fd_sc_hd__fa_1"
    arr = build_arrangements(kit_cell_gds(name, tmp_path), name, tmp_path)["array"]
    assert _row_cells(arr, arr.stem) == [KIT["tap"], KIT["neighbour"], name, name, name, KIT["neighbour"], KIT["tap"]]


def test_wide_cell_gets_a_tap_between_copies_and_passes_latchup(tmp_path):
    name = "sky130_fd_sc_hd__fa_4"   # 22 sites: three copies between end taps break LU.2/LU.3
    arr = build_arrangements(kit_cell_gds(name, tmp_path), name, tmp_path)["array"]
    assert _row_cells(arr, arr.stem) == [KIT["tap"], KIT["neighbour"], name, name, KIT["tap"], name,
                                         KIT["neighbour"], KIT["tap"]]
    assert magic_drc(arr, arr.stem, tmp_path / "drc")["errors"] == 0
