"""goals.toml and the unmet list: every lab has every deliverable, a missing one is named with its
lab and file, each kind of row leaves the list only when its check holds, a planted unmet item of
each kind is printed, and a fresh clone meets only what its files prove."""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys

import pytest

from ecdora import benchmark, status
from ecdora.config import LABS, ROOT, EcdoraError, lab_names, read_lab


@pytest.mark.parametrize("name", lab_names())
def test_lab_has_every_deliverable(name):
    lab = read_lab(LABS / name)
    missing = status.missing_deliverables(lab)
    assert not missing, f"{name}: " + "; ".join(f"{k}: {v}" for k, v in missing.items())


def test_every_lab_folder_is_a_goal():
    listed = {c["name"] for c in status.load_goals()["cell"]}
    assert set(lab_names()) <= listed, sorted(set(lab_names()) - listed)


@pytest.fixture
def lab_copy(tmp_path):
    """A copy of one lab folder (the damaged tree of these tests)."""
    shutil.copytree(LABS / "ec_mux2_gdi_1", tmp_path / "labs" / "ec_mux2_gdi_1")
    return tmp_path / "labs" / "ec_mux2_gdi_1"


@pytest.mark.parametrize("key", list(status.deliverables(read_lab(LABS / "ec_mux2_gdi_1"))))
def test_missing_deliverable_is_named(lab_copy, key):
    """Deleting each deliverable's file from a lab's copy (the specify block for the one that lives
    inside a file) makes exactly that deliverable missing, with its lab and file."""
    lab = read_lab(lab_copy)
    assert status.missing_deliverables(lab) == {}
    paths = status.deliverables(lab)[key]
    if key == "verilog_specify":
        text = paths[0].read_text()
        paths[0].write_text(text[:text.index("specify")] + "endmodule\n")
    else:
        paths[-1].unlink()
    missing = status.missing_deliverables(read_lab(lab_copy))
    assert list(missing) == [key]
    assert "ec_mux2_gdi_1" in missing[key] and paths[-1].name in missing[key]


def test_specify_arc_missing_from_the_liberty_is_named(lab_copy):
    """A specify block with one path less than the Liberty's arcs is no longer the deliverable."""
    v = status.deliverables(read_lab(lab_copy))["verilog_specify"][0]
    text = v.read_text()
    damaged = re.sub(r"^.*=>.*\n", "", text, count=1, flags=re.M)
    assert damaged != text
    v.write_text(damaged)
    problem = status.deliverable_problem(read_lab(lab_copy), "verilog_specify")
    assert "specify arcs differ" in problem and "1 missing" in problem, problem


GOALS = {
    "cell_rows": {"deliverables": ["lef"], "signoff": ["lvs", "vectors", "grading_time", "block"],
                  "grading_max_s": 60.0,
                  "tests": {"current": {"what": "current", "test": "tests/test_x.py::test_current[{cell}]"}}},
    "fault_lines": {"function": ["vectors_tt", "vectors_ss"]},
    "fault": [{"name": "swap", "what": "swap", "path": "grader", "must": ["lvs", "vectors_tt"], "may": ["function"],
               "when": "asymmetric", "not_applicable": "no asymmetric pair"},
              {"name": "keeper", "what": "keeper", "path": "grader", "must": ["domino"], "when": "domino",
               "not_applicable": "not a domino lab"},
              {"name": "lef", "what": "lef", "path": "views", "test": "tests/test_x.py::test_lef[{cell}]"}],
    "cell": [{"name": "ec_mux2_gdi_1", "phase": 1}, {"name": "ec_nokit_1", "phase": 2, "issue": 99}],
    "goal": [{"id": "speed", "what": "grading", "bench": "grading_max_s", "max": 60},
             {"id": "suite", "what": "suite", "bench": "suite_min", "max": 60},
             {"id": "cells", "what": "cells", "figure": "signed_off_labs", "min": 1},
             {"id": "fault", "what": "a fault test", "test": "tests/test_x.py::test_fault[a-*]"}],
}
SWAP = "tests/test_grade.py::test_fault_loses_its_points[ec_mux2_gdi_1-swap]"
TESTS = {"tests/test_x.py::test_fault[a-1]": "passed", "tests/test_x.py::test_current[ec_mux2_gdi_1]": "passed",
         SWAP: "passed", "tests/test_x.py::test_lef[ec_mux2_gdi_1]": "passed"}


def _evidence(tmp_path, lab_copy, report=None, tests=None, grading=None, block=None, suite=30.0,
              stale=(), reasons=None):
    """Evidence on the lab copy; stale names what was made from other inputs: "report", "grading",
    "suite", "block"."""
    build = tmp_path / "build"
    (build / "ec_mux2_gdi_1").mkdir(parents=True, exist_ok=True)
    path = build / "ec_mux2_gdi_1" / "report.json"
    path.unlink(missing_ok=True)
    ev = status.Evidence(labs_dir=lab_copy.parent, build=build, tests=tests, root=tmp_path, reasons=reasons or {})
    key = ev.signoff_key(read_lab(lab_copy))
    if report is not None:
        path.write_text(json.dumps({**report, "inputs_sha256": "other" if "report" in stale else key}))
    ev.block = None if block is None else {
        **block, "signoff_inputs": {"ec_mux2_gdi_1": "other" if "block" in stale else key}}
    ev.bench = {"grading": {}, "figures": {"suite_min": suite},
                "suite": {"commit": "abc1234", "inputs_sha256": "other" if "suite" in stale else status.suite_inputs(tmp_path)}}
    if grading is not None:
        inputs = "other" if "grading" in stale else status.grading_inputs("ec_mux2_gdi_1", tmp_path)
        ev.bench["grading"]["ec_mux2_gdi_1"] = {"seconds": grading, "inputs_sha256": inputs}
        ev.bench["figures"]["grading_max_s"] = grading
    return ev


GOOD = {"signed_off": True, "lvs": {"match": True}, "sim": {"tt": {"pass": True}, "ss": {"pass": True}},
        "drc": {"magic": 0, "klayout": 0}}
GOOD_RUN = dict(report=GOOD, tests=TESTS, grading=60.0, block={"passed": True, "skipped": {}})


def _unmet(ev) -> set[str]:
    return {r.id for r in status.rows(ev, GOALS) if not r.met}


def test_rows_leave_the_list_only_when_their_check_holds(tmp_path, lab_copy):
    """All rows met on good evidence; each row back on the list on evidence just past its limit."""
    good = GOOD_RUN
    assert _unmet(_evidence(tmp_path, lab_copy, **good)) == {"cell.ec_nokit_1"}
    cases = {
        "cell.ec_mux2_gdi_1.lvs": dict(report={**GOOD, "lvs": {"match": False}}),
        "cell.ec_mux2_gdi_1.vectors": dict(report={**GOOD, "sim": {"tt": {"pass": True}, "ss": {"pass": False}}}),
        "cell.ec_mux2_gdi_1.grading_time": dict(grading=60.1),
        "cell.ec_mux2_gdi_1.block": dict(block={"passed": True, "skipped": {"ec_mux2_gdi_1": "no LEF"}}),
        "cell.ec_mux2_gdi_1.current": dict(tests={**TESTS, "tests/test_x.py::test_current[ec_mux2_gdi_1]": "failed"}),
        "cell.ec_mux2_gdi_1.fault.swap": dict(tests={**TESTS, SWAP: "failed"}),
        "cell.ec_mux2_gdi_1.fault.lef": dict(tests={**TESTS, "tests/test_x.py::test_lef[ec_mux2_gdi_1]": "skipped"}),
        "fault": dict(tests={**TESTS, "tests/test_x.py::test_fault[a-2]": "failed"}),
        "suite": dict(suite=60.1),
    }
    for row, damage in cases.items():
        unmet = _unmet(_evidence(tmp_path, lab_copy, **{**good, **damage}))
        assert unmet == {"cell.ec_nokit_1", row} | ({"speed"} if row.endswith("grading_time") else set()), (row, unmet)
    # made from other inputs: the report (every sign-off row and the figure), the block, a timing
    stale = {"report": {"cell.ec_mux2_gdi_1.lvs", "cell.ec_mux2_gdi_1.vectors", "cell.ec_mux2_gdi_1.block", "cells"},
             "block": {"cell.ec_mux2_gdi_1.block"},
             "grading": {"cell.ec_mux2_gdi_1.grading_time", "speed"},
             "suite": {"suite"}}
    for what, expected in stale.items():
        unmet = _unmet(_evidence(tmp_path, lab_copy, **good, stale=(what,)))
        assert unmet == {"cell.ec_nokit_1"} | expected, (what, unmet)
    # no test run, no matching test, no sign-off report: unmet, not silently met
    assert "fault" in _unmet(_evidence(tmp_path, lab_copy, **{**good, "tests": None}))
    assert "fault" in _unmet(_evidence(tmp_path, lab_copy, **{**good, "tests": {"tests/test_x.py::test_other": "passed"}}))
    assert {"cell.ec_mux2_gdi_1.current", "cell.ec_mux2_gdi_1.fault.swap"} <= _unmet(
        _evidence(tmp_path, lab_copy, **{**good, "tests": {}}))
    assert {"cells", "cell.ec_mux2_gdi_1.lvs"} <= _unmet(_evidence(tmp_path, lab_copy, **{**good, "report": None}))
    # a deliverable deleted from the copy
    (lab_copy / "ec_mux2_gdi_1.lef").unlink()
    assert "cell.ec_mux2_gdi_1.lef" in _unmet(_evidence(tmp_path, lab_copy, **good))


def test_rows_per_lab_follow_the_lab(tmp_path, lab_copy):
    """A fault row applies by the lab's function: ec_mux2_gdi_1 has an asymmetric pair (its select)
    and no [domino], so it has a swap row and no keeper row; a full adder has neither; a fault for
    every lab (lef) is a row of both, and a lab added to the folder gets its rows with no code."""
    ids = {r.id for r in status.rows(_evidence(tmp_path, lab_copy, **GOOD_RUN), GOALS)}
    assert {"cell.ec_mux2_gdi_1.fault.swap", "cell.ec_mux2_gdi_1.fault.lef"} <= ids
    assert "cell.ec_mux2_gdi_1.fault.keeper" not in ids
    fa = lab_copy.parent / "ec_fa_tfa_1"
    shutil.copytree(LABS / "ec_fa_tfa_1", fa)
    goals = {**GOALS, "cell": GOALS["cell"] + [{"name": "ec_fa_tfa_1", "phase": 1}]}
    ids = {r.id for r in status.rows(_evidence(tmp_path, lab_copy, **GOOD_RUN), goals)}
    assert {"cell.ec_fa_tfa_1.lvs", "cell.ec_fa_tfa_1.fault.lef"} <= ids
    assert not {"cell.ec_fa_tfa_1.fault.swap", "cell.ec_fa_tfa_1.fault.keeper"} & ids
    assert [(n, f["name"]) for n, f in status.fault_cases(goals, lab_copy.parent)] == [
        ("ec_fa_tfa_1", "lef"), ("ec_mux2_gdi_1", "swap"), ("ec_mux2_gdi_1", "lef")]


def test_fault_table_says_why_a_fault_does_not_apply(tmp_path, lab_copy):
    """The table names the labs a fault runs on and why not elsewhere; a fault that does not apply
    to a lab and says no why is refused, as is a sheet line that is not one."""
    table = status.fault_table(GOALS, lab_copy.parent)
    assert "| `swap` | swap | grader: `lvs`, `vectors_tt` | every lab |  |" in table, table
    assert "| `keeper` | keeper | grader: `domino` | no lab yet | 1 labs: not a domino lab |" in table, table
    assert "| `lef` | lef | views: `test_lef` | every lab |  |" in table, table
    bad = {**GOALS, "fault": [{**GOALS["fault"][1], "not_applicable": ""}]}
    with pytest.raises(EcdoraError, match="says no why"):
        status.fault_table(bad, lab_copy.parent)
    with pytest.raises(EcdoraError, match="neither a grade sheet line"):
        status.fault_lines(GOALS, ["lvs", "vectors"])


def test_fault_table_in_docs_is_current():
    """docs/status.md holds the table of goals.toml's fault list as it is now."""
    page = (ROOT / "docs" / "status.md").read_text()
    head, tail = status.FAULT_TABLE
    assert head in page and tail in page
    written = page[page.index(head) + len(head):page.index(tail)].strip()
    assert written == status.fault_table(), "docs/status.md's fault table is stale: .venv/bin/ecdora status --write-faults"


def test_fault_list_is_whole():
    """Every grader fault of goals.toml has an edit in tests/faults.py and must lose at least one
    sheet line; every fault runs on at least one lab; must and may name real lines."""
    import faults
    goals = status.load_goals()
    names = [f["name"] for f in goals["fault"]]
    assert len(names) == len(set(names))
    ran = {f["name"] for _, f in status.fault_cases(goals)}
    assert ran == set(names), set(names) - ran
    for f in goals["fault"]:
        if f["path"] == "grader":
            assert f["name"] in faults.EDITS, f["name"]
            assert status.fault_lines(goals, f["must"]), f["name"]
            status.fault_lines(goals, f.get("may", []))
    assert set(faults.EDITS) == {f["name"] for f in goals["fault"] if f["path"] == "grader"}


def test_unlisted_lab_is_a_row(tmp_path, lab_copy):
    shutil.copytree(lab_copy, lab_copy.parent / "ec_nokit_2")
    ev = _evidence(tmp_path, lab_copy, report=GOOD)
    assert "cell.ec_nokit_2" in {r.id for r in status.rows(ev, GOALS) if not r.met}


PLANTS = {   # kind: (damage to the good evidence or the lab copy, the words its printed line holds)
    "file": ("lef", "cell.ec_mux2_gdi_1.lef: ec_mux2_gdi_1: lef: measured missing ec_mux2_gdi_1/ec_mux2_gdi_1.lef"),
    "signoff": (dict(report={**GOOD, "lvs": {"match": False}}), "cell.ec_mux2_gdi_1.lvs: ec_mux2_gdi_1: lvs: measured LVS does not match"),
    "fault": (dict(tests={**TESTS, SWAP: "failed"}, reasons={SWAP: "{'not lost': ['vectors_tt']}"}),
              f"cell.ec_mux2_gdi_1.fault.swap: ec_mux2_gdi_1: fault swap caught: measured 1 of 1 not passed "
              f"({SWAP}): {{'not lost': ['vectors_tt']}}"),
    "bench": (dict(stale=("suite",)), "suite: suite: measured 30 measured at abc1234, whose inputs are not the tree's now"),
}


@pytest.mark.parametrize("kind", PLANTS)
def test_planted_unmet_item_is_printed(kind, tmp_path, lab_copy):
    """One unmet item of each kind planted in good evidence: the printed list holds its line, and
    only it besides the unbuilt cell."""
    damage, words = PLANTS[kind]
    if damage == "lef":
        (lab_copy / "ec_mux2_gdi_1.lef").unlink()
        damage = {}
    printed = status.summary(status.rows(_evidence(tmp_path, lab_copy, **{**GOOD_RUN, **damage}), GOALS))
    assert printed[0].startswith("not yet met: 2 of "), printed
    assert any(words in line for line in printed[1:-1]), printed
    assert printed[-1].startswith("met: ")


def test_fresh_clone_meets_only_what_files_prove(tmp_path):
    """`ecdora status` in a fresh clone of this tree before any run: no row is met by a run, only by
    files in the tree and runs recorded at its inputs."""
    clone = tmp_path / "clone"
    subprocess.run(["git", "clone", "-q", str(ROOT), str(clone)], check=True)
    for rel in status.SUITE_INPUTS:       # the tree as it is here, committed or not
        src, dst = ROOT / rel, clone / rel
        if src.is_dir():
            shutil.rmtree(dst, ignore_errors=True)
            shutil.copytree(src, dst, ignore=shutil.ignore_patterns("__pycache__"))
        elif src.is_file():
            shutil.copyfile(src, dst)
    env = {**os.environ, "PYTHONPATH": str(clone / "src")}
    env.pop("ECDORA_CACHE", None)
    proc = subprocess.run([sys.executable, "-m", "ecdora.cli", "status"], cwd=clone, env=env,
                          capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    m = re.search(r"^met: (\d+) \((\d+) by files in the tree, (\d+) by runs recorded at these inputs, "
                  r"(\d+) by the last run of this tree\)$", proc.stdout, re.M)
    assert m, proc.stdout[-2000:]
    total, files, recorded, run = map(int, m.groups())
    assert run == 0 and total == files + recorded, m.group(0)
    # the deliverables of every lab are files: all met there
    per_lab = len(status.load_goals()["cell_rows"]["deliverables"])
    assert files >= per_lab * len(lab_names()), m.group(0)
    unmet = re.search(r"^not yet met: (\d+) of (\d+) rows", proc.stdout, re.M)
    assert int(unmet.group(2)) - int(unmet.group(1)) == total


def test_bench_figures_and_suite_output():
    """make bench's figures: the slowest grading, the suite's minutes only from a passing run."""
    report = {"grading_s": {"a": 12.0, "b": 31.5}, "suite": {"seconds": 1800, "exit": 0}}
    assert benchmark.figures(report) == {"grading_max_s": 31.5, "suite_min": 30.0}
    assert "suite_min" not in benchmark.figures({**report, "suite": {"seconds": 60, "exit": 1}})
    text = ("=== wall time per stage ===\n     899 s  tests/test_block.py\n    2500 s  all tests\n"
            "sign-off of 15 labs, 2 at a time: 446 s wall; per lab:\n     26 s  ec_manch4_1\n"
            "=== not yet met: 3 of 10 rows ===\n=== 449 passed, 2 failed in 2557.10s (0:42:37) ===\n")
    parsed = benchmark.parse_suite(text)
    assert benchmark.parse_suite("...\n513 passed in 1409.72s (0:23:29)\n")["counts"] == {"passed": 513}   # -q
    assert parsed == {"counts": {"passed": 449, "failed": 2}, "per_file_s": {"tests/test_block.py": 899},
                      "signoff_s": {"ec_manch4_1": 26}, "signoff_wall_s": 446}


def test_suite_model_reproduces_its_run_and_scales(tmp_path):
    """The model fit on a run gives that run's own total back, and grows with labs and corners as
    its per-lab time and corner share say."""
    cases = [("test_x[ec_a_1]", 10), ("test_x[ec_b_1]", 30), ("test_x[ec_c_1]", 0),
             ("test_block_every_lab_placed_and_routed", 20), ("test_plan", 5), ("test_sample[ec_a_1]", 7)]
    junit = tmp_path / "junit.xml"
    junit.write_text("<testsuites><testsuite>" + "".join(
        f'<testcase classname="tests.t" name="{n}" time="{t}"/>' for n, t in cases) + "</testsuite></testsuites>")
    for lab, drc in (("ec_a_1", 1.0), ("ec_b_1", 3.0), ("ec_c_1", 2.0)):
        (tmp_path / lab).mkdir()
        (tmp_path / lab / "report.json").write_text(json.dumps({"stages_s": {"drc": drc, "bench": 1.0}}))
    # test_x runs for every lab (per lab); test_sample for one (fixed); the block test: 21 s, 9 of
    # them the sign-off wall it waited for (per lab), 12 its routing (fixed)
    labs = ["ec_a_1", "ec_b_1", "ec_c_1"]
    cases[3] = ("test_block_every_lab_placed_and_routed", 21)
    junit.write_text("<testsuites><testsuite>" + "".join(
        f'<testcase classname="tests.t" name="{n}" time="{t}"/>' for n, t in cases) + "</testsuite></testsuites>")
    m = benchmark.suite_model(junit, tmp_path, labs, 2, 9.0, points=((3, 2), (6, 3)),
                              classes={"ec_a_1": "domino", "ec_b_1": "other", "ec_c_1": "domino"})
    f = round((1 / 2 + 1 / 4 + 1 / 3) / 3, 3)
    assert (m["fixed_s"], m["per_lab_s"], m["corner_share"]) == (12 + 5 + 7, round(49 / 3, 1), f)
    # per class: test_x and a third of the 9 s sign-off wall per lab
    assert m["per_class_s"] == {"domino": {"labs": 2, "per_lab_s": round((10 + 3 + 0 + 3) / 2, 1)},
                                "other": {"labs": 1, "per_lab_s": 33.0}}
    assert [benchmark.lab_class(read_lab(LABS / n).data) for n in ("ec_fa_hyb_1", "ec_or8_dfd_1", "ec_xor2_gdi_1")] \
        == ["full adder", "domino", "other"]
    assert m["predicted_min"]["3 labs, 2 corners"] == round(73 / 60, 3)          # the run itself
    assert m["predicted_min"]["6 labs, 3 corners"] == round((24 + 6 * 49 / 3 * (1 - f + f * 1.5)) / 60, 3)


def test_readme_speed_lines_are_the_bench_report():
    """The README's speed lines are what reports/bench.json makes of them; a changed figure is not."""
    report = json.loads(benchmark.REPORT_JSON.read_text())
    text = benchmark.README.read_text()
    assert benchmark.readme_with_block(text, report) == text
    start = text.index(benchmark.README_MARKS[0])
    damaged = text[:start] + text[start:].replace(" min", "0 min", 1)
    assert benchmark.readme_with_block(damaged, report) != damaged


def test_fault_list_garbled_is_refused(tmp_path):
    """A fault whose path is neither grader nor views, and a page without the table's marks, are
    errors, not a silent table or row."""
    with pytest.raises(EcdoraError, match="grader or views"):
        status.fault_test({**GOALS["fault"][0], "path": "elsewhere"}, "ec_mux2_gdi_1")
    page = tmp_path / "status.md"
    page.write_text("# no table here\n")
    with pytest.raises(EcdoraError, match="no <!-- faults"):
        status.write_fault_table(page)
    assert page.read_text() == "# no table here\n"
