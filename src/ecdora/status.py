"""What is not yet met: every row of goals.toml against what the tree, the last run and the
benchmark report measured (`make status`; the end of `make test` prints the same list).

Evidence, never typed by hand: the lab folders (deliverables), build/<cell>/report.json and
build/block/report.json of the last sign-off, the test outcomes of the last `make test`
(build/status/tests.json, written by tests/conftest.py) and reports/bench.json (`make bench`).
"""
from __future__ import annotations

import json
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .config import BUILD, LABS, ROOT, EcdoraError, Lab, lab_names, read_lab, template

GOALS_FILE = ROOT / "goals.toml"
TESTS_FILE = BUILD / "status" / "tests.json"
BENCH_FILE = ROOT / "reports" / "bench.json"
BLOCK_REPORT = BUILD / "block" / "report.json"


@dataclass
class Row:
    """One goal: met or not, with what was measured beside the goal."""

    id: str
    what: str
    goal: str
    measured: str
    met: bool
    issue: int | None = None

    def line(self) -> str:
        issue = f" (issue {self.issue})" if self.issue else ""
        return f"{self.id}: {self.what}{issue}: measured {self.measured}; goal {self.goal}"


@dataclass
class Evidence:
    """What a status is computed from."""

    labs_dir: Path = LABS
    build: Path = BUILD
    tests: dict[str, str] | None = None      # node id -> passed / failed / skipped
    bench: dict | None = None
    block: dict | None = None
    _reports: dict = field(default_factory=dict)

    @classmethod
    def from_files(cls, tests: dict[str, str] | None = None) -> "Evidence":
        """The evidence of the last run: test outcomes from build/status/tests.json unless given."""
        if tests is None and TESTS_FILE.is_file():
            tests = json.loads(TESTS_FILE.read_text())
        bench = json.loads(BENCH_FILE.read_text()) if BENCH_FILE.is_file() else None
        block = json.loads(BLOCK_REPORT.read_text()) if BLOCK_REPORT.is_file() else None
        return cls(tests=tests, bench=bench, block=block)

    def report(self, cell: str) -> dict | None:
        if cell not in self._reports:
            path = self.build / cell / "report.json"
            self._reports[cell] = json.loads(path.read_text()) if path.is_file() else None
        return self._reports[cell]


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
        "generator": [f / "layout.py"],
        "lef": [views.lef_path(lab)],
        "verilog_specify": [f / f"{n}.v"],
        "liberty": list(views.lib_paths(lab).values()),
        "datasheet": [f / "datasheet.md"],
        "stub": [f / "stub" / f"{n}.mag"],
        "handout": [f / "stub" / "HANDOUT.md"],
        "lclayout_record": [f / "lab.toml"],
    }


def deliverable_problem(lab: Lab, key: str) -> str:
    """Why deliverable key of lab is not there ('' when it is)."""
    paths = deliverables(lab)[key]
    missing = [p for p in paths if not p.is_file()]
    if missing:
        return "missing " + ", ".join(str(p.relative_to(lab.folder.parent)) for p in missing)
    if key == "verilog_specify" and "specify" not in paths[0].read_text():
        return f"{lab.name}/{paths[0].name} has no specify block"
    if key == "lclayout_record" and "result" not in lab.data.get("lclayout", {}):
        return f"{lab.name}/lab.toml has no [lclayout] result"
    return ""


def missing_deliverables(lab: Lab) -> dict[str, str]:
    """{deliverable: problem} for every deliverable of lab that is not there."""
    return {k: p for k in deliverables(lab) if (p := deliverable_problem(lab, k))}


# ---- figures of the tree and of the run's reports -------------------------------------------------

def _signed_off_labs(ev: Evidence) -> list[str]:
    return [n for n in lab_names(ev.labs_dir) if (r := ev.report(n)) and r.get("signed_off") is True]


FIGURES = {
    "signed_off_labs": lambda ev: len(_signed_off_labs(ev)),
    "signoff_corners": lambda ev: list(template()["bench"]["signoff_corners"]),
    "lvt_labs": lambda ev: len([n for n in lab_names(ev.labs_dir) if read_lab(ev.labs_dir / n).data["cell"].get("pulldown") == "lvt"]),
}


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
        return False, "no test run recorded (build/status/tests.json: run `make test`)"
    rx = re.compile(".*".join(map(re.escape, pattern.split("*"))) + r"\Z")    # only * is a wildcard
    hits = {k: v for k, v in ev.tests.items() if rx.match(k)}
    if not hits:
        return False, "no such test in the last run"
    bad = sorted(k for k, v in hits.items() if v != "passed")
    if bad:
        return False, f"{len(bad)} of {len(hits)} not passed ({bad[0]}{', ...' if len(bad) > 1 else ''})"
    return True, f"{len(hits)} passed"


def goal_row(ev: Evidence, spec: dict) -> Row:
    issue = spec.get("issue")
    if "test" in spec:
        met, measured = _test_row(ev, spec["test"])
        return Row(spec["id"], spec["what"], f"`{spec['test']}` passes", measured, met, issue)
    if "bench" in spec:
        value = (ev.bench or {}).get("figures", {}).get(spec["bench"])
        met, goal = _compare(value, spec)
        measured = "not measured (reports/bench.json, `make bench`)" if value is None else \
            f"{value:g} ({spec['bench']}, reports/bench.json of {ev.bench.get('date', '?')}, " \
            f"{ev.bench.get('cores_used', '?')} of {ev.bench.get('machine_cores', '?')} cores)"
        return Row(spec["id"], spec["what"], goal, measured, met, issue)
    if "figure" in spec:
        value = FIGURES[spec["figure"]](ev)
        met, goal = _compare(value, spec)
        return Row(spec["id"], spec["what"], goal, str(value), met, issue)
    raise EcdoraError(f"goals.toml: row {spec.get('id')} names no test, bench or figure")


# ---- cell rows ------------------------------------------------------------------------------------

def _signoff_problem(ev: Evidence, lab: Lab, step: str, goals: dict) -> str:
    """Why a sign-off step of lab does not hold in the evidence ('' when it does; None: n/a)."""
    if step == "grading_time":
        secs = (ev.bench or {}).get("grading_s", {}).get(lab.name)
        limit = goals["cell_rows"]["grading_max_s"]
        if secs is None:
            return "grading not timed (reports/bench.json, `make bench`)"
        return "" if secs <= limit else f"graded in {secs:.0f} s, more than {limit:g} s on 2 cores"
    if step == "lclayout_tried":
        rec = lab.data.get("lclayout", {})
        return "" if rec.get("tried") else f"lclayout not tried: {rec.get('result', 'no [lclayout] record')}"
    if step == "block":
        if ev.block is None:
            return "no block report (build/block/report.json, `make block`)"
        if lab.name in ev.block.get("skipped", {}):
            return f"left out of the block: {ev.block['skipped'][lab.name]}"
        if not ev.block.get("passed"):
            return "the block does not pass"
        return ""
    r = ev.report(lab.name)
    if r is None:
        return f"no sign-off report (build/{lab.name}/report.json, `make check CELL={lab.name}`)"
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
            return (f"edges: {'; '.join(a['edges']) or 'clean'}; Magic {a['magic']}, "
                    f"KLayout {a['klayout']} {a['klayout_rules'] or ''}").strip()
        return ""
    if step == "lvs":
        return "" if r["lvs"]["match"] else "LVS does not match"
    if step == "vectors":
        corners = template()["bench"]["signoff_corners"]
        bad = [c for c in corners if not r.get("sim", {}).get(c, {}).get("pass")]
        return "" if not bad else f"vectors fail or not run at {', '.join(bad)}"
    if step == "domino":
        if "domino" not in lab.data:
            return ""
        d = r.get("domino")
        return "" if d and d.get("pass") else "domino tests fail or not run"
    if step == "signed_off":
        return "" if r.get("signed_off") is True else "report.json signed_off is not true"
    raise EcdoraError(f"goals.toml: unknown sign-off step '{step}'")


def cell_rows(ev: Evidence, goals: dict) -> list[Row]:
    rows = []
    keys = goals["cell_rows"]
    for cell in goals["cell"]:
        name, issue = cell["name"], cell.get("issue")
        folder = ev.labs_dir / name
        steps = keys["deliverables"] + keys["signoff"]
        if not (folder / "lab.toml").is_file():
            rows.append(Row(f"cell.{name}", f"{name} (phase {cell['phase']})", "built and signed off",
                            f"not built: no labs/{name}/lab.toml ({len(steps)} rows)", False, issue))
            continue
        lab = read_lab(folder)
        for key in keys["deliverables"]:
            problem = deliverable_problem(lab, key)
            rows.append(Row(f"cell.{name}.{key}", f"{name}: {key}", "present", problem or "present",
                            not problem, issue))
        for step in keys["signoff"]:
            problem = _signoff_problem(ev, lab, step, goals)
            rows.append(Row(f"cell.{name}.{step}", f"{name}: {step}", "holds", problem or "holds",
                            not problem, issue))
    return rows


def rows(ev: Evidence | None = None, goals: dict | None = None) -> list[Row]:
    """Every row of goals.toml, judged on ev (default: the files of the last run)."""
    ev = ev or Evidence.from_files()
    goals = goals or load_goals()
    listed = {c["name"] for c in goals["cell"]}
    unlisted = sorted(set(lab_names(ev.labs_dir)) - listed)
    out = [Row(f"cell.{n}", f"{n}: a lab folder goals.toml does not list", "listed in goals.toml",
               "not listed", False) for n in unlisted]
    return out + cell_rows(ev, goals) + [goal_row(ev, g) for g in goals.get("goal", [])]


def unmet_lines(all_rows: list[Row]) -> list[str]:
    return [r.line() for r in all_rows if not r.met]


def main_status() -> int:
    all_rows = rows()
    lines = unmet_lines(all_rows)
    print(f"not yet met: {len(lines)} of {len(all_rows)} rows of goals.toml")
    for line in lines:
        print(f"  {line}")
    return 0
