"""Design-rule checks with Magic and KLayout on a GDS, counted over the whole flattened layout."""
from __future__ import annotations

import re
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

import gdstk

from . import cache, edges
from .arrange import build_arrangements, neighbours
from .config import EcdoraError, cores, kit_file, template
from .tools import magic_gds_read, run, run_magic

_ITEM, _DONE = "ECDORA_DRC_ITEM", "ECDORA_DRC_DONE"

# Magic checks a subcell alone, out of its context (a cell without its taps shows nwell.4 and
# LU.2/LU.3 inside the subcell, and those are not listed at the top), so the check runs on a
# flattened copy: one cell, every shape in its real context, every error listed. Listing the
# errors (`drc listall why`) checks the cell again, so it runs only when the count is above 0.
_MAGIC_SCRIPT = """\
drc style drc(full)
{read}if {{[lsearch -exact [cellname list allcells] {{{top}}}] < 0}} {{
    puts "ECDORA_DRC_NOTOP"
    quit -noprompt
}}
load {{{top}}}
flatten {{{top}_drcflat}}
load {{{top}_drcflat}}
select top cell
drc check
drc catchup
set scale [cif scale out]
set count [drc listall count total]
if {{[string is integer -strict $count] && $count > 0}} {{
    foreach {{rule boxes}} [drc listall why] {{
        foreach b $boxes {{
            puts "{item}\\t$rule\\t[join [lmap v $b {{expr {{$v * $scale}}}}] {{ }}]"
        }}
    }}
}}
puts "{done}\\t$count\\t[join [box values] {{ }}]"
"""


def _parts(gds: Path, top: str, rules: Path) -> tuple:
    """What a DRC result is computed from, besides the code (in every key): the geometry without
    its labels (neither tool checks a label), the top cell and the rule deck."""
    return (cache.gds_digest(gds, labels=False), top, str(rules), cache.source(rules))


def magic_drc(gds: Path, top: str, workdir: Path) -> dict:
    """Magic drc(full) on the flattened top: {"errors": n, "items": [(rule, (x0, y0, x1, y1) um)]},
    once per geometry in a run (ecdora.cache)."""
    if not Path(gds).is_file():
        raise EcdoraError(f"Magic DRC: no file {gds}")
    return cache.json_result("magic_drc", _parts(gds, top, kit_file("magicrc")),
                             lambda: _magic_drc(gds, top, workdir))


def _magic_drc(gds: Path, top: str, workdir: Path) -> dict:
    gds = Path(gds).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    script = _MAGIC_SCRIPT.format(read=magic_gds_read(gds, workdir), top=top, item=_ITEM, done=_DONE)
    out = run_magic(script, workdir, f"drc_{top}")
    log = workdir / f"drc_{top}.log"
    if "ECDORA_DRC_NOTOP" in out:
        raise EcdoraError(f"Magic DRC: cell '{top}' is not in {gds}")
    items, done = [], None
    for line in out.splitlines():
        fields = line.split("\t")
        if fields[0] == _ITEM:
            items.append((fields[1], tuple(round(float(v), 4) for v in fields[2].split())))
        elif fields[0] == _DONE:
            done = fields
    if done is None:
        raise EcdoraError(f"Magic DRC did not finish on {top}, see {log}")
    if not done[1].strip().isdigit():
        raise EcdoraError(f"Magic DRC gave no error count on {top} ('{done[1].strip()}'), see {log}")
    count = int(done[1])
    x0, y0, x1, y1 = (int(v) for v in done[2].split())
    if x1 <= x0 or y1 <= y0:
        raise EcdoraError(f"Magic DRC: cell '{top}' is empty after reading {gds}, see {log}")
    if count and not items:
        raise EcdoraError(f"Magic DRC counted {count} errors but listed none on {top}, see {log}")
    return {"errors": len(items), "items": items}


def klayout_drc(gds: Path, top: str, workdir: Path) -> dict:
    """The kit's KLayout deck (FEOL, BEOL, off-grid): {"errors": n, "rules": {rule: n}}, and its
    report workdir/<top>.lyrdb; once per geometry in a run (ecdora.cache)."""
    if not Path(gds).is_file():
        raise EcdoraError(f"KLayout DRC: no file {gds}")
    report = Path(workdir).resolve() / f"{top}.lyrdb"
    return cache.file_results("klayout_drc", _parts(gds, top, kit_file("klayout_drc")), [report],
                              lambda: _klayout_drc(gds, top, workdir))


def _klayout_drc(gds: Path, top: str, workdir: Path) -> dict:
    gds, workdir = Path(gds).resolve(), Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    report = workdir / f"{top}.lyrdb"
    report.unlink(missing_ok=True)
    log = workdir / f"klayout_{top}.log"
    cmd = ["klayout", "-b", "-r", str(kit_file("klayout_drc")),
           "-rd", f"input={gds}", "-rd", f"top_cell={top}", "-rd", f"report={report}",
           "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1",
           "-rd", f"thr={min(4, cores())}"]
    out = run(cmd, workdir, log)
    if "release " not in out or not report.is_file():
        raise EcdoraError(f"KLayout DRC deck did not run to its end on {top}, see {log}")
    try:
        root = ET.parse(report).getroot()
    except ET.ParseError:
        raise EcdoraError(f"KLayout DRC report {report} is not readable XML") from None
    if root.findtext("top-cell") != top or root.find("categories") is None:
        raise EcdoraError(f"KLayout DRC report {report} is not for top cell '{top}', see {log}")
    rules = Counter(item.findtext("category", "").strip("'") for item in root.iter("item"))
    return {"errors": sum(rules.values()), "rules": dict(rules)}


_TRANS = {"r0": lambda x, y: (x, y), "r90": lambda x, y: (-y, x), "r180": lambda x, y: (-x, -y),
          "r270": lambda x, y: (y, -x), "m0": lambda x, y: (x, -y), "m45": lambda x, y: (y, x),
          "m90": lambda x, y: (-x, y), "m135": lambda x, y: (-y, -x)}


def _trans(text: str):
    """A KLayout simple transformation 'r0 *1 1.84,0' as a function of a point."""
    m = re.match(r"\s*(\w+)\s+\*([\d.eE+-]+)\s+([-\d.eE+]+),([-\d.eE+]+)", text or "")
    if not m or m.group(1) not in _TRANS:
        return None
    rot, mag, dx, dy = _TRANS[m.group(1)], float(m.group(2)), float(m.group(3)), float(m.group(4))
    return lambda x, y: tuple(v * mag + d for v, d in zip(rot(x, y), (dx, dy)))


def klayout_items(lyrdb: Path, top: str) -> list[dict]:
    """Every item of a KLayout report: rule, cell, box in that cell, box in the top cell."""
    root = ET.parse(lyrdb).getroot()
    where = {}
    for c in root.iter("cell"):
        name = c.findtext("name")
        refs = [r.findtext("trans") for r in c.iter("ref")]
        if name:
            where[name] = _trans(refs[0]) if refs else (lambda x, y: (x, y))
    items = []
    for item in root.iter("item"):
        rule = item.findtext("category", "").strip("'")
        cell = item.findtext("cell", top)
        nums = [float(v) for value in item.iter("value")
                for v in re.findall(r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?", (value.text or "").split(":", 1)[-1])]
        pts = list(zip(nums[0::2], nums[1::2]))
        if not pts:
            continue
        box = (min(p[0] for p in pts), min(p[1] for p in pts), max(p[0] for p in pts), max(p[1] for p in pts))
        f = where.get(cell) if cell != top else (lambda x, y: (x, y))
        top_box = None
        if f is not None:
            a, b = f(box[0], box[1]), f(box[2], box[3])
            top_box = (min(a[0], b[0]), min(a[1], b[1]), max(a[0], b[0]), max(a[1], b[1]))
        items.append({"rule": rule, "cell": cell, "box": box, "top_box": top_box})
    return items


def npc_licon(gds: Path, cell: str) -> list[list[float]]:
    """Poly licons (licon1 on poly, off diff and tap) that npc does not enclose by [rules]
    licon.15 (the kit's KLayout deck does not check it, and Magic makes
    its own npc around poly contacts): their boxes (um)."""
    top = edges.read_cell(gds, cell)
    poly_licons = gdstk.boolean(gdstk.boolean(edges.merged(top, "licon1"), edges.merged(top, "poly"), "and"),
                                edges.merged(top, "diff") + edges.merged(top, "tap"), "not")
    enclosure = template()["rules"]["licon.15"]
    npc = edges.merged(top, "npc")
    return [[round(v, 4) for v in (*p.bounding_box()[0], *p.bounding_box()[1])] for p in poly_licons
            if gdstk.boolean(gdstk.offset(p, enclosure, join="miter"), npc, "not")]


def check_drc(cell_gds: Path, cell: str, workdir: Path) -> dict:
    """Both tools on both arrangements, and licon.15 on the cell: per-arrangement results, the
    poly licons outside npc and the total error count."""
    results = {}
    for key, gds in build_arrangements(cell_gds, cell, workdir).items():
        top = gds.stem
        results[key] = {"magic": magic_drc(gds, top, workdir / key),
                        "klayout": klayout_drc(gds, top, workdir / key)}
    outside = npc_licon(cell_gds, cell)
    total = sum(r[tool]["errors"] for r in results.values() for tool in ("magic", "klayout")) + len(outside)
    return {"total": total, "arrangements": results, "npc_licon": outside}


def check_abutment(cell_gds: Path, cell: str, workdir: Path, labs: dict[str, Path] | None = None,
                   kit_gds: Path | None = None) -> dict:
    """The cell's edges against the template's edge rules (edges.check, no DRC), then both tools on
    the abutment arrangement (arrange.build_abutment) beside every kit edge group and every other
    lab (labs: {name: GDS}; by default every lab's reference layout, built here)."""
    from . import layout
    from .arrange import build_abutment
    from .config import lab_names, load_lab
    if labs is None:
        labs = {n: layout.build(load_lab(n), workdir / "labs" / f"{n}.gds") for n in lab_names() if n != cell}
    floor = build_abutment(cell_gds, cell, workdir, {**labs, cell: cell_gds}, kit_gds)
    gds = floor["gds"]
    magic, klayout = magic_drc(gds, gds.stem, workdir / "magic"), klayout_drc(gds, gds.stem, workdir / "klayout")
    boxes = [("magic", rule, tuple(b)) for rule, b in magic["items"]]
    if klayout["errors"]:
        boxes += [("klayout", i["rule"], i["top_box"])
                  for i in klayout_items(workdir / "klayout" / f"{gds.stem}.lyrdb", gds.stem) if i["top_box"]]
    return {"edges": edges.check(cell_gds, cell), "magic": magic["errors"], "klayout": klayout["errors"],
            "magic_items": magic["items"][:50], "klayout_rules": klayout["rules"],
            "findings": findings(boxes, floor["placed"], cell)[:FINDINGS],
            "labs": len([n for n in labs if n != cell]), "lab_cells": floor["lab_cells"],
            "kit_cells": floor["kit_cells"], "floors": len({p["floor"] for p in floor["placed"]}),
            "apart": floor["apart"]}


FINDINGS = 50   # abutment findings kept in a report; the counts are always complete


def findings(boxes: list[tuple[str, str, tuple]], placed: list[dict], cell: str) -> list[str]:
    """'<tool> <rule> <where> (<floor>)' for each DRC error box (tool, rule, box in the floor's top
    cell), where read from the cells the floor placed there (arrange.neighbours). Sorted, each once."""
    out = set()
    for tool, rule, box in boxes:
        floor, where = neighbours(placed, box, cell)
        out.add(f"{tool} {rule} {where} ({floor})")
    return sorted(out)


def abutment_clean(result: dict) -> bool:
    return not result["edges"] and result["magic"] == 0 and result["klayout"] == 0
