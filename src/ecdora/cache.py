"""Expensive results computed once per run: with ECDORA_CACHE naming a folder (tests/conftest.py
makes one per test session), extraction, DRC, bench and domino results are kept there under the
sha256 of everything they are computed from (the layout's geometry, the netlist, the lab's data
and model, the corner, the code of the step), so that the sign-off, the views, the grading of the
reference layout and the block share one of each.  Every key also holds every module of the
package (package_digest), so an edit anywhere in the code is a new key.  Without ECDORA_CACHE
nothing is kept.

A DRC result is keyed on the geometry without its labels (gds_digest(labels=False)), a simulation on
the netlist with the lines of each subcircuit sorted (netlist_digest): a copy that differs only in
a label or in the order Magic wrote its elements reuses them.  Inside reuse_only() a step whose
result is not kept raises NotKept instead of computing it (the grader's damaged copies); tracked()
counts the hits and misses of the calling thread."""
from __future__ import annotations

import hashlib
import json
import os
import shutil
import threading
import uuid
from contextlib import contextmanager
from pathlib import Path

ENV = "ECDORA_CACHE"
PACKAGE = Path(__file__).resolve().parent
_GDS_DATED = (0x01, 0x05)      # BGNLIB, BGNSTR: their 12 two-byte dates change with every write
_GDS_TEXT, _GDS_ENDEL = 0x0C, 0x11
_local = threading.local()


class NotKept(Exception):
    """Inside reuse_only(): the result of a step is not kept, and it was not computed."""


@contextmanager
def reuse_only():
    """Steps called by this thread inside the block reuse a kept result or raise NotKept."""
    before = getattr(_local, "reuse_only", False)
    _local.reuse_only = True
    try:
        yield
    finally:
        _local.reuse_only = before


@contextmanager
def tracked():
    """{"hits": n, "misses": n} of the kept results this thread asks for inside the block."""
    before = getattr(_local, "counts", None)
    _local.counts = counts = {"hits": 0, "misses": 0}
    try:
        yield counts
    finally:
        _local.counts = before


def _count(hit: bool) -> None:
    counts = getattr(_local, "counts", None)
    if counts is not None:
        counts["hits" if hit else "misses"] += 1
    if not hit and getattr(_local, "reuse_only", False):
        raise NotKept("its input differs from every result kept in this run")


def gds_digest(path: Path, labels: bool = True) -> str:
    """sha256 of a GDS stream with its BGNLIB / BGNSTR dates left out: two writes of the same
    geometry (gdstk stamps the current time) give one digest.  labels=False leaves out every TEXT
    element too (the geometry alone, as DRC sees it)."""
    data = Path(path).read_bytes()
    h, i, text = hashlib.sha256(), 0, False
    while i + 4 <= len(data):
        n = int.from_bytes(data[i:i + 2], "big")
        if n < 4:
            break
        kind = data[i + 2]
        if not labels and kind == _GDS_TEXT:
            text = True
        if not text:
            h.update(data[i:i + 4] if kind in _GDS_DATED else data[i:i + n])
        elif kind == _GDS_ENDEL:
            text = False
        i += n
    h.update(data[i:])
    return h.hexdigest()


def netlist_digest(path: Path) -> str:
    """sha256 of a SPICE netlist with continuation lines joined, comments and blank lines left out
    and the lines inside each .subckt sorted: the same circuit written in another order gives one
    digest."""
    if not Path(path).is_file():
        return f"<no {path}>"
    lines: list[str] = []
    for raw in Path(path).read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(" ".join(line.split()))
    h, body = hashlib.sha256(), None
    for line in lines:
        word = line.split()[0].lower()
        if word == ".subckt":
            h.update(line.encode() + b"\n")
            body = []
        elif word == ".ends":
            h.update("\n".join(sorted(body)).encode() + b"\n" + line.encode() + b"\n")
            body = None
        elif body is not None:
            body.append(line)
        else:
            h.update(line.encode() + b"\n")
    if body:
        h.update("\n".join(sorted(body)).encode())
    return h.hexdigest()


def source(path: Path) -> str:
    """A file's text as a key part (the code of a step, a lab's data)."""
    return Path(path).read_text() if Path(path).is_file() else f"<no {path}>"


def package_digest(package: Path | None = None) -> str:
    """sha256 of every module of the package (its .py files, by name and text)."""
    h = hashlib.sha256()
    for path in sorted(Path(package or PACKAGE).glob("*.py")):
        h.update(path.name.encode() + b"\0" + path.read_bytes() + b"\0")
    return h.hexdigest()


def tree_digest(root: Path, paths: list[str]) -> str:
    """sha256 of the files under root named by paths (files or folders, relative to root), by
    relative name and content; caches, compiled files and missing paths count as absent."""
    h = hashlib.sha256()
    files = []
    for rel in paths:
        p = Path(root) / rel
        files += [p] if p.is_file() else sorted(q for q in p.rglob("*") if q.is_file()) if p.is_dir() else []
    for f in sorted(set(files)):
        if "__pycache__" in f.parts or f.suffix == ".pyc":
            continue
        h.update(str(f.relative_to(root)).encode() + b"\0" + f.read_bytes() + b"\0")
    return h.hexdigest()


def key(*parts) -> str:
    h = hashlib.sha256()
    for p in parts:
        h.update(repr(p).encode())
        h.update(b"\0")
    return h.hexdigest()


def _root(kind: str) -> Path | None:
    root = os.environ.get(ENV)
    return Path(root) / kind if root else None


def _atomic_write(path: Path, write) -> None:
    tmp = path.with_name(f".{path.name}.{uuid.uuid4().hex}")
    write(tmp)
    os.replace(tmp, path)


def json_result(kind: str, parts: tuple, compute):
    """compute() once per key: its JSON result is kept under the key of parts (a failure is not)."""
    root = _root(kind)
    if root is None:
        _count(False)
        return compute()
    path = root / f"{key(kind, package_digest(), *parts)}.json"
    _count(path.is_file())
    if path.is_file():
        return json.loads(path.read_text())
    value = compute()
    root.mkdir(parents=True, exist_ok=True)
    _atomic_write(path, lambda p: p.write_text(json.dumps(value)))
    return json.loads(path.read_text())       # the caller sees what a cache hit would give


def file_results(kind: str, parts: tuple, outputs: list[Path], compute):
    """compute() once per key; it writes the files outputs, which a later hit copies back into
    place.  Returns compute()'s value (kept as JSON) either way."""
    root = _root(kind)
    if root is None:
        _count(False)
        return compute()
    folder = root / key(kind, package_digest(), *parts)
    done = folder / "value.json"
    _count(done.is_file())
    if done.is_file():
        for out in outputs:
            out.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(folder / out.name, out)
        return json.loads(done.read_text())
    value = compute()
    folder.mkdir(parents=True, exist_ok=True)
    for out in outputs:
        _atomic_write(folder / out.name, lambda p, o=out: shutil.copyfile(o, p))
    _atomic_write(done, lambda p: p.write_text(json.dumps(value)))
    return json.loads(done.read_text())
