"""goals.toml and the unmet list (issue 14): every lab has every deliverable, a missing one is named
with its lab and file, and each kind of row leaves the list only when its check holds."""
from __future__ import annotations

import json
import shutil

import pytest

from ecdora import benchmark, status
from ecdora.config import LABS, lab_names, read_lab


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
    """Deleting each deliverable's file from a lab's copy (the specify block, the [lclayout] record
    for the two that live inside a file) makes exactly that deliverable missing, with its lab and file."""
    lab = read_lab(lab_copy)
    assert status.missing_deliverables(lab) == {}
    paths = status.deliverables(lab)[key]
    if key == "verilog_specify":
        text = paths[0].read_text()
        paths[0].write_text(text[:text.index("specify")] + "endmodule\n")
    elif key == "lclayout_record":
        text = paths[0].read_text()
        paths[0].write_text(text[:text.index("[lclayout]")])
    else:
        paths[-1].unlink()
    missing = status.missing_deliverables(read_lab(lab_copy))
    assert list(missing) == [key]
    assert "ec_mux2_gdi_1" in missing[key] and (paths[-1].name in missing[key] or key == "lclayout_record")


GOALS = {
    "cell_rows": {"deliverables": ["lef"], "signoff": ["lvs", "vectors", "grading_time", "block"],
                  "grading_max_s": 60.0},
    "cell": [{"name": "ec_mux2_gdi_1", "phase": 1}, {"name": "ec_nokit_1", "phase": 2, "issue": 99}],
    "goal": [{"id": "speed", "what": "grading", "bench": "grading_max_s", "max": 60},
             {"id": "cells", "what": "cells", "figure": "signed_off_labs", "min": 1},
             {"id": "fault", "what": "a fault test", "test": "tests/test_x.py::test_fault[a-*]"}],
}


def _evidence(tmp_path, lab_copy, report=None, tests=None, grading=None, block=None):
    build = tmp_path / "build"
    (build / "ec_mux2_gdi_1").mkdir(parents=True, exist_ok=True)
    path = build / "ec_mux2_gdi_1" / "report.json"
    path.unlink(missing_ok=True)
    if report is not None:
        path.write_text(json.dumps(report))
    bench = None if grading is None else {"grading_s": {"ec_mux2_gdi_1": grading},
                                          "figures": {"grading_max_s": grading}}
    return status.Evidence(labs_dir=lab_copy.parent, build=build, tests=tests, bench=bench, block=block)


GOOD = {"signed_off": True, "lvs": {"match": True}, "sim": {"tt": {"pass": True}, "ss": {"pass": True}},
        "drc": {"magic": 0, "klayout": 0}}


def _unmet(ev) -> set[str]:
    return {r.id for r in status.rows(ev, GOALS) if not r.met}


def test_rows_leave_the_list_only_when_their_check_holds(tmp_path, lab_copy):
    """All rows met on good evidence; each row back on the list on evidence just past its limit."""
    good = dict(report=GOOD, tests={"tests/test_x.py::test_fault[a-1]": "passed"}, grading=60.0,
                block={"passed": True, "skipped": {}})
    assert _unmet(_evidence(tmp_path, lab_copy, **good)) == {"cell.ec_nokit_1"}
    cases = {
        "cell.ec_mux2_gdi_1.lvs": dict(report={**GOOD, "lvs": {"match": False}}),
        "cell.ec_mux2_gdi_1.vectors": dict(report={**GOOD, "sim": {"tt": {"pass": True}, "ss": {"pass": False}}}),
        "cell.ec_mux2_gdi_1.grading_time": dict(grading=60.1),
        "cell.ec_mux2_gdi_1.block": dict(block={"passed": True, "skipped": {"ec_mux2_gdi_1": "no LEF"}}),
        "fault": dict(tests={"tests/test_x.py::test_fault[a-1]": "passed", "tests/test_x.py::test_fault[a-2]": "failed"}),
    }
    for row, damage in cases.items():
        unmet = _unmet(_evidence(tmp_path, lab_copy, **{**good, **damage}))
        assert row in unmet, (row, unmet)
    assert "speed" in _unmet(_evidence(tmp_path, lab_copy, **{**good, "grading": 60.1}))
    # no test run, no matching test, no sign-off report: unmet, not silently met
    assert "fault" in _unmet(_evidence(tmp_path, lab_copy, **{**good, "tests": None}))
    assert "fault" in _unmet(_evidence(tmp_path, lab_copy, **{**good, "tests": {"tests/test_x.py::test_other": "passed"}}))
    assert {"cells", "cell.ec_mux2_gdi_1.lvs"} <= _unmet(_evidence(tmp_path, lab_copy, **{**good, "report": None}))
    # a deliverable deleted from the copy
    (lab_copy / "ec_mux2_gdi_1.lef").unlink()
    assert "cell.ec_mux2_gdi_1.lef" in _unmet(_evidence(tmp_path, lab_copy, **good))


def test_unlisted_lab_is_a_row(tmp_path, lab_copy):
    shutil.copytree(lab_copy, lab_copy.parent / "ec_nokit_2")
    ev = _evidence(tmp_path, lab_copy, report=GOOD)
    assert "cell.ec_nokit_2" in {r.id for r in status.rows(ev, GOALS) if not r.met}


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
    m = benchmark.suite_model(junit, tmp_path, labs, 2, 9.0, points=((3, 2), (6, 3)))
    f = round((1 / 2 + 1 / 4 + 1 / 3) / 3, 3)
    assert (m["fixed_s"], m["per_lab_s"], m["corner_share"]) == (12 + 5 + 7, round(49 / 3, 1), f)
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
