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
    """(floor, lowest row in it, left x, right x, cell name, mirrored about y) of every cell placed on
    each floor of the abutment top cell, from its areaid.standardc, sorted."""
    cell = next(c for c in gdstk.read_gds(str(gds)).cells if c.name == top)
    height, out = template()["row"]["height_um"], []
    lay, dt = template()["layers"]["areaid_sc"]
    for floor in cell.references:
        for r in floor.cell.references:
            boxes = [p.bounding_box() for p in r.get_polygons(layer=lay, datatype=dt)]
            x0, y0 = min(b[0][0] for b in boxes), min(b[0][1] for b in boxes)
            x1 = max(b[1][0] for b in boxes)
            out.append((floor.cell.name, round(y0 / height), round(x0, 3), round(x1, 3), r.cell.name,
                        abs(r.rotation - math.pi) < 1e-6))
    return sorted(out)


@pytest.fixture(scope="module")
def maj3(tmp_path_factory):
    """ec_maj3_dom_1's reference layout and its floor beside the kit alone (no other lab)."""
    lab = load_lab("ec_maj3_dom_1")
    folder = tmp_path_factory.mktemp("maj3")
    gds = layout.build(lab, folder / f"{lab.name}.gds")
    return lab, gds, arrange.build_abutment(gds, lab.name, folder / "floor", {lab.name: gds})


def test_floor_puts_the_cell_on_both_sides_of_every_kit_group(maj3):
    """Every kit cell of kit_edge_groups stands in a floor upright and mirrored, with a copy of the
    lab abutting it on the left and on the right, in one row (two-row cells: in each of their
    rows); a one-row kit cell has a flipped copy of the lab over it (row 1) and under it (row -1);
    no floor is longer than [edges] floor_segment_um by more than one neighbour with its taps; taps
    sit at the platform's checkerboard sites and close every row of every floor."""
    lab, _, floor = maj3
    refs = _references(floor["gds"], floor["gds"].stem)
    groups = arrange.kit_edge_groups()
    assert floor["kit_cells"] == list(groups) and "sky130_fd_sc_hd__o32ai_2" not in groups
    two_row = [n for n in groups if "lsbuf" in n]
    assert two_row and len(groups) > 10
    for name in groups:
        for mirrored in (False, True):
            copies = [r for r in refs if r[4] == name and r[5] == mirrored]
            assert copies, (name, mirrored)
            for row in ({2, 3} if name in two_row else {0}):
                for side, mine, theirs in (("left", 2, 3), ("right", 3, 2)):
                    assert any(o[0] == c[0] and o[1] == row and abs(o[theirs] - c[mine]) < 1e-3 and o[4] == lab.name
                               for c in copies for o in refs), (name, mirrored, row, side)
            if name not in two_row:      # (a fill cell of a group also fills gaps: one copy of it will do)
                for row in (1, -1):
                    assert any(o[0] == c[0] and c[1] == 0 and o[1] == row and o[4] == lab.name and o[2] < c[3] and c[2] < o[3]
                               for o in refs for c in copies), (name, mirrored, row)
    site, distance = template()["row"]["site_um"], template()["kit"]["tap_distance_um"]
    taps = [r for r in refs if r[4] == template()["kit"]["tap"]]
    widest = max(r[3] - r[2] for r in refs if r[4] in groups)
    for f in {r[0] for r in refs}:
        ends = {row: max(r[3] for r in refs if r[:2] == (f, row)) for row in {r[1] for r in refs if r[0] == f}}
        assert max(ends.values()) < template()["edges"]["floor_segment_um"] + 2 * widest + 4 * distance, (f, ends)
        for row, end in ends.items():
            expect = {round(round(((row % 2) * distance + 2 * distance * j) / site) * site, 3)
                      for j in range(100) if ((row % 2) * distance + 2 * distance * j) < end - 1}
            got = {r[2] for r in taps if r[:2] == (f, row)}
            assert expect <= got, (f, row, sorted(expect - got))
            assert any(abs(r[3] - end) < 1e-3 for r in taps if r[:2] == (f, row)), (f, row)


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
    assert any(f.startswith("klayout npc.2 beside sky130_fd_sc_hd__o32ai_2 (") for f in r["findings"]), r["findings"]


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
    assert any(f.startswith("klayout npc.2 beside sky130_fd_sc_hd__inv_1 (") for f in r["findings"]), r["findings"]


def test_floor_labs_cover_every_lab_profile(tmp_path):
    """The labs beside a floor's cell show every distinct edge profile of the labs, read by the kit
    groups' rule: fewer than the labs, and a lab whose edge is drawn anew (npc 0.1 um past its left
    edge) becomes one of them."""
    from ecdora.config import lab_names
    names = [n for n in lab_names() if n != "ec_maj3_dom_1"]
    gds = {n: layout.build(load_lab(n), tmp_path / f"{n}.gds") for n in names}
    groups = arrange.lab_edge_groups(gds)
    assert 0 < len(groups) < len(names)
    windows = edges.windows()
    profiles = {n: {arrange._edge_profile(c, edges.frame(c), side, windows) for side in ("left", "right")}
                for n in names for c in [edges.read_cell(gds[n], n)]}
    assert set().union(*(profiles[n] for n in groups)) == set().union(*profiles.values())
    planted = _planted_lab(tmp_path / "planted", "ec_xor2_gdi_1")
    others = [n for n in groups if n != "ec_xor2_gdi_1"][:1]
    assert "ec_xor2_gdi_1" in arrange.lab_edge_groups({**{n: gds[n] for n in others}, "ec_xor2_gdi_1": planted})


def _planted_lab(folder: Path, name: str) -> Path:
    """The lab's layout with npc drawn from 0.1 um past its left edge over its npc band."""
    gds = layout.build(load_lab(name), folder / "ok" / f"{name}.gds")
    lib = gdstk.read_gds(str(gds), unit=1e-6)
    top = next(c for c in lib.cells if c.name == name)
    y0, y1 = template()["layout"]["npc"]
    top.add(gdstk.rectangle((-0.1, y0), (0.5, y1), *template()["layers"]["npc"]))
    out = folder / f"{name}.gds"
    lib.write_gds(str(out))
    return out


def test_abutment_catches_a_new_lab_edge_beside_another_lab(maj3, tmp_path):
    """ec_xor2_gdi_1 with npc 0.1 um past its left edge is clean beside nothing else in the floor
    but ec_maj3_dom_1's npc band, 0.275 um inside its edge: KLayout's npc.2 there, named beside
    ec_xor2_gdi_1 in a floor of the labs; ec_maj3_dom_1's own edges stay clean."""
    lab, gds, _ = maj3
    planted = _planted_lab(tmp_path / "planted", "ec_xor2_gdi_1")
    r = drc.check_abutment(gds, lab.name, tmp_path / "abut", labs={"ec_xor2_gdi_1": planted})
    assert r["edges"] == [] and r["lab_cells"] == ["ec_xor2_gdi_1"]
    assert r["klayout_rules"].get("npc.2", 0) > 0, r
    assert any(f.startswith("klayout npc.2 beside ec_xor2_gdi_1 (") for f in r["findings"]), r["findings"]
    assert all("beside ec_xor2_gdi_1" in f for f in r["findings"]), r["findings"]


def test_abutment_catches_a_copy_over_a_copy_at_one_offset(tmp_path):
    """ec_maj3_dom_1 with a 0.4 um square of lvtn at its bottom edge (x = 1.0): a copy flipped about
    VGND one site along (either way) leaves 0.06 um between the two squares (lvtn.2 asks 0.38);
    aligned they overlap, two or more sites along they stand 0.52 um or more apart. Among the copies
    over copies KLayout finds lvtn.2 at that one offset only, and the finding names it; the edge
    rule finds the square without DRC. (The square is also too near the cell's own transistors,
    lvtn.3a/b, which Magic reports wherever the cell stands.)"""
    lab = load_lab("ec_maj3_dom_1")
    gds = layout.build(lab, tmp_path / "ok" / f"{lab.name}.gds")
    lib = gdstk.read_gds(str(gds), unit=1e-6)
    top = next(c for c in lib.cells if c.name == lab.name)
    top.add(gdstk.rectangle((1.0, 0.0), (1.4, 0.4), *template()["layers"]["lvtn"]))
    bad = tmp_path / "bad" / f"{lab.name}.gds"
    bad.parent.mkdir()
    lib.write_gds(str(bad))
    r = drc.check_abutment(bad, lab.name, tmp_path / "abut", labs={})
    assert any("lvtn.2" in e for e in r["edges"]), r["edges"]
    offsets = {m.group(1) for f in r["findings"] if f.startswith("klayout lvtn.2 ")
               and (m := re.search(r"a copy over a copy, (-?\d+) sites along", f))}
    assert offsets == {"1", "-1"}, r["findings"]


def test_floor_chunks_hold_the_segment_exactly():
    """Neighbours fill a floor up to floor_segment_um and no further: a run that adds up to the
    limit stays one floor, the same run against a limit a hair shorter is cut; a neighbour longer
    than the limit stands on a floor of its own."""
    units = [3, 3, 4]
    assert arrange._chunks(units, lambda u: u, 6.0) == [[3, 3], [4]]
    assert arrange._chunks(units, lambda u: u, 5.99) == [[3], [3], [4]]
    assert arrange._chunks(units, lambda u: u, 10.0) == [[3, 3, 4]]
    assert arrange._chunks([9, 1], lambda u: u, 5.0) == [[9], [1]]


def test_findings_name_the_neighbour_within_half_a_micron():
    """An error box 0.5 um from a neighbour's frame names it, 0.51 um away it does not (the
    cell's own copies then, or what they were placed for); outside every floor is said so."""
    placed = [{"cell": "ec_x_1", "floor": "f_0", "note": "", "box": (0.0, 0.0, 4.6, 2.72)},
              {"cell": "kit_n", "floor": "f_0", "note": "", "box": (4.6, 0.0, 6.0, 2.72)},
              {"cell": "ec_x_1", "floor": "f_1", "note": "a copy over a copy, 2 sites along",
               "box": (0.0, -21.76, 4.6, -19.04)}]
    assert arrange.neighbours(placed, (4.0, 1.0, 4.1, 1.1), "ec_x_1") == ("f_0", "beside kit_n")
    assert arrange.neighbours(placed, (4.0, 1.0, 4.09, 1.1), "ec_x_1") == ("f_0", "beside copies of ec_x_1")
    assert arrange.neighbours(placed, (6.5, 1.0, 6.6, 1.1), "ec_x_1") == ("f_0", "beside kit_n")
    assert arrange.neighbours(placed, (6.51, 1.0, 6.6, 1.1), "ec_x_1") == ("outside every floor", "beside copies of ec_x_1")
    assert arrange.neighbours(placed, (1.0, -20.0, 1.1, -19.9), "ec_x_1") == ("f_1", "a copy over a copy, 2 sites along")


def _bare(name: str, sites: int, extra=None) -> gdstk.Cell:
    """A cell of its areaid frame alone, sites wide (extra: one more rectangle of a layer)."""
    cell = gdstk.Cell(name)
    width = sites * template()["row"]["site_um"]
    cell.add(gdstk.rectangle((0, 0), (width, template()["row"]["height_um"]), *template()["layers"]["areaid_sc"]))
    if extra:
        key, box = extra
        cell.add(gdstk.rectangle(box[:2], box[2:], *template()["layers"][key]))
    return cell


@pytest.mark.parametrize("order", ["narrow first", "wide first"])
def test_edge_groups_keep_the_narrowest_of_equal_edges(order):
    """Of two cells with equal edges the narrower shows them, whichever comes first; a cell with an
    edge of its own (nwell at its left edge) is chosen beside it."""
    narrow, wide = ("b_narrow", _bare("b_narrow", 2)), ("a_wide", _bare("a_wide", 3))
    cells = dict([narrow, wide] if order == "narrow first" else [wide, narrow])
    windows = edges.windows()
    assert arrange._covering({n: (c, "") for n, c in cells.items()}, windows) == ("b_narrow",)
    other = _bare("c_other", 4, ("nwell", (-0.19, 1.3, 1.0, 2.9)))
    assert set(arrange._covering({**{n: (c, "") for n, c in cells.items()}, "c_other": (other, "")}, windows)) \
        == {"b_narrow", "c_other"}
