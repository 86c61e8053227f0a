"""Fixtures shared by the test files, and the wall-time budget printed at the end of a run."""
from __future__ import annotations

import json
import os
import shutil
import threading
import time
from collections import defaultdict
from concurrent.futures import Future, ThreadPoolExecutor

import pytest

from ecdora import cache, layout, schematic, status
from ecdora import grade as G
from ecdora.check import check
from ecdora.config import BUILD, lab_names, load_lab

# one cache of extraction, DRC, bench and domino results per test session (ecdora.cache): the
# sign-off, the views, the grading of reference layouts and the block share one of each; a child
# process (the grader's pytest) inherits it
_CACHE = BUILD / "cache" / f"session-{os.getpid()}"
os.environ[cache.ENV] = str(_CACHE)


def pytest_sessionfinish(session, exitstatus):
    shutil.rmtree(_CACHE, ignore_errors=True)


# labs signed off at once: each check already runs its corners side by side, but its Magic,
# netgen and xschem steps are serial, so two labs together keep two cores busy
PARALLEL_LABS = int(os.environ.get("ECDORA_PARALLEL_LABS", "2"))

_signoff_s: dict[str, float] = {}
_outcomes: dict[str, str] = {}      # node id -> passed / failed / skipped, for the unmet list
_reasons: dict[str, str] = {}       # node id -> the first line of why it did not pass
_signoff_wall = {"start": None, "end": None}
_inputs = status.suite_inputs()     # the tree these outcomes are of, read before any test runs


def signoff_order(names: list[str]) -> list[str]:
    """Labs in the order their sign-offs start: the most transistors (the longest sign-off) first."""
    return sorted(names, key=lambda n: -schematic.transistor_count(load_lab(n).cdl))


@pytest.fixture(scope="session")
def checked():
    """checked(name) -> (lab, report): the lab's full sign-off (`ecdora check`), run once per test
    session and shared by every test that needs it (sign-off, grading, domino tests, block).
    checked.submit(name) starts it in the background (PARALLEL_LABS at a time)."""
    pool = ThreadPoolExecutor(PARALLEL_LABS)
    jobs = {}
    lock = threading.Lock()

    def run(name: str):
        start = time.monotonic()
        _signoff_wall["start"] = _signoff_wall["start"] or start
        lab = load_lab(name)
        try:
            return lab, check(lab)
        finally:
            _signoff_s[name] = time.monotonic() - start
            _signoff_wall["end"] = time.monotonic()

    def submit(name: str):
        with lock:
            if name not in jobs:
                jobs[name] = pool.submit(run, name)
            return jobs[name]

    def get(name: str):
        return submit(name).result()

    get.submit = submit
    yield get
    pool.shutdown(cancel_futures=True)


def prefetch(request, tests: tuple[str, ...], param: str, compute, workers: int = 2):
    """get(value) -> compute(value), for a module's one-core simulations: every value of param in
    the selected tests named (in their order) starts now, workers at a time, so the tests that
    follow wait for results made while the tests before them ran."""
    pool = ThreadPoolExecutor(workers)
    jobs: dict = {}
    lock = threading.Lock()
    for item in request.session.items:
        if item.module is request.module and item.originalname in tests and param in item.callspec.params:
            value = item.callspec.params[param]
            if value not in jobs:
                jobs[value] = pool.submit(compute, value)
    request.addfinalizer(lambda: pool.shutdown(cancel_futures=True))

    def get(value):
        with lock:
            if value not in jobs:
                jobs[value] = pool.submit(compute, value)
        return jobs[value].result()
    return get


PARALLEL_GRADES = 2   # a grading leaves a core idle in its serial steps; two at a time fill it
GRADE_NICENESS = 10   # gradings take the cores the sign-offs and the tests in file order leave idle


class Gradings:
    """Reference layouts built once per lab, and gradings run PARALLEL_GRADES at a time in the
    background at a lower priority: a lab's gradings are queued as soon as its sign-off (checked)
    is done, the costliest first, and each test waits for its own."""

    def __init__(self, tmp_path_factory, checked):
        self.tmp, self.checked = tmp_path_factory, checked
        self.pool = ThreadPoolExecutor(PARALLEL_GRADES)
        self.lock = threading.Lock()
        self.layouts: dict[str, tuple] = {}
        self.jobs: dict[tuple[str, str], Future] = {}

    def layout(self, name: str):
        """(lab, its reference layout GDS)."""
        with self.lock:
            if name not in self.layouts:
                lab = load_lab(name)
                self.layouts[name] = lab, layout.build(lab, self.tmp.mktemp(f"ref_{name}") / f"{name}.gds")
            return self.layouts[name]

    def submit(self, name: str, case: str, damage=None, known_damage=frozenset()) -> Future:
        """Grade lab name's reference (damage None) or a copy made by damage(lab, gds, out), whose
        damage may change the sheet lines known_damage, once the lab's sign-off is done (the sheet's
        lab reference figures)."""
        with self.lock:
            key = (name, case)
            if key in self.jobs:
                return self.jobs[key]
            self.jobs[key] = done = Future()

        def start(_signoff):
            job = self.pool.submit(self._grade, name, case, damage, known_damage)
            job.add_done_callback(lambda j: done.set_exception(j.exception()) if j.exception()
                                  else done.set_result(j.result()))
        self.checked.submit(name).add_done_callback(start)
        return done

    def _grade(self, name, case, damage, known_damage):
        lab, gds = self.layout(name)
        folder = self.tmp.mktemp(f"{case}_{name}")
        sub = None if damage is None else damage(lab, gds, folder / f"{case}.gds")
        return lab, sub, G.grade(lab, sub, folder / "grades", known_damage=known_damage, niceness=GRADE_NICENESS)

    def result(self, name: str, case: str = "reference", damage=None, known_damage=frozenset()):
        return self.submit(name, case, damage, known_damage).result()


@pytest.fixture(scope="session")
def gradings(tmp_path_factory, checked):
    """The session's Gradings (started by start_early with every grading the selected tests ask for)."""
    g = Gradings(tmp_path_factory, checked)
    yield g
    g.pool.shutdown(cancel_futures=True)


@pytest.fixture(scope="session", autouse=True)
def start_early(request):
    """At the start of the session, the work the selected tests will wait for, longest first: every
    lab's sign-off (signoff_order) when a test needs one, and every grading a test module's
    grading_jobs(items) names (each queued when its lab's sign-off is done)."""
    items = [i for i in request.session.items if {"checked", "gradings"} & set(i.fixturenames)]
    if not items:
        return
    names, need = lab_names(), set()
    for item in items:        # the labs a test names in its id; one that names none needs every lab
        named = [n for n in names if f"[{n}" in item.nodeid or f"-{n}" in item.nodeid]
        need |= set(named or names)
    checked = request.getfixturevalue("checked")
    for name in signoff_order(sorted(need)):
        checked.submit(name)
    modules = {item.module for item in items if "gradings" in item.fixturenames}
    if modules:
        g = request.getfixturevalue("gradings")
        for module in sorted(modules, key=lambda m: m.__name__):
            for job in module.grading_jobs([i for i in items if i.module is module]):
                g.submit(*job)


def pytest_runtest_logreport(report):
    """A test's outcome: its call, or the setup or teardown that did not pass."""
    if report.when == "call" or report.outcome != "passed":
        if _outcomes.get(report.nodeid, "passed") == "passed":
            _outcomes[report.nodeid] = report.outcome
            if report.outcome != "passed":
                crash = getattr(report.longrepr, "reprcrash", None)
                text = crash.message if crash else str(report.longrepr)
                _reasons[report.nodeid] = (text.strip().splitlines() or [""])[0][:300]


def _print_unmet(tr) -> None:
    """The rows of goals.toml not yet met, from this run's outcomes and reports (`make status`
    prints the same from the files this writes)."""
    status.TESTS_FILE.parent.mkdir(parents=True, exist_ok=True)
    status.TESTS_FILE.write_text(json.dumps({"inputs_sha256": _inputs, "outcomes": _outcomes, "reasons": _reasons},
                                            indent=0, sort_keys=True) + "\n")
    head, *lines = status.summary(status.rows(status.Evidence.from_files(_outcomes, _reasons)))
    tr.section(head)
    for line in lines:
        tr.write_line(line.strip())


@pytest.hookimpl(trylast=True)     # after the slowest durations: the run ends with the unmet list
def pytest_terminal_summary(terminalreporter):
    """Wall time per test file (the stages of the CI run) and of the labs' sign-off inside them."""
    per_file: dict[str, float] = defaultdict(float)
    for reports in terminalreporter.stats.values():
        for rep in reports:
            if hasattr(rep, "duration") and hasattr(rep, "nodeid"):
                per_file[rep.nodeid.split("::")[0]] += rep.duration
    if not per_file:
        return
    tr = terminalreporter
    tr.section("wall time per stage")
    for name, secs in sorted(per_file.items(), key=lambda kv: -kv[1]):
        tr.write_line(f"{secs:8.0f} s  {name}")
    tr.write_line(f"{sum(per_file.values()):8.0f} s  all tests")
    if _signoff_s:
        wall = _signoff_wall["end"] - _signoff_wall["start"]
        tr.write_line(f"sign-off of {len(_signoff_s)} labs, {PARALLEL_LABS} at a time: {wall:.0f} s wall "
                      f"(inside the files above); per lab:")
        for name, secs in sorted(_signoff_s.items(), key=lambda kv: -kv[1]):
            tr.write_line(f"{secs:8.0f} s  {name}")
    _print_unmet(tr)
