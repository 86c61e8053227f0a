"""`make bench`: the figures no test may time, measured on this machine and kept in
reports/bench.json and reports/bench.md (with the date, the commit and the cores).

- grading: `ecdora grade CELL` of every lab's reference layout, one after another, each pinned to
  CORES of the CPUs this process may use (the README's "one submission in under 60 s on 2 cores");
- suite: `.ci/run` in a fresh `git clone` of HEAD with an empty HOME, pinned the same way (CI's
  wall time), with the suite's own per-file and per-lab times parsed from its output.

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

from .config import BUILD, ROOT, EcdoraError, lab_names, shown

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
    """{cell: {seconds, score, max}} of `ecdora grade CELL` (its reference layout), one at a time."""
    out = {}
    for cell in cells:
        proc, secs = _pinned([sys.executable, "-m", "ecdora.cli", "grade", cell], cpus,
                             cwd=ROOT, capture_output=True, text=True)
        m = re.search(r": (\d+) / (\d+)", proc.stdout)
        if not m:
            raise EcdoraError(f"grading {cell} printed no score:\n{proc.stdout[-2000:]}{proc.stderr[-2000:]}")
        out[cell] = {"seconds": round(secs, 1), "score": int(m.group(1)), "max": int(m.group(2))}
        print(f"[bench] grading {cell}: {secs:.1f} s, {m.group(1)} / {m.group(2)}", flush=True)
    return out


def parse_suite(text: str) -> dict:
    """Counts, per-file and per-lab sign-off seconds from a suite's pytest output."""
    finals = re.findall(r"^=+ (.*) in [\d.]+s", text, flags=re.M)
    counts = {k: int(v) for v, k in re.findall(r"(\d+) (\w+)", finals[-1])} if finals else {}
    per_file, per_lab, section = {}, {}, None
    for line in text.splitlines():
        if "wall time per stage" in line:
            section = "file"
        elif line.startswith("sign-off of"):
            section = "lab"
        elif line.startswith("="):
            section = None
        elif section and (m := re.match(r"\s+(\d+) s\s+(\S+)$", line)):
            (per_file if section == "file" else per_lab)[m.group(2)] = int(m.group(1))
    return {"counts": counts, "per_file_s": per_file, "signoff_s": per_lab}


def time_suite(cpus: list[int]) -> dict:
    """`.ci/run` in a fresh clone of HEAD (committed work only) with an empty HOME."""
    clone, home = WORK / "clone", WORK / "home"
    for d in (clone, home):
        shutil.rmtree(d, ignore_errors=True)
    home.mkdir(parents=True)
    subprocess.run(["git", "clone", "-q", str(ROOT), str(clone)], check=True)
    env = {k: v for k, v in os.environ.items() if not k.startswith(("VIRTUAL_ENV", "PYTHON"))}
    env.update(HOME=str(home), PATH=os.pathsep.join(p for p in env["PATH"].split(os.pathsep)
                                                     if not p.startswith(str(ROOT))))
    log = WORK / "suite.log"
    print(f"[bench] suite: .ci/run in {shown(clone)} on CPUs {cpus} (log {shown(log)})", flush=True)
    with open(log, "w") as f:
        proc, secs = _pinned([str(clone / ".ci" / "run")], cpus, cwd=clone, env=env,
                             stdout=f, stderr=subprocess.STDOUT)
    result = {"seconds": round(secs), "exit": proc.returncode,
              "commit": subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=clone,
                                       capture_output=True, text=True).stdout.strip(),
              **parse_suite(log.read_text())}
    print(f"[bench] suite: {secs / 60:.1f} min, exit {proc.returncode}, {result['counts']}", flush=True)
    return result


def figures(report: dict) -> dict:
    """The figures goals.toml reads (status: bench = "...")."""
    out = {}
    if report.get("grading_s"):
        out["grading_max_s"] = max(report["grading_s"].values())
    suite = report.get("suite")
    if suite and suite.get("exit") == 0:
        out["suite_min"] = round(suite["seconds"] / 60, 1)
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
        lines.append("")
    return "\n".join(lines)


def main_bench(grading: bool = True, suite: bool = True, cells: list[str] | None = None) -> int:
    cpus = pinned_cpus()
    report = json.loads(REPORT_JSON.read_text()) if REPORT_JSON.is_file() else {}
    today = time.strftime("%Y-%m-%d")
    report.update(date=today, commit=_commit(), machine_cores=os.cpu_count(), cores_used=len(cpus))
    if grading:
        names = cells or lab_names()
        g = time_grading(names, cpus)
        if cells:     # a partial run updates those cells only
            g = {**report.get("grading", {}), **g}
        report.update(grading=g, grading_s={c: v["seconds"] for c, v in g.items()},
                      grading_date=today, grading_commit=report["commit"])
    if suite:
        report.update(suite=time_suite(cpus), suite_date=today)
    report["figures"] = figures(report)
    REPORT_JSON.parent.mkdir(exist_ok=True)
    REPORT_JSON.write_text(json.dumps(report, indent=1, sort_keys=True) + "\n")
    REPORT_MD.write_text(markdown(report))
    print(f"[bench] {shown(REPORT_JSON)}, {shown(REPORT_MD)}: {report['figures']}")
    full = all(v["score"] == v["max"] for v in report.get("grading", {}).values())
    return 0 if full and report.get("suite", {}).get("exit", 0) == 0 else 1
