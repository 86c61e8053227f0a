"""Fixtures shared by the test files, and the wall-time budget printed at the end of a run."""
from __future__ import annotations

import json
import multiprocessing
import os
import shutil
import threading
from collections import defaultdict
from concurrent.futures import Future, ThreadPoolExecutor

import pytest

import jobs
from ecdora import cache, layout, schematic, status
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


class Workers:
    """A pool of worker processes forked now, while the session's state is as it began (jobs), and
    submit(fn, *args) -> a Future of fn(*args) run in one of them."""

    def __init__(self, processes: int):
        self.pool = multiprocessing.get_context("fork").Pool(processes)

    def submit(self, fn, *args) -> Future:
        done = Future()
        self.pool.apply_async(fn, args, callback=done.set_result, error_callback=done.set_exception)
        return done

    def close(self):
        self.pool.terminate()
        self.pool.join()


@pytest.fixture(scope="session")
def checked():
    """checked(name) -> (lab, report): the lab's full sign-off (`ecdora check`), run once per test
    session in a worker process (jobs.signoff) and shared by every test that needs it (sign-off,
    grading, domino tests, block). checked.submit(name) starts it in the background
    (PARALLEL_LABS at a time) and returns its Future."""
    workers = Workers(PARALLEL_LABS)
    futures: dict[str, Future] = {}
    lock = threading.Lock()

    def record(name: str, job: Future) -> None:
        if job.exception() is None:
            _, start, end = job.result()
            _signoff_s[name] = end - start
            _signoff_wall["start"] = min(_signoff_wall["start"] or start, start)
            _signoff_wall["end"] = max(_signoff_wall["end"] or end, end)

    def submit(name: str) -> Future:
        with lock:
            if name not in futures:
                futures[name] = workers.submit(jobs.signoff, name)
                futures[name].add_done_callback(lambda job, n=name: record(n, job))
            return futures[name]

    def get(name: str):
        return load_lab(name), submit(name).result()[0]

    get.submit = submit
    yield get
    workers.close()


def prefetch(request, tests: tuple[str, ...], param: str, compute, workers: int = 2):
    """get(value) -> compute(value), for a module's one-core simulations: every value of param in
    the selected tests named (in their order) starts now, workers at a time in threads of this
    process, so the tests that follow wait for results made while the tests before them ran.
    get.wait() waits for every one started (before a test patches what they read)."""
    pool = ThreadPoolExecutor(workers)
    jobs_: dict = {}
    lock = threading.Lock()
    for item in request.session.items:
        if item.module is request.module and item.originalname in tests and param in item.callspec.params:
            value = item.callspec.params[param]
            if value not in jobs_:
                jobs_[value] = pool.submit(compute, value)
    request.addfinalizer(lambda: pool.shutdown(cancel_futures=True))

    def get(value):
        with lock:
            if value not in jobs_:
                jobs_[value] = pool.submit(compute, value)
        return jobs_[value].result()

    def wait():
        for job in list(jobs_.values()):
            job.exception()
    get.wait = wait
    return get


PARALLEL_GRADES = 2   # a grading leaves a core idle in its serial steps; two at a time fill it


class Gradings:
    """Gradings run PARALLEL_GRADES at a time in worker processes (jobs.grading), at a lower
    priority: a lab's gradings are queued as soon as its sign-off (checked) is done, the costliest
    first, and each test waits for its own."""

    def __init__(self, tmp_path_factory, checked):
        self.tmp, self.checked = tmp_path_factory, checked
        self.workers = Workers(PARALLEL_GRADES)
        self.lock = threading.Lock()
        self.layouts: dict[str, tuple] = {}
        self.futures: dict[tuple[str, str], Future] = {}

    def layout(self, name: str):
        """(lab, its reference layout GDS), built in this process."""
        with self.lock:
            if name not in self.layouts:
                lab = load_lab(name)
                self.layouts[name] = lab, layout.build(lab, self.tmp.mktemp(f"ref_{name}") / f"{name}.gds")
            return self.layouts[name]

    def submit(self, name: str, case: str = "reference", known_damage=frozenset()) -> Future:
        """Grade lab name's reference (case "reference"), the reference as .mag (case "mag") or
        the copy damaged by the fault named case, whose damage may change the sheet lines
        known_damage, once the lab's sign-off is done (the sheet's lab reference figures)."""
        with self.lock:
            key = (name, case)
            if key in self.futures:
                return self.futures[key]
            self.futures[key] = done = Future()
            folder = self.tmp.mktemp(f"{case}_{name}")

        def start(_signoff):
            job = self.workers.submit(jobs.grading, name, case, frozenset(known_damage), folder)
            job.add_done_callback(lambda j: done.set_exception(j.exception()) if j.exception()
                                  else done.set_result(j.result()))
        self.checked.submit(name).add_done_callback(start)
        return done

    def result(self, name: str, case: str = "reference", known_damage=frozenset()):
        return self.submit(name, case, known_damage).result()


@pytest.fixture(scope="session")
def gradings(tmp_path_factory, checked):
    """The session's Gradings (started by start_early with every grading the selected tests ask for)."""
    g = Gradings(tmp_path_factory, checked)
    yield g
    g.workers.close()


@pytest.fixture(scope="session", autouse=True)
def start_early(request):
    """At the start of the session, the work the selected tests will wait for, longest first: every
    lab's sign-off (signoff_order) when a test needs one, and every grading a test module's
    grading_jobs(items) names (each queued when its lab's sign-off is done). Both run in worker
    processes forked here, before any test has patched anything."""
    items = [i for i in request.session.items if {"checked", "gradings"} & set(i.fixturenames)]
    if not items:
        return
    names, need = lab_names(), set()
    for item in items:        # the labs a test names in its id; one that names none needs every lab
        named = [n for n in names if f"[{n}" in item.nodeid or f"-{n}" in item.nodeid]
        need |= set(named or names)
    checked = request.getfixturevalue("checked")
    modules = {item.module for item in items if "gradings" in item.fixturenames}
    g = request.getfixturevalue("gradings") if modules else None
    for name in signoff_order(sorted(need)):
        checked.submit(name)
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
