"""The sign-off path on every lab: the clean cell passes, damaged copies made here fail the right check."""
from __future__ import annotations

import json

import gdstk
import pytest

from ecdora import bench, drc, extract, layout, lvs
from ecdora.status import asymmetric_pairs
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
# labs with a pair of inputs whose exchange changes the function: a swap of the first such pair must
# fail the vector check; on the other labs the first two inputs swapped must fail LVS
ASYMMETRIC = [n for n in LABS if asymmetric_pairs(load_lab(n))]
SYMMETRIC_FAULT_LABS = [n for n in FAULT_LABS if n not in ASYMMETRIC]


def _signed_labs(name: str, labs: list[str], doc: str):
    """A module fixture `name` over labs: the lab checked end to end (build/<cell>/report.json),
    its report and its GDS."""
    @pytest.fixture(scope="module", params=labs, name=name)
    def fixture(request, checked):
        lab, report = checked(request.param)
        return lab, report, lab.build / f"{lab.name}.gds"
    fixture.__doc__ = doc
    return fixture


signed = _signed_labs("signed", LABS, "Every lab.")
faultable = _signed_labs("faultable", FAULT_LABS, "The labs whose faults are made here, not in the grader's tests.")
asymmetric = _signed_labs("asymmetric", ASYMMETRIC, "The labs with an asymmetric pair of inputs.")
symmetric = _signed_labs("symmetric", SYMMETRIC_FAULT_LABS, "The faultable labs with no asymmetric pair of inputs.")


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


def _swapped(lab, gds, pair, tmp_path):
    """A copy of the layout, renamed <cell>_damaged, with the pin labels of pair exchanged."""
    a, b = pair
    damaged_name = f"{lab.name}_damaged"

    def swap(cell):
        labels = [label for label in cell.labels if label.text in (a, b)]
        assert {label.text for label in labels} == {a, b}, f"no pin label of {a} or {b}"
        for label in labels:
            label.text = b if label.text == a else a
        cell.name = damaged_name

    return damaged_name, _copy(gds, lab.name, tmp_path / f"{damaged_name}.gds", swap)


def test_two_inputs_swapped_fails(symmetric, tmp_path):
    """Swap the labels of the first two inputs of a lab whose inputs are interchangeable in its
    function: the vectors cannot notice, LVS must fail."""
    lab, _, gds = symmetric
    damaged_name, damaged = _swapped(lab, gds, lab.inputs[:2], tmp_path)
    spice = extract.extract_lvs(damaged, damaged_name, tmp_path / "lvs")
    renamed = tmp_path / f"{lab.name}.lvs.spice"
    renamed.write_text(spice.read_text().replace(damaged_name, lab.name))
    assert not lvs.lvs(renamed, lab.name, lab.cdl, tmp_path / "lvs")["match"]


def test_asymmetric_inputs_swapped_fail(asymmetric, tmp_path):
    """Swap the labels of the lab's first asymmetric pair of inputs (status.asymmetric_pairs):
    the function changes, so the vector check must fail, not only LVS. It runs the damaged copy as
    the DUT among clean copies, as a student's cell would sit in a row."""
    lab, report, gds = asymmetric
    assert report["sim"]["tt"]["pass"]
    damaged_name, damaged = _swapped(lab, gds, asymmetric_pairs(lab)[0], tmp_path)
    clean_rc = extract.extract_rc(gds, lab.name, tmp_path / "rc_clean")
    damaged_rc = extract.extract_rc(damaged, damaged_name, tmp_path / "rc")
    netlist = tmp_path / "clean_and_damaged.spice"
    netlist.write_text(clean_rc.read_text() + "\n" + damaged_rc.read_text())
    sim = bench.run_bench(lab, netlist, lab.name, "tt", tmp_path / "bench", dut_subckt=damaged_name)
    assert not sim["pass"], asymmetric_pairs(lab)[0]


def test_asymmetric_pairs():
    """Computed from the logic: none for a full adder (A, B, CIN interchangeable) or XOR2, every
    pair with a role of its own for a mux, only the clock's pairs for the footed majority, none for
    the AND4 whose clock is one more input of its AND, the rails of one input for the dual-rail
    XOR3; a one-sided function of XOR2's inputs has its pair."""
    assert asymmetric_pairs(load_lab("ec_fa_mirror_1")) == []
    xor2 = load_lab("ec_xor2_gdi_1")
    assert asymmetric_pairs(xor2) == []
    assert asymmetric_pairs(Lab(xor2.name, xor2.folder, {**xor2.data, "logic": {"X": "A & (1 - B)"}})) == [("A", "B")]
    assert asymmetric_pairs(load_lab("ec_mux2_gdi_1")) == [("A0", "A1"), ("A0", "S"), ("A1", "S")]
    assert asymmetric_pairs(load_lab("ec_maj3_dom_1")) == [("CLK", "A"), ("CLK", "B"), ("CLK", "CIN")]
    assert asymmetric_pairs(load_lab("ec_and4_ttn_1")) == []
    xor3 = asymmetric_pairs(load_lab("ec_xor3_ddom_1"))
    assert ("A", "AN") in xor3 and ("B", "BN") in xor3 and ("CIN", "CINN") in xor3
    for name in LABS:
        lab = load_lab(name)
        pairs = asymmetric_pairs(lab)
        if lab.data["cell"].get("function") == "full adder":
            assert pairs == [], name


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
