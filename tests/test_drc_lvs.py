"""DRC and LVS on the kit's fa_1 and on damaged copies of it made here."""
from __future__ import annotations

import gdstk
import pytest

import ecdora.config as config
from ecdora.arrange import build_arrangements
from ecdora.config import EcdoraError, kit_file
from ecdora.drc import check_drc, klayout_drc, magic_drc
from ecdora.extract import extract_lvs
from ecdora.lvs import kit_reference, lvs

FA = "sky130_fd_sc_hd__fa_1"
MET1, LICON, DIFF = (68, 20), (66, 44), (65, 20)


def _fa1() -> gdstk.Cell:
    return next(c for c in gdstk.read_gds(str(kit_file("gds"))).cells if c.name == FA).copy(FA)


def _write(cell: gdstk.Cell, path):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell)
    lib.write_gds(str(path))
    return path


def _shapes(cell, layer):
    return [p for p in cell.polygons if (p.layer, p.datatype) == layer]


@pytest.fixture(scope="module")
def fa1_gds(tmp_path_factory):
    return _write(_fa1(), tmp_path_factory.mktemp("fa1") / "fa_1.gds")


@pytest.fixture(scope="module")
def fa1_reference(tmp_path_factory):
    return kit_reference(kit_file("spice"), FA, tmp_path_factory.mktemp("ref") / "fa_1.spice")


def _met1_too_close(cell: gdstk.Cell) -> gdstk.Polygon:
    """A met1 box 0.10 um under the VPWR rail (met1.2 asks 0.14), clear of all other met1."""
    met1 = cell.get_polygons(layer=MET1[0], datatype=MET1[1])  # the rails are paths
    rail = max(met1, key=lambda p: p.bounding_box()[1][1])
    (x0, y0), (x1, _) = rail.bounding_box()
    xm = (x0 + x1) / 2
    box = gdstk.rectangle((xm - 0.2, y0 - 0.5), (xm + 0.2, y0 - 0.10), *MET1)
    assert not gdstk.boolean(gdstk.offset(box, 0.14), [p for p in met1 if p is not rail], "and")
    return box


def test_fa1_clean_in_both_arrangements(fa1_gds, tmp_path):
    result = check_drc(fa1_gds, FA, tmp_path)
    counts = {k: {t: r[t]["errors"] for t in r} for k, r in result["arrangements"].items()}
    assert counts == {"taps": {"magic": 0, "klayout": 0}, "array": {"magic": 0, "klayout": 0}}
    assert result["total"] == 0


def test_fa1_alone_shows_tap_rules_in_magic(fa1_gds, tmp_path):
    rules = " ".join(rule for rule, _ in magic_drc(fa1_gds, FA, tmp_path)["items"])
    assert "nwell.4" in rules and "LU.2" in rules and "LU.3" in rules


def test_met1_spacing_inside_subcell_is_counted(tmp_path):
    cell = _fa1()
    cell.add(_met1_too_close(cell))
    gds = build_arrangements(_write(cell, tmp_path / "bad.gds"), FA, tmp_path)["taps"]
    magic = magic_drc(gds, gds.stem, tmp_path / "magic")
    klayout = klayout_drc(gds, gds.stem, tmp_path / "klayout")
    assert any("met1.2" in rule for rule, _ in magic["items"])
    assert klayout["rules"].get("m1.2", 0) > 0


def test_lvs_fa1_matches_kit_spice_and_cdl(fa1_gds, fa1_reference, tmp_path):
    spice = extract_lvs(fa1_gds, FA, tmp_path)
    assert lvs(spice, FA, fa1_reference, tmp_path / "spice") == {"match": True, "summary": "match"}
    kit_cdl = config.pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl"
    cdl = kit_reference(kit_cdl, FA, tmp_path / "fa_1.cdl")
    assert lvs(spice, FA, cdl, tmp_path / "cdl")["match"]


def test_lvs_only_contact_of_a_node_removed(fa1_reference, tmp_path):
    cell = _fa1()
    # the lone licon on the diffusion at x 2.38..2.55, y 0.275..0.445 (an n-side source/drain)
    target = [p for p in _shapes(cell, LICON) if abs(p.bounding_box()[0][0] - 2.38) < 1e-3
              and abs(p.bounding_box()[0][1] - 0.275) < 1e-3]
    assert len(target) == 1
    assert any(all(gdstk.inside(target[0].points, d)) for d in _shapes(cell, DIFF))
    cell.remove(*target)
    spice = extract_lvs(_write(cell, tmp_path / "open.gds"), FA, tmp_path)
    result = lvs(spice, FA, fa1_reference, tmp_path)
    assert not result["match"]
    assert "nets: layout 22, reference 21" in result["summary"]


def test_lvs_property_mismatch_is_no_match(fa1_gds, fa1_reference, tmp_path):
    ref = tmp_path / "w.spice"
    ref.write_text(fa1_reference.read_text().replace("w=1e+06u", "w=900000u"))
    result = lvs(extract_lvs(fa1_gds, FA, tmp_path), FA, ref, tmp_path)
    assert not result["match"] and "2 devices with W or L beyond the kit's tolerance" in result["summary"], result


def test_wrong_magicrc_fails_loudly(fa1_gds, tmp_path, monkeypatch):
    rc = tmp_path / "empty.magicrc"
    rc.write_text("\n")
    data = {**config.template(), "kit": {**config.template()["kit"], "magicrc": str(rc)}}
    monkeypatch.setattr(config, "template", lambda: data)
    with pytest.raises(EcdoraError, match="technology"):
        magic_drc(fa1_gds, FA, tmp_path)


def test_cell_without_areaid_is_refused(tmp_path):
    cell = _fa1()
    cell.filter([(81, 4)])
    with pytest.raises(EcdoraError, match="areaid"):
        build_arrangements(_write(cell, tmp_path / "noarea.gds"), FA, tmp_path)


def test_non_gds_and_missing_cell_are_refused(fa1_gds, tmp_path):
    text = tmp_path / "fa_1.gds"
    text.write_text("not a layout\n")
    with pytest.raises(EcdoraError, match="GDS"):
        build_arrangements(text, FA, tmp_path)
    with pytest.raises(EcdoraError, match="not in"):
        build_arrangements(fa1_gds, "sky130_fd_sc_hd__fa_2", tmp_path)


def test_klayout_wrong_top_cell_fails(fa1_gds, tmp_path):
    with pytest.raises(EcdoraError):
        klayout_drc(fa1_gds, "no_such_cell", tmp_path)


def test_npc_licon_finds_a_poly_licon_outside_npc(tmp_path):
    """licon.15 on ec_mux2_gdi_1: its reference encloses every poly licon by npc; the same with the
    npc cut back to 1 grid step short of the enclosure around its first poly licon is named, and
    at the enclosure it is not (neither Magic, which makes its own npc, nor the KLayout deck checks
    this rule)."""
    from ecdora import layout
    from ecdora.config import load_lab, template
    from ecdora.drc import npc_licon
    lab = load_lab("ec_mux2_gdi_1")
    gds = layout.build(lab, tmp_path / f"{lab.name}.gds")
    assert npc_licon(gds, lab.name) == []
    enclosure = template()["rules"]["licon.15"]
    for short, found in ((0.0, False), (0.005, True)):
        lib = gdstk.read_gds(str(gds), unit=1e-6)
        top = next(c for c in lib.cells if c.name == lab.name)
        npc = config.layer("npc")
        poly = gdstk.boolean(_shapes(top, config.layer("licon1")), _shapes(top, config.layer("poly")), "and")
        licon = min(gdstk.boolean(poly, _shapes(top, config.layer("diff")), "not"), key=lambda p: p.bounding_box()[0][0])
        near = gdstk.offset(licon, 0.3, join="miter")
        kept = gdstk.offset(licon, enclosure - short, join="miter")
        old = _shapes(top, npc)
        new = gdstk.boolean(gdstk.boolean(old, near, "not"), gdstk.boolean(old, kept, "and"), "or",
                            layer=npc[0], datatype=npc[1])
        top.remove(*old)
        top.add(*new)
        out = tmp_path / f"cut_{short}.gds"
        lib.write_gds(str(out))
        assert (npc_licon(out, lab.name) != []) == found, short


# -- Magic's error count: listed only when above 0 --------------------------------------------------
def _magic_out(monkeypatch, tmp_path, lines: list[str]):
    """drc._magic_drc on a one-shape GDS with Magic's output replaced by lines (tab-separated)."""
    import ecdora.drc as drc_mod
    cell = gdstk.Cell("C")
    cell.add(gdstk.rectangle((0, 0), (1, 1), *config.template()["layers"]["met1"]))
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell)
    lib.write_gds(str(tmp_path / "c.gds"))
    monkeypatch.setattr(drc_mod, "run_magic", lambda script, cwd, name: "\n".join(lines) + "\n")
    return drc_mod._magic_drc(tmp_path / "c.gds", "C", tmp_path / "work")


def test_magic_count_zero_is_clean_and_one_is_listed(monkeypatch, tmp_path):
    """A count of 0 with nothing listed is 0 errors; a count of 1 with its box listed is 1 error."""
    done = "ECDORA_DRC_DONE\t{}\t0 0 200 200"
    assert _magic_out(monkeypatch, tmp_path, [done.format(0)])["errors"] == 0
    r = _magic_out(monkeypatch, tmp_path, ["ECDORA_DRC_ITEM\tm1.2\t0.0 0.0 0.1 0.1", done.format(1)])
    assert r == {"errors": 1, "items": [("m1.2", (0.0, 0.0, 0.1, 0.1))]}


@pytest.mark.parametrize("lines,words", [
    (["ECDORA_DRC_DONE\t1\t0 0 200 200"], "listed none"),                      # counted, not listed
    (["ECDORA_DRC_DONE\tabc\t0 0 200 200"], "no error count"),                 # garbled count
    (["ECDORA_DRC_DONE\t\t0 0 200 200"], "no error count"),                    # count missing
    (["nothing from Magic"], "did not finish"),                                 # no end line
])
def test_magic_count_garbled_or_missing_fails(monkeypatch, tmp_path, lines, words):
    with pytest.raises(EcdoraError, match=words):
        _magic_out(monkeypatch, tmp_path, lines)
