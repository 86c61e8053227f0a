"""Running the kit's tools: Magic, netgen, KLayout, ngspice, with loud failures."""
from __future__ import annotations

import subprocess
from pathlib import Path

from .config import EcdoraError, kit_file, require_tool

MAGIC_TECH_MARK = "ECDORA_TECH"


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
