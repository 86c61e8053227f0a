"""The suite's background work, run in worker processes forked at the start of the session
(tests/conftest.py): a lab's sign-off and the grading of its reference or of a damaged copy. A
worker holds the state the session began with, so a test that patches the template, a module or
an environment variable for a moment cannot reach a sign-off or a grading running beside it."""
from __future__ import annotations

import time
from pathlib import Path

import faults
from ecdora import grade as G
from ecdora import layout, stub
from ecdora.check import check
from ecdora.config import load_lab

GRADE_NICENESS = 10   # gradings take the cores the sign-offs and the tests in file order leave idle


def signoff(name: str) -> tuple[dict, float, float]:
    """(the lab's sign-off report, its start and end on the clock shared by the session's processes)."""
    start = time.monotonic()
    report = check(load_lab(name))
    return report, start, time.monotonic()


def as_mag(lab, gds: Path, out: Path) -> Path:
    """The reference converted to Magic (.mag via Magic's own GDS reader, the derived layers kept as
    mask hints), alone in its hand-in folder: the conversion writes nothing beside it."""
    src = out.parent / "hand_in"
    mag = stub.gds_to_mag(gds, lab.name, src, out.parent / "convert")
    assert sorted(p.name for p in src.iterdir()) == [mag.name]
    return mag


def grading(name: str, case: str, known_damage: frozenset, folder: Path):
    """(lab, the file graded, the grade summary) of lab name's reference (case "reference"), its
    reference handed in as .mag (case "mag") or the copy damaged by the fault of that name, graded
    into folder with known_damage as the lines the damage may change."""
    lab = load_lab(name)
    gds = layout.build(lab, folder / "reference" / f"{name}.gds")
    if case == "reference":
        sub = None
    elif case == "mag":
        sub = as_mag(lab, gds, folder / f"{case}.gds")
    else:
        sub = faults.copy(lab, gds, folder / f"{case}.gds", faults.EDITS[case])
    return lab, sub, G.grade(lab, sub, folder / "grades", known_damage=known_damage, niceness=GRADE_NICENESS)
