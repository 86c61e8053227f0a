"""The sign-off path on every lab: the clean cell passes, damaged copies made here fail the right check."""
from __future__ import annotations

import json

import gdstk
import pytest

from ecdora import bench, drc, extract, layout, lvs
from ecdora.check import CORNERS, current_report
from ecdora.config import Lab, lab_names, load_lab, template
from ecdora.report import README, readme_lab_rows, readme_mismatches

LABS = lab_names()


def _layer(key):
    return tuple(template()["layers"][key])


def _copy(gds, cell, path, edit):
    """Write a damaged copy of cell: edit(cell) changes it in place."""
    lib = gdstk.read_gds(str(gds), unit=1e-6)
    top = next(c for c in lib.cells if c.name == cell)
    edit(top)
    out = gdstk.Library(unit=1e-6, precision=1e-9)
    out.add(top)
    out.write_gds(str(path))
    return path


# The full-adder labs get these same three faults, and an inner node cut, through the grader
# (tests/test_grade.py FAULTS, which also checks the points lost); here the other labs get them.
FAULT_LABS = [n for n in LABS if load_lab(n).data["cell"].get("function") != "full adder"]


def _signed(checked, name):
    lab, report = checked(name)
    return lab, report, lab.build / f"{lab.name}.gds"


@pytest.fixture(scope="module", params=LABS)
def signed(request, checked):
    """The lab checked end to end (build/<cell>/report.json) and its GDS."""
    return _signed(checked, request.param)


@pytest.fixture(scope="module", params=FAULT_LABS)
def faultable(request, checked):
    """As signed, for the labs whose faults are made here rather than in the grader's tests."""
    return _signed(checked, request.param)


def test_clean_cell_signs_off(signed):
    lab, report, _ = signed
    assert json.loads((lab.build / "report.json").read_text())["cell"] == lab.name
    assert report["drc"]["magic"] == 0 and report["drc"]["klayout"] == 0 and report["drc"]["npc_licon"] == []
    a = report["abutment"]
    assert a["clean"] and not a["edges"] and a["magic"] == 0 and a["klayout"] == 0, a
    assert a["labs"] == len(LABS) - 1 and len(a["kit_cells"]) > 10, a
    assert report["lvs"]["match"], report["lvs"]["summary"]
    for corner in CORNERS:
        sim = report["sim"][corner]
        assert sim["pass"], (corner, sim)
        assert 0 < sim["worst_delay_ps"] < 5000 and sim["energy_fj"] > 0
    assert report["reference"]["sim"]["tt"]["pass"]
    assert report["signed_off"]
    assert report["width_sites"] <= lab.data["limits"]["max_sites"]


def test_spacing_cut_below_rule_fails_drc(faultable, tmp_path):
    """A met1 box 0.07 um (rule m1.2: 0.14) under the top rail: both DRC tools must count it."""
    lab, _, gds = faultable
    y = template()["row"]["height_um"] - template()["row"]["rail_width_um"] / 2 - 0.07

    def cut(cell):
        lay, dt = _layer("met1")
        x = template()["row"]["site_um"]
        cell.add(gdstk.rectangle((x, y - 0.2), (x + 0.3, y), layer=lay, datatype=dt))

    damaged = _copy(gds, lab.name, tmp_path / f"{lab.name}.gds", cut)
    result = drc.check_drc(damaged, lab.name, tmp_path / "drc")
    for arrangement in result["arrangements"].values():
        assert arrangement["magic"]["errors"] > 0
        assert arrangement["klayout"]["errors"] > 0


def _only_contact_removed(cell):
    """Delete the licon of a diffusion node that has a single one (first found, left to right)."""
    licons = [p for p in cell.polygons if (p.layer, p.datatype) == _layer("licon1")]
    diffs = [p for p in cell.polygons if (p.layer, p.datatype) == _layer("diff")]
    on_diff = [p for p in licons
               if any(all(gdstk.inside(p.points, d)) for d in diffs)]
    assert on_diff
    cell.remove(on_diff[0])


def test_only_contact_removed_fails_lvs(faultable, tmp_path):
    lab, _, gds = faultable
    damaged = _copy(gds, lab.name, tmp_path / f"{lab.name}.gds", _only_contact_removed)
    spice = extract.extract_lvs(damaged, lab.name, tmp_path / "lvs")
    assert not lvs.lvs(spice, lab.name, lab.cdl, tmp_path / "lvs")["match"]


def test_two_inputs_swapped_fails(faultable, tmp_path):
    """Swap the labels of the first two inputs: LVS or the vector check must fail. The vector check
    runs the damaged copy as the DUT among clean copies, as a student's cell would sit in a row."""
    lab, _, gds = faultable
    a, b = lab.inputs[:2]
    damaged_name = f"{lab.name}_damaged"

    def swap(cell):
        for label in cell.labels:
            if label.text in (a, b):
                label.text = b if label.text == a else a
        cell.name = damaged_name

    damaged = _copy(gds, lab.name, tmp_path / f"{damaged_name}.gds", swap)
    spice = extract.extract_lvs(damaged, damaged_name, tmp_path / "lvs")
    renamed = tmp_path / f"{lab.name}.lvs.spice"
    renamed.write_text(spice.read_text().replace(damaged_name, lab.name))
    lvs_match = lvs.lvs(renamed, lab.name, lab.cdl, tmp_path / "lvs")["match"]
    clean_rc = extract.extract_rc(gds, lab.name, tmp_path / "rc_clean")
    damaged_rc = extract.extract_rc(damaged, damaged_name, tmp_path / "rc")
    netlist = tmp_path / "clean_and_damaged.spice"
    netlist.write_text(clean_rc.read_text() + "\n" + damaged_rc.read_text())
    sim = bench.run_bench(lab, netlist, lab.name, "tt", tmp_path / "bench", dut_subckt=damaged_name)
    assert not (lvs_match and sim["pass"])


def test_layout_is_on_template(signed):
    lab, report, gds = signed
    site = template()["row"]["site_um"]
    width = layout.cell_width(gds, lab.name)
    assert abs(width / site - round(width / site)) < 1e-6
    assert report["width_sites"] == round(width / site)


def test_signal_pins_on_li1_at_site_pitch(signed):
    """Every signal pin is an li1 pin shape, labelled, spanning a site-centre x position."""
    lab, _, gds = signed
    site = template()["row"]["site_um"]
    cell = next(c for c in gdstk.read_gds(str(gds), unit=1e-6).cells if c.name == lab.name)
    pins = [p for p in cell.polygons if (p.layer, p.datatype) == _layer("li1_pin")]
    labels = {l.text: l.origin for l in cell.labels if (l.layer, l.texttype) == _layer("li1_label")}
    assert set(labels) == set(lab.inputs + lab.outputs)
    for name, (x, y) in labels.items():
        shape = next(p for p in pins if gdstk.inside([(x, y)], p)[0])
        (x0, _), (x1, _) = shape.bounding_box()
        centres = [(k + 0.5) * site for k in range(round(x1 / site) + 1)]
        assert any(x0 + 0.085 - 1e-6 <= c <= x1 - 0.085 + 1e-6 for c in centres), name


def test_readme_labs_table_matches_the_report(signed):
    """The README's row of the lab (sites, tt / ss worst delay, tt energy, kit reference) equals this
    run's sign-off report within its printed rounding."""
    lab, report, _ = signed
    rows = readme_lab_rows(README.read_text())
    assert lab.name in rows, f"README's labs table has no row for {lab.name}"
    assert readme_mismatches(rows[lab.name], report) == [], lab.name


def test_readme_check_catches_a_wrong_figure():
    """A report made from a README row matches it; doubled delay, swapped corners, halved energy,
    another width or another kit figure do not."""
    rows = readme_lab_rows(README.read_text())
    row = rows["ec_fa_mirror_1"]
    sim = {"tt": {"worst_delay_ps": row["tt_ps"], "energy_fj": row["tt_fj"]}, "ss": {"worst_delay_ps": row["ss_ps"]}}
    good = {"width_sites": row["sites"], "sim": sim,
            "reference": {"sim": {"tt": {"worst_delay_ps": row["kit"][0], "energy_fj": row["kit"][1]}}}}
    assert readme_mismatches(row, good) == []
    damaged = [
        {**good, "sim": {**sim, "tt": {**sim["tt"], "worst_delay_ps": 2 * row["tt_ps"]}}},
        {**good, "sim": {"tt": {**sim["tt"], "worst_delay_ps": row["ss_ps"]}, "ss": {"worst_delay_ps": row["tt_ps"]}}},
        {**good, "sim": {**sim, "tt": {**sim["tt"], "energy_fj": row["tt_fj"] / 2}}},
        {**good, "width_sites": row["sites"] + 1},
        {**good, "reference": {"sim": {"tt": {"worst_delay_ps": row["kit"][0] + 2, "energy_fj": row["kit"][1]}}}},
    ]
    for report in damaged:
        assert readme_mismatches(row, report), report


def test_report_is_reused_only_for_the_same_inputs(signed):
    """The sign-off report is current for the lab as it is (grading and the block reuse it), and not
    for the same lab with one number of its data changed."""
    lab, report, _ = signed
    assert current_report(lab) == report
    data = {**lab.data, "limits": {**lab.data.get("limits", {}), "max_sites": 999}}
    assert current_report(Lab(lab.name, lab.folder, data)) is None
