"""Runs that give the same numbers on any machine: every ngspice run goes through tools.ngspice,
whose .spiceinit sets one thread."""
from __future__ import annotations

import re
from pathlib import Path

from ecdora import tools
from ecdora.config import ROOT

# a command that starts ngspice, and a .spiceinit written with anything but tools.SPICEINIT
NGSPICE_CALL = re.compile(r"""\[\s*["']ngspice["']""")
SPICEINIT_WRITE = re.compile(r"""["']\.spiceinit["']\s*\)\s*\.write_text\((?!SPICEINIT\))""")


def own_ngspice_runs(text: str) -> list[int]:
    """Lines of a Python source that start ngspice or write a .spiceinit of their own."""
    return [n for n, line in enumerate(text.splitlines(), 1)
            if NGSPICE_CALL.search(line) or SPICEINIT_WRITE.search(line)]


def test_every_ngspice_run_has_one_thread(tmp_path):
    """No module or test starts ngspice or writes a .spiceinit but tools.ngspice (test_models.py
    starts it itself to see its exit status, with tools.SPICEINIT); a run through tools.ngspice
    reports num_threads 1."""
    # tools.py is where the run is; test_models.py runs ngspice to read its exit status, with
    # tools.SPICEINIT; this file plants the strings the scan must find
    allowed = {"src/ecdora/tools.py", "tests/test_models.py", "tests/test_runs.py"}
    found = {}
    for path in sorted([*(ROOT / "src").rglob("*.py"), *(ROOT / "tests").rglob("*.py")]):
        rel = path.relative_to(ROOT).as_posix()
        lines = own_ngspice_runs(path.read_text())
        if lines and rel not in allowed:
            found[rel] = lines
    assert found == {}, found
    assert "set num_threads=1" in tools.SPICEINIT.splitlines()
    (tmp_path / "t.sp").write_text("* threads\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho ECDORA_THREADS $num_threads\n.endc\n.end\n")
    out = tools.ngspice(tmp_path, "t.sp", tmp_path / "t.log")
    assert re.search(r"^ECDORA_THREADS 1\s*$", out, re.M), out[-500:]


def test_a_spiceinit_without_one_thread_is_seen(tmp_path, monkeypatch):
    """The deck that echoes num_threads tells a .spiceinit that leaves it out: no 1 printed."""
    monkeypatch.setattr(tools, "SPICEINIT", "set ngbehavior=hsa\nset ng_nomodcheck\n")
    (tmp_path / "t.sp").write_text("* threads\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho ECDORA_THREADS $num_threads\n.endc\n.end\n")
    out = tools.ngspice(tmp_path, "t.sp", tmp_path / "t.log")
    assert "ECDORA_THREADS" in out and not re.search(r"^ECDORA_THREADS 1\s*$", out, re.M)


def test_an_own_ngspice_run_is_found():
    """The scan finds a module that starts ngspice itself or writes its own .spiceinit, and passes
    one that goes through tools.ngspice."""
    assert own_ngspice_runs('x = 1\nrun(["ngspice", "-b", "d.sp"], w, log)\n') == [2]
    assert own_ngspice_runs('(w / ".spiceinit").write_text("set ngbehavior=hsa\\n")\n') == [1]
    assert own_ngspice_runs('(w / ".spiceinit").write_text(SPICEINIT)\nngspice(w, "d.sp", log)\n') == []
