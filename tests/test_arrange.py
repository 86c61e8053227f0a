"""The abutment array: three abutting copies between end taps, and a tap between copies only where
the kit's latch-up distance needs one (the kit's own fa_4 fails latch-up without it); the abutment
beside every kit edge and every lab (issue 16) catches the faults it was made for."""
from __future__ import annotations

import gdstk

from ecdora import drc, layout
from ecdora.arrange import build_arrangements, kit_cell_gds
from ecdora.config import load_lab, template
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


def _damaged(tmp_path, key: str, boxes):
    """ec_maj3_dom_1's layout with rectangles of layer key added (a fault of issue 16): boxes(width)
    gives them, (x0, y0, x1, y1) each."""
    lab = load_lab("ec_maj3_dom_1")
    gds = layout.build(lab, tmp_path / "ok" / f"{lab.name}.gds")
    lib = gdstk.read_gds(str(gds), unit=1e-6)
    top = next(c for c in lib.cells if c.name == lab.name)
    width = layout.cell_width(gds, lab.name)
    lay, dt = template()["layers"][key]
    for x0, y0, x1, y1 in boxes(width):
        top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=lay, datatype=dt))
    out = tmp_path / "bad" / f"{lab.name}.gds"
    out.parent.mkdir()
    lib.write_gds(str(out))
    return lab, gds, out


def test_abutment_catches_an_npc_band_at_the_edge(tmp_path):
    """npc to both edges over the poly-contact rows (the band every lab had): npc.2 beside the kit
    cells whose npc stops short of their edge, in KLayout, and the edge rule without DRC; the lab as
    drawn is clean in both."""
    y0, y1 = template()["layout"]["npc"]
    lab, gds, bad = _damaged(tmp_path, "npc", lambda w: [(0.0, y0, 0.5, y1), (w - 0.5, y0, w, y1)])
    good = drc.check_abutment(gds, lab.name, tmp_path / "good")
    assert drc.abutment_clean(good), good
    r = drc.check_abutment(bad, lab.name, tmp_path / "abut")
    assert r["klayout_rules"].get("npc.2", 0) > 0 and any(e.startswith("npc") for e in r["edges"]), r


def test_abutment_catches_an_lvtn_edge_near_the_rail(tmp_path):
    """lvtn starting 0.055 um above the bottom edge (ec_or8_dfd_1's): lvtn.2 against the copy
    flipped about VGND, and the rail rule without DRC."""
    lab, _, bad = _damaged(tmp_path, "lvtn", lambda w: [(0.9, 0.055, 1.8, 0.6)])
    r = drc.check_abutment(bad, lab.name, tmp_path / "abut")
    assert r["klayout_rules"].get("lvtn.2", 0) > 0 and any(e.startswith("lvtn") for e in r["edges"]), r
