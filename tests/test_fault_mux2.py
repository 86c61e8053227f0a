"""ec_mux2_gdi_1 with select and data swapped: the sign-off path must notice.

A copy of the reference layout has the labels of S and A0 exchanged (the S pin now sits on the
A0 wiring and the other way round). LVS against the lab's CDL must fail, and so must the vector
check. The vector check runs the damaged cell as the DUT inside an environment of clean copies
(bench.run_bench's dut_subckt): drivers built from the damaged cell itself would not toggle the
DUT's inputs at all, and the bench stops before comparing vectors. The clean copy passes the same
two checks in this file.
"""
from __future__ import annotations

import gdstk
import pytest

from ecdora import bench, extract, layout, lvs
from ecdora.config import load_lab

CELL = "ec_mux2_gdi_1"
DAMAGED = CELL + "_swapped"


@pytest.fixture(scope="module")
def lab():
    return load_lab(CELL)


@pytest.fixture(scope="module")
def clean(lab, tmp_path_factory):
    """The reference layout built afresh, its LVS netlist and its RC netlist."""
    work = tmp_path_factory.mktemp("clean")
    gds = layout.build(lab, work / f"{CELL}.gds")
    return gds, extract.extract_lvs(gds, CELL, work / "lvs"), extract.extract_rc(gds, CELL, work / "rc")


def _swap_select_and_data(gds, path):
    """Copy of the cell, renamed, with the S and A0 labels exchanged."""
    lib = gdstk.read_gds(str(gds), unit=1e-6)
    top = next(c for c in lib.cells if c.name == CELL)
    swapped = [l for l in top.labels if l.text in ("S", "A0")]
    assert sorted(l.text for l in swapped) == ["A0", "S"]
    for label in swapped:
        label.text = "A0" if label.text == "S" else "S"
    top.name = DAMAGED
    out = gdstk.Library(unit=1e-6, precision=1e-9)
    out.add(top)
    out.write_gds(str(path))
    return path


@pytest.fixture(scope="module")
def damaged(clean, tmp_path_factory):
    work = tmp_path_factory.mktemp("damaged")
    gds = _swap_select_and_data(clean[0], work / f"{DAMAGED}.gds")
    return gds, extract.extract_lvs(gds, DAMAGED, work / "lvs"), extract.extract_rc(gds, DAMAGED, work / "rc")


def test_clean_copy_passes_lvs_and_vectors(lab, clean, tmp_path):
    _, lvs_net, rc_net = clean
    assert lvs.lvs(lvs_net, CELL, lab.cdl, tmp_path / "lvs")["match"]
    sim = bench.run_bench(lab, rc_net, CELL, "tt", tmp_path / "bench")
    assert sim["pass"], sim["vectors"]


def test_swapped_select_and_data_fails_lvs(lab, damaged, tmp_path):
    _, lvs_net, _ = damaged
    # netgen compares the damaged cell, under its own name, with the lab's subcircuit
    text = lvs_net.read_text().replace(DAMAGED, CELL)
    renamed = tmp_path / f"{CELL}.lvs.spice"
    renamed.write_text(text)
    assert not lvs.lvs(renamed, CELL, lab.cdl, tmp_path / "lvs")["match"]


def test_swapped_select_and_data_fails_vectors(lab, clean, damaged, tmp_path):
    netlist = tmp_path / "clean_and_damaged.spice"
    netlist.write_text(clean[2].read_text() + "\n" + damaged[2].read_text())
    sim = bench.run_bench(lab, netlist, CELL, "tt", tmp_path / "bench", dut_subckt=DAMAGED)
    assert not sim["pass"]
    # what the damaged wiring computes: the A0 pin selects, the S pin is the 0-input
    for row in sim["vectors"]:
        v = row["inputs"]
        assert row["got"]["X"] == (v["A1"] if v["A0"] else v["S"]), row
