"""`make bench`: the figures no test may time, measured on this machine and kept in
reports/bench.json and reports/bench.md (with the date, the commit and the cores).

- grading: `ecdora grade CELL` of every lab's reference layout, one after another, each pinned to
  CORES of the CPUs this process may use (goals.toml: one submission in under 60 s on 2 cores);
- suite: `.ci/run` in a fresh `git clone` of HEAD with an empty HOME, pinned the same way (CI's
  wall time), with the suite's own per-file and per-lab times parsed from its output.

Each figure keeps the sha256 of the inputs it was measured on (status.grading_inputs per lab,
status.suite_inputs for the suite): the unmet list counts it only while they are unchanged.

Each part keeps the other's figures from the existing report when it runs alone.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from .config import BUILD, ROOT, EcdoraError, lab_names, shown, template

CORES = 2
REPORT_JSON = ROOT / "reports" / "bench.json"
REPORT_MD = ROOT / "reports" / "bench.md"
WORK = BUILD / "bench"


def pinned_cpus(n: int = CORES) -> list[int]:
    """The first n CPUs this process may run on; an error when it may run on fewer."""
    cpus = sorted(os.sched_getaffinity(0))
    if len(cpus) < n:
        raise EcdoraError(f"the benchmark needs {n} CPUs and this process may use {len(cpus)}")
    return cpus[:n]


def _commit() -> str:
    out = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return out.stdout.strip() + ("+changes" if dirty else "")


def _pinned(cmd: list[str], cpus: list[int], **kw) -> tuple[subprocess.CompletedProcess, float]:
    start = time.monotonic()
    proc = subprocess.run(cmd, preexec_fn=lambda: os.sched_setaffinity(0, cpus), **kw)
    return proc, time.monotonic() - start


def time_grading(cells: list[str], cpus: list[int]) -> dict[str, dict]:
    """{cell: {seconds, score, max}} of `ecdora grade CELL` (its reference layout), one at a time,
    each after the lab's sign-off report is current (`make` has run, as for course staff; a stale
    report would put a whole sign-off into the grading's time)."""
    from .check import check, current_report
    from .config import load_lab
    from .status import grading_inputs
    out = {}
    for cell in cells:
        lab = load_lab(cell)
        if current_report(lab) is None:
            print(f"[bench] {cell}: sign-off report made first (not timed)", flush=True)
            check(lab)
        proc, secs = _pinned([sys.executable, "-m", "ecdora.cli", "grade", cell], cpus,
                             cwd=ROOT, capture_output=True, text=True)
        m = re.search(r": (\d+) / (\d+)", proc.stdout)
        if not m:
            raise EcdoraError(f"grading {cell} printed no score:\n{proc.stdout[-2000:]}{proc.stderr[-2000:]}")
        out[cell] = {"seconds": round(secs, 1), "score": int(m.group(1)), "max": int(m.group(2)),
                     "inputs_sha256": grading_inputs(cell)}
        print(f"[bench] grading {cell}: {secs:.1f} s, {m.group(1)} / {m.group(2)}", flush=True)
    return out


def parse_suite(text: str) -> dict:
    """Counts, per-file and per-lab sign-off seconds from a suite's pytest output."""
    finals = re.findall(r"^=* ?(\d+ (?:passed|failed|errors?)\b.*) in [\d.]+s", text, flags=re.M)
    counts = {k: int(v) for v, k in re.findall(r"(\d+) (\w+)", finals[-1])} if finals else {}
    per_file, per_lab, section, wall = {}, {}, None, 0
    for line in text.splitlines():
        if "wall time per stage" in line:
            section = "file"
        elif line.startswith("sign-off of"):
            section = "lab"
            if m := re.search(r": (\d+) s wall", line):
                wall = int(m.group(1))
        elif line.startswith("="):
            section = None
        elif section and (m := re.match(r"\s+(\d+) s\s+(\S+)$", line)):
            (per_file if section == "file" else per_lab)[m.group(2)] = int(m.group(1))
    return {"counts": counts, "per_file_s": per_file, "signoff_s": per_lab, "signoff_wall_s": wall}


# the test whose setup waits for every lab's sign-off (the suite prints that wall time) and then
# routes the block: the sign-off part grows with the labs, the routing is counted as fixed (ORFS's
# stages on a block of tens of instances are dominated by their start-up, not by the instances)
BLOCK_TEST = "test_block_every_lab_placed_and_routed"
MODEL_POINTS = ((15, 2), (40, 2), (40, 3), (50, 3))
PER_CLASS = 3      # a test function run for this many labs or more runs for a class that grows


def lab_class(data: dict) -> str:
    """The class of a lab by its lab.toml data, for the per-class cost: domino, full adder, other."""
    if "domino" in data:
        return "domino"
    return "full adder" if data.get("cell", {}).get("function") == "full adder" else "other"


def suite_model(junit: Path, build: Path, labs: list[str], corners: int, signoff_wall_s: float = 0.0,
                points=MODEL_POINTS, classes: dict[str, str] | None = None) -> dict:
    """A model of the suite's wall time from its own per-test times (JUnit) and the labs' sign-off
    stages: wall(n, k) = fixed + n * per_lab * (1 - f + f * k / corners), where per_lab is the
    mean time of the tests that run for a class of labs (a test function whose ids name
    PER_CLASS or more labs: every lab, every full adder, every domino lab) and of each lab's share
    of the sign-off wall that the block's setup waits for; fixed is the rest, the tests that name
    no lab or a fixed sample of them (one lab's Liberty regenerated, one named fault); f is the
    share of a lab's sign-off stage seconds spent in its per-corner bench (report.json stages_s),
    the part that grows with the corners. classes ({lab: class}, lab_class) gives the mean per
    class of lab as well; the prediction keeps the measured mix of classes."""
    import xml.etree.ElementTree as ET
    cases = [(c.get("name", ""), float(c.get("time", 0))) for c in ET.parse(junit).getroot().iter("testcase")]
    by_length = sorted(labs, key=len, reverse=True)

    def lab_of(name: str) -> str | None:
        return next((n for n in by_length if n in name), None)
    named: dict[str, set] = {}
    for name, _ in cases:
        named.setdefault(name.split("[")[0], set()).add(lab_of(name))
    per_lab, fixed = dict.fromkeys(labs, 0.0), 0.0
    for name, secs in cases:
        lab = lab_of(name)
        if lab and len(named[name.split("[")[0]] - {None}) >= PER_CLASS:
            per_lab[lab] += secs
        elif name == BLOCK_TEST:
            signoff = min(signoff_wall_s, secs)
            for n in labs:
                per_lab[n] += signoff / len(labs)
            fixed += secs - signoff
        else:
            fixed += secs
    shares = []
    for n in labs:
        stages = json.loads((build / n / "report.json").read_text())["stages_s"]
        shares.append(stages["bench"] / sum(stages.values()))
    f = sum(shares) / len(shares)
    mean = sum(per_lab.values()) / len(labs)

    def wall(n: int, k: int) -> float:
        return fixed + n * mean * (1 - f + f * k / corners)
    by_class: dict[str, list[float]] = {}
    for n in labs:
        by_class.setdefault((classes or {}).get(n, "every lab"), []).append(per_lab[n])
    return {"fixed_s": round(fixed), "per_lab_s": round(mean, 1), "corner_share": round(f, 3),
            "measured_labs": len(labs), "measured_corners": corners,
            "per_class_s": {c: {"labs": len(v), "per_lab_s": round(sum(v) / len(v), 1)} for c, v in sorted(by_class.items())},
            "per_lab_test_s": {n: round(v) for n, v in sorted(per_lab.items(), key=lambda kv: -kv[1])},
            "predicted_min": {f"{n} labs, {k} corners": round(wall(n, k) / 60, 3) for n, k in points}}


def time_suite(cpus: list[int]) -> dict:
    """`.ci/run` in a fresh clone of HEAD (committed work only) with an empty HOME, in a folder of
    this run's own (removed after a passing run; the log stays as build/bench/suite.log)."""
    run = WORK / f"suite-{os.getpid()}"
    clone, home = run / "clone", run / "home"
    home.mkdir(parents=True)
    subprocess.run(["git", "clone", "-q", str(ROOT), str(clone)], check=True)
    env = {k: v for k, v in os.environ.items() if not k.startswith(("VIRTUAL_ENV", "PYTHON"))}
    env.update(HOME=str(home), PATH=os.pathsep.join(p for p in env["PATH"].split(os.pathsep)
                                                     if not p.startswith(str(ROOT))))
    log = run / "suite.log"
    print(f"[bench] suite: .ci/run in {shown(clone)} on CPUs {cpus} (log {shown(log)})", flush=True)
    with open(log, "w") as f:
        proc, secs = _pinned([str(clone / ".ci" / "run")], cpus, cwd=clone, env=env,
                             stdout=f, stderr=subprocess.STDOUT)
    from .status import suite_inputs
    result = {"seconds": round(secs), "exit": proc.returncode, "inputs_sha256": suite_inputs(clone),
              "commit": subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=clone,
                                       capture_output=True, text=True).stdout.strip(),
              **parse_suite(log.read_text())}
    junit = clone / "build" / "junit.xml"
    if junit.is_file():
        shutil.copyfile(junit, WORK / "junit.xml")
        from .config import read_lab
        names = sorted(p.parent.name for p in (clone / "labs").glob("*/lab.toml"))
        corners = len(template()["bench"]["signoff_corners"])
        classes = {n: lab_class(read_lab(clone / "labs" / n).data) for n in names}
        result["model"] = suite_model(junit, clone / "build", names, corners, result.get("signoff_wall_s", 0.0),
                                      classes=classes)
    print(f"[bench] suite: {secs / 60:.1f} min, exit {proc.returncode}, {result['counts']}", flush=True)
    shutil.copyfile(log, WORK / "suite.log")
    if proc.returncode == 0:
        shutil.rmtree(run, ignore_errors=True)
    return result


def figures(report: dict) -> dict:
    """The figures goals.toml reads (status: bench = "...")."""
    out = {}
    if report.get("grading_s"):
        out["grading_max_s"] = max(report["grading_s"].values())
    suite = report.get("suite")
    if suite and suite.get("exit") == 0:
        out["suite_min"] = round(suite["seconds"] / 60, 1)
        if "model" in suite:
            for n in (40, 50):
                key = f"{n} labs, 3 corners"
                if key in suite["model"]["predicted_min"]:
                    out[f"model_{n}_labs_3_corners_min"] = suite["model"]["predicted_min"][key]
    return out


def markdown(report: dict) -> str:
    lines = ["# Benchmark (`make bench`)", "",
             f"Written by `ecdora bench` on {report['date']}, commit {report['commit']}, on {report['cores_used']} "
             f"of this machine's {report['machine_cores']} cores (taskset-style affinity). reports/bench.json "
             "holds the same figures; `make status` reads them.", ""]
    if report.get("grading_s"):
        lines += [f"## Grading one submission (the lab's reference layout), {report['cores_used']} cores", "",
                  f"Measured {report.get('grading_date', report['date'])}, commit {report.get('grading_commit', report['commit'])}.", "",
                  "| lab | seconds | score |", "|---|---|---|"]
        for cell, secs in sorted(report["grading_s"].items(), key=lambda kv: kv[1]):
            g = report["grading"][cell]
            lines.append(f"| {cell} | {secs:.1f} | {g['score']} / {g['max']} |")
        lines.append("")
    suite = report.get("suite")
    if suite:
        lines += [f"## The CI suite (`.ci/run`, fresh clone, empty HOME), {report['cores_used']} cores", "",
                  f"Measured {report.get('suite_date', report['date'])}, commit {suite['commit']}: "
                  f"{suite['seconds'] / 60:.1f} min, exit {suite['exit']}, "
                  + ", ".join(f"{v} {k}" for k, v in suite["counts"].items()) + ".", "",
                  "| test file | seconds |", "|---|---|"]
        lines += [f"| {k} | {v} |" for k, v in suite["per_file_s"].items()]
        if suite.get("signoff_s"):
            lines += ["", "| lab sign-off inside the suite | seconds |", "|---|---|"]
            lines += [f"| {k} | {v} |" for k, v in suite["signoff_s"].items()]
        model = suite.get("model")
        if model:
            lines += ["", "### Model of the suite's wall time", "",
                      f"wall(n labs, k corners) = {model['fixed_s']} s + n x {model['per_lab_s']} s x "
                      f"(1 - {model['corner_share']} + {model['corner_share']} x k / {model['measured_corners']}), "
                      f"fit on this run ({model['measured_labs']} labs, {model['measured_corners']} corners): the "
                      "fixed part is the tests that name no lab or a fixed sample of labs, and the block's "
                      "routing; the per-lab part the mean of the tests run for a class of labs (every lab, "
                      "every full adder, every domino lab) and of the sign-off wall the block waits for; the "
                      "corner share is the part of a lab's sign-off stage seconds spent in its per-corner "
                      "bench.", "",
                      "| labs, corners | predicted minutes |", "|---|---|"]
            lines += [f"| {k} | {v} |" for k, v in model["predicted_min"].items()]
            if model.get("per_class_s"):
                lines += ["", "| class of lab | labs | its tests' seconds per lab |", "|---|---|---|"]
                lines += [f"| {c} | {v['labs']} | {v['per_lab_s']} |" for c, v in model["per_class_s"].items()]
            lines += ["", "| lab | its tests' seconds |", "|---|---|"]
            lines += [f"| {k} | {v} |" for k, v in model["per_lab_test_s"].items()]
        lines.append("")
    return "\n".join(lines)


README = ROOT / "README.md"
README_MARKS = ("<!-- bench: written by `make bench` from reports/bench.json -->", "<!-- /bench -->")


def readme_block(report: dict) -> str:
    """The README's speed lines, made from the benchmark report."""
    lines = [README_MARKS[0]]
    g = report.get("grading_s")
    if g:
        worst = max(g, key=g.get)
        lines.append(f"- Grading one submission on {report['cores_used']} of {report['machine_cores']} cores "
                     f"({report.get('grading_date')}, commit {report.get('grading_commit')}): every lab in "
                     f"{min(g.values()):.1f} to {g[worst]:.1f} s, the slowest {worst}.")
    suite = report.get("suite")
    if suite:
        counts = ", ".join(f"{v} {k}" for k, v in suite["counts"].items())
        lines.append(f"- `.ci/run` in a fresh clone with an empty HOME on {report['cores_used']} of "
                     f"{report['machine_cores']} cores ({report.get('suite_date')}, commit {suite['commit']}): "
                     f"{suite['seconds'] / 60:.1f} min, {counts}.")
        if "model" in suite:
            pred = suite["model"]["predicted_min"]
            lines.append("- Modelled suite time (`reports/bench.md`): " +
                         "; ".join(f"{k} {v:.0f} min" for k, v in pred.items()) + ".")
    return "\n".join(lines + [README_MARKS[1]])


def readme_with_block(text: str, report: dict) -> str:
    """text with its bench block replaced by the one made from report."""
    start, end = text.index(README_MARKS[0]), text.index(README_MARKS[1]) + len(README_MARKS[1])
    return text[:start] + readme_block(report) + text[end:]


def main_bench(grading: bool = True, suite: bool = True, cells: list[str] | None = None) -> int:
    cpus = pinned_cpus()
    today, commit = time.strftime("%Y-%m-%d"), _commit()
    new = {}
    if grading:
        new["grading"] = time_grading(cells or lab_names(), cpus)
    if suite:
        new.update(suite=time_suite(cpus), suite_date=today)
    # read when writing: a part run at the same time as the other keeps the other's figures
    report = json.loads(REPORT_JSON.read_text()) if REPORT_JSON.is_file() else {}
    report.update(date=today, commit=commit, machine_cores=os.cpu_count(), cores_used=len(cpus))
    if grading:
        g = {**report.get("grading", {}), **new.pop("grading")} if cells else new.pop("grading")
        report.update(grading=g, grading_s={c: v["seconds"] for c, v in g.items()},
                      grading_date=today, grading_commit=commit)
    report.update(new)
    report["figures"] = figures(report)
    REPORT_JSON.parent.mkdir(exist_ok=True)
    REPORT_JSON.write_text(json.dumps(report, indent=1, sort_keys=True) + "\n")
    REPORT_MD.write_text(markdown(report))
    README.write_text(readme_with_block(README.read_text(), report))
    print(f"[bench] {shown(REPORT_JSON)}, {shown(REPORT_MD)}: {report['figures']}")
    full = all(v["score"] == v["max"] for v in report.get("grading", {}).values())
    return 0 if full and report.get("suite", {}).get("exit", 0) == 0 else 1
