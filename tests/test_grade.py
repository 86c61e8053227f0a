"""The grader on every lab: its reference layout gets full marks, damaged copies lose the right
points and no others, bad files are refused with one reason.

A fault is a small function edit(cell, lab) that damages the reference top cell in place, listed in
FAULTS with the sheet lines it must lose and those it may also lose (checks that depend on them).
Add a lab-specific fault by appending a Fault with labs=("<cell>",).
"""
from __future__ import annotations

import threading
from concurrent.futures import Future, ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import gdstk
import pytest

from ecdora import grade as G
from ecdora import domino, layout, stub
from ecdora.check import check, current_report
from ecdora.config import lab_names, load_lab, template



# every lab: one that fails to load (no schematic, say) is a collection error naming it, never
# left out (tests/test_status.py names a missing generator or any other deliverable)
LABS = lab_names()
FA_LABS = [n for n in LABS if load_lab(n).data["cell"].get("function") == "full adder"]
DRC = {"drc_magic_taps", "drc_klayout_taps", "drc_magic_array", "drc_klayout_array"}
FUNCTION = {"vectors_tt", "vectors_ss", "swing", "delay", "energy"}   # a broken circuit may fail these
ALL = {c.key for c in G.CHECKS}


def _layer(key):
    return tuple(template()["layers"][key])


def _of(cell, key):
    return [p for p in cell.polygons if (p.layer, p.datatype) == _layer(key)]


def _box(p):
    (x0, y0), (x1, y1) = p.bounding_box()
    return x0, y0, x1, y1


def _touch(a, b, eps=1e-6):
    return a[0] <= b[2] + eps and b[0] <= a[2] + eps and a[1] <= b[3] + eps and b[1] <= a[3] + eps


# ---- connectivity of a flat reference cell (rectangles), for choosing where to damage it -----------

CONDUCTORS = ("poly", "licon1", "li1", "mcon", "met1")
JOINS = {("poly", "poly"), ("li1", "li1"), ("met1", "met1"), ("licon1", "poly"), ("licon1", "li1"),
         ("mcon", "li1"), ("mcon", "met1")}


def nets(cell) -> tuple[list, list[int], dict[int, set[str]]]:
    """(shapes [(layer key, polygon)], net id per shape, labels per net id)."""
    shapes = [(k, p) for k in CONDUCTORS for p in _of(cell, k)]
    boxes = [_box(p) for _, p in shapes]
    parent = list(range(len(shapes)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for i in range(len(shapes)):
        for j in range(i + 1, len(shapes)):
            pair = (shapes[i][0], shapes[j][0])
            if (pair in JOINS or pair[::-1] in JOINS) and _touch(boxes[i], boxes[j]):
                parent[find(i)] = find(j)
    ids = [find(i) for i in range(len(shapes))]
    labels: dict[int, set[str]] = {}
    for label in cell.labels:
        key = {_layer("li1_label"): "li1", _layer("met1_label"): "met1"}.get((label.layer, label.texttype))
        for (k, p), n in zip(shapes, ids):
            if k == key and gdstk.inside([label.origin], p)[0]:
                labels.setdefault(n, set()).add(label.text)
    return shapes, ids, labels


def _net_count(cell) -> int:
    return len(set(nets(cell)[1]))


# ---- faults ---------------------------------------------------------------------------------------

def spacing_cut(cell, lab):
    """A met1 box 0.07 um under the VPWR rail (met1.2 asks 0.14), clear of other met1 by more
    than the rule (so the DRC lines fail and nothing else)."""
    row = template()["row"]
    y = row["height_um"] - row["rail_width_um"] / 2 - 0.07
    met1 = [_box(p) for p in _of(cell, "met1")]
    width = max(_box(p)[2] for p in _of(cell, "areaid_sc"))
    for k in range(int(width / 0.05)):
        x = 0.2 + 0.05 * k
        box = (x, y - 0.3, x + 0.3, y)      # 0.09 um2: above the met1.6 area
        halo = (box[0] - 0.15, box[1] - 0.15, box[2] + 0.15, box[3] - 0.01)
        if x + 0.3 < width - 0.2 and not any(_touch(halo, b) for b in met1):
            cell.add(gdstk.rectangle(box[:2], box[2:], *_layer("met1")))
            return
    pytest.fail("no room for a met1 box under the rail: the spacing-cut fault cannot be made")


def only_contact_removed(cell, lab):
    """Remove the licon of the leftmost source/drain region that has exactly one."""
    diff = _of(cell, "diff")
    regions = gdstk.boolean(diff, _of(cell, "poly"), "not")
    licons = [p for p in _of(cell, "licon1") if any(all(gdstk.inside(p.points, d)) for d in diff)]
    singles = []
    for r in regions:
        inside = [p for p in licons if all(gdstk.inside(p.points, r))]
        if len(inside) == 1:
            singles.append(inside[0])
    assert singles, "no source/drain region with a single contact"
    cell.remove(min(singles, key=lambda p: _box(p)[0]))


def inputs_swapped(cell, lab):
    """Swap the pin labels of the first two inputs."""
    a, b = lab.inputs[:2]
    for label in cell.labels:
        if label.text in (a, b):
            label.text = b if label.text == a else a


def inner_node_cut(cell, lab):
    """Cut a gap (the layer's spacing rule) into the longest met1 (else li1) wire of an unlabelled
    net where the gap splits that net; the two ends stay long, so no width/area rule is broken."""
    shapes, ids, labels = nets(cell)
    before = _net_count(cell)
    for key, gap in (("met1", 0.14), ("li1", 0.17)):
        cands = [(p, n) for (k, p), n in zip(shapes, ids) if k == key and n not in labels]
        for p, _ in sorted(cands, key=lambda c: -max(_box(c[0])[2] - _box(c[0])[0], _box(c[0])[3] - _box(c[0])[1])):
            x0, y0, x1, y1 = _box(p)
            horizontal = x1 - x0 >= y1 - y0
            lo, hi = (x0, x1) if horizontal else (y0, y1)
            others = [_box(q) for (k, q) in shapes if k == key and q is not p and _touch(_box(q), (x0, y0, x1, y1))]
            covered = sorted((b[0], b[2]) if horizontal else (b[1], b[3]) for b in others)
            # free stretches along the wire, away from every shape that lands on it
            free, start = [], lo
            for a, b in covered:
                if a > start:
                    free.append((start, a))
                start = max(start, b)
            if start < hi:
                free.append((start, hi))
            for a, b in sorted(free, key=lambda f: f[0] - f[1]):
                if b - a < gap + 0.6:
                    continue
                m = round((a + b) / 2 / 0.005) * 0.005     # on the 5 nm grid
                cut = [(x0, y0, m - gap / 2, y1), (m + gap / 2, y0, x1, y1)] if horizontal else \
                      [(x0, y0, x1, m - gap / 2), (x0, m + gap / 2, x1, y1)]
                cell.remove(p)
                pieces = [gdstk.rectangle(c[:2], c[2:], *_layer(key)) for c in cut]
                cell.add(*pieces)
                if _net_count(cell) > before:
                    return
                cell.remove(*pieces)
                cell.add(p)
    pytest.fail("no internal wire whose cut splits its net")


def cin_passing_nfet_deleted(cell, lab):
    """ec_fa_hyb_1: delete MN11 (gate XN, between SUM' and CIN'), the one device that pulls SUM'
    low at A = B = CIN = 1, where the SEMI XOR output floats and the SEMI XNOR output only reaches
    VDD - Vt. MN11 has the cell's only nfet-only gate; its diffusion is removed between the
    contacts either side (keeping their enclosure) and what is left narrower than difftap.1 goes
    too, so the copy stays DRC clean."""
    lay, rules = template()["layout"], template()["rules"]
    strip_top = lay["poly_rows"]["L"]
    bottom = lay["ndiff"][0] - rules["poly_ext"]
    gates = [(x0 + x1) / 2 for x0, y0, x1, y1 in map(_box, _of(cell, "poly"))
             if abs((x1 - x0) - rules["poly_w"]) < 1e-6 and abs(y0 - bottom) < 1e-6 and y1 < lay["poly_rows"]["M"]]
    assert len(gates) == 1, f"expected one nfet-only gate, found {gates}"
    x = gates[0]
    diffs = [p for p in _of(cell, "diff") if _box(p)[3] <= strip_top]
    contacts = [b for b in map(_box, _of(cell, "licon1")) if b[3] <= strip_top
                and any(gdstk.inside([((b[0] + b[2]) / 2, (b[1] + b[3]) / 2)], d)[0] for d in diffs)]
    left = max(b[2] for b in contacts if b[2] < x) + rules["diff_enc_licon"]
    right = min(b[0] for b in contacts if b[0] > x) - rules["diff_enc_licon"]
    window = gdstk.rectangle((left, -1), (right, strip_top))
    hit = [p for p in diffs if gdstk.boolean(p, window, "and")]
    cell.remove(*hit)
    rest = gdstk.boolean(hit, window, "not")
    half = rules["diff_w"] / 2 - 1e-4       # opening: slivers under difftap.1 go, wider shapes keep their corners
    opened = gdstk.offset(gdstk.offset(rest, -half, join="miter"), half, join="miter", layer=_layer("diff")[0],
                          datatype=_layer("diff")[1])
    cell.add(*opened)


def select_and_data_swapped(cell, lab):
    """ec_mux2_gdi_1: exchange the S and A0 pin labels (S now sits on the A0 wiring)."""
    swapped = [l for l in cell.labels if l.text in ("S", "A0")]
    assert sorted({l.text for l in swapped}) == ["A0", "S"]
    for label in swapped:
        label.text = "A0" if label.text == "S" else "S"


@dataclass(frozen=True)
class Fault:
    name: str
    edit: object
    must: frozenset
    may: frozenset = frozenset()
    labs: tuple = ()          # empty: every full-adder lab
    wrong_vector: dict | None = None     # {input: level}: a vector the tt sheet must mark wrong


FAULTS = [
    Fault("spacing_cut", spacing_cut, frozenset(DRC)),
    Fault("only_contact_removed", only_contact_removed, frozenset({"lvs"}), frozenset(FUNCTION)),
    # the swapped labels sit at each other's template positions, so the pin line fails too
    Fault("inputs_swapped", inputs_swapped, frozenset({"lvs", "pins"}), frozenset(FUNCTION)),
    Fault("inner_node_cut", inner_node_cut, frozenset({"lvs"}), frozenset(FUNCTION)),
    # the vector check must notice, not only LVS
    Fault("cin_passing_nfet_deleted", cin_passing_nfet_deleted, frozenset({"lvs", "vectors_tt"}),
          frozenset(FUNCTION), labs=("ec_fa_hyb_1",), wrong_vector={"A": 1, "B": 1, "CIN": 1}),
    Fault("select_and_data_swapped", select_and_data_swapped,
          frozenset({"lvs", "pins", "vectors_tt", "vectors_ss"}), frozenset(FUNCTION), labs=("ec_mux2_gdi_1",)),
]
CASES = [(lab, f) for lab in LABS for f in FAULTS
         if (lab in f.labs if f.labs else lab in FA_LABS)]


# ---- fixtures ---------------------------------------------------------------------------------------

PARALLEL_GRADES = 2   # a grading leaves a core idle in its serial steps; two at a time fill it


class Gradings:
    """Reference layouts built once per lab, and gradings run PARALLEL_GRADES at a time in the
    background: every grading the session's selected tests ask for starts when the first of them
    runs, and each test waits for its own."""

    def __init__(self, tmp_path_factory):
        self.tmp = tmp_path_factory
        self.pool = ThreadPoolExecutor(PARALLEL_GRADES)
        self.lock = threading.Lock()
        self.layouts: dict[str, tuple] = {}
        self.jobs: dict[tuple[str, str], Future] = {}
        self.signoff: dict[str, threading.Lock] = {}

    def layout(self, name: str):
        """(lab, its reference layout GDS)."""
        with self.lock:
            if name not in self.layouts:
                lab = load_lab(name)
                self.layouts[name] = lab, layout.build(lab, self.tmp.mktemp(f"ref_{name}") / f"{name}.gds")
            return self.layouts[name]

    def submit(self, name: str, case: str, damage=None) -> Future:
        """Grade lab name's reference (damage None) or a copy made by damage(lab, gds, out)."""
        with self.lock:
            key = (name, case)
            if key not in self.jobs:
                self.jobs[key] = self.pool.submit(self._grade, name, case, damage)
            return self.jobs[key]

    def _grade(self, name, case, damage):
        lab, gds = self.layout(name)
        with self.lock:     # the sheet's lab reference figures; made here once, not by two gradings at once
            lock = self.signoff.setdefault(name, threading.Lock())
        with lock:
            if current_report(lab) is None:
                check(lab)
        folder = self.tmp.mktemp(f"{case}_{name}")
        sub = None if damage is None else damage(lab, gds, folder / f"{case}.gds")
        return lab, sub, G.grade(lab, sub, folder / "grades")

    def result(self, name: str, case: str = "reference", damage=None):
        return self.submit(name, case, damage).result()


def _job(item) -> tuple | None:
    """(lab, case, damage) of the grading a selected test of this file waits for, or None."""
    p = getattr(item, "callspec", None)
    p = p.params if p else {}
    if "reference" in p:
        return p["reference"], "reference", None
    if "fault" in p and isinstance(p["fault"], Fault):
        return p["lab_name"], p["fault"].name, _fault_damage(p["fault"])
    if "make" in p:
        return p["lab_name"], p["fault"], p["make"]
    if "as_mag" in p:
        return p["as_mag"], "mag", _as_mag
    return None


def _fault_damage(fault):
    return lambda lab, gds, out: _damaged(lab, gds, out, fault.edit)


def _as_mag(lab, gds: Path, out: Path) -> Path:
    """The reference converted to Magic (.mag via Magic's own GDS reader, the derived layers kept as
    mask hints), alone in its hand-in folder: the conversion writes nothing beside it."""
    src = out.parent / "hand_in"
    mag = stub.gds_to_mag(gds, lab.name, src, out.parent / "convert")
    assert sorted(p.name for p in src.iterdir()) == [mag.name]
    return mag


@pytest.fixture(scope="session")
def gradings(request, tmp_path_factory):
    g = Gradings(tmp_path_factory)
    for item in request.session.items:
        if item.module.__name__ == __name__ and (job := _job(item)):
            g.submit(*job)
    yield g
    g.pool.shutdown(cancel_futures=True)


@pytest.fixture(params=LABS)
def reference(request, gradings):
    return gradings.result(request.param)


@pytest.fixture(scope="module", params=LABS)
def reference_layout(request, tmp_path_factory):
    """(lab, its reference layout GDS), built without grading it."""
    lab = load_lab(request.param)
    return lab, layout.build(lab, tmp_path_factory.mktemp(f"layout_{lab.name}") / f"{lab.name}.gds")


def _damaged(lab, gds: Path, out: Path, edit) -> Path:
    lib = gdstk.read_gds(str(gds), unit=1e-6)
    top = next(c for c in lib.cells if c.name == lab.name)
    edit(top, lab)
    new = gdstk.Library(unit=1e-6, precision=1e-9)
    new.add(top, *top.dependencies(True))
    new.write_gds(str(out))
    return out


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
    assert {"lvs", "rc", "bench_tt", "bench_ss", "magic_taps", "klayout_array", "png_taps"} <= set(steps), steps
    assert all(" done in " in line for line in summary["progress"]), summary["progress"]


@pytest.mark.parametrize("lab_name,fault", CASES, ids=[f"{l}-{f.name}" for l, f in CASES])
def test_fault_loses_its_points(lab_name, fault, gradings):
    lab, _, summary = gradings.result(lab_name, fault.name, _fault_damage(fault))
    lost = _lost(summary)
    reasons = {k: summary["lines"][k]["reason"] for k in lost}
    assert fault.must <= lost, reasons
    assert lost <= fault.must | fault.may, reasons
    assert summary["score"] == G.max_points(lab) - sum(G.BY_KEY[k].points for k in lost)
    if fault.must & DRC:
        text = Path(summary["sheet"]).read_text()
        assert "met1.2" in text and " at (" in text      # rule and coordinates listed
    if fault.wrong_vector:
        levels = [str(fault.wrong_vector[p]) for p in lab.inputs]
        rows = [r for d in summary["lines"]["vectors_tt"]["detail"] for r in d.splitlines()
                if r.startswith("| ") and r.split(" | ")[:len(levels)] == ["| " + levels[0]] + levels[1:]]
        assert rows and "**wrong**" in rows[0], summary["lines"]["vectors_tt"]["detail"]


DOMINO = [n for n in LABS if "domino" in load_lab(n).data]
# a deleted device fails LVS too; its gate poly, left as a wire, may end too near the diffusion
DOMINO_FAULTS = [("keeper_removed", domino.without_keeper, {"domino", "lvs"}, DRC | FUNCTION),
                 ("footer_contact_removed", domino.without_footer_contact, {"lvs"}, FUNCTION | {"domino"})]


@pytest.mark.parametrize("lab_name", DOMINO)
@pytest.mark.parametrize("fault,make,must,may", DOMINO_FAULTS, ids=[f[0] for f in DOMINO_FAULTS])
def test_domino_fault_loses_its_points(lab_name, fault, make, must, may, gradings):
    """A domino lab's reference with its keeper deleted loses the domino line, because the keeper
    hold fails at its hold corner (125 C), and LVS; with its footer contact removed it loses LVS."""
    lab, _, summary = gradings.result(lab_name, fault, make)
    lost = _lost(summary)
    reasons = {k: summary["lines"][k]["reason"] for k in lost}
    assert must <= lost <= must | may, reasons
    assert summary["score"] == G.max_points(lab) - sum(G.BY_KEY[k].points for k in lost)
    if fault == "keeper_removed":
        corner = domino.spec(lab)["hold_corner"]
        assert template()["corners"][corner]["temp_c"] == 125, corner
        line = summary["lines"]["domino"]
        assert "keeper_hold" in line["reason"], line["reason"]
        rows = [r for d in line["detail"] for r in d.splitlines() if r.startswith("| keeper_hold |")]
        assert rows and rows[0].startswith(f"| keeper_hold | {corner} | **no** |"), line["detail"]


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
    extra.add(gdstk.rectangle((0, 0), (1, 1), *_layer("met1")))
    out["two_tops"] = (_write(d / "two.gds", _top(lab, gds), extra), "several top cells")
    wrong = _top(lab, gds)
    wrong.name = "my_adder"
    out["wrong_name"] = (_write(d / "wrong.gds", wrong), "expected")
    out["empty"] = (_write(d / "empty.gds", gdstk.Cell(lab.name)), "empty")
    tall = _top(lab, gds)
    area = _of(tall, "areaid_sc")
    tall.remove(*area)
    x1 = max(_box(p)[2] for p in area)
    tall.add(gdstk.rectangle((0, 0), (x1, 3.2), *_layer("areaid_sc")))
    out["tall"] = (_write(d / "tall.gds", tall), "high")
    unlabelled = _top(lab, gds)
    unlabelled.remove(*[l for l in unlabelled.labels if l.text == lab.outputs[0]])
    out["no_pin"] = (_write(d / "nopin.gds", unlabelled), f"missing pin label: {lab.outputs[0]}")
    mag = d / "other_name.mag"
    mag.write_text("magic\ntech sky130A\n<< end >>\n")
    out["mag_wrong_name"] = (mag, f"{lab.name}.mag")
    return out


def test_bad_submissions_refused(reference_layout, tmp_path):
    lab, gds = reference_layout
    for case, (path, words) in _bad_files(lab, gds, tmp_path).items():
        summary = G.grade(lab, path, tmp_path / "grades", name=case)
        assert summary["refused"] and words in summary["refused"], (case, summary["refused"])
        assert summary["score"] == 0, case
        sheet = Path(summary["sheet"]).read_text()
        assert "REFUSED" in sheet and "Traceback" not in sheet, case
        assert "Traceback" not in (tmp_path / "grades" / f"{case}.work" / "pytest.log").read_text(), case
        junit = Path(summary["junit"]).read_text()
        assert "<failure" in junit, case


@pytest.mark.parametrize("as_mag", LABS)
def test_reference_as_mag(as_mag, gradings):
    """The reference layout handed in as Magic (_as_mag) gets full marks, and grading writes nothing
    beside the submission either; graded in the background pool with the other gradings."""
    lab, mag, summary = gradings.result(as_mag, "mag", _as_mag)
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
