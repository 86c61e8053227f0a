"""The grader on every lab: its reference layout gets full marks, damaged copies lose the right
points and no others, bad files are refused with one reason.

The damaged copies are the fault list of goals.toml [[fault]] (path "grader") on every lab each
applies to (status.fault_cases), made by tests/faults.py; each is graded with its may lines named,
so the steps that feed only those lines reuse a result of the same input or are not run.
"""
from __future__ import annotations

from pathlib import Path

import gdstk
import pytest

import faults
from ecdora import grade as G
from ecdora import domino, layout, status, stub
from ecdora.config import lab_names, load_lab, template

# every lab: one that fails to load (no schematic, say) is a collection error naming it, never
# left out (tests/test_status.py names a missing generator or any other deliverable)
LABS = lab_names()
DRC = {"drc_magic_taps", "drc_klayout_taps", "drc_magic_array", "drc_klayout_array"}
GOALS = status.load_goals()
# (lab, fault) for every grader fault on every lab it applies to
CASES = [(lab, f) for lab, f in status.fault_cases(GOALS) if f["path"] == "grader"]


def _lines(fault: dict, key: str) -> frozenset[str]:
    return status.fault_lines(GOALS, fault.get(key, []))


# ---- the gradings this file waits for (started by conftest's start_early) -------------------------

def _job(item) -> tuple | None:
    """(lab, case, known_damage) of the grading a selected test of this file waits for (conftest's
    Gradings.submit), or None."""
    p = getattr(item, "callspec", None)
    p = p.params if p else {}
    if "reference" in p:
        return p["reference"], "reference", frozenset()
    if "fault" in p:
        return p["lab_name"], p["fault"]["name"], _known(p["fault"])
    if "as_mag" in p:
        return p["as_mag"], "mag", frozenset()
    return None


def _cost(job: tuple) -> int:
    """A grading's rank by cost, costliest first: a .mag (graded in full, nothing reused), a copy
    whose must lines run a bench or the domino tests, then the rest."""
    lab, case, known = job
    if case == "mag":
        return 0
    fault = next((f for n, f in CASES if n == lab and f["name"] == case), None)
    return 1 if fault and _lines(fault, "must") & (set(G.STEP_LINES["bench_tt"]) | {"vectors_ss", "domino"}) else 2


def _known(fault) -> frozenset[str]:
    """The lines a fault's copy is graded with as its known damage: may, less what it must lose."""
    return _lines(fault, "may") - _lines(fault, "must")


def grading_jobs(items) -> list[tuple]:
    """Every grading the selected items of this file wait for, the costliest first (_cost)."""
    return sorted((job for item in items if (job := _job(item))), key=_cost)


@pytest.fixture(params=LABS)
def reference(request, gradings):
    return gradings.result(request.param)


@pytest.fixture(scope="module", params=LABS)
def reference_layout(request, tmp_path_factory):
    """(lab, its reference layout GDS), built without grading it."""
    lab = load_lab(request.param)
    return lab, layout.build(lab, tmp_path_factory.mktemp(f"layout_{lab.name}") / f"{lab.name}.gds")


def _lost(summary) -> set[str]:
    return {k for k, l in summary["lines"].items() if l["status"] not in ("pass", "n/a")}


# ---- tests ------------------------------------------------------------------------------------------

def test_reference_full_marks(reference):
    lab, _, summary = reference
    assert summary["refused"] is None
    assert not _lost(summary), {k: summary["lines"][k]["reason"] for k in _lost(summary)}
    assert summary["score"] == summary["max"] == G.max_points(lab)
    assert summary["max"] == (100 if "domino" in lab.data else 90)
    assert all((l["status"] == "n/a") == (not G.BY_KEY[k].applies(lab)) for k, l in summary["lines"].items())
    assert all(l["points"] == l["max"] == 0 for l in summary["lines"].values() if l["status"] == "n/a")
    sheet = Path(summary["sheet"])
    assert f"**{summary['max']} / {summary['max']}**" in sheet.read_text()
    junit = Path(summary["junit"]).read_text()
    assert junit.count("<testcase") == len(G.CHECKS) and 'name="points"' in junit
    assert (sheet.parent / "reference_taps.png").stat().st_size > 1000
    # progress: a line per finished step, as the steps finish
    steps = [line.split()[0] for line in summary["progress"]]
    assert {"lvs", "rc", "bench_tt", "bench_ss", "magic_taps", "klayout_array", "pictures"} <= set(steps), steps
    assert all(" done in " in line or " reused in " in line for line in summary["progress"]), summary["progress"]


@pytest.mark.parametrize("lab_name,fault", CASES, ids=[f"{l}-{f['name']}" for l, f in CASES])
def test_fault_loses_its_points(lab_name, fault, gradings):
    """The damaged copy loses every must line and no line outside must and may; a line left unrun
    is a may line; a DRC line lost lists the rule and where; a named vector is marked wrong; a named
    domino test fails at its corner; a damaged copy gets no pictures."""
    must, may = _lines(fault, "must"), _lines(fault, "may")
    lab, _, summary = gradings.result(lab_name, fault["name"], _known(fault))
    lost = _lost(summary)
    reasons = {k: summary["lines"][k]["reason"] for k in lost}
    assert must <= lost, {"not lost": sorted(must - lost), **reasons}
    assert lost <= must | may, {"lost beside": sorted(lost - must - may), **reasons}
    unrun = {k for k, l in summary["lines"].items() if l["status"] == "not run"}
    assert unrun <= may - must, unrun
    assert summary["score"] == G.max_points(lab) - sum(G.BY_KEY[k].points for k in lost)
    sheet = Path(summary["sheet"])
    assert not list(sheet.parent.glob("*.png")), "a damaged copy gets no pictures"
    if must & DRC:
        text = sheet.read_text()
        assert "met1.2" in text and " at (" in text      # rule and coordinates listed
    if fault.get("wrong_vector"):
        levels = [str(fault["wrong_vector"][p]) for p in lab.inputs]
        rows = [r for d in summary["lines"]["vectors_tt"]["detail"] for r in d.splitlines()
                if r.startswith("| ") and r.split(" | ")[:len(levels)] == ["| " + levels[0]] + levels[1:]]
        assert rows and "**wrong**" in rows[0], summary["lines"]["vectors_tt"]["detail"]
    if fault.get("domino_fails"):
        test = fault["domino_fails"]["test"]
        corner = domino.spec(lab)[domino.CORNER_KEY[test]]
        assert template()["corners"][corner]["temp_c"] == fault["domino_fails"]["temp_c"], corner
        line = summary["lines"]["domino"]
        assert test in line["reason"], line["reason"]
        rows = [r for d in line["detail"] for r in d.splitlines() if r.startswith(f"| {test} |")]
        assert rows and rows[0].startswith(f"| {test} | {corner} | **no** |"), line["detail"]


def _top(lab, gds):
    return next(c for c in gdstk.read_gds(str(gds), unit=1e-6).cells if c.name == lab.name)


def _write(path, *cells):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(*cells)
    lib.write_gds(str(path))
    return path


def _bad_files(lab, gds, d: Path) -> dict[str, tuple[Path, str]]:
    """{case: (file, words the refusal must contain)}"""
    out = {}
    text = d / "notes.gds"
    text.write_text("this is not a layout\n")
    out["not_gds"] = (text, "neither a GDS")
    garbage = d / "garbage.gds"
    garbage.write_bytes(G.GDS_HEADER + b"\x02\x58" + bytes(range(256)) * 4)
    out["garbage"] = (garbage, "not a readable GDS")
    huge = d / "huge.gds"
    with open(huge, "wb") as f:
        f.write(G.GDS_HEADER)
        f.truncate(300 * 2**20)         # sparse: 300 MB
    out["huge"] = (huge, "limit")
    extra = gdstk.Cell("extra_top")
    extra.add(gdstk.rectangle((0, 0), (1, 1), *faults.layer("met1")))
    out["two_tops"] = (_write(d / "two.gds", _top(lab, gds), extra), "several top cells")
    wrong = _top(lab, gds)
    wrong.name = "my_adder"
    out["wrong_name"] = (_write(d / "wrong.gds", wrong), "expected")
    out["empty"] = (_write(d / "empty.gds", gdstk.Cell(lab.name)), "empty")
    tall = _top(lab, gds)
    area = faults.on_layer(tall, "areaid_sc")
    tall.remove(*area)
    x1 = max(faults.bbox(p)[2] for p in area)
    tall.add(gdstk.rectangle((0, 0), (x1, 3.2), *faults.layer("areaid_sc")))
    out["tall"] = (_write(d / "tall.gds", tall), "high")
    unlabelled = _top(lab, gds)
    unlabelled.remove(*[l for l in unlabelled.labels if l.text == lab.outputs[0]])
    out["no_pin"] = (_write(d / "nopin.gds", unlabelled), f"missing pin label: {lab.outputs[0]}")
    mag = d / "other_name.mag"
    mag.write_text("magic\ntech sky130A\n<< end >>\n")
    out["mag_wrong_name"] = (mag, f"{lab.name}.mag")
    return out


def test_bad_submissions_refused(reference_layout, tmp_path):
    """Each bad file is refused with its reason in this process, before any tool runs (no work
    folder, no grading process): a sheet, a JSON summary and a JUnit file with every line lost."""
    lab, gds = reference_layout
    for case, (path, words) in _bad_files(lab, gds, tmp_path).items():
        summary = G.grade(lab, path, tmp_path / "grades", name=case)
        assert summary["refused"] and words in summary["refused"], (case, summary["refused"])
        assert summary["score"] == 0 and summary["max"] == G.max_points(lab), case
        assert not (tmp_path / "grades" / f"{case}.work").exists(), case
        sheet = Path(summary["sheet"]).read_text()
        assert "REFUSED" in sheet and "Traceback" not in sheet, case
        assert summary["lines"]["top_cell"]["reason"] == summary["refused"], case
        junit = Path(summary["junit"]).read_text()
        assert junit.count("<testcase") == len(G.CHECKS) and "<failure" in junit, case


@pytest.mark.parametrize("as_mag", LABS)
def test_reference_as_mag(as_mag, gradings):
    """The reference layout handed in as Magic (jobs.as_mag) gets full marks, and grading writes
    nothing beside the submission either; graded in the background pool with the other gradings."""
    lab, mag, summary = gradings.result(as_mag, "mag")
    lost = _lost(summary)
    assert not lost, {k: summary["lines"][k]["reason"] for k in lost}
    assert summary["score"] == summary["max"] == G.max_points(lab)
    assert mag.suffix == ".mag" and sorted(p.name for p in mag.parent.iterdir()) == [mag.name]


# the stub gradings: one combinational lab, one clocked lab and ec_mux2_gdi_1
STUB_LABS = sorted({*[n for n in LABS if "clock" not in load_lab(n).data][:1],
                    *[n for n in LABS if "clock" in load_lab(n).data][:1], "ec_mux2_gdi_1"})


@pytest.mark.parametrize("name", STUB_LABS)
def test_stub_gds_grades_template_only(name, gradings, tmp_path):
    """The empty stub (as GDS): every template line and every DRC line passes, LVS and vectors fail.
    The stub builder is the same for every lab (each lab's committed stub is read back in
    test_stub_mag_keeps_frame_and_pins): one combinational and one clocked lab are graded."""
    lab, _ = gradings.layout(name)
    gds, _, _ = stub.build_stub_gds(lab, tmp_path / f"{lab.name}.gds")
    summary = G.grade(lab, gds, tmp_path / "grades")
    lost = _lost(summary)
    reasons = {k: summary["lines"][k]["reason"] for k in lost}
    assert summary["refused"] is None
    assert not lost & ({c.key for c in G.CHECKS if c.section == "Template"} | DRC | {"area"}), reasons
    assert {"lvs", "vectors_tt", "vectors_ss", "delay", "energy"} <= lost, reasons


def test_stub_mag_keeps_frame_and_pins(reference_layout, tmp_path):
    """The committed stub .mag reads back with its areaid.standardc, rails, labels and pins at the
    template positions."""
    lab, gds = reference_layout
    mag = lab.folder / "stub" / f"{lab.name}.mag"
    if not mag.is_file():
        pytest.fail("no stub yet: make stubs")
    (tmp_path / "in").mkdir()
    mine = tmp_path / "in" / mag.name
    mine.write_bytes(mag.read_bytes())
    sub, _ = G.intake(lab, mine, tmp_path / "work")
    result = G.template_checks(lab, sub, stub.reference_pins(lab, gds))
    for key in ("top_cell", "areaid", "rails", "pins"):
        assert result[key][0], result[key]
    assert (lab.folder / "stub" / "HANDOUT.md").is_file()


def test_cli_prints_a_refusal_as_one_reason(tmp_path, capsys):
    """`make grade` on a file that is not a layout: exit 2, the reason, no list of ungraded lines."""
    notes = tmp_path / "notes.gds"
    notes.write_text("this is not a layout\n")
    assert G.main_grade(LABS[0], str(notes), str(tmp_path / "grades")) == 2
    out = capsys.readouterr().out
    assert "REFUSED: notes.gds is neither a GDS" in out and "lost" not in out, out


def test_a_step_reuses_only_when_every_line_it_feeds_is_known_damage():
    """The tt bench feeds four lines: with all four named it only reuses, with one of them left out
    it runs; a step of no line list (LVS) always runs."""
    tt = set(G.STEP_LINES["bench_tt"])
    assert G.reuse_only("bench_tt", tt) and G.reuse_only("bench_tt", tt | {"lvs"})
    for line in tt:
        assert not G.reuse_only("bench_tt", tt - {line}), line
    assert not G.reuse_only("lvs", set(G.BY_KEY)) and not G.reuse_only("bench_tt", set())


def test_known_damage_naming_no_line_is_refused(tmp_path):
    """A damaged copy graded with a line name that is no sheet line: an error before anything runs."""
    with pytest.raises(G.EcdoraError, match="names no sheet line: vectors"):
        G.grade(load_lab(LABS[0]), None, tmp_path, known_damage=frozenset({"vectors", "lvs"}))
    assert not list(tmp_path.iterdir())


def test_size_limit_refuses_one_byte_past_it(tmp_path):
    """A file one byte over MAX_BYTES is refused for its size, unread; one of exactly MAX_BYTES is
    read (and refused here for what it holds, not for its size)."""
    lab = load_lab(LABS[0])
    for size, over in ((G.MAX_BYTES + 1, True), (G.MAX_BYTES, False)):
        path = tmp_path / f"{size}.gds"
        with open(path, "wb") as f:
            f.write(G.GDS_HEADER)
            f.truncate(size)
        with pytest.raises(G.Refused) as err:
            G.screen(lab, path)
        assert ("the limit is" in str(err.value)) == over, (size, str(err.value))
