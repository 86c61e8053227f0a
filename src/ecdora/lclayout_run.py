"""LibreCell lclayout (its own venv, build/lcvenv) with tech/lclayout_sky130.py: the run, its
sign-off and the run record labs/<cell>/lclayout.json."""
from __future__ import annotations

import datetime
import hashlib
import json
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from .config import BUILD, ROOT, EcdoraError, Lab, shown, template

LCVENV = BUILD / "lcvenv"
LCLAYOUT = LCVENV / "bin" / "lclayout"
TECH = ROOT / "tech" / "lclayout_sky130.py"
INSTALL = "make build/lcvenv/.installed (or: ecdora lclayout --install)"


def requirements() -> list[str]:
    """The pinned packages of pyproject.toml's optional group `lclayout`."""
    with open(ROOT / "pyproject.toml", "rb") as f:
        return tomllib.load(f)["project"]["optional-dependencies"]["lclayout"]


def install() -> Path:
    """Make build/lcvenv with requirements() from PyPI; its stamp .installed names them."""
    stamp = LCVENV / ".installed"
    shutil.rmtree(LCVENV, ignore_errors=True)
    for cmd in ([sys.executable, "-m", "venv", str(LCVENV)],
                [str(LCVENV / "bin" / "pip"), "install", "--quiet", *requirements()]):
        if subprocess.run(cmd).returncode != 0:
            raise EcdoraError(f"installing lclayout failed: {' '.join(cmd)}")
    stamp.write_text("\n".join(requirements()) + "\n")
    return stamp


def require_installed() -> None:
    if not LCLAYOUT.is_file():
        raise EcdoraError(f"lclayout is not installed ({shown(LCLAYOUT)}); run: {INSTALL}")


def _version(package: str) -> str | None:
    found = sorted(LCVENV.glob(f"lib/python*/site-packages/{package}-*.dist-info"))
    return found[0].name[len(package) + 1:-len(".dist-info")] if found else None


def _inputs(netlist: Path) -> dict[str, str]:
    """sha256 of each input of a run: the netlist, the technology file and this code."""
    return {k: hashlib.sha256(Path(p).read_bytes()).hexdigest()
            for k, p in (("netlist", netlist), ("tech file", TECH), ("code", Path(__file__)))}


def _digest(parts: dict[str, str]) -> str:
    return hashlib.sha256(json.dumps(parts, sort_keys=True).encode()).hexdigest()


def netlist_path(lab: Lab) -> Path:
    return lab.folder / f"{lab.name}.lclayout.sp"


def record_path(lab: Lab) -> Path:
    return lab.folder / "lclayout.json"


def inputs_digest(lab: Lab) -> str:
    """sha256 over the lab's lclayout netlist, tech/lclayout_sky130.py and this code."""
    return _digest(_inputs(netlist_path(lab)))


def record_problem(lab: Lab) -> str:
    """Why labs/<cell>/lclayout.json is not a run of the inputs as they are now ('' when it is)."""
    path = record_path(lab)
    if not path.is_file():
        return "no lclayout run recorded"
    rec = json.loads(path.read_text())
    if rec.get("inputs_sha256") == inputs_digest(lab):
        return ""
    now = _inputs(netlist_path(lab))
    changed = [k for k in now if rec.get("inputs", {}).get(k) != now[k]] or ["netlist/tech file/code"]
    return (f"recorded at {rec.get('commit', '?')} for other inputs ({', '.join(changed)} changed): "
            f"run make lclayout CELL={lab.name}")


def finding(log: str, gds: bool, exit_code: int | None, cap_s: float) -> str:
    """One line of what lclayout did, read from its log."""
    steps = []
    placement = re.search(r"Cell placement:\n\n(.*)\n", log)
    if placement:
        n = placement.group(1).count("|") + 1
        steps.append(f"placed {n} column{'s' * (n > 1)}")
    done = re.search(r"Global routing done in (\d+) iterations", log)
    limit = re.search(r"reached maximum iterations \((\d+)\)", log)
    net = re.search(r"Net '([^']+)' (cannot be fully routed|has no routing terminal)", log)
    iterations = re.findall(r"Routing iteration (\d+)", log)
    if done:
        n = int(done.group(1)) + 1
        steps.append(f"routed in {n} iteration{'s' * (n > 1)}")
    elif limit:
        steps.append(f"then failed routing at its {limit.group(1)}-iteration limit")
    elif net:
        why = "blocked by reserved nodes" if net.group(2).startswith("cannot") else "has no routing terminal"
        steps.append(f"then failed routing (net {net.group(1)} {why})")
    elif "Short circuit of nets detected" in log:
        steps.append("then failed routing (a short circuit of nets)")
    if "Minimum area fixing failed" in log:
        steps.append("its min-area fixing failed")
    lvs = re.search(r"LVS result: (SUCCESS|FAILED)", log)
    if lvs:
        steps.append("its own LVS " + ("passed" if lvs.group(1) == "SUCCESS" else "failed"))
    if exit_code is None:
        doing = f"still routing (iteration {iterations[-1]})" if iterations and not done else \
            "still placing" if not placement else "not finished"
        steps.append(f"{doing} when the {cap_s:g} s time cap stopped it")
    elif exit_code != 0:
        error = re.findall(r"^(\w*(?:Error|Exception)\w*: .*)$", log, re.M)
        if error and not (limit or net):
            steps.append(f"then stopped: {error[-1].rstrip('.')}")
        elif not error and not (limit or net):
            steps.append(f"exit {exit_code}")
    return _relative(", ".join(steps or ["no step logged"]) + ("; GDS written" if gds else "; no GDS"))


def _relative(text: str) -> str:
    """text with the repository's folder left out of its paths."""
    return text.replace(f"{ROOT}/", "")


def _commit(paths: list[Path]) -> str:
    """The short commit of HEAD, with +changes when one of paths differs from it."""
    git = ["git", "-C", str(ROOT)]
    head = subprocess.run([*git, "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    inside = [str(p) for p in paths if Path(p).resolve().is_relative_to(ROOT)]
    dirty = bool(inside) and subprocess.run([*git, "diff", "--quiet", "HEAD", "--", *inside]).returncode != 0
    return (head or "?") + ("+changes" if dirty else "")


def signoff(gds: Path, cell: str, cdl: Path, workdir: Path) -> dict:
    """DRC (Magic and the kit's KLayout deck, between taps and in the array, licon.15) and LVS of
    lclayout's GDS against cdl."""
    from .drc import check_drc
    from .extract import extract_lvs
    from .lvs import lvs
    try:
        drc = check_drc(gds, cell, workdir / "drc")
        match = lvs(extract_lvs(gds, cell, workdir / "lvs"), cell, cdl, workdir / "lvs")
    except EcdoraError as err:
        return {"error": _relative(str(err)), "signed_off": False}
    arr = {k: {"magic": a["magic"]["errors"], "klayout": a["klayout"]["errors"],
               "klayout_rules": a["klayout"]["rules"], "magic_rules": sorted({r for r, _ in a["magic"]["items"]})}
           for k, a in drc["arrangements"].items()}
    return {"drc": arr, "npc_licon": len(drc["npc_licon"]), "lvs": match,
            "signed_off": drc["total"] == 0 and match["match"]}


def _signoff_text(s: dict) -> str:
    if "error" in s:
        return f"sign-off stopped: {s['error']}"
    drc = ", ".join(f"{k} {a['magic']}/{a['klayout']}" for k, a in s["drc"].items())
    return f"DRC (Magic/KLayout) {drc}, licon.15 {s['npc_licon']}; LVS {s['lvs']['summary']}"


def run(netlist: Path, cell: str, cdl: Path, outdir: Path, cap_s: float) -> dict:
    """Run lclayout on netlist into outdir (stopped after cap_s, which then is only an error of the
    caller) and sign off the GDS it writes against cdl; returns the run record."""
    require_installed()
    outdir.mkdir(parents=True, exist_ok=True)
    gds = outdir / f"{cell}.gds"
    gds.unlink(missing_ok=True)
    log = outdir / "lclayout.log"
    cmd = [str(shown(LCLAYOUT)), "--cell", cell, "--netlist", str(shown(netlist.resolve())),
           "--tech", str(shown(TECH)), "--output-dir", str(shown(outdir.resolve()))]
    start = time.monotonic()
    with open(log, "w") as out:
        try:
            exit_code = subprocess.run(cmd, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT, timeout=cap_s).returncode
        except subprocess.TimeoutExpired:
            exit_code = None
    seconds = round(time.monotonic() - start, 1)
    written = gds.is_file()
    rec = {
        "cell": cell,
        "lclayout": _version("lclayout"),
        "klayout": _version("klayout"),
        "inputs": _inputs(netlist),
        "command": " ".join(cmd),
        "exit_code": exit_code,
        "seconds": seconds,
        "time_cap_s": cap_s,
        "gds": written,
        "finding": finding(log.read_text(errors="replace"), written, exit_code, cap_s),
        "signoff": signoff(gds, cell, cdl, outdir) if written else None,
        "date": datetime.date.today().isoformat(),
        "commit": _commit([netlist, TECH, Path(__file__)]),
    }
    rec["inputs_sha256"] = _digest(rec["inputs"])
    if written:
        rec["finding"] += "; " + _signoff_text(rec["signoff"])
    rec["signed_off"] = bool(written and rec["signoff"]["signed_off"])
    return rec


def record_lab(lab: Lab) -> dict:
    """Run lclayout on the lab into build/<cell>/lclayout/ and write labs/<cell>/lclayout.json;
    raises when the time cap stopped it (after writing the record)."""
    cap_s = template()["lclayout"]["time_cap_s"]
    rec = run(netlist_path(lab), lab.name, lab.cdl, lab.build / "lclayout", cap_s)
    record_path(lab).write_text(json.dumps(rec, indent=2) + "\n")
    if rec["exit_code"] is None:
        raise EcdoraError(f"lclayout did not finish in the {cap_s:g} s time cap: {rec['finding']}")
    return rec
