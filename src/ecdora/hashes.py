"""The layout regression: every lab's generator is run and its geometry compared with the digest
committed beside it (labs/<cell>/layout.sha256), before any sign-off, so that a change in the
drawing vocabulary shows at once which labs moved. A digest is written only from a current
signed-off report of the same geometry: a lab that moved is signed off again before its digest is."""
from __future__ import annotations

import re
import tempfile
from pathlib import Path

from . import layout
from .config import EcdoraError, Lab, shown

LINE = re.compile(r"([0-9a-f]{64})  (\S+)")


def path(lab: Lab) -> Path:
    return lab.folder / "layout.sha256"


def committed(lab: Lab) -> str:
    """The digest committed for lab; an error when the file is missing or not one digest line
    naming the lab."""
    p = path(lab)
    if not p.is_file():
        raise EcdoraError(f"{lab.name}: no committed layout digest ({shown(p)}); sign the lab off and "
                          f"run `ecdora hashes --write {lab.name}`")
    lines = [ln for ln in p.read_text().splitlines() if ln.strip() and not ln.startswith("#")]
    m = LINE.fullmatch(lines[0]) if len(lines) == 1 else None
    if m is None or m.group(2) != lab.name:
        raise EcdoraError(f"{lab.name}: {shown(p)} is not one line '<sha256>  {lab.name}'")
    return m.group(1)


def drawn(lab: Lab) -> str:
    """The geometry digest of what lab's generator draws now."""
    with tempfile.TemporaryDirectory() as tmp:
        return layout.geometry_digest(layout.build(lab, Path(tmp) / f"{lab.name}.gds"), lab.name)


def problem(lab: Lab) -> str:
    """Why lab's drawing is not the committed one ('' when it is)."""
    try:
        want = committed(lab)
    except EcdoraError as err:
        return str(err)
    now = drawn(lab)
    return "" if now == want else (f"{lab.name}: its generator draws another layout than the committed "
                                   f"digest ({now[:12]} against {want[:12]}); sign it off again and "
                                   f"run `ecdora hashes --write {lab.name}`")


def write(lab: Lab) -> Path:
    """Commit-ready digest of lab from its current sign-off report (build/<cell>/report.json made
    from the lab and code as they are now, signed off, of the geometry drawn now)."""
    from .check import current_report
    report = current_report(lab)
    if report is None or not report.get("signed_off"):
        raise EcdoraError(f"{lab.name}: no current signed-off report; run `ecdora check {lab.name}` first")
    now = drawn(lab)
    if report.get("geometry_sha256") != now:
        raise EcdoraError(f"{lab.name}: the signed-off report is of another geometry than the one drawn now")
    path(lab).write_text(f"# the geometry of {lab.name}'s reference layout (ecdora.layout.geometry_digest), "
                         f"written by `ecdora hashes --write` from its signed-off report\n{now}  {lab.name}\n")
    return path(lab)


def main_hashes(cells: list[str], write_them: bool) -> int:
    """Compare (or, with write_them, write) the digests of cells (default: every lab); exit 1
    naming each lab that moved or has no digest."""
    from .config import lab_names, load_lab
    labs = [load_lab(n) for n in (cells or lab_names())]
    bad = 0
    for lab in labs:
        if write_them:
            print(shown(write(lab)))
            continue
        why = problem(lab)
        print(f"[{lab.name}] {why or 'unchanged'}")
        bad += bool(why)
    if bad:
        print(f"{bad} of {len(labs)} labs moved or have no committed digest")
    return 1 if bad else 0
