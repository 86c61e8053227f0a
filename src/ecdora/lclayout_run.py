"""Running LibreCell lclayout (its own venv, build/lcvenv) with tech/lclayout_sky130.py."""
from __future__ import annotations

import subprocess
from pathlib import Path

from .config import BUILD, ROOT, EcdoraError
from .tools import run

LCLAYOUT = BUILD / "lcvenv" / "bin" / "lclayout"
TECH = ROOT / "tech" / "lclayout_sky130.py"
INSTALL = "python3 -m venv build/lcvenv && build/lcvenv/bin/pip install 'lclayout==0.0.18' 'klayout<0.29'"


def lclayout(netlist: Path, cell: str, outdir: Path, timeout: float = 900) -> Path:
    """Place and route `cell` from an lclayout netlist; returns the GDS lclayout wrote."""
    if not LCLAYOUT.is_file():
        raise EcdoraError(f"lclayout is not installed; run: {INSTALL}")
    cmd = [str(LCLAYOUT), "--cell", cell, "--netlist", str(netlist.resolve()), "--tech", str(TECH),
           "--output-dir", "."]
    try:
        run(cmd, outdir, outdir / "lclayout.log", timeout=timeout)
    except subprocess.TimeoutExpired:
        raise EcdoraError(f"lclayout did not finish in {timeout:.0f} s; no GDS") from None
    gds = outdir / f"{cell}.gds"
    if not gds.is_file():
        raise EcdoraError(f"lclayout wrote no {gds}, see {outdir / 'lclayout.log'}")
    return gds
