"""The sign-off path on every lab: the clean cell passes, its report is what the README says and is
reused only for the same inputs. The damaged copies are the fault list (goals.toml [[fault]]),
graded in tests/test_grade.py with the sign-off's own DRC, LVS and bench steps."""
from __future__ import annotations

import json

import gdstk
import pytest

from ecdora import layout
from ecdora.status import asymmetric_pairs
from ecdora.check import CORNERS, current_report
from ecdora.config import Lab, lab_names, load_lab, template
from ecdora.report import README, readme_lab_rows, readme_mismatches

LABS = lab_names()


def _layer(key):
    return tuple(template()["layers"][key])


@pytest.fixture(scope="module", params=LABS)
def signed(request, checked):
    """Every lab checked end to end (build/<cell>/report.json): (lab, its report, its GDS)."""
    lab, report = checked(request.param)
    return lab, report, lab.build / f"{lab.name}.gds"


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
