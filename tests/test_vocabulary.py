"""The drawing vocabulary (ecdora.layout: Rules, parse_chain, output_stage, Cell.pair, fit,
pad_pin), lab families, and the layout regression (ecdora.hashes): every lab's generator draws
the geometry whose digest is committed beside it."""
from __future__ import annotations

import shutil

import pytest

from ecdora import hashes, layout
from ecdora.config import EcdoraError, Lab, lab_data, lab_names, load_lab, read_lab, template
from ecdora.layout import Cell, Rules, fingers, output_stage, parse_chain


@pytest.mark.parametrize("cell", lab_names())
def test_every_lab_matches_its_gds_hash(cell):
    assert hashes.problem(load_lab(cell)) == ""


# ---- the regression's gate: one grid step moved fails, missing or garbled digests fail ----------

def _copy_lab(tmp_path, name="ec_xor2_gdi_1"):
    """A copy of a lab with its own layout.py, under tmp_path/labs/<name>."""
    src = load_lab(name).folder
    dst = tmp_path / "labs" / name
    shutil.copytree(src, dst, ignore=shutil.ignore_patterns("stub"))
    return read_lab(dst)


def test_one_grid_step_moved_is_named(tmp_path):
    lab = _copy_lab(tmp_path)
    assert hashes.problem(lab) == ""                     # the copy draws what its digest says
    script = lab.folder / "layout.py"
    text = script.read_text()
    script.write_text(text.replace("    return c\n", "    c.li(0.3, 1.2, 0.47, 1.37)\n    return c\n", 1))
    moved = hashes.problem(lab)
    assert "draws another layout" in moved and lab.name in moved
    script.write_text(text.replace("    return c\n", "    c.li(0.3, 1.2, 0.475, 1.37)\n    return c\n", 1))
    step = hashes.problem(lab)
    assert "draws another layout" in step


def test_digest_missing_or_garbled_fails(tmp_path):
    lab = _copy_lab(tmp_path)
    good = hashes.path(lab).read_text()
    hashes.path(lab).unlink()
    assert "no committed layout digest" in hashes.problem(lab)
    for bad in (good.replace(lab.name, "ec_other_1"), good + good.splitlines()[-1] + "\n",
                good.replace(good.split()[-2], good.split()[-2][:-1]), "# nothing\n"):
        hashes.path(lab).write_text(bad)
        assert "is not one line" in hashes.problem(lab), bad


def test_digest_written_only_from_a_current_signoff(tmp_path, monkeypatch):
    import ecdora.check as check
    lab = _copy_lab(tmp_path)
    before = hashes.path(lab).read_text()
    for report in (None, {"signed_off": False, "geometry_sha256": hashes.drawn(lab)},
                   {"signed_off": True, "geometry_sha256": "0" * 64}):
        monkeypatch.setattr(check, "current_report", lambda _lab, r=report: r)
        with pytest.raises(EcdoraError):
            hashes.write(lab)
        assert hashes.path(lab).read_text() == before
    monkeypatch.setattr(check, "current_report", lambda _lab: {"signed_off": True, "geometry_sha256": hashes.drawn(lab)})
    hashes.write(lab)
    assert hashes.problem(lab) == ""


# ---- rules under the kit's names, and the distances derived from them ---------------------------

def test_derived_distances_follow_the_rules():
    r = Rules(template()["rules"])
    assert r.contact == pytest.approx(0.215) and r.diff_end == pytest.approx(0.145)
    assert r.series == pytest.approx(0.36) and r.pad == pytest.approx((0.27, 0.33))
    assert r.pad_pitch == pytest.approx(0.48) and r.pad_gate == pytest.approx(0.42)
    assert r.li_pass == pytest.approx(0.34) and r.strip_gap == pytest.approx(0.56)
    wider = Rules({**template()["rules"], "licon.11": 0.06, "poly.2": 0.215})
    assert wider.contact == pytest.approx(0.22) and wider.series == pytest.approx(0.365)
    assert wider.pad_pitch == pytest.approx(0.485)


def test_rule_names_are_the_kits():
    """Every [rules] key is a kit rule name: <layer>.<number><letters>."""
    import re
    bad = [k for k in template()["rules"] if not re.fullmatch(r"(poly|difftap|licon|li|mcon|met1|lvtn|hvtp|nsd|psd)\.\d+[a-z]?", k)]
    assert bad == []


# ---- the chain notation and output stages -------------------------------------------------------

def test_chain_notation():
    assert parse_chain("VGND [A] n1 [B] X") == [("c", "VGND"), ("g", "A"), ("c", "n1"), ("g", "B"), ("c", "X")]
    assert parse_chain("VGND [A] [B] X")[1:3] == [("g", "A"), ("g", "B")]
    for bad in ("VGND [A]", "[A] X", "VGND n1 [A] X", "VGND [] X", "VGND"):
        with pytest.raises(EcdoraError):
            parse_chain(bad)


def test_fingers_alternate_their_contacts():
    assert fingers(1, "A", "VGND", "Y") == "VGND [A] Y"
    assert fingers(3, "A", "VGND", "Y") == "VGND [A] Y [A] VGND [A] Y"
    with pytest.raises(EcdoraError):
        fingers(0, "A", "VGND", "Y")


def test_chain_on_one_strip():
    """A single strip's chain: split gates, a pad only on the strip's own row, x of what it placed."""
    c = Cell("t", sites=12)
    r = c.rules
    ch = c.chain("n", "VGND [A] n1 [B] X", 0.5, pads={"A": "L"})
    assert [n for n, _ in ch.gates] == ["A", "B"] and [n for n, _ in ch.contacts] == ["VGND", "n1", "X"]
    assert ch.gates[1][1] - ch.gates[0][1] == pytest.approx(max(2 * r.contact, r.pad_gate))
    wide = Cell("t", sites=12).chain("p", fingers(2, "A", "VPWR", "Y"), 0.5, w=1.0)
    assert wide.contact_x("Y") == [pytest.approx(0.5 + 2 * r.contact)]
    with pytest.raises(EcdoraError, match="reaches row L only"):
        Cell("t", sites=12).chain("n", "VGND [A] X", 0.5, pads={"A": "M"})


def test_output_stage_ends_with_its_output():
    assert output_stage(1, "A", "Y", "VGND") == "VGND [A] Y"
    assert output_stage(2, "A", "Y", "VGND") == "Y [A] VGND [A] Y"
    assert output_stage(3, "A", "Y", "VGND") == "VGND [A] Y [A] VGND [A] Y"
    assert output_stage(4, "A", "Y", "VPWR").split().count("[A]") == 4
    with pytest.raises(EcdoraError):
        output_stage(0, "A", "Y", "VGND")


def test_pair_places_at_the_least_pitch():
    c = Cell("t", sites=12)
    r = c.rules
    ch = c.pair("VGND [A] n1 [B] Y", "VPWR [A] p1 [B] Y", 0.5)
    (_, g1), (_, g2) = ch.gates
    assert g1 == pytest.approx(0.5 + r.contact) and g2 - g1 == pytest.approx(2 * r.contact)
    assert ch.contact_x("Y") == [pytest.approx(g2 + r.contact)]
    assert (ch.x0, ch.x1) == (pytest.approx(0.5 - r.diff_end), pytest.approx(g2 + r.contact + r.diff_end))
    # pads on rows L and M clash: the pad pitch; on L and H they do not; a column beside pads keeps li_pass
    lm = Cell("t", sites=12).pair("VGND [A] n1 [B] VGND", "VPWR [A] p1 [B] VPWR", 0.5, {"A": "L", "B": "M"})
    lh = Cell("t", sites=12).pair("VGND [A] n1 [B] VGND", "VPWR [A] p1 [B] VPWR", 0.5, {"A": "L", "B": "H"})
    col = Cell("t", sites=12).pair("VGND [A] Y [B] VGND", "VPWR [A] Y [B] VPWR", 0.5, {"A": "L", "B": "H"})
    ml = Cell("t", sites=12).pair("VGND [A] n1 [B] VGND", "VPWR [A] p1 [B] VPWR", 0.5, {"A": "M", "B": "L"})
    pitch = lambda ch: ch.gates[1][1] - ch.gates[0][1]
    assert pitch(lm) == pitch(ml) == pytest.approx(r.pad_pitch) and pitch(lh) == pytest.approx(2 * r.contact)
    assert pitch(col) == pytest.approx(2 * r.li_pass)
    with pytest.raises(EcdoraError):
        Cell("t", sites=12).pair("VGND [A] Y", "VPWR [B] Y", 0.5)


def test_fit_takes_the_fewest_sites():
    c = Cell("t", sites=1)
    site, back = c.row["site_um"], 0.135
    c.fit(4 * site - back)
    assert c.sites == 4
    c.fit(4 * site - back + 0.005)
    assert c.sites == 5 and c.width == pytest.approx(5 * site)


def test_grown_strip_keeps_its_implant_off_the_edges(tmp_path):
    """A strip grown past the plan's nsdm band gets the nsdm Magic would draw (nsd.5a around it);
    fit keeps that bump the [edges] window from the right edge (a tap's implant above the band),
    and a bump within the window of the left edge is an error."""
    from ecdora.edges import windows
    c = Cell("t", sites=1)
    ch = c.pair("VGND [A] Y", "VPWR [A] Y", 0.6, w=(0.73, None))
    c.fit(ch.x1)
    bump = [b for b in c._implant_bumps() if b[0] == "nsdm"]
    assert len(bump) == 1 and bump[0][4] == pytest.approx(c.plan["ndiff"][0] + 0.73 + c.rules["nsd.5a"])
    assert c.width - bump[0][3] >= windows()["nsdm"] - 1e-9
    assert c.width - bump[0][3] < windows()["nsdm"] + c.row["site_um"]       # the fewest sites
    # the bump's left end is the first contact - diff_end - nsd.5a: 0.65 puts it at the window
    # (0.38) from the left edge, 0.645 one grid step inside it; a 6-site cell puts the right end
    # at the window from the right edge (first contact 1.68), or one step inside it (1.685)
    for x0, sites, ok in ((0.65, 4, True), (0.645, 4, False), (1.68, 6, True), (1.685, 6, False)):
        cell = Cell("t", sites=sites)
        cell.pair("VGND [A] Y", "VPWR [A] Y", x0, w=(0.73, None))
        if ok:
            cell.write(tmp_path / f"ok_{x0}.gds")
        else:
            with pytest.raises(EcdoraError, match="within 0.38 of a side edge"):
                cell.write(tmp_path / f"near_{x0}.gds")
    plain = Cell("t", sites=4)
    plain.pair("VGND [A] Y", "VPWR [A] Y", 0.3, w=(0.6, None))      # its bump stays in the band
    assert plain._implant_bumps() == []


def test_pad_pin_needs_room():
    """A pad at x 0.6 on row L reaches the site centre 0.69 when the li1 to its right starts li.3
    past the pin (0.775 + 0.17); 5 nm nearer, and the other way blocked, there is no pin."""
    def cell(right_x0):
        c = Cell("t", sites=3)
        c.poly_contact(0.6, "L")
        c.li(0.1, 0.8, 0.27, 1.0)                       # blocks the site centre 0.23 to the left
        c.li(right_x0, 0.8, right_x0 + 0.17, 1.0)
        return c
    assert cell(0.945).pad_pin("A", [0.6], "L") == (pytest.approx(0.515), pytest.approx(0.775))
    with pytest.raises(EcdoraError, match="no site centre"):
        cell(0.94).pad_pin("A", [0.6], "L")


def test_pad_pin_takes_the_shortest_widening_in_either_order():
    """Of two pads, 0.09 and 0.01 from a site centre, the pin widens the nearer, whichever comes first."""
    for xs in ([1.06, 1.6], [1.6, 1.06]):
        c = Cell("t", sites=5)
        for x in xs:
            c.poly_contact(x, "L")
        assert c.pad_pin("A", xs, "L") == (pytest.approx(1.515), pytest.approx(1.695))


# ---- families -----------------------------------------------------------------------------------

def test_family_labs_share_the_family_and_keep_their_own():
    one, two = load_lab("ec_fa_mirror_1"), load_lab("ec_fa_mirror_2")
    assert one.generator == two.generator == one.family / "layout.py"
    assert one.data["logic"] == two.data["logic"] and (one.drive, two.drive) == (1, 2)
    assert one.data["cell"]["reference"].endswith("fa_1") and two.data["cell"]["reference"].endswith("fa_2")


def test_family_drive_and_name_are_checked(tmp_path):
    shutil.copytree(load_lab("ec_fa_mirror_2").family, tmp_path / "families" / "ec_fa_mirror")
    lab = _copy_lab(tmp_path, "ec_fa_mirror_2")
    toml = lab.folder / "lab.toml"
    text = toml.read_text()
    assert lab_data(lab.folder)["family"]["drive"] == 2
    toml.write_text(text.replace("drive = 2", "drive = 3"))
    with pytest.raises(EcdoraError, match="drive 3"):
        lab_data(lab.folder)
    toml.write_text(text.replace('name = "ec_fa_mirror"', 'name = "ec_fa_nothing"'))
    with pytest.raises(EcdoraError, match="names no family"):
        lab_data(lab.folder)


def test_drive_is_a_parameter():
    """The family's labs are drawn by one generator: more fingers, wider cells, same networks."""
    cells = {n: layout.draw(load_lab(n)) for n in ("ec_fa_mirror_1", "ec_fa_mirror_2", "ec_fa_mirror_4")}
    sites = [cells[n].sites for n in sorted(cells)]
    assert sites == sorted(sites) and len(set(sites)) == 3
    assert cells["ec_fa_mirror_1"].sites <= load_lab("ec_fa_mirror_1").data["limits"]["max_sites"]
