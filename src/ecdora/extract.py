"""Netlists from a GDS cell with Magic: for LVS, and with R and C parasitics for the bench."""
from __future__ import annotations

from pathlib import Path

from . import cache
from .config import EcdoraError, kit_file
from .tools import magic_gds_read, run_magic

GDS_HEADER = b"\x00\x06\x00\x02"  # record length 6, HEADER record type
NO_CELL_MARK = "ECDORA_NO_CELL"
FLAT = "ecdora_flat"


def _check_gds(gds: Path) -> Path:
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise EcdoraError(f"GDS file not found: {gds}")
    with open(gds, "rb") as f:
        if f.read(4) != GDS_HEADER:
            raise EcdoraError(f"{gds} is not a GDS file")
    return gds


def _load(gds: Path, cell: str, workdir: Path) -> str:
    """Tcl that reads the GDS (tools.magic_gds_read) and loads cell, printing a mark if the cell
    is absent."""
    return (
        "gds readonly true\n"
        + magic_gds_read(_check_gds(gds), workdir) +
        f"if {{[lsearch -exact [cellname list allcells] {{{cell}}}] < 0}} "
        f"{{puts {NO_CELL_MARK}; quit -noprompt}}\n"
        f"load {{{cell}}}\n"
    )


def _magic(script: str, workdir: Path, name: str, gds: Path, cell: str, spice: Path) -> Path:
    out = run_magic(script, workdir, name)
    if NO_CELL_MARK in out:
        raise EcdoraError(f"cell '{cell}' is not in {gds}")
    if not spice.is_file() or ".subckt" not in spice.read_text():
        raise EcdoraError(f"Magic wrote no subcircuit for {cell}; see {workdir / name}.log")
    return spice


def _once(kind: str, gds: Path, cell: str, spice: Path, extract) -> Path:
    """extract() writes spice from gds, once per layout geometry and cell in a run (ecdora.cache)."""
    _check_gds(gds)                     # a missing or non-GDS file fails here, before any key is made
    parts = (cache.gds_digest(gds), cell, str(kit_file("magicrc")), cache.source(kit_file("magicrc")))
    cache.file_results(kind, parts, [spice], lambda: extract() and None)
    return spice


def extract_lvs(gds: Path, cell: str, workdir: Path) -> Path:
    """Extract cell for LVS (devices and connectivity, no parasitics); returns the .spice path."""
    spice = workdir / f"{cell}.lvs.spice"
    script = _load(gds, cell, workdir) + (
        "extract all\n"
        "ext2spice lvs\n"
        "ext2spice subcircuit top on\n"
        f"ext2spice -o {{{spice.name}}}\n"
    )
    return _once("extract_lvs", gds, cell, spice, lambda: _magic(script, workdir, "extract_lvs", gds, cell, spice))


def extract_rc(gds: Path, cell: str, workdir: Path) -> Path:
    """Flatten cell and extract it with resistors and capacitors; a .subckt named cell, ports = its pins."""
    return _once("extract_rc", gds, cell, workdir / f"{cell}.rc.spice", lambda: _extract_rc(gds, cell, workdir))


def _extract_rc(gds: Path, cell: str, workdir: Path) -> Path:
    spice = workdir / f"{cell}.rc.spice"
    script = _load(gds, cell, workdir) + (
        f"flatten {FLAT}\n"
        f"load {FLAT}\n"
        "select top cell\n"
        "extract all\n"
        "ext2sim labels on\n"
        "ext2sim\n"
        "extresist tolerance 10\n"
        "extresist all\n"
        "ext2spice lvs\n"
        "ext2spice cthresh 0\n"
        "ext2spice extresist on\n"
        "ext2spice subcircuit top on\n"
        f"ext2spice -o {{{spice.name}}}\n"
    )
    _magic(script, workdir, "extract_rc", gds, cell, spice)
    text = spice.read_text()
    if f".subckt {FLAT} " not in text:
        raise EcdoraError(f"unexpected subcircuit in {spice}")
    spice.write_text(text.replace(f".subckt {FLAT} ", f".subckt {cell} ", 1))
    return spice
