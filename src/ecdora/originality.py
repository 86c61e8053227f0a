"""Originality: no lab cell may be a kit cell in disguise.

For each of our cells, KLayout XORs diff, poly, li1 and met1 against every cell of the kit's
standard-cell GDS whose areaid.standardc box is as many sites wide as ours, with both cells moved
so that the lower-left corner of their areaid box sits at the origin. Our cell is compared as
drawn and mirrored left-to-right (a flipped copy of a kit cell is still a copy). Zero XOR area on
all four layers, in either orientation, means equal.

One KLayout run (`klayout -b -r`) handles any number of cells, so the kit is read once.
"""
from __future__ import annotations

import json
import tempfile
from pathlib import Path

from .config import BUILD, EcdoraError, kit_file, lab_names, load_lab, require_tool, shown, template
from .tools import run

LAYERS = ("diff", "poly", "li1", "met1")

# KLayout Python, run in the klayout binary; reads the job JSON named by -rd job=..., writes results.
_SCRIPT = r'''
import json
import pya

job = json.load(open(job_file))
lay = job["layers"]          # name -> [layer, datatype]
area_ld = job["areaid"]
site = job["site_um"]


def fail(msg):
    json.dump({"error": msg}, open(job["out"], "w"))
    raise SystemExit(0)


def areaid_box(layout, cell):
    li = layout.find_layer(area_ld[0], area_ld[1])
    if li is None:
        return None
    r = pya.Region(cell.begin_shapes_rec(li))
    return None if r.is_empty() else r.bbox()


def regions(layout, cell, box, mirror):
    """Layer regions of cell in um-scaled integer units (nm), areaid lower-left at the origin."""
    nm = layout.dbu / 0.001
    if mirror:
        # mirror about the y axis (x -> -x), then shift so the mirrored box starts at x = 0
        t = pya.ICplxTrans(1, 0, False, round(box.right * nm), round(-box.bottom * nm)) * \
            pya.ICplxTrans(nm, 0, False, 0, 0) * pya.ICplxTrans(pya.Trans.M90)
    else:
        t = pya.ICplxTrans(1, 0, False, round(-box.left * nm), round(-box.bottom * nm)) * \
            pya.ICplxTrans(nm, 0, False, 0, 0)
    out = {}
    for name, (l, d) in lay.items():
        li = layout.find_layer(l, d)
        r = pya.Region() if li is None else pya.Region(cell.begin_shapes_rec(li))
        out[name] = r.transformed(t).merged()
    return out


def sites(layout, box):
    return box.width() * layout.dbu / site


loaded = []
for item in job["cells"]:          # check every input before the kit is read
    ours = pya.Layout()
    ours.read(item["gds"])
    if not ours.has_cell(item["cell"]):
        fail(f"cell '{item['cell']}' is not in {item['gds']}")
    cell = ours.cell(item["cell"])
    box = areaid_box(ours, cell)
    if box is None:
        fail(f"cell '{item['cell']}' in {item['gds']} has no areaid.standardc "
             f"({area_ld[0]}/{area_ld[1]})")
    loaded.append((item, ours, cell, box))

kit = pya.Layout()
kit.read(job["kit"])
kit_cells = {}
for c in kit.each_cell():
    box = areaid_box(kit, c)
    if box is None:
        continue
    kit_cells[c.name] = (c, box, sites(kit, box))

results = []
cache = {}
for item, ours, cell, box in loaded:
    w = sites(ours, box)
    mine = {"as_drawn": regions(ours, cell, box, False), "mirrored": regions(ours, cell, box, True)}
    cands = {}
    for name, (kc, kbox, kw) in sorted(kit_cells.items()):
        if round(kw) != round(w) or abs(kw - w) > 0.01:
            continue
        if name not in cache:
            cache[name] = regions(kit, kc, kbox, False)
        theirs = cache[name]
        cands[name] = {o: {ln: (mine[o][ln] ^ theirs[ln]).area() * 1e-6 for ln in lay}
                       for o in mine}
    results.append({"cell": item["cell"], "gds": item["gds"], "width_sites": w,
                    "kit_cells_compared": len(cands), "candidates": cands})
json.dump({"results": results}, open(job["out"], "w"))
'''


def _summarise(r: dict) -> dict:
    equal, best = [], None
    for kit, orients in r["candidates"].items():
        for orient, areas in orients.items():
            total = sum(areas.values())
            if total == 0.0 and kit not in equal:
                equal.append(kit)
            if best is None or total < best["total_um2"]:
                best = {"kit_cell": kit, "orientation": orient, "xor_um2": areas, "total_um2": total}
    return {**r, "equal_to": equal, "closest": best}


def originality_many(items: list[tuple[Path, str]]) -> list[dict]:
    """originality() for several (gds, cell) pairs in one KLayout run."""
    for gds, _ in items:
        if not Path(gds).is_file():
            raise EcdoraError(f"no GDS at {shown(Path(gds))}")
    kit = kit_file("gds")
    klayout = require_tool("klayout")
    t = template()
    work = BUILD / "originality"
    work.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=work) as tmp:
        tmp = Path(tmp)
        job, out, script = tmp / "job.json", tmp / "out.json", tmp / "xor.py"
        job.write_text(json.dumps({
            "kit": str(kit), "out": str(out), "site_um": t["row"]["site_um"],
            "layers": {n: t["layers"][n] for n in LAYERS}, "areaid": t["layers"]["areaid_sc"],
            "cells": [{"gds": str(Path(g).resolve()), "cell": c} for g, c in items]}))
        script.write_text(_SCRIPT)
        run([klayout, "-b", "-rd", f"job_file={job}", "-r", str(script)], tmp, work / "klayout.log",
            timeout=600)
        if not out.is_file():
            raise EcdoraError(f"KLayout XOR wrote no result, see {shown(work / 'klayout.log')}")
        data = json.loads(out.read_text())
    if "error" in data:
        raise EcdoraError(data["error"])
    return [_summarise(r) for r in data["results"]]


def originality(gds: Path, cell: str) -> dict:
    """XOR cell in gds against every kit cell as many sites wide, as drawn and mirrored.

    Returns the KLayout figures: width_sites, kit_cells_compared, candidates
    ({kit cell: {"as_drawn"|"mirrored": {layer: XOR um2}}}), equal_to (kit cells with zero XOR on
    diff, poly, li1 and met1 in some orientation; empty when original) and closest (kit cell,
    orientation, per-layer and total XOR area of the smallest total)."""
    return originality_many([(Path(gds), cell)])[0]


def table(results: list[dict]) -> str:
    head = (f"{'cell':<22}{'sites':>6}{'kits':>5}  {'closest kit cell':<32}{'orient':<10}"
            + "".join(f"{n:>8}" for n in LAYERS) + "  verdict")
    lines = [head, "-" * len(head)]
    for r in results:
        b = r["closest"]
        verdict = ("EQUAL to " + ", ".join(r["equal_to"])) if r["equal_to"] else "original"
        if b is None:
            lines.append(f"{r['cell']:<22}{r['width_sites']:>6.0f}{0:>5}  {'-':<32}{'-':<10}"
                         + "".join(f"{'-':>8}" for _ in LAYERS) + f"  {verdict}")
            continue
        lines.append(f"{r['cell']:<22}{r['width_sites']:>6.0f}{r['kit_cells_compared']:>5}  "
                     f"{b['kit_cell']:<32}{b['orientation']:<10}"
                     + "".join(f"{b['xor_um2'][n]:>8.3f}" for n in LAYERS) + f"  {verdict}")
    lines.append("XOR areas in um2; zero on all four layers means the cell equals the kit cell.")
    return "\n".join(lines)


def main_originality(cells: list[str]) -> int:
    """`ecdora originality [CELL...]`: build each lab (default: every lab), XOR, print the table;
    1 if any cell equals a kit cell or a lab has no reference layout to compare."""
    from .layout import build
    from . import config
    names = cells or lab_names()
    unbuilt = [n for n in names if not config.read_lab(config.LABS / n).generator.is_file()]
    for n in unbuilt:
        print(f"[{n}] no layout.py (reference layout) to compare")
    items = [(build(load_lab(n)), n) for n in names if n not in unbuilt]
    results = originality_many(items)
    print(table(results))
    copies = [r["cell"] for r in results if r["equal_to"]]
    if copies:
        print(f"equal to a kit cell: {', '.join(copies)}")
    return 1 if copies or unbuilt else 0
