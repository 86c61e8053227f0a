"""Originality (issue 9): no lab cell equals a kit cell on diff, poly, li1 and met1.

The positive control copies a kit cell under a lab's name into pytest's tmp_path only."""
from __future__ import annotations


import gdstk
import pytest

import ecdora.config as config
from ecdora.config import EcdoraError, lab_names, load_lab
from ecdora.originality import LAYERS, originality, originality_many


KIT_CELL = "sky130_fd_sc_hd__fa_1"


def _kit_copy(tmp_path, name: str, mirror: bool = False, drop_layer=None):
    """KIT_CELL renamed to name (optionally mirrored left-right, optionally without one shape)."""
    kit = gdstk.read_gds(str(config.kit_file("gds")), unit=1e-6)
    src = next(c for c in kit.cells if c.name == KIT_CELL)
    flat = src.copy(name, deep_copy=True).flatten()
    if mirror:
        flat = gdstk.Cell(name).add(gdstk.Reference(flat, x_reflection=True, rotation=3.141592653589793))
        flat = flat.flatten()
    if drop_layer is not None:
        polys = [p for p in flat.polygons if (p.layer, p.datatype) == tuple(drop_layer)]
        flat.remove(polys[0])
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(flat)
    path = tmp_path / f"{name}.gds"
    lib.write_gds(str(path))
    return path


@pytest.fixture(scope="module")
def every_lab(tmp_path_factory):
    """{cell: originality result} of every lab's layout, all in one KLayout run (the kit read once)."""
    from ecdora.layout import build
    work = tmp_path_factory.mktemp("labs")
    items = [(build(load_lab(n), work / f"{n}.gds"), n) for n in lab_names()]
    return {r["cell"]: r for r in originality_many(items)}


@pytest.mark.parametrize("cell", lab_names())
def test_lab_is_original(cell, every_lab):
    r = every_lab[cell]
    assert r["kit_cells_compared"] > 0
    assert r["equal_to"] == [], f"{cell} equals {r['equal_to']}"
    assert sum(r["closest"]["xor_um2"].values()) > 0


def test_renamed_kit_cell_is_caught(tmp_path):
    r = originality(_kit_copy(tmp_path, "ec_fa_mirror_1"), "ec_fa_mirror_1")
    assert KIT_CELL in r["equal_to"]
    assert r["closest"]["kit_cell"] == KIT_CELL and r["closest"]["total_um2"] == 0.0
    assert r["candidates"][KIT_CELL]["as_drawn"] == {n: 0.0 for n in LAYERS}


def test_mirrored_kit_cell_is_caught(tmp_path):
    r = originality(_kit_copy(tmp_path, "ec_fa_mirror_1", mirror=True), "ec_fa_mirror_1")
    assert KIT_CELL in r["equal_to"]
    assert r["candidates"][KIT_CELL]["mirrored"] == {n: 0.0 for n in LAYERS}
    assert sum(r["candidates"][KIT_CELL]["as_drawn"].values()) > 0


def test_one_shape_less_is_not_equal(tmp_path):
    met1 = config.template()["layers"]["met1"]
    r = originality(_kit_copy(tmp_path, "ec_fa_mirror_1", drop_layer=met1), "ec_fa_mirror_1")
    assert KIT_CELL not in r["equal_to"]
    areas = r["candidates"][KIT_CELL]["as_drawn"]
    assert areas["met1"] > 0 and areas["diff"] == areas["poly"] == areas["li1"] == 0.0


def test_missing_cell_fails_loudly(tmp_path):
    gds = _kit_copy(tmp_path, "ec_other")
    with pytest.raises(EcdoraError, match="cell 'ec_fa_mirror_1' is not in"):
        originality(gds, "ec_fa_mirror_1")


def test_missing_areaid_fails_loudly(tmp_path):
    cell = gdstk.Cell("ec_fa_mirror_1").add(gdstk.rectangle((0, 0), (1, 1), layer=68, datatype=20))
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell)
    gds = tmp_path / "noarea.gds"
    lib.write_gds(str(gds))
    with pytest.raises(EcdoraError, match="has no areaid.standardc"):
        originality(gds, "ec_fa_mirror_1")


def test_missing_gds_fails_loudly(tmp_path):
    with pytest.raises(EcdoraError, match="no GDS at"):
        originality(tmp_path / "none.gds", "ec_fa_mirror_1")


def test_cli_exits_1_on_a_copy(tmp_path, monkeypatch, capsys):
    import ecdora.layout
    from ecdora.cli import main
    copy = _kit_copy(tmp_path, "ec_fa_mirror_1")
    monkeypatch.setattr(ecdora.layout, "build", lambda lab: copy)
    assert main(["originality", "ec_fa_mirror_1"]) == 1
    out = capsys.readouterr().out
    assert f"EQUAL to {KIT_CELL}" in out and "equal to a kit cell: ec_fa_mirror_1" in out
