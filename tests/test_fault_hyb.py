"""ec_fa_hyb_1: deleting the CIN'-passing nfet (MN11) must break the vector check, not only LVS.

MN11 (gate XN, between SUM' and CIN') is the one device that pulls SUM' low when A = B = CIN = 1:
there the SEMI XOR output X floats and the SEMI XNOR output only reaches VDD - Vt.  The test takes
a fresh layout from the lab generator, removes MN11's diffusion in a gdstk copy, extracts both
copies with parasitics and runs the cascaded bench at tt: the clean cell must pass, the damaged
one (placed as the DUT among clean copies) must fail, and fail at A = B = CIN = 1.
"""
from __future__ import annotations

import gdstk
import pytest

from ecdora import bench, extract, layout, lvs
from ecdora.config import load_lab, template

CELL = "ec_fa_hyb_1"


def _layer(key):
    return tuple(template()["layers"][key])


def _split_gate_x(cell: gdstk.Cell) -> float:
    """x of the cell's only split gate column: MN11 is the nfet half of that column (its poly
    stops in the middle of the row, the pfet half above belongs to MP16)."""
    bottom = template()["layout"]["ndiff"][0] - template()["rules"]["poly_ext"]
    width = template()["rules"]["poly_w"]
    mid = template()["layout"]["poly_rows"]["M"]
    halves = []
    for p in cell.polygons:
        if (p.layer, p.datatype) != _layer("poly"):
            continue
        (x0, y0), (x1, y1) = p.bounding_box()
        if abs((x1 - x0) - width) < 1e-6 and abs(y0 - bottom) < 1e-6 and y1 < mid:
            halves.append((x0 + x1) / 2)
    assert len(halves) == 1, f"expected one nfet-only gate half, found {halves}"
    return halves[0]


def _delete_mn11(cell: gdstk.Cell) -> None:
    """Cut the nfet diffusion under MN11's gate (0.2 um each side of it): the device is gone and
    its two neighbours, SUM' and CIN', are left apart."""
    x = _split_gate_x(cell)
    top = template()["layout"]["poly_rows"]["L"]
    window = gdstk.rectangle((x - 0.2, -0.1), (x + 0.2, top), layer=_layer("diff")[0], datatype=_layer("diff")[1])
    diffs = [p for p in cell.polygons if (p.layer, p.datatype) == _layer("diff")]
    hit = [p for p in diffs if gdstk.boolean(p, window, "and")]
    assert hit, "no diffusion under the split gate"
    for p in hit:
        cell.remove(p)
        cell.add(*gdstk.boolean(p, window, "not", layer=p.layer, datatype=p.datatype))


def _copy(gds, path, edit=None):
    lib = gdstk.read_gds(str(gds), unit=1e-6)
    top = next(c for c in lib.cells if c.name == CELL)
    if edit:
        edit(top)
    out = gdstk.Library(unit=1e-6, precision=1e-9)
    out.add(top)
    out.write_gds(str(path))
    return path


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The lab's layout written fresh, and its extracted (R, C) netlist."""
    lab = load_lab(CELL)
    work = tmp_path_factory.mktemp("hyb")
    gds = layout.build(lab, out=work / f"{CELL}.gds")
    netlist = extract.extract_rc(gds, CELL, work / "rc_clean")
    return lab, work, gds, netlist


def test_clean_copy_passes_the_bench(built):
    lab, work, _, netlist = built
    result = bench.run_bench(lab, netlist, CELL, "tt", work / "bench_clean")
    assert result["pass"], [r for r in result["vectors"] if r["got"] != r["expected"]]


def test_deleted_cin_passing_nfet_fails_the_bench(built):
    lab, work, gds, clean = built
    (work / "damaged").mkdir()
    damaged = _copy(gds, work / "damaged" / f"{CELL}.gds", _delete_mn11)

    spice = extract.extract_lvs(damaged, CELL, work / "lvs_damaged")
    assert not lvs.lvs(spice, CELL, lab.cdl, work / "lvs_damaged")["match"]

    # the damaged cell is the DUT; drivers and loads stay clean copies
    faulty = extract.extract_rc(damaged, CELL, work / "rc_damaged")
    both = work / "clean_and_damaged.spice"
    both.write_text(clean.read_text() + "\n"
                    + faulty.read_text().replace(f".subckt {CELL} ", f".subckt {CELL}_mn11_deleted ", 1))
    result = bench.run_bench(lab, both, CELL, "tt", work / "bench_damaged", dut_subckt=f"{CELL}_mn11_deleted")
    assert result["pass"] is False
    wrong = [r for r in result["vectors"] if r["got"] != r["expected"]]
    assert any(r["inputs"] == {"A": 1, "B": 1, "CIN": 1} and r["got"]["SUM"] != 1 for r in wrong), wrong
