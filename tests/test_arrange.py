"""The abutment array: three abutting copies between end taps, and a tap between copies only where
the kit's latch-up distance needs one (the kit's own fa_4 fails latch-up without it); the abutment
floor beside every kit edge group and every lab, as a placer makes it, and the faults it catches."""
from __future__ import annotations

import math
import re
from pathlib import Path

import gdstk
import pytest

from ecdora import arrange, drc, edges, layout
from ecdora.arrange import build_arrangements, kit_cell_gds
from ecdora.config import kit_file, load_lab, template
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


def _references(gds: Path, top: str) -> list[tuple]:
    """(lowest row, left x, right x, cell name, mirrored about y) of every placed cell's
    areaid.standardc, sorted."""
    cell = next(c for c in gdstk.read_gds(str(gds)).cells if c.name == top)
    height, out = template()["row"]["height_um"], []
    lay, dt = template()["layers"]["areaid_sc"]
    for r in cell.references:
        boxes = [p.bounding_box() for p in r.get_polygons(layer=lay, datatype=dt)]
        x0, y0 = min(b[0][0] for b in boxes), min(b[0][1] for b in boxes)
        x1 = max(b[1][0] for b in boxes)
        out.append((round(y0 / height), round(x0, 3), round(x1, 3), r.cell.name, abs(r.rotation - math.pi) < 1e-6))
    return sorted(out)


@pytest.fixture(scope="module")
def maj3(tmp_path_factory):
    """ec_maj3_dom_1's reference layout and its floor beside the kit alone (no other lab)."""
    lab = load_lab("ec_maj3_dom_1")
    folder = tmp_path_factory.mktemp("maj3")
    gds = layout.build(lab, folder / f"{lab.name}.gds")
    return lab, gds, arrange.build_abutment(gds, lab.name, folder / "floor", {lab.name: gds})


def test_floor_puts_the_cell_on_both_sides_of_every_kit_group(maj3):
    """Every kit cell of kit_edge_groups stands in the floor upright and mirrored, with a copy of
    the lab abutting it on the left and on the right, in one row (two-row cells: in each of their
    rows); taps sit at the platform's checkerboard sites and close every row."""
    lab, _, floor = maj3
    refs = _references(floor["gds"], floor["gds"].stem)
    groups = arrange.kit_edge_groups()
    assert floor["kit_cells"] == list(groups) and "sky130_fd_sc_hd__o32ai_2" not in groups
    two_row = [n for n in groups if "lsbuf" in n]
    assert two_row and len(groups) > 10
    for name in groups:
        for mirrored in (False, True):
            copies = [r for r in refs if r[3] == name and r[4] == mirrored]
            assert copies, (name, mirrored)
            for row in ({2, 3} if name in two_row else {0}):
                for side, mine, theirs in (("left", 1, 2), ("right", 2, 1)):
                    assert any(o[0] == row and abs(o[theirs] - c[mine]) < 1e-3 and o[3] == lab.name
                               for c in copies for o in refs), (name, mirrored, row, side)
    site, distance = template()["row"]["site_um"], template()["kit"]["tap_distance_um"]
    taps = [r for r in refs if r[3] == template()["kit"]["tap"]]
    ends = {row: max(r[2] for r in refs if r[0] == row) for row in {r[0] for r in refs}}
    for row, end in ends.items():
        expect = {round(round(((row % 2) * distance + 2 * distance * j) / site) * site, 3)
                  for j in range(100) if ((row % 2) * distance + 2 * distance * j) < end - 1}
        got = {r[1] for r in taps if r[0] == row}
        assert expect <= got, (row, sorted(expect - got))
        assert any(abs(r[2] - end) < 1e-3 for r in taps if r[0] == row), row


def test_floor_tap_distance_is_the_platforms():
    """[kit] tap_distance_um is the sky130hd platform's tapcell -distance, read from $FLOW_HOME."""
    from ecdora.config import flow_home
    text = (flow_home() / "platforms" / "sky130hd" / "tapcell.tcl").read_text()
    assert float(re.search(r"-distance\s+([0-9.]+)", text).group(1)) == template()["kit"]["tap_distance_um"]


def test_floor_records_pairs_no_gap_holds_apart(tmp_path):
    """Two labs too wide together for the gap between taps are recorded apart, not abutted through
    a tap: ec_manch4_1 and ec_xor3_ddom_1 (a placer cannot abut them either)."""
    names = ("ec_manch4_1", "ec_xor3_ddom_1")
    gds = {n: layout.build(load_lab(n), tmp_path / f"{n}.gds") for n in names}
    sites = sum(round(layout.cell_width(g, n) / template()["row"]["site_um"]) for n, g in gds.items())
    gap = round(2 * template()["kit"]["tap_distance_um"] / template()["row"]["site_um"]) - 1
    assert sites > gap
    floor = arrange.build_abutment(gds[names[0]], names[0], tmp_path / "floor", gds)
    assert " | ".join(sorted(names)) in floor["apart"]


def _damaged(tmp_path, key: str, boxes):
    """ec_maj3_dom_1's layout with rectangles of layer key added: boxes(width) gives them, (x0, y0,
    x1, y1) each."""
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


def test_abutment_catches_an_npc_band_at_the_edge(maj3, tmp_path):
    """npc to both edges over the poly-contact rows: npc.2 beside the kit cells whose npc stops
    short of their edge, in KLayout, and the edge rule without DRC; the lab as drawn is clean."""
    lab, gds, _ = maj3
    good = drc.check_abutment(gds, lab.name, tmp_path / "good", labs={})
    assert drc.abutment_clean(good), good
    y0, y1 = template()["layout"]["npc"]
    _, _, bad = _damaged(tmp_path, "npc", lambda w: [(0.0, y0, 0.5, y1), (w - 0.5, y0, w, y1)])
    r = drc.check_abutment(bad, lab.name, tmp_path / "abut", labs={})
    assert r["klayout_rules"].get("npc.2", 0) > 0 and any("npc.2" in e for e in r["edges"]), r


def test_abutment_catches_an_lvtn_edge_near_the_rail(tmp_path):
    """lvtn starting 0.055 um above the bottom edge: lvtn.2 against the copy flipped about VGND,
    and the rail rule without DRC."""
    lab, _, bad = _damaged(tmp_path, "lvtn", lambda w: [(0.9, 0.055, 1.8, 0.6)])
    r = drc.check_abutment(bad, lab.name, tmp_path / "abut", labs={})
    assert r["klayout_rules"].get("lvtn.2", 0) > 0 and any("lvtn.2" in e for e in r["edges"]), r


def test_abutment_catches_o32ai_2_beside_the_bare_npc_spacing(maj3, tmp_path, monkeypatch):
    """With npc kept only npc.2 (0.27 um) from the edges, as the template had it, the edge groups
    take in sky130_fd_sc_hd__o32ai_2, whose npc reaches 0.005 um past its right edge, and KLayout
    finds npc.2 beside it; the same lab as the template draws it now is clean beside it
    (test_abutment_catches_an_npc_band_at_the_edge)."""
    lab = maj3[0]
    rule = template()["edges"]["side"]["npc.2"]
    monkeypatch.setitem(rule, "setback", rule["spacing"])
    gds = layout.build(lab, tmp_path / f"{lab.name}.gds")
    assert edges.check(gds, lab.name) == []
    r = drc.check_abutment(gds, lab.name, tmp_path / "abut", labs={})
    assert "sky130_fd_sc_hd__o32ai_2" in r["kit_cells"]
    assert r["klayout_rules"].get("npc.2", 0) > 0, r


def planted_kit(tmp_path: Path, cell: str, key: str, box) -> Path:
    """A copy of the kit GDS in which cell also draws a rectangle of layer key: box(x0, y0, x1, y1)
    of the cell's areaid frame gives it."""
    lib = gdstk.read_gds(str(kit_file("gds")), unit=1e-6)
    target = next(c for c in lib.cells if c.name == cell)
    x0, y0, width, rows = edges.frame(target)
    lay, dt = template()["layers"][key]
    a, b = box(x0, y0, x0 + width, y0 + rows * template()["row"]["height_um"])
    target.add(gdstk.rectangle(a, b, layer=lay, datatype=dt))
    out = tmp_path / "kit" / "sky130_fd_sc_hd.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    return out


def test_abutment_catches_a_kit_overhang_past_the_margin(maj3, tmp_path):
    """A kit cell whose npc reaches 1 nm further past its edge than any kit cell does (0.006 um):
    the edge groups take it in and KLayout finds npc.2 beside it."""
    lab, gds, _ = maj3
    kit = planted_kit(tmp_path, "sky130_fd_sc_hd__inv_1", "npc",
                      lambda x0, y0, x1, y1: ((x1 - 0.5, y0 + 0.975), (x1 + 0.006, y0 + 1.345)))
    r = drc.check_abutment(gds, lab.name, tmp_path / "abut", labs={}, kit_gds=kit)
    assert "sky130_fd_sc_hd__inv_1" in r["kit_cells"]
    assert r["klayout_rules"].get("npc.2", 0) > 0, r
