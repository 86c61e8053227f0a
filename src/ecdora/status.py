"""What is not yet met: every row of goals.toml against what the tree holds and what a run of this
code measured (`make status`; the end of `make test` prints the same list).

A row is decided by one of three kinds of evidence, never by a typed flag:
  file     a deliverable of a lab folder, read and checked in the tree (a specify block whose arcs
           are the Liberty's, a datasheet that fits one page);
  record   a run recorded in a committed file at the inputs it was made from (labs/<cell>/
           lclayout.json, reports/bench.json): it counts only while those inputs are unchanged;
  run      the last run of this code on this tree: the test outcomes of the last `make test`
           (build/status/tests.json, written by tests/conftest.py) and the sign-off and block
           reports (build/<cell>/report.json, build/block/report.json) whose inputs key is the
           tree's now.
"""
from __future__ import annotations

import itertools
import json
import re
import tempfile
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import cache
from .config import BUILD, LABS, ROOT, EcdoraError, Lab, lab_names, read_lab, shown, template

GOALS_FILE = ROOT / "goals.toml"
TESTS_FILE = BUILD / "status" / "tests.json"
BENCH_FILE = ROOT / "reports" / "bench.json"
BLOCK_REPORT = BUILD / "block" / "report.json"
# what the test suite runs: a change here makes the last run's outcomes and the suite's bench time stale
SUITE_INPUTS = ["src", "tests", "labs", "families", "tech", "goals.toml", "Makefile", "pyproject.toml", ".ci"]
KINDS = ("file", "record", "run")


def suite_inputs(root: Path = ROOT) -> str:
    return cache.tree_digest(root, SUITE_INPUTS)


def grading_inputs(cell: str, root: Path = ROOT) -> str:
    """What grading one lab's reference runs: the package, the template, the lab's folder and its
    family's."""
    family = read_lab(root / "labs" / cell).family
    return cache.tree_digest(root, ["src", "tech", f"labs/{cell}", "pyproject.toml"]
                             + ([f"families/{family.name}"] if family else []))


@dataclass
class Row:
    """One goal: met or not, with what was measured beside the goal and the kind of evidence."""

    id: str
    what: str
    goal: str
    measured: str
    met: bool
    issue: int | None = None
    kind: str = "run"

    def line(self) -> str:
        issue = f" (issue {self.issue})" if self.issue else ""
        return f"{self.id}: {self.what}{issue}: measured {self.measured}; goal {self.goal}"


@dataclass
class Evidence:
    """What a status is computed from. tests: {node id: outcome} of the last run, or None with
    tests_why saying why there is none that counts."""

    labs_dir: Path = LABS
    build: Path = BUILD
    tests: dict[str, str] | None = None
    reasons: dict[str, str] = field(default_factory=dict)    # node id -> why it did not pass
    tests_why: str = "no test run recorded (build/status/tests.json: run `make test`)"
    bench: dict | None = None
    block: dict | None = None
    root: Path = ROOT
    _reports: dict = field(default_factory=dict)
    _digests: dict = field(default_factory=dict)

    @classmethod
    def from_files(cls, tests: dict[str, str] | None = None, reasons: dict[str, str] | None = None) -> "Evidence":
        """The evidence of the last run: test outcomes (and why each that did not pass failed)
        from build/status/tests.json unless given (those of another tree do not count)."""
        why = Evidence.tests_why
        if tests is None and TESTS_FILE.is_file():
            recorded = json.loads(TESTS_FILE.read_text())
            if recorded.get("inputs_sha256") == suite_inputs():
                tests, reasons = recorded["outcomes"], recorded.get("reasons", {})
            else:
                why = "the last test run was of another tree (build/status/tests.json: run `make test`)"
        bench = json.loads(BENCH_FILE.read_text()) if BENCH_FILE.is_file() else None
        block = json.loads(BLOCK_REPORT.read_text()) if BLOCK_REPORT.is_file() else None
        return cls(tests=tests, reasons=reasons or {}, tests_why=why, bench=bench, block=block)

    def digest(self, name: str, make) -> str:
        if name not in self._digests:
            self._digests[name] = make()
        return self._digests[name]

    def report(self, lab: Lab) -> tuple[dict | None, str]:
        """(build/<cell>/report.json, '') when it was made from the lab and code as they are now,
        else (None, why not)."""
        if lab.name not in self._reports:
            path = self.build / lab.name / "report.json"
            if not path.is_file():
                self._reports[lab.name] = None, (f"no sign-off report (build/{lab.name}/report.json, "
                                                 f"`make check CELL={lab.name}`)")
            else:
                report = json.loads(path.read_text())
                current = report.get("inputs_sha256") == self.signoff_key(lab)
                self._reports[lab.name] = (report, "") if current else (
                    None, f"build/{lab.name}/report.json was made from other inputs (`make check CELL={lab.name}`)")
        return self._reports[lab.name]

    def signoff_key(self, lab: Lab) -> str:
        from . import check, layout

        def make():
            with tempfile.TemporaryDirectory() as tmp:
                return check.signoff_inputs(lab, layout.build(lab, Path(tmp) / f"{lab.name}.gds"))
        return self.digest(f"signoff {lab.folder}", make)


def load_goals(path: Path = GOALS_FILE) -> dict:
    with open(path, "rb") as f:
        return tomllib.load(f)


def deliverables(lab: Lab) -> dict[str, list[Path]]:
    """The files of each deliverable a lab folder holds (status rows and the vanish test)."""
    from . import views
    f, n = lab.folder, lab.name
    return {
        "schematic": [f / f"{n}.sch"],
        "cdl": [f / f"{n}.cdl"],
        "lclayout_netlist": [f / f"{n}.lclayout.sp"],
        "generator": [lab.generator],
        "layout_hash": [lab.folder / "layout.sha256"],
        "lef": [views.lef_path(lab)],
        "verilog_specify": [f / f"{n}.v"],
        "liberty": list(views.lib_paths(lab).values()),
        "datasheet": [f / "datasheet.md", f / "datasheet_tables.md"],
        "stub": [f / "stub" / f"{n}.mag"],
        "handout": [f / "stub" / "HANDOUT.md"],
        "lclayout_record": [f / "lclayout.json"],
    }


def deliverable_problem(lab: Lab, key: str) -> str:
    """Why deliverable key of lab is not there or does not hold ('' when it does)."""
    from . import views
    paths = deliverables(lab)[key]
    missing = [p for p in paths if not p.is_file()]
    if missing:
        return "missing " + ", ".join(str(p.relative_to(lab.folder.parent) if p.is_relative_to(lab.folder.parent)
                                          else shown(p)) for p in missing)
    if key == "verilog_specify":
        arcs = views.verilog_arcs(paths[0].read_text())
        if not arcs:
            return f"{lab.name}/{paths[0].name} has no specify block"
        libs = [lib for lib in deliverables(lab)["liberty"] if lib.is_file()]   # a missing one is its own row
        if not libs:
            return "no Liberty to compare the specify arcs with"
        for lib in libs:
            theirs = views.liberty_arcs(lib.read_text(), lab.name)
            if theirs != arcs:
                return (f"{lab.name}/{paths[0].name} specify arcs differ from {lib.name}: "
                        f"{len(arcs - theirs)} not in the Liberty, {len(theirs - arcs)} missing")
    if key == "datasheet":
        return views.datasheet_page_problem(paths[0])
    return ""


def missing_deliverables(lab: Lab) -> dict[str, str]:
    """{deliverable: problem} for every deliverable of lab that is not there or does not hold."""
    return {k: p for k in deliverables(lab) if (p := deliverable_problem(lab, k))}


# ---- figures of the tree and of the run's reports -------------------------------------------------

def _current_labs(ev: Evidence) -> list[tuple[Lab, dict]]:
    """(lab, report) of every lab whose sign-off report is current and signed off."""
    out = []
    for n in lab_names(ev.labs_dir):
        lab = read_lab(ev.labs_dir / n)
        r, _ = ev.report(lab)
        if r and r.get("signed_off") is True:
            out.append((lab, r))
    return out


def _corners(ev: Evidence) -> list[str]:
    """The corners at which every signed-off lab's vectors pass in its current report."""
    signed = _current_labs(ev)
    if not signed:
        return []
    sets = [{c for c, s in r.get("sim", {}).items() if s.get("pass")} for _, r in signed]
    return sorted(set.intersection(*sets))


FIGURES = {
    "signed_off_labs": lambda ev: len(_current_labs(ev)),
    "signoff_corners": _corners,
    "lvt_labs": lambda ev: len([lab for lab, _ in _current_labs(ev) if lab.data["cell"].get("pulldown") == "lvt"]),
    "labs_own_generator": lambda ev: len([n for n in lab_names(ev.labs_dir) if not read_lab(ev.labs_dir / n).family]),
}
FILE_FIGURES = {"labs_own_generator"}     # decided by the tree's files, not by a run


def _compare(value, spec: dict) -> tuple[bool, str]:
    """(met, goal text) of a value against a row's max, min or includes."""
    if value is None:
        goal = next((f"{k} {spec[k]}" for k in ("max", "min", "includes") if k in spec), "a value")
        return False, goal
    if "max" in spec:
        return value <= spec["max"], f"at most {spec['max']}"
    if "min" in spec:
        return value >= spec["min"], f"at least {spec['min']}"
    if "includes" in spec:
        return set(spec["includes"]) <= set(value), f"includes {', '.join(spec['includes'])}"
    raise EcdoraError(f"goals.toml: row {spec.get('id')} has no max, min or includes")


def _test_row(ev: Evidence, pattern: str) -> tuple[bool, str]:
    if ev.tests is None:
        return False, ev.tests_why
    rx = re.compile(".*".join(map(re.escape, pattern.split("*"))) + r"\Z")    # only * is a wildcard
    hits = {k: v for k, v in ev.tests.items() if rx.match(k)}
    if not hits:
        return False, "no such test in the last run"
    bad = sorted(k for k, v in hits.items() if v != "passed")
    if bad:
        why = ev.reasons.get(bad[0])
        return False, (f"{len(bad)} of {len(hits)} not passed ({bad[0]}{', ...' if len(bad) > 1 else ''})"
                       + (f": {why}" if why else ""))
    return True, f"{len(hits)} passed"


def bench_figure(ev: Evidence, name: str) -> tuple[float | None, str]:
    """(value, what was measured) of a reports/bench.json figure that counts: the grading times only
    while every lab's grading inputs are those it was timed at, the suite's only while the suite's
    inputs are (value None otherwise, with the commit it was measured at)."""
    b = ev.bench
    if not b or name not in b.get("figures", {}):
        return None, "not measured (reports/bench.json, `make bench`)"
    value = b["figures"][name]
    where = f"{b.get('cores_used', '?')} of {b.get('machine_cores', '?')} cores"
    if name == "grading_max_s":
        stale = [n for n in lab_names(ev.labs_dir) if _grading_problem(ev, n)]
        if stale:
            return None, f"grading timed at {b.get('grading_commit', '?')}; since then the inputs of {', '.join(stale)} changed or were never timed"
        return value, f"{value:g} (reports/bench.json, measured at {b.get('grading_commit', '?')}, {where})"
    suite = b.get("suite", {})
    if suite.get("inputs_sha256") != ev.digest("suite", lambda: suite_inputs(ev.root)):
        return None, f"{value:g} measured at {suite.get('commit', '?')}, whose inputs are not the tree's now (`make bench`)"
    return value, f"{value:g} (reports/bench.json, measured at {suite.get('commit', '?')} on these inputs, {where})"


def _grading_problem(ev: Evidence, cell: str) -> str:
    entry = (ev.bench or {}).get("grading", {}).get(cell)
    if entry is None:
        return "grading not timed (reports/bench.json, `make bench`)"
    if entry.get("inputs_sha256") != ev.digest(f"grading {cell}", lambda: grading_inputs(cell, ev.root)):
        return (f"grading timed at {(ev.bench or {}).get('grading_commit', '?')} on other inputs "
                f"(`make bench PART=--grading`)")
    return ""


def goal_row(ev: Evidence, spec: dict) -> Row:
    issue = spec.get("issue")
    if "test" in spec:
        met, measured = _test_row(ev, spec["test"])
        return Row(spec["id"], spec["what"], f"`{spec['test']}` passes", measured, met, issue, "run")
    if "bench" in spec:
        value, measured = bench_figure(ev, spec["bench"])
        met, goal = _compare(value, spec)
        return Row(spec["id"], spec["what"], goal, measured, met, issue, "record")
    if "figure" in spec:
        value = FIGURES[spec["figure"]](ev)
        met, goal = _compare(value, spec)
        return Row(spec["id"], spec["what"], goal, str(value), met, issue,
                   "file" if spec["figure"] in FILE_FIGURES else "run")
    raise EcdoraError(f"goals.toml: row {spec.get('id')} names no test, bench or figure")


# ---- cell rows ------------------------------------------------------------------------------------

def _signoff_problem(ev: Evidence, lab: Lab, step: str, goals: dict) -> str:
    """Why a sign-off step of lab does not hold in the evidence ('' when it does)."""
    if step == "grading_time":
        problem = _grading_problem(ev, lab.name)
        if problem:
            return problem
        secs, limit = ev.bench["grading"][lab.name]["seconds"], goals["cell_rows"]["grading_max_s"]
        return "" if secs <= limit else f"graded in {secs:.0f} s, more than {limit:g} s on 2 cores"
    if step == "lclayout_tried":
        from .lclayout_run import record_problem
        return record_problem(lab)
    r, why = ev.report(lab)
    if r is None:
        return why
    if step == "block":
        if ev.block is None:
            return "no block report (build/block/report.json, `make block`)"
        if lab.name in ev.block.get("skipped", {}):
            return f"left out of the block: {ev.block['skipped'][lab.name]}"
        if ev.block.get("signoff_inputs", {}).get(lab.name) != r["inputs_sha256"]:
            return "the block was made from another sign-off of this lab (`make block`)"
        if not ev.block.get("passed"):
            return "the block does not pass"
        return ""
    if step == "drc":
        bad = {k: v for k, v in r["drc"].get("arrangements", {}).items() if v["magic"] or v["klayout"]}
        outside = r["drc"].get("npc_licon", ["no licon.15 result"])
        if bad or r["drc"]["magic"] or r["drc"]["klayout"]:
            return f"DRC errors {bad}"
        return f"poly licons outside npc (licon.15): {outside}" if outside else ""
    if step == "abutment":
        a = r.get("abutment")
        if a is None:
            return "no abutment result in report.json"
        if a["edges"] or a["magic"] or a["klayout"]:
            found = "; ".join(a.get("findings", [])[:3])
            return (f"edges: {'; '.join(a['edges']) or 'clean'}; Magic {a['magic']}, "
                    f"KLayout {a['klayout']} {a['klayout_rules'] or ''}" + (f"; {found}" if found else "")).strip()
        return ""
    if step == "lvs":
        return "" if r["lvs"]["match"] else "LVS does not match"
    if step == "vectors":
        corners = template()["bench"]["signoff_corners"]
        bad = [c for c in corners if not r.get("sim", {}).get(c, {}).get("pass")]
        return "" if not bad else f"vectors fail or not run at {', '.join(bad)}"
    if step == "domino":
        d = r.get("domino")
        return "" if d and d.get("pass") else "domino tests fail or not run"
    if step == "signed_off":
        return "" if r.get("signed_off") is True else "report.json signed_off is not true"
    raise EcdoraError(f"goals.toml: unknown sign-off step '{step}'")


STEP_KINDS = {"lclayout_tried": "record", "grading_time": "record"}


def asymmetric_pairs(lab: Lab) -> list[tuple[str, str]]:
    """The pairs of inputs, in lab order, whose exchange changes the cell's function: the outputs of
    some input vector (truth_table; for a clocked lab clocked_truth, its clock one input among the
    others, low giving the precharge value) differ once the two inputs' values are exchanged. A
    clock in series with a data input whose low leaves the precharge value (CLK & A & B ...) is
    no such pair: the two are exchanged without a vector noticing."""
    from .characterize import clocked_truth, truth_table
    table = clocked_truth(lab) if lab.clock else truth_table(lab)
    pins = lab.inputs
    pairs = []
    for i, j in itertools.combinations(range(len(pins)), 2):
        def exchanged(v: tuple[int, ...]) -> tuple[int, ...]:
            return tuple(v[j] if k == i else v[i] if k == j else b for k, b in enumerate(v))
        if any(exchanged(v) in table and table[exchanged(v)] != table[v] for v in table):
            pairs.append((pins[i], pins[j]))
    return pairs


def applies(lab: Lab, when: str | None) -> bool:
    """Whether a per-lab row with condition when holds for lab: every lab (None), a lab with
    [domino] ("domino"), or one with a pair of inputs whose exchange changes its function
    ("asymmetric")."""
    if when is None:
        return True
    if when == "domino":
        return "domino" in lab.data
    if when == "asymmetric":
        return bool(asymmetric_pairs(lab))
    raise EcdoraError(f"goals.toml: unknown condition when = '{when}'")


# ---- the fault list -------------------------------------------------------------------------------

GRADER_TEST = "tests/test_grade.py::test_fault_loses_its_points[{cell}-{fault}]"


def fault_lines(goals: dict, names: list[str]) -> frozenset[str]:
    """The grade sheet lines named by a fault's must or may: line keys and [fault_lines] groups."""
    from .grade import BY_KEY
    groups = goals.get("fault_lines", {})
    out = set()
    for n in names:
        if n in groups:
            out |= set(groups[n])
        elif n in BY_KEY:
            out.add(n)
        else:
            raise EcdoraError(f"goals.toml: fault line '{n}' is neither a grade sheet line nor a [fault_lines] group")
    return frozenset(out)


def fault_excluded(lab: Lab, fault: dict) -> str:
    """Why fault does not apply to lab (the fault's not_applicable), or '' when it does."""
    if "labs" in fault:
        ok = lab.name in fault["labs"]
    else:
        ok = applies(lab, fault.get("when"))
    if ok:
        return ""
    if not fault.get("not_applicable"):
        raise EcdoraError(f"goals.toml: fault {fault['name']} does not apply to {lab.name} and says no why")
    return fault["not_applicable"]


def fault_test(fault: dict, cell: str) -> str:
    """The node id that decides fault on cell."""
    if fault["path"] == "grader":
        return GRADER_TEST.format(cell=cell, fault=fault["name"])
    if fault["path"] == "views":
        return fault["test"].format(cell=cell)
    raise EcdoraError(f"goals.toml: fault {fault['name']} has path '{fault['path']}' (grader or views)")


def fault_cases(goals: dict | None = None, labs_dir: Path = LABS) -> list[tuple[str, dict]]:
    """(lab, fault) for every fault of goals.toml on every lab it applies to, in lab order."""
    goals = goals or load_goals()
    return [(n, f) for n in lab_names(labs_dir) for f in goals.get("fault", [])
            if not fault_excluded(read_lab(labs_dir / n), f)]


FAULT_TABLE = ("<!-- faults: written by `ecdora status --write-faults` from goals.toml [[fault]] and the labs -->",
               "<!-- /faults -->")


def fault_table(goals: dict | None = None, labs_dir: Path = LABS) -> str:
    """The fault list as a Markdown table: what each fault is, where it is caught, the sheet lines
    it must lose, the labs it runs on and, for the others, why not."""
    goals = goals or load_goals()
    names = lab_names(labs_dir)
    labs = {n: read_lab(labs_dir / n) for n in names}
    rows = ["| fault | what | caught by | runs on | does not apply |", "|---|---|---|---|---|"]
    for f in goals.get("fault", []):
        on = [n for n in names if not fault_excluded(labs[n], f)]
        off = [n for n in names if n not in on]
        caught = (", ".join(f"`{k}`" for k in sorted(fault_lines(goals, f["must"]))) if f["path"] == "grader"
                  else f"`{f['test'].split('::')[-1].split('[')[0]}`")
        runs = "every lab" if not off else ", ".join(f"`{n}`" for n in on) or "no lab yet"
        why = "" if not off else f"{len(off)} labs: {f['not_applicable']}"
        rows.append(f"| `{f['name']}` | {f['what']} | {f['path']}: {caught} | {runs} | {why} |")
    return "\n".join(rows)


def write_fault_table(page: Path, goals: dict | None = None, labs_dir: Path = LABS) -> bool:
    """Write fault_table into page between the FAULT_TABLE marks; whether the page changed."""
    text = page.read_text()
    head, tail = FAULT_TABLE
    if head not in text or tail not in text:
        raise EcdoraError(f"{page} has no {head} ... {tail} block")
    new = text[:text.index(head) + len(head)] + "\n" + fault_table(goals, labs_dir) + "\n" + text[text.index(tail):]
    if new != text:
        page.write_text(new)
    return new != text


def cell_rows(ev: Evidence, goals: dict) -> list[Row]:
    rows = []
    keys = goals["cell_rows"]
    tests = keys.get("tests", {})
    for cell in goals["cell"]:
        name, issue = cell["name"], cell.get("issue")
        folder = ev.labs_dir / name
        steps = [k for k in keys["signoff"] if k != "domino"] + list(tests)
        if not (folder / "lab.toml").is_file():
            rows.append(Row(f"cell.{name}", f"{name} (phase {cell['phase']})", "built and signed off",
                            f"not built: no labs/{name}/lab.toml ({len(keys['deliverables']) + len(steps)} rows)",
                            False, issue))
            continue
        lab = read_lab(folder)
        for key in keys["deliverables"]:
            problem = deliverable_problem(lab, key)
            rows.append(Row(f"cell.{name}.{key}", f"{name}: {key}", "present", problem or "present",
                            not problem, issue, "file"))
        for step in keys["signoff"]:
            if step == "domino" and not applies(lab, "domino"):
                continue
            problem = _signoff_problem(ev, lab, step, goals)
            rows.append(Row(f"cell.{name}.{step}", f"{name}: {step}", "holds", problem or "holds",
                            not problem, issue, STEP_KINDS.get(step, "run")))
        for key, spec in tests.items():
            if not applies(lab, spec.get("when")):
                continue
            pattern = spec["test"].format(cell=name)
            met, measured = _test_row(ev, pattern)
            rows.append(Row(f"cell.{name}.{key}", f"{name}: {spec['what']}", f"`{pattern}` passes",
                            measured, met, issue, "run"))
        for fault in goals.get("fault", []):
            if fault_excluded(lab, fault):
                continue
            pattern = fault_test(fault, name)
            met, measured = _test_row(ev, pattern)
            rows.append(Row(f"cell.{name}.fault.{fault['name']}", f"{name}: fault {fault['name']} caught",
                            f"`{pattern}` passes", measured, met, issue, "run"))
    return rows


def rows(ev: Evidence | None = None, goals: dict | None = None) -> list[Row]:
    """Every row of goals.toml, judged on ev (default: the files of the last run)."""
    ev = ev or Evidence.from_files()
    goals = goals or load_goals()
    listed = {c["name"] for c in goals["cell"]}
    unlisted = sorted(set(lab_names(ev.labs_dir)) - listed)
    out = [Row(f"cell.{n}", f"{n}: a lab folder goals.toml does not list", "listed in goals.toml",
               "not listed", False, kind="file") for n in unlisted]
    return out + cell_rows(ev, goals) + [goal_row(ev, g) for g in goals.get("goal", [])]


def unmet_lines(all_rows: list[Row]) -> list[str]:
    return [r.line() for r in all_rows if not r.met]


def met_counts(all_rows: list[Row]) -> str:
    """How many rows are met, by the kind of evidence that met them."""
    met = [r for r in all_rows if r.met]
    by = {k: sum(r.kind == k for r in met) for k in KINDS}
    return (f"met: {len(met)} ({by['file']} by files in the tree, {by['record']} by runs recorded at "
            f"these inputs, {by['run']} by the last run of this tree)")


def summary(all_rows: list[Row]) -> list[str]:
    """The unmet list as printed: a heading, one line per unmet row, the met counts."""
    lines = unmet_lines(all_rows)
    return ([f"not yet met: {len(lines)} of {len(all_rows)} rows of goals.toml"]
            + [f"  {line}" for line in lines] + [met_counts(all_rows)])


def main_status(write_faults: bool = False) -> int:
    if write_faults:
        page = ROOT / "docs" / "status.md"
        print(f"{page.relative_to(ROOT)}: fault table {'written' if write_fault_table(page) else 'unchanged'}")
        return 0
    print("\n".join(summary(rows())))
    return 0
