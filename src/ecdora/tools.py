"""Running the kit's tools: Magic, netgen, KLayout, ngspice, with loud failures."""
from __future__ import annotations

import hashlib
import os
import re
import shutil
import subprocess
import threading
from pathlib import Path

from .config import BUILD, EcdoraError, kit_file, require_tool

MAGIC_TECH_MARK = "ECDORA_TECH"
MAGIC_GDS = "layout.gds"     # the copy of a layout Magic reads, in its working folder


def magic_gds_read(gds: Path, workdir: Path) -> str:
    """Tcl that reads gds as a copy named MAGIC_GDS in workdir, the working folder of the Magic
    run: Magic's RC extraction of a layout depends on the length of the file's path, so every
    Magic run reads its layout at one short name (docs/signoff.md)."""
    workdir.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(gds, workdir / MAGIC_GDS)
    return f"gds read {{{MAGIC_GDS}}}\n"


def run(cmd: list[str], cwd: Path, log: Path, timeout: float = 600) -> str:
    """Run a command in cwd, keep its output in log, raise on a non-zero exit."""
    require_tool(cmd[0])
    cwd.mkdir(parents=True, exist_ok=True)
    proc = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    out = proc.stdout + proc.stderr
    log.write_text(out)
    if proc.returncode != 0:
        raise EcdoraError(f"{cmd[0]} failed (exit {proc.returncode}), see {log}")
    return out


SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text: str) -> float:
    """A SPICE number with its scale suffix ('0.42', '420000u', '2.5f')."""
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.lower())
    if not m:
        raise EcdoraError(f"not a SPICE number: {text}")
    return float(m.group(1)) * SPICE_SCALE.get(m.group(2) or "", 1.0)


# Every ngspice run reads this .spiceinit from its working folder: HSPICE-compatible model reading,
# no model check, and one thread, so that a run gives the same numbers alone or beside others.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def ngspice(cwd: Path, deck: str, log: Path, timeout: float = 600) -> str:
    """Run ngspice in batch on the deck file cwd/deck with SPICEINIT; as run."""
    cwd.mkdir(parents=True, exist_ok=True)
    (cwd / ".spiceinit").write_text(SPICEINIT)
    return run(["ngspice", "-b", deck], cwd, log, timeout)


def run_magic(script: str, cwd: Path, name: str) -> str:
    """Run a Magic Tcl script in batch with the kit's rc; fail if no sky130A technology loaded."""
    rc = kit_file("magicrc")
    cwd.mkdir(parents=True, exist_ok=True)
    tcl = cwd / f"{name}.tcl"
    tcl.write_text(f'puts "{MAGIC_TECH_MARK} [tech name]"\n{script}\nquit -noprompt\n')
    out = run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), tcl.name], cwd, cwd / f"{name}.log")
    if f"{MAGIC_TECH_MARK} sky130A" not in out:
        raise EcdoraError(f"Magic did not load the sky130A technology (rc {rc}); see {cwd / name}.log")
    return out


DEVICE = re.compile(r"\bsky130_fd_pr__\w+")


def spice_models(section: str, *netlists: Path) -> str:
    """The `.lib` line that loads the kit's models for section (a corner of the combined library)
    with only the device subcircuits the netlists use.

    ngspice spends about 5.7 s reading every device of the combined library (per run, tens of
    runs per lab); a copy of the section whose include files keep only the subcircuits used (and
    those they instantiate), with every other line as it is, loads in a fraction of a second and
    simulates bit for bit the same. The copy is written once into build/models/ and named after
    the section and the device set; a device missing from it is an ngspice error, not a default."""
    kit = kit_file("spice_lib")
    used = sorted({d for n in netlists for d in DEVICE.findall(Path(n).read_text())})
    key = hashlib.sha256(repr((str(kit), kit.stat().st_mtime_ns, section, used)).encode()).hexdigest()[:12]
    path = BUILD / "models" / f"{section}_{key}.lib.spice"
    if not path.is_file():
        body = re.search(rf"^\.lib {re.escape(section)}\n(.*?)^\.endl {re.escape(section)}\b",
                         kit.read_text(), re.S | re.M)
        if body is None:
            raise EcdoraError(f"no section '{section}' in {kit}")
        includes = re.findall(r"^\.include (\S+)", body.group(1), re.M)
        files = {inc: _absolute_includes((kit.parent / inc).read_text(), (kit.parent / inc).parent)
                 for inc in includes}
        blocks = {name: text for f in files.values() for name, text in _subckt_blocks(f)}
        keep, todo = set(), [d for d in used if d in blocks]
        while todo:
            name = todo.pop()
            if name not in keep:
                keep.add(name)
                todo += [m for m in blocks if m not in keep and re.search(rf"\b{re.escape(m)}\b", blocks[name])]
        path.parent.mkdir(parents=True, exist_ok=True)
        for inc in includes:
            _write_atomic(path.parent / f"{key}_{Path(inc).name}",
                          "".join(text for name, text in _subckt_blocks(files[inc], keep_lines=True)
                                  if name is None or name in keep))
        section_text = re.sub(r"^\.include (\S+)", lambda m: f'.include "{path.parent / f"{key}_{Path(m.group(1)).name}"}"',
                              body.group(1), flags=re.M)
        _write_atomic(path, f"* {section} of {kit}, with only the device subcircuits {', '.join(sorted(keep))}\n"
                            f".lib {section}\n{section_text}.endl {section}\n")
    return f'.lib "{path}" {section}'


def _subckt_blocks(text: str, keep_lines: bool = False):
    """(name, text) of each .subckt block of a SPICE file; with keep_lines also (None, line) for
    every line outside the blocks, so that joining all gives the file back."""
    name, block = None, []
    for line in text.splitlines(keepends=True):
        words = line.split()
        if name is None and words[:1] and words[0].lower() == ".subckt":
            name, block = words[1], [line]
        elif name is not None:
            block.append(line)
            if words[:1] and words[0].lower() == ".ends":
                yield name, "".join(block)
                name = None
        elif keep_lines:
            yield None, line
    if name is not None:
        raise EcdoraError(f"unterminated .subckt {name} in the kit's models")


def _absolute_includes(text: str, folder: Path) -> str:
    """text with its relative .include / .lib paths made absolute from folder (the file is copied)."""
    def fix(m):
        return f'{m.group(1)}"{(folder / m.group(2)).resolve()}"'
    return re.sub(r'^(\s*\.(?:include|inc|lib)\s+)"?([^"\s/][^"\s]*)"?', fix, text, flags=re.M | re.I)


def _write_atomic(path: Path, text: str) -> None:
    """Write path through a temporary file, so parallel runs never read half a file."""
    tmp = path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}")
    tmp.write_text(text)
    os.replace(tmp, path)
