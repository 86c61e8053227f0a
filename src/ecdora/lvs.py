"""Layout-versus-schematic with netgen and the kit's setup, and kit reference netlists."""
from __future__ import annotations

import itertools
import json
import re
from pathlib import Path

from . import cache
from .config import EcdoraError, kit_file
from .tools import run

UNIQUE = "Final result: Circuits match uniquely."
PROPERTY_ERRORS = "Property errors were found."


def _cards(text: str) -> list[str]:
    """SPICE lines with '+' continuations joined."""
    cards: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line.rstrip())
    return cards


def kit_reference(netlist: Path, cell: str, out: Path) -> Path:
    """Write the subckt `cell` of a kit SPICE or CDL to out; CDL MOS cards become X cards of
    sky130_fd_pr__* subcircuits, as Magic extracts them (netgen treats M and X as different classes)."""
    cards, keep = [], False
    for card in _cards(Path(netlist).read_text()):
        words = card.split()
        key = words[0].lower() if words else ""
        if key == ".subckt" and len(words) > 1 and words[1] == cell:
            keep = True
        if not keep:
            continue
        if key.startswith("m") and len(words) > 5:
            model = words[5] if words[5].startswith("sky130_fd_pr__") else "sky130_fd_pr__" + words[5]
            card = " ".join(["X" + words[0], *words[1:5], model, *words[6:]])
        cards.append(card)
        if key == ".ends":
            break
    if not keep:
        raise EcdoraError(f"no subckt '{cell}' in {netlist}")
    if not cards[-1].lower().startswith(".ends"):
        raise EcdoraError(f"subckt '{cell}' in {netlist} has no .ends")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(cards) + "\n")
    return out


def _summary(top: dict, text: str) -> str:
    """Short account of what differs in the top cell's netgen record."""
    parts = []
    devices = [dict(map(tuple, side)) for side in top.get("devices", [[], []])]
    for name in sorted(devices[0].keys() | devices[1].keys()):
        a, b = devices[0].get(name, 0), devices[1].get(name, 0)
        if a != b:
            parts.append(f"{name}: layout {a}, reference {b}")
    nets = top.get("nets", [0, 0])
    if nets[0] != nets[1]:
        parts.append(f"nets: layout {nets[0]}, reference {nets[1]}")
    if top.get("badnets"):
        parts.append(f"{len(top['badnets'])} unmatched net groups")
    if top.get("badelements"):
        parts.append(f"{len(top['badelements'])} unmatched device groups")
    pins = top.get("pins", [[], []])
    if pins[0] != pins[1]:   # netgen's order of the pairs follows the layout's labels: sorted here
        pairs = sorted(itertools.zip_longest(*pins[:2], fillvalue="(none)"), key=lambda pair: pair[1])
        parts.append(f"pins: layout {' '.join(a for a, _ in pairs)} / reference {' '.join(b for _, b in pairs)}")
    if PROPERTY_ERRORS in text:
        parts.append(f"{len(top.get('properties', [[]])[0])} device property mismatches")
    return "; ".join(parts) or ("match" if UNIQUE in text else "netgen found no unique match")


def lvs(extracted_spice: Path, cell: str, reference_netlist: Path, workdir: Path) -> dict:
    """netgen LVS of `cell`: {"match": unique match with equal pins and properties, "summary": text};
    once per pair of netlists in a run (ecdora.cache), its report workdir/lvs_<cell>.out either way."""
    workdir = Path(workdir).resolve()
    report = workdir / f"lvs_{cell}.out"
    parts = (cache.source(extracted_spice), cell, cache.source(reference_netlist), cache.source(kit_file("netgen_setup")))
    return cache.file_results("lvs", parts, [report, report.with_suffix(".json")],
                              lambda: _lvs(extracted_spice, cell, reference_netlist, workdir))


def _lvs(extracted_spice: Path, cell: str, reference_netlist: Path, workdir: Path) -> dict:
    workdir.mkdir(parents=True, exist_ok=True)
    report = workdir / f"lvs_{cell}.out"
    report_json = report.with_suffix(".json")
    report.unlink(missing_ok=True)
    report_json.unlink(missing_ok=True)
    reference = workdir / f"reference_{cell}.spice"  # netgen picks the format by file suffix
    reference.write_text(Path(reference_netlist).read_text())
    cmd = ["netgen", "-batch", "lvs",
           f"{Path(extracted_spice).resolve()} {cell}", f"{reference} {cell}",
           str(kit_file("netgen_setup")), str(report), "-json"]
    log = workdir / f"lvs_{cell}.log"
    run(cmd, workdir, log)
    if not report.is_file() or not report_json.is_file():
        raise EcdoraError(f"netgen LVS did not run for {cell}, see {log}")
    text = report.read_text()
    records = json.loads(report_json.read_text())
    top = next((r for r in records if r.get("name") == [cell, cell]), None)
    if top is None or not re.search(r"^Final result:", text, re.M):
        raise EcdoraError(f"netgen LVS did not compare cell '{cell}', see {report}")
    pins = top.get("pins", [[], []])
    match = UNIQUE in text and PROPERTY_ERRORS not in text and pins[0] == pins[1]
    return {"match": match, "summary": _summary(top, text)}
