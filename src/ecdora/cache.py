"""Expensive results computed once per run: with ECDORA_CACHE naming a folder (tests/conftest.py
makes one per test session), extraction, DRC, bench and domino results are kept there under the
sha256 of everything they are computed from (the layout's geometry, the netlist, the lab's data
and model, the corner, the code of the step), so that the sign-off, the views, the grading of the
reference layout and the block share one of each.  Every key also holds every module of the
package (package_digest), so an edit anywhere in the code is a new key.  Without ECDORA_CACHE
nothing is kept."""
from __future__ import annotations

import hashlib
import json
import os
import shutil
import uuid
from pathlib import Path

ENV = "ECDORA_CACHE"
PACKAGE = Path(__file__).resolve().parent
_GDS_DATED = (0x01, 0x05)      # BGNLIB, BGNSTR: their 12 two-byte dates change with every write


def gds_digest(path: Path) -> str:
    """sha256 of a GDS stream with its BGNLIB / BGNSTR dates left out: two writes of the same
    geometry (gdstk stamps the current time) give one digest."""
    data = Path(path).read_bytes()
    h, i = hashlib.sha256(), 0
    while i + 4 <= len(data):
        n = int.from_bytes(data[i:i + 2], "big")
        if n < 4:
            break
        h.update(data[i:i + 4] if data[i + 2] in _GDS_DATED else data[i:i + n])
        i += n
    h.update(data[i:])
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
        return compute()
    path = root / f"{key(kind, package_digest(), *parts)}.json"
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
        return compute()
    folder = root / key(kind, package_digest(), *parts)
    done = folder / "value.json"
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
