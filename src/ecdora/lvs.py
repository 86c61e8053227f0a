"""Layout-versus-schematic with netgen and the kit's setup, and kit reference netlists."""
from __future__ import annotations

import itertools
import json
import re
from pathlib import Path

from . import cache
from .config import EcdoraError, kit_file
from .schematic import subckt_ports
from .tools import run, spice_number

UNIQUE = "Final result: Circuits match uniquely."
PROPERTY_ERRORS = "Property errors were found."
# netgen runs with the kit's setup, then compares every transistor alone: the kit's setup merges
# parallel transistors and compares the sum of their widths, so one of two identical twins could be
# off by twice the tolerance and match; the labs' schematics draw every finger as its own device,
# as Magic extracts it.
SETUP_TCL = """# the kit's netgen setup, then each transistor compared alone (ecdora.lvs)
source {{{kit}}}
foreach circuit {{1 2}} {{
    foreach dev [set cells$circuit] {{
        if {{[string match sky130_fd_pr__*fet_* $dev]}} {{ property "-circuit$circuit $dev" parallel disable }}
    }}
}}
"""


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


def kit_tolerance() -> dict[str, float]:
    """The relative W and L tolerance the kit's netgen setup gives its transistors, read from the
    setup: {"w": 0.01, "l": 0.01}; an error when it states none or two different ones."""
    setup = kit_file("netgen_setup")
    text = setup.read_text()
    section = text.split("(MOS) transistors", 1)[-1].split("#---", 2)[:2]
    found = {tuple(sorted(re.findall(r"\{([wl]) ([0-9.]+)\}", line)))
             for line in "".join(section).splitlines() if re.search(r"\btolerance\b", line)}
    if len(found) != 1 or {k for k, _ in next(iter(found))} != {"w", "l"}:
        raise EcdoraError(f"the transistors' W and L tolerance is not one line in {setup}: {sorted(found)}")
    return {k: float(v) for k, v in next(iter(found))}


def setup_file(workdir: Path) -> Path:
    """The setup netgen runs with: the kit's, each transistor then compared alone (SETUP_TCL)."""
    path = Path(workdir) / "setup.tcl"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(SETUP_TCL.format(kit=kit_file("netgen_setup")))
    return path


def port_problem(reference: Path, cell: str, pins: list[str]) -> str:
    """Why the reference netlist's .subckt line is not the lab's pins in the lab's order ('' when
    it is): netgen pairs pins by name, so two swapped ports would match, while a netlist that
    places the cell by position wires one to the other."""
    ports = subckt_ports(reference, cell)
    if ports == list(pins):
        return ""
    if sorted(ports) != sorted(pins):
        return (f"the .subckt line of {cell} has ports {' '.join(ports)}, not the lab's pins {' '.join(pins)}")
    moved = sorted((p for i, p in enumerate(ports) if pins[i] != p), key=pins.index)
    what = f"{moved[0]} and {moved[1]} swapped" if len(moved) == 2 else f"{len(moved)} ports moved"
    return f"the .subckt line of {cell} orders its ports {' '.join(ports)}: {what} against the lab's pins {' '.join(pins)}"


def _ordered(extracted: Path, cell: str, pins: list[str], out: Path) -> Path:
    """A copy of the extracted netlist with cell's ports in the lab's order (when they are the
    lab's pins; netgen then names what differs)."""
    ports = subckt_ports(extracted, cell)
    if sorted(ports) != sorted(pins):
        return Path(extracted)
    cards = [(" ".join([".subckt", cell, *pins]) if c.split()[:2] == [".subckt", cell] else c)
             for c in _cards(Path(extracted).read_text())]
    out.write_text("\n".join(cards) + "\n")
    return out


def _sizes(netlist: Path, cell: str) -> list[tuple[str, str, float, float]]:
    """(name, model, W, L) of every transistor in cell's subcircuit of a SPICE or CDL netlist."""
    out, inside = [], False
    for card in _cards(Path(netlist).read_text()):
        words = card.split()
        key = words[0].lower() if words else ""
        if key == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif key == ".ends":
            inside = False
        elif inside and key[:1] in ("x", "m"):
            params = {k.lower(): v for k, v in (w.split("=", 1) for w in words if "=" in w)}
            model = next((w for w in words[1:] if "fet_" in w), None)
            if model and "w" in params and "l" in params:
                out.append((words[0][1:] if key[0] == "x" else words[0], model,
                            spice_number(params["w"]), spice_number(params["l"])))
    return out


def size_differences(layout: Path, reference: Path, cell: str) -> list[str]:
    """The reference's transistors with no layout transistor of their model within the kit's
    tolerance on both W and L (each layout transistor answers for one), one line each: what
    differs in size whatever netgen made of the rest."""
    tol = kit_tolerance()
    free = _sizes(layout, cell)
    out = []
    for name, model, w, l in _sizes(reference, cell):
        near = [d for d in free if d[1] == model and abs(d[2] - w) <= tol["w"] * w + 1e-9
                and abs(d[3] - l) <= tol["l"] * l + 1e-9]
        if near:
            free.remove(min(near, key=lambda d: abs(d[2] - w) / w + abs(d[3] - l) / l))
            continue
        same = [d for d in free if d[1] == model]
        closest = min(same, key=lambda d: abs(d[2] - w) / w + abs(d[3] - l) / l, default=None)
        out.append(f"{name} (W {w:g} L {l:g}" + (f"; the layout's nearest W {closest[2]:g} L {closest[3]:g})"
                                                  if closest else "; no such transistor in the layout)"))
    return out


def _summary(top: dict, text: str, sizes: list[str]) -> str:
    """Short account of what differs in the top cell's netgen record, transistors whose size
    differs (size_differences) first."""
    parts = []
    if sizes:
        parts.append(f"{len(sizes)} device{'s' if len(sizes) != 1 else ''} with W or L beyond the kit's "
                     f"tolerance, e.g. {sizes[0]}")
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
    if PROPERTY_ERRORS in text and not sizes:
        parts.append("device property mismatches")
    return "; ".join(parts) or ("match" if UNIQUE in text else "netgen found no unique match")


def lvs(extracted_spice: Path, cell: str, reference_netlist: Path, workdir: Path,
        pins: list[str] | None = None, alone: bool = True) -> dict:
    """netgen LVS of `cell`: {"match": unique match with equal pins and properties, "summary": text};
    every transistor compared alone (SETUP_TCL), or with alone=False parallel ones merged as the kit's
    setup does (a block of kit cells whose CDL draws fingers as one device); with pins (lab.toml's
    order), the reference's .subckt line must list them in that order (port_problem) and the
    extracted netlist is read with its ports in it. Once per pair of netlists in a run
    (ecdora.cache), its report workdir/lvs_<cell>.out either way."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    if pins is not None:
        problem = port_problem(reference_netlist, cell, pins)
        if problem:
            return {"match": False, "summary": problem}
        extracted_spice = _ordered(extracted_spice, cell, pins, workdir / f"layout_{cell}.spice")
    report = workdir / f"lvs_{cell}.out"
    parts = (cache.source(extracted_spice), cell, cache.source(reference_netlist), cache.source(kit_file("netgen_setup")),
             SETUP_TCL if alone else "")
    return cache.file_results("lvs", parts, [report, report.with_suffix(".json")],
                              lambda: _lvs(extracted_spice, cell, reference_netlist, workdir, alone))


def _lvs(extracted_spice: Path, cell: str, reference_netlist: Path, workdir: Path, alone: bool) -> dict:
    workdir.mkdir(parents=True, exist_ok=True)
    report = workdir / f"lvs_{cell}.out"
    report_json = report.with_suffix(".json")
    report.unlink(missing_ok=True)
    report_json.unlink(missing_ok=True)
    reference = workdir / f"reference_{cell}.spice"  # netgen picks the format by file suffix
    reference.write_text(Path(reference_netlist).read_text())
    cmd = ["netgen", "-batch", "lvs",
           f"{Path(extracted_spice).resolve()} {cell}", f"{reference} {cell}",
           str(setup_file(workdir) if alone else kit_file("netgen_setup")), str(report), "-json"]
    log = workdir / f"lvs_{cell}.log"
    run(cmd, workdir, log)
    return verdict(report, cell, extracted_spice, reference)


def verdict(report: Path, cell: str, layout: Path, reference: Path) -> dict:
    """{"match", "summary"} of netgen's report (and its .json beside it) on cell, comparing the
    netlists layout and reference; an error when the report does not compare cell or has no final
    result."""
    if not Path(report).is_file() or not Path(report).with_suffix(".json").is_file():
        raise EcdoraError(f"no netgen report {report} (and its .json) for {cell}")
    text = Path(report).read_text()
    records = json.loads(Path(report).with_suffix(".json").read_text())
    top = next((r for r in records if r.get("name") == [cell, cell]), None)
    if top is None or not re.search(r"^Final result:", text, re.M):
        raise EcdoraError(f"netgen LVS did not compare cell '{cell}', see {report}")
    pins = top.get("pins", [[], []])
    match = UNIQUE in text and PROPERTY_ERRORS not in text and pins[0] == pins[1]
    return {"match": match, "summary": _summary(top, text, [] if match else size_differences(layout, reference, cell))}
