"""Views of a lab cell for a flow: LEF from our GDS, Liberty from our ngspice runs (characterize),
the Verilog model's specify block, a datasheet and a picture of the layout.

  ecdora views [CELL...]       LEF + Liberty (tt_025C_1v80, ss_100C_1v60) + datasheet into labs/<cell>/
  ecdora datasheets [CELL...]  datasheet.md (one printed page) and datasheet_tables.md into
                               labs/<cell>/, layout PNG into build/<cell>/
  ecdora specify CELL...       rewrite the specify block of labs/<cell>/<cell>.v from lab.toml [logic]
"""
from __future__ import annotations

import json
import math
import re
import textwrap
import time
import tomllib
from pathlib import Path

import gdstk
import numpy as np

from . import characterize as ch
from . import extract, layout
from .config import EcdoraError, Lab, template
from .tools import run

GRID = 0.005


# ---------------------------------------------------------------------------------------------
# Geometry
# ---------------------------------------------------------------------------------------------
def _snap(v: float) -> float:
    return round(round(v / GRID) * GRID, 3)


def _cell(gds: Path, name: str) -> gdstk.Cell:
    lib = gdstk.read_gds(str(gds), unit=1e-6)
    cells = {c.name: c for c in lib.cells}
    if name not in cells:
        raise EcdoraError(f"cell '{name}' is not in {gds}")
    return cells[name]


def _polys(cell: gdstk.Cell, key: str) -> list[gdstk.Polygon]:
    lay, dt = template()["layers"][key]
    return cell.get_polygons(layer=lay, datatype=dt)


def _labels(cell: gdstk.Cell, key: str) -> list[gdstk.Label]:
    lay, tt = template()["layers"][key]
    return [lb for lb in cell.get_labels() if lb.layer == lay and lb.texttype == tt]


def _merge(polys) -> list[gdstk.Polygon]:
    return gdstk.boolean(list(polys), [], "or") if polys else []


def _touch(a: gdstk.Polygon, b: gdstk.Polygon) -> bool:
    (ax0, ay0), (ax1, ay1) = a.bounding_box()
    (bx0, by0), (bx1, by1) = b.bounding_box()
    if ax0 > bx1 or bx0 > ax1 or ay0 > by1 or by0 > ay1:
        return False
    return bool(gdstk.boolean(a, b, "and")) or bool(gdstk.boolean(
        a, gdstk.offset(b, 1e-4, join="miter"), "and"))


def rects(polys) -> list[tuple[float, float, float, float]]:
    """Rectilinear polygons as a sorted list of rectangles (x0, y0, x1, y1): the grid of all vertex
    coordinates, filled cells joined into runs along x, runs of equal extent joined along y."""
    merged = _merge(polys)
    if not merged:
        return []
    xs = sorted({_snap(x) for p in merged for x, _ in p.points})
    ys = sorted({_snap(y) for p in merged for _, y in p.points})
    cx = [(a + b) / 2 for a, b in zip(xs, xs[1:])]
    cy = [(a + b) / 2 for a, b in zip(ys, ys[1:])]
    pts = [(x, y) for y in cy for x in cx]
    filled = np.array(gdstk.inside(pts, merged)).reshape(len(cy), len(cx))
    runs = []
    for j in range(len(cy)):
        i = 0
        while i < len(cx):
            if filled[j, i]:
                k = i
                while k + 1 < len(cx) and filled[j, k + 1]:
                    k += 1
                runs.append((xs[i], ys[j], xs[k + 1], ys[j + 1]))
                i = k + 1
            else:
                i += 1
    runs.sort(key=lambda r: (r[0], r[2], r[1]))
    out: list[tuple] = []
    for r in runs:
        if out and out[-1][0] == r[0] and out[-1][2] == r[2] and abs(out[-1][3] - r[1]) < 1e-9:
            out[-1] = (r[0], out[-1][1], r[2], r[3])
        else:
            out.append(r)
    total = sum((r[2] - r[0]) * (r[3] - r[1]) for r in out)
    if abs(total - _area(merged)) > 1e-6:
        raise EcdoraError("non-rectilinear shape in the layout")
    return sorted(out, key=lambda r: (r[1], r[0], r[3], r[2]))


def _rect_polys(rs) -> list[gdstk.Polygon]:
    return [gdstk.rectangle((r[0], r[1]), (r[2], r[3])) for r in rs]


def _area(polys) -> float:
    return sum(p.area() for p in _merge(polys))


def _contained(inner, outer, tol: float = 1e-6) -> bool:
    """Every part of inner lies in outer."""
    if not inner:
        return True
    return _area(gdstk.boolean(_merge(inner), _merge(outer), "not")) < tol


# ---------------------------------------------------------------------------------------------
# Nets of the li1 / met1 shapes
# ---------------------------------------------------------------------------------------------
def nets(cell: gdstk.Cell) -> dict[str, dict[str, list[gdstk.Polygon]]]:
    """{net: {"li1": [...], "met1": [...]}} for every labelled net (li1 and met1 labels), with the
    li1 and met1 shapes connected to it through li1, met1 and mcon; unlabelled shapes under ""."""
    comps = [("li1", p) for p in _merge(_polys(cell, "li1"))] + \
            [("met1", p) for p in _merge(_polys(cell, "met1"))]
    parent = list(range(len(comps)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    li = [i for i, (lay, _) in enumerate(comps) if lay == "li1"]
    m1 = [i for i, (lay, _) in enumerate(comps) if lay == "met1"]
    for via in _polys(cell, "mcon"):
        a = [i for i in li if _touch(comps[i][1], via)]
        b = [i for i in m1 if _touch(comps[i][1], via)]
        for i in a + b:
            parent[find(i)] = find((a + b)[0])
    names: dict[int, str] = {}
    for key, layer in (("li1_label", "li1"), ("met1_label", "met1")):
        for lb in _labels(cell, key):
            for i, (lay, p) in enumerate(comps):
                if lay == layer and p.contain(lb.origin):
                    root = find(i)
                    if names.get(root, lb.text) != lb.text:
                        raise EcdoraError(f"labels {names[root]} and {lb.text} are on one net")
                    names[root] = lb.text
    out: dict[str, dict[str, list]] = {}
    for i, (lay, p) in enumerate(comps):
        net = names.get(find(i), "")
        out.setdefault(net, {"li1": [], "met1": []})[lay].append(p)
    return out


def pin_shapes(cell: gdstk.Cell, net: str, key: str = "li1_pin", label: str = "li1_label") -> list:
    """The pin-purpose shapes (e.g. li1 67/16) that carry a label of net."""
    lbs = [lb.origin for lb in _labels(cell, label) if lb.text == net]
    return [p for p in _polys(cell, key) if any(p.contain(o) for o in lbs)]


def _antenna(lvs_spice: Path | None) -> tuple[dict, dict]:
    """(gate area per net, diffusion area per net) in um^2 from a Magic LVS netlist."""
    gate, diff = {}, {}
    if lvs_spice is None:
        return gate, diff
    text = Path(lvs_spice).read_text().replace("\n+", " ")
    for line in text.splitlines():
        w = line.split()
        if not w or not w[0].upper().startswith("X") or len(w) < 6:
            continue
        kv = dict(x.split("=", 1) for x in w if "=" in x)
        if "w" not in kv or "l" not in kv:
            continue
        d, g, s = w[1], w[2], w[3]
        gate[g] = gate.get(g, 0.0) + float(kv["w"]) * float(kv["l"])
        diff[d] = diff.get(d, 0.0) + float(kv.get("ad", 0))
        diff[s] = diff.get(s, 0.0) + float(kv.get("as", 0))
    return gate, diff


# ---------------------------------------------------------------------------------------------
# LEF
# ---------------------------------------------------------------------------------------------
def _fmt(v: float) -> str:
    return f"{_snap(v):.3f}"


def _layer_block(layer: str, rs, indent: str) -> list[str]:
    if not rs:
        return []
    return [f"{indent}LAYER {layer} ;"] + [f"{indent}  RECT {' '.join(_fmt(x) for x in r)} ;" for r in rs]


def lef_text(lab: Lab, gds: Path, lvs_spice: Path | None = None) -> str:
    """The LEF MACRO of lab's cell from our GDS."""
    t = template()
    cell = _cell(gds, lab.name)
    box = [p.bounding_box() for p in _polys(cell, "areaid_sc")]
    if not box:
        raise EcdoraError(f"{lab.name}: no areaid.standardc box in {gds}")
    x0 = min(b[0][0] for b in box); y0 = min(b[0][1] for b in box)
    x1 = max(b[1][0] for b in box); y1 = max(b[1][1] for b in box)
    if abs(x0) > 1e-6 or abs(y0) > 1e-6:
        raise EcdoraError(f"{lab.name}: areaid.standardc does not start at the origin")
    width, height = x1 - x0, y1 - y0
    net_shapes = nets(cell)
    gate, diff = _antenna(lvs_spice)
    L = [f"MACRO {lab.name}", "  CLASS CORE ;", f"  FOREIGN {lab.name} ;", "  ORIGIN 0.000 0.000 ;",
         f"  SIZE {_fmt(width)} BY {_fmt(height)} ;", "  SYMMETRY X Y R90 ;",
         f"  SITE {t['row']['site_name']} ;"]
    used = {"li1": [], "met1": []}
    for pin in lab.inputs + lab.outputs:
        shapes = pin_shapes(cell, pin)
        if not shapes:
            raise EcdoraError(f"{lab.name}: no li1 pin shape labelled {pin}")
        geo = net_shapes.get(pin)
        if geo is None or not _contained(shapes, geo["li1"]):
            raise EcdoraError(f"{lab.name}: pin shape of {pin} is not on li1 labelled {pin}")
        direction = "INPUT" if pin in lab.inputs else "OUTPUT"
        L += [f"  PIN {pin}", f"    DIRECTION {direction} ;", "    USE SIGNAL ;"]
        if pin in lab.inputs and gate.get(pin):
            L.append(f"    ANTENNAGATEAREA {gate[pin]:.6f} ;")
        if pin in lab.outputs and diff.get(pin):
            L.append(f"    ANTENNADIFFAREA {diff[pin]:.6f} ;")
        L += ["    PORT"] + _layer_block("li1", rects(geo["li1"]), "      ") \
            + _layer_block("met1", rects(geo["met1"]), "      ") + ["    END", f"  END {pin}"]
        used["li1"] += geo["li1"]
        used["met1"] += geo["met1"]
    for pin, use in (("VGND", "GROUND"), ("VPWR", "POWER")):
        rail = pin_shapes(cell, pin, "met1_pin", "met1_label")
        if not rail:
            raise EcdoraError(f"{lab.name}: no met1 pin shape labelled {pin}")
        L += [f"  PIN {pin}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    SHAPE ABUTMENT ;",
              "    PORT"] + _layer_block("met1", rects(rail), "      ") + ["    END", f"  END {pin}"]
        used["met1"] += rail
    nwell = _merge(_polys(cell, "nwell"))
    pwell = gdstk.boolean(gdstk.rectangle((x0, y0), (x1, y1)), nwell, "not") + _polys(cell, "pwell_pin")
    for pin, use, layer, shapes in (("VNB", "GROUND", "pwell", pwell), ("VPB", "POWER", "nwell", nwell)):
        L += [f"  PIN {pin}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    PORT"] \
            + _layer_block(layer, rects(shapes), "      ") + ["    END", f"  END {pin}"]
    obs = []
    for layer in ("li1", "met1"):
        rest = gdstk.boolean(_merge(_polys(cell, layer)), _merge(used[layer]), "not") if used[layer] \
            else _merge(_polys(cell, layer))
        obs += _layer_block(layer, rects(rest), "      ")
    # the cell's own li1-met1 vias: a router placing its mcon beside one must keep mcon.2
    obs += _layer_block("mcon", rects(_merge(_polys(cell, "mcon"))), "      ")
    if obs:
        L += ["  OBS"] + obs + ["  END"]
    L.append(f"END {lab.name}")
    head = [f"# LEF of the Ecdora lab cell {lab.name}, generated by ecdora.views from our layout",
            f"# (build/{lab.name}/{lab.name}.gds); pins from lab.toml, geometry from the GDS.",
            "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    return "\n".join(head + L + ["", "END LIBRARY", ""])


def parse_lef_pins(text: str) -> dict[str, dict[str, list[tuple]]]:
    """{pin or "OBS": {layer: [rects]}} of the (single) MACRO in a LEF text."""
    out: dict[str, dict[str, list]] = {}
    cur = layer = None
    for line in text.splitlines():
        w = line.split()
        if not w:
            continue
        if w[0] == "PIN":
            cur, layer = w[1], None
            out[cur] = {}
        elif w[0] == "OBS":
            cur, layer = "OBS", None
            out[cur] = {}
        elif w[0] == "END" and len(w) > 1 and w[1] == cur:
            cur = None
        elif cur and w[0] == "LAYER":
            layer = w[1]
            out[cur].setdefault(layer, [])
        elif cur and layer and w[0] == "RECT":
            out[cur][layer].append(tuple(float(x) for x in w[1:5]))
    return out


def check_lef(lab: Lab, gds: Path, lef: Path) -> list[str]:
    """Problems of a LEF against our GDS (empty if none): every signal pin's li1 pin shapes lie in
    its LEF li1 port, every port rectangle lies on drawn li1/met1 of that net, rails on the met1
    pin shapes, and the size is the areaid box."""
    cell = _cell(gds, lab.name)
    text = Path(lef).read_text()
    pins = parse_lef_pins(text)
    geo = nets(cell)
    problems = []
    for pin in lab.inputs + lab.outputs:
        if pin not in pins:
            problems.append(f"{pin}: missing in LEF")
            continue
        port = {lay: _rect_polys(rs) for lay, rs in pins[pin].items()}
        if not _contained(pin_shapes(cell, pin), port.get("li1", [])):
            problems.append(f"{pin}: GDS li1 pin shape not covered by the LEF port")
        for lay in ("li1", "met1"):
            if not _contained(port.get(lay, []), geo.get(pin, {}).get(lay, [])):
                problems.append(f"{pin}: LEF {lay} port leaves the net's drawn {lay}")
    for pin in ("VGND", "VPWR"):
        port = _rect_polys(pins.get(pin, {}).get("met1", []))
        rail = pin_shapes(cell, pin, "met1_pin", "met1_label")
        if not port or not _contained(rail, port) or not _contained(port, rail):
            problems.append(f"{pin}: LEF met1 port differs from the GDS met1 pin shape")
    m = re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)", text)
    w = layout.cell_width(gds, lab.name)
    if not m or abs(float(m.group(1)) - w) > 1e-6 or abs(float(m.group(2)) - template()["row"]["height_um"]) > 1e-6:
        problems.append("SIZE differs from the areaid.standardc box")
    return problems


# ---------------------------------------------------------------------------------------------
# Verilog specify block
# ---------------------------------------------------------------------------------------------
_EDGE = {"rising_edge": "posedge", "falling_edge": "negedge"}


def specify_block(lab: Lab) -> str:
    """Conditional path delays, one per Liberty timing group (same pin, output, condition, sense;
    a clock arc's rising_edge / falling_edge groups as edge-sensitive paths with the value the
    output takes), and a clocked lab's timing checks, one per Liberty constraint."""
    lines = ["    specify"]
    for a in ch.arcs(lab):
        cond = f"if (({ch.sdf_cond(a)})) " if a.side else ""
        for typ, keys in ch.timing_groups(a):
            if typ in _EDGE:
                value = "1'b1" if keys[0] == "cell_rise" else "1'b0"
                lines.append(f"        {cond}({_EDGE[typ]} {a.pin} => ({a.out} : {value})) = (0, 0);")
            else:
                lines.append(f"        {cond}({a.pin} {'+' if a.positive else '-'}=> {a.out}) = (0, 0);")
    if lab.clock:
        for pin in lab.data_inputs:
            if not any(a.kind == "eval" and a.pin == pin for a in ch.arcs(lab)):
                continue
            for typ, edge in ch.CHECKS:
                d = f"{'posedge' if edge == 'rise' else 'negedge'} {pin}"
                k = f"{'posedge' if typ.endswith('rising') else 'negedge'} {lab.clock}"
                check = f"$setup({d}, {k}, 0);" if typ.startswith("setup") else f"$hold({k}, {d}, 0);"
                lines.append(f"        {check}")
    lines.append("    endspecify")
    return "\n".join(lines)


_SPECIFY = re.compile(r"^[ \t]*specify\b.*?^[ \t]*endspecify[ \t]*$", re.S | re.M)


def patch_specify(lab: Lab, path: Path | None = None) -> Path:
    """Replace (or insert before endmodule) the specify block of the lab's Verilog model."""
    path = Path(path or lab.folder / f"{lab.name}.v")
    text = path.read_text()
    block = specify_block(lab)
    if _SPECIFY.search(text):
        text = _SPECIFY.sub(lambda _: block, text, count=1)
    elif "endmodule" in text:
        i = text.rindex("endmodule")
        text = text[:i] + block + "\n" + text[i:]
    else:
        raise EcdoraError(f"{path}: no endmodule")
    path.write_text(text)
    return path


_ARC = re.compile(r"(?:if\s*\(\((?P<cond>[^)]*)\)\)\s*)?\(\s*(?P<pin>\w+)\s*(?P<sign>[+-]?)=>\s*(?P<out>\w+)\s*\)")


_EDGE_ARC = re.compile(r"(?:if\s*\(\((?P<cond>[^)]*)\)\)\s*)?\(\s*(?P<edge>posedge|negedge)\s+(?P<pin>\w+)\s*=>"
                       r"\s*\(\s*(?P<out>\w+)\s*:\s*1'b(?P<value>[01])\s*\)\s*\)")
_CHECK = re.compile(r"\$(?P<kind>setup|hold)\s*\(\s*(?P<e1>posedge|negedge)\s+(?P<p1>\w+)\s*,"
                    r"\s*(?P<e2>posedge|negedge)\s+(?P<p2>\w+)\s*,")


def verilog_arcs(text: str) -> set[tuple[str, str, str, str]]:
    """{(pin, out, condition, sense or rising_edge/falling_edge + ":" output edge)} of the path
    delays of a Verilog model's specify block, and {(clock, data pin, "", check + ":" data edge)}
    of its timing checks ($setup(data, clock), $hold(clock, data))."""
    m = _SPECIFY.search(text)
    if not m:
        return set()
    out = set()
    for a in _ARC.finditer(m.group(0)):
        sense = {"+": "positive_unate", "-": "negative_unate", "": "non_unate"}[a.group("sign")]
        out.add((a.group("pin"), a.group("out"), (a.group("cond") or "").replace(" ", ""), sense))
    for a in _EDGE_ARC.finditer(m.group(0)):
        typ = "rising_edge" if a.group("edge") == "posedge" else "falling_edge"
        edge = "rise" if a.group("value") == "1" else "fall"
        out.add((a.group("pin"), a.group("out"), (a.group("cond") or "").replace(" ", ""), f"{typ}:{edge}"))
    for c in _CHECK.finditer(m.group(0)):
        (de, d), (ke, k) = ((c["e1"], c["p1"]), (c["e2"], c["p2"]))[::1 if c["kind"] == "setup" else -1]
        typ = f"{c['kind']}_{'rising' if ke == 'posedge' else 'falling'}"
        out.add((k, d, "", f"{typ}:{'rise' if de == 'posedge' else 'fall'}"))
    return out


def liberty_arcs(lib_text: str, cell: str) -> set[tuple[str, str, str, str]]:
    """The arcs of a Liberty cell in verilog_arcs' terms: combinational groups by sense, edge groups
    by type and output edge (the table they hold), constraints by type and constrained edge."""
    lib = ch.parse_liberty(lib_text)
    out = set()
    for c in lib["_groups"]:
        if c["_type"] != "cell" or c["_args"][0] != cell:
            continue
        for p in c["_groups"]:
            for t in p["_groups"] if p["_type"] == "pin" else []:
                if t["_type"] != "timing":
                    continue
                a = t["_attrs"]
                typ = a.get("timing_type", "combinational")
                when = a.get("when", "").replace(" ", "")
                tables = [g["_type"] for g in t["_groups"]]
                if typ == "combinational":
                    out.add((a["related_pin"], p["_args"][0], when, a.get("timing_sense")))
                elif typ in _EDGE:
                    edge = "rise" if "cell_rise" in tables else "fall"
                    out.add((a["related_pin"], p["_args"][0], when, f"{typ}:{edge}"))
                else:
                    for g in tables:
                        out.add((a["related_pin"], p["_args"][0], "", f"{typ}:{g.split('_')[0]}"))
    return out


# ---------------------------------------------------------------------------------------------
# Regeneration
# ---------------------------------------------------------------------------------------------
def lef_path(lab: Lab, folder: Path | None = None) -> Path:
    return Path(folder or lab.folder) / f"{lab.name}.lef"


def lib_paths(lab: Lab, folder: Path | None = None) -> dict[str, Path]:
    return {c.name: Path(folder or lab.folder) / f"{ch.lib_name(lab, c)}.lib" for c in ch.corners()}


def prepare(lab: Lab, workdir: Path | None = None) -> dict:
    """Our GDS (ecdora.layout.build) and its LVS and RC extractions, under build/<cell>/views/."""
    work = Path(workdir or lab.build / "views")
    gds = layout.build(lab, work / f"{lab.name}.gds")
    lvs = extract.extract_lvs(gds, lab.name, work / "lvs")
    rc = extract.extract_rc(gds, lab.name, work / "rc")
    return {"gds": gds, "lvs": lvs, "rc": rc, "work": work}


def write_lef(lab: Lab, folder: Path | None = None, prep: dict | None = None) -> Path:
    prep = prep or prepare(lab)
    path = lef_path(lab, folder)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(lef_text(lab, prep["gds"], prep["lvs"]))
    return path


def write_libs(lab: Lab, folder: Path | None = None, prep: dict | None = None) -> dict:
    """Characterise both corners (one pool of arc jobs each, corners one after the other) and write
    the Liberty files; returns {corner: {"path", "runtime_s"}}."""
    prep = prep or prepare(lab)
    area = round(layout.cell_width(prep["gds"], lab.name) * template()["row"]["height_um"], 4)
    out = {}
    paths = lib_paths(lab, folder)
    for c in ch.corners():
        res = ch.characterize(lab, prep["rc"], c, prep["work"] / "char" / c.name)
        paths[c.name].parent.mkdir(parents=True, exist_ok=True)
        ch.write_liberty(res, paths[c.name], area)
        out[c.name] = {"path": paths[c.name], "runtime_s": round(res.runtime_s, 1),
                       "cpu_s": round(res.cpu_s, 1), "jobs": ch.jobs()}
    return out


_DATE = re.compile(r"\b\d{4}-\d{2}-\d{2}\b")
_WEIGHTED = re.compile(r"(weighted [CR]) \S+")
_PROVENANCE = re.compile(r"characteriser sha256 ([0-9a-f]{64})\s+extraction sha256 ([0-9a-f]{64}),\s+"
                         r"weighted C (\S+) fF, weighted R (\S+) ohm")


def normalise(text: str) -> str:
    """A view's text with dates and the extraction's weighted sums blanked (Magic repeats parasitics
    only to about five digits; liberty_staleness compares the sums within a tolerance), for
    comparing a committed file with a regenerated one."""
    return _WEIGHTED.sub(r"\1 -", _DATE.sub("YYYY-MM-DD", text))


def liberty_staleness(lab: Lab, rc_netlist: Path, folder: Path | None = None) -> dict[str, list[str]]:
    """{corner: reasons} why each Liberty file of lab (committed, or in folder) is not what
    `make views` would characterise now: made by another characteriser or lab setup, or from an
    extraction other than rc_netlist (our layout's, as extracted now). Empty lists: current."""
    fresh = ch.extraction_signature(rc_netlist)
    out = {}
    for c in ch.corners():
        path = lib_paths(lab, folder)[c.name]
        m = _PROVENANCE.search(path.read_text()) if path.is_file() else None
        if not m:
            out[c.name] = [f"{path.name}: missing, or no provenance in its header"]
            continue
        reasons = []
        if m.group(1) != ch.setup_sha256(lab, c):
            reasons.append("made by another characteriser or lab setup (pins, logic, corner, indices)")
        made_from = ch.ExtractionSignature(m.group(2), float(m.group(3)), float(m.group(4)))
        reasons += [f"layout extraction changed: {r}" for r in made_from.differences(fresh)]
        out[c.name] = reasons
    return out


# ---------------------------------------------------------------------------------------------
# Report, datasheet and picture
# ---------------------------------------------------------------------------------------------
def signed_off_report(lab: Lab, rerun: bool = True) -> dict | None:
    """build/<cell>/report.json, from a fresh sign-off (ecdora.check) if it is missing or older than
    the lab's files and rerun; None if the cell does not sign off."""
    path = lab.build / "report.json"
    sources = [p for p in lab.folder.iterdir() if p.is_file() and p.suffix in (".py", ".toml", ".sch", ".cdl")]
    stale = not path.is_file() or any(p.stat().st_mtime > path.stat().st_mtime for p in sources)
    if stale and rerun:
        from .check import check
        check(lab)
    if not path.is_file():
        return None
    report = json.loads(path.read_text())
    return report if report.get("signed_off") else None


TABLES = "datasheet_tables.md"      # beside datasheet.md: every table in full
SUPPLY = {"VPWR": "power", "VPB": "nwell", "VGND": "ground", "VNB": "pwell"}


def datasheet_page() -> dict:
    """The printed page a datasheet fits on (goals.toml [cell_rows] datasheet_page)."""
    from . import status
    return status.load_goals(status.GOALS_FILE)["cell_rows"]["datasheet_page"]


def printed_lines(text: str, columns: int) -> int:
    """How many lines text prints as, a line longer than columns wrapping onto the next."""
    return sum(max(1, math.ceil(len(line) / columns)) for line in text.splitlines())


def _page_problem(text: str, name: str) -> str:
    page = datasheet_page()
    n = printed_lines(text, page["columns"])
    if n <= page["lines"]:
        return ""
    return f"{name} prints {n} lines of {page['columns']} characters, more than one page ({page['lines']})"


def datasheet_page_problem(path: Path) -> str:
    """'' when the datasheet at path fits one printed page (goals.toml), else why it does not."""
    path = Path(path)
    if not path.is_file():
        return f"{path.name} is missing"
    return _page_problem(path.read_text(), path.name)


def _truth_rows(lab: Lab) -> list[str]:
    head = "| " + " | ".join(lab.inputs + lab.outputs) + " |"
    rows = [head, "|" + "---|" * (len(lab.inputs) + len(lab.outputs))]
    table = ch.clocked_truth(lab) if lab.clock else ch.truth_table(lab)   # clocked: the precharge rows too
    for vec, outs in sorted(table.items()):
        rows.append("| " + " | ".join(str(v) for v in vec) + " | " + " | ".join(str(outs[o]) for o in lab.outputs) + " |")
    return rows


# the table point a datasheet quotes: the middle of the characteriser's slew and load indices
SHEET_SLEW_NS, SHEET_LOAD_PF = ch.SLEWS_NS[len(ch.SLEWS_NS) // 2], ch.LOADS_PF[len(ch.LOADS_PF) // 2]
SHEET_POINT = f"input slew {SHEET_SLEW_NS:.3g} ns, load {SHEET_LOAD_PF * 1000:.2g} fF"


def _liberty_delays(lab: Lab, libs: dict) -> dict[tuple[str, str], dict[str, tuple | None]]:
    """{(output, input): {corner: (rise ps, fall ps) or None without an arc}}: the worst over the
    arc's conditions at SHEET_POINT; an edge the arc lacks is None."""
    data = {k: ch.lib_tables(ch.parse_liberty(Path(p).read_text()), lab.name) for k, p in libs.items()}
    out = {}
    for o in lab.outputs:
        for pin in lab.inputs:
            row = out.setdefault((o, pin), {})
            for k in libs:
                ts = [v for (oo, p, _), v in data[k].items() if oo == o and p == pin]
                if not ts:
                    row[k] = None
                    continue
                first = next(e for e in ("cell_rise", "cell_fall") if e in ts[0])
                i = int(np.argmin(np.abs(np.array(ts[0][first][0]) - SHEET_SLEW_NS)))
                j = int(np.argmin(np.abs(np.array(ts[0][first][1]) - SHEET_LOAD_PF)))
                row[k] = tuple(max(v[e][2][i][j] for v in ts if e in v) * 1000 if any(e in v for v in ts) else None
                               for e in ("cell_rise", "cell_fall"))
    return out


def _ns_as_ps(v: float | None) -> float | None:
    """A Liberty time in ns as ps."""
    return None if v is None else v * 1000


def _ps(v: float | None, pin: str = "") -> str:
    return "-" if v is None else f"{v:.0f}" + (f" ({pin})" if pin else "")


def _worst(values: dict[str, float | None]) -> str:
    """The largest value and (in brackets) the pin it belongs to; '-' when there is none."""
    known = {p: v for p, v in values.items() if v is not None}
    return _ps(None) if not known else _ps(*max(((v, p) for p, v in known.items()), key=lambda vp: vp[0]))


def _wrap(text: str, columns: int) -> list[str]:
    """text in lines of at most columns characters; no break inside a Markdown link's text or at a NUL
    (a space that joins a number to its unit)."""
    text = re.sub(r"\[[^]]*\]\(", lambda m: m.group(0).replace(" ", "\0"), text)
    return [line.replace("\0", " ")
            for line in textwrap.wrap(text, columns, break_long_words=False, break_on_hyphens=False)]


def _sheet_pins(lab: Lab, lef: Path | None, libs: dict | None) -> list[str]:
    """The signal pins as columns (direction, LEF layers, tt capacitance) and the supply pins in a line."""
    pins = parse_lef_pins(lef.read_text()) if lef and lef.is_file() else {}
    caps = {}
    tt_lib = (libs or {}).get("tt_025C_1v80")
    if tt_lib and Path(tt_lib).is_file():
        lib = ch.parse_liberty(Path(tt_lib).read_text())
        for c in lib["_groups"]:
            for p in c.get("_groups", []):
                if p["_type"] == "pin" and "capacitance" in p["_attrs"]:
                    caps[p["_args"][0]] = float(p["_attrs"]["capacitance"]) * 1000
    signals = [p for p in lab.pins if p not in SUPPLY]
    supply = [p for p in lab.pins if p in SUPPLY]
    layers = {p: ", ".join(pins.get(p, {}).keys()) or "-" for p in lab.pins}
    return ["| pin | " + " | ".join(signals) + " |", "|---|" + "---|" * len(signals),
            "| direction | " + " | ".join("in" if p in lab.inputs else "out" if p in lab.outputs else "inout"
                                         for p in signals) + " |",
            "| LEF layers | " + " | ".join(layers[p] for p in signals) + " |",
            "| cap tt (fF) | " + " | ".join(f"{caps[p]:.2f}" if p in caps else "-" for p in signals) + " |", "",
            "Supply pins (inout): " + ", ".join(
                f"{p} {SUPPLY[p]}" + ("" if layers[p] == SUPPLY[p] else f" on {layers[p]}") for p in supply) + "."]


def _sheet_bench(lab: Lab, report: dict, columns: int) -> list[str]:
    """The sign-off bench's figures at each corner, their bands and the kit reference on the same bench."""
    t = template()
    high, low = lab.swing
    corners = list(report["sim"])
    sim = report["sim"]
    kit = (report.get("reference") or {}).get("sim")
    if not lab.clock:
        vectors = "all input combinations in Gray order"
    elif lab.data.get("bench", {}).get("vectors") == "sensitizing":
        vectors = "the sensitizing set of the valid input codes, each in a setup and a race clock cycle"
    else:
        vectors = "every valid input code, each in a setup and a race clock cycle"
    intro = (f"Measured by `ecdora check` (src/ecdora/bench.py: the cell driven by and loading copies of "
             f"itself, {vectors}) at " + " and ".join(
                 f"{c} = {t['corners'][c]['lib']} models, {t['corners'][c]['temp_c']}\0C, {t['corners'][c]['vdd_v']}\0V"
                 for c in corners))
    if kit:
        ref = report["reference"]
        intro += (f"; kit: {ref['cell']} ({ref.get('width_sites', '-')}\0sites, {ref['area_um2']:.2f}\0um^2) on the "
                  "same bench" + (", a combinational cell without a clock" if lab.clock else ""))
    intro += "."

    def band(v):
        return f"{v * 0.85:.1f} .. {v * 1.15:.1f}"

    vdd = {c: t["corners"][c]["vdd_v"] for c in corners}
    rows = [("worst delay (ps)", "worst_delay_ps", ".1f", lambda c: band(sim[c]["worst_delay_ps"])),
            ("energy / vector (fJ)", "energy_fj", ".2f", lambda c: band(sim[c]["energy_fj"])),
            ("lowest high level (V)", "voh_min_v", ".3f", lambda c: f">= {high * vdd[c]:.3f}"),
            ("highest low level (V)", "vol_max_v", ".4f", lambda c: f"<= {low * vdd[c]:.3f}")]
    L = ["## Cascaded bench (sign-off)", *_wrap(intro, columns), "",
         "| figure | " + " | ".join(corners) + " | " + " | ".join(f"band {c}" for c in corners)
         + "".join(f" | kit {c}" for c in corners if kit) + " |",
         "|---|" + "---|" * len(corners) * (3 if kit else 2)]
    for label, key, fmt, bands in rows:
        L.append(f"| {label} | " + " | ".join(format(sim[c][key], fmt) for c in corners) + " | "
                 + " | ".join(bands(c) for c in corners)
                 + "".join(f" | {format(kit[c][key], fmt)}" for c in corners if kit) + " |")
    notes = (f"Bands (each figure must stay in its own): worst delay and energy +-15 % of each measured "
             f"value, high level >= {high:g} VDD, low level <= {low:g} VDD. [Delay of each arc]({TABLES}#bench-arcs).")
    return L + [""] + _wrap(notes, columns) + [""]


def _sheet_temps(lab: Lab) -> list[str]:
    """The temperature bands of datasheet.toml [temps], one column per figure."""
    sheet = lab.folder / "datasheet.toml"
    temps = tomllib.loads(sheet.read_text()).get("temps") if sheet.is_file() else None
    if not temps:
        return []
    bands = {k: v for k, v in temps.items() if isinstance(v, list) and len(v) == 2 and k != "temps_c"}
    return [f"## Temperature bands at {temps.get('corner', 'tt')} models, {temps.get('vdd_v', '-')} V, "
            f"{', '.join(f'{t} C' for t in temps.get('temps_c', []))} (datasheet.toml, `ecdora temps`)",
            "| band | " + " | ".join(bands) + " |", "|---|" + "---|" * len(bands),
            "| min | " + " | ".join(f"{v[0]:g}" for v in bands.values()) + " |",
            "| max | " + " | ".join(f"{v[1]:g}" for v in bands.values()) + " |", ""]


def _sheet_liberty(lab: Lab, libs: dict, columns: int) -> tuple[list[str], list[str]]:
    """The Liberty's worst delay to each output and worst constraints (page), and every arc and
    every data input's constraints (tables)."""
    delays = _liberty_delays(lab, libs)
    head = "|---|" + "---|" * len(libs)
    page = ["## Liberty"] + _wrap(
        "From the NLDM tables (ngspice on the RC-extracted layout, `make views`): the worst delay to each "
        "output over its inputs (the worst in brackets) and side-input conditions (`when`) at "
        f"{SHEET_POINT}; [each arc]({TABLES}#liberty-arcs):", columns) + [
        "", "| output | " + " | ".join(f"{k} rise / fall (ps)" for k in libs) + " |", head]
    for out in lab.outputs:
        page.append(f"| {out} | " + " | ".join(" / ".join(
            _worst({p: (delays[(out, p)][k] or (None, None))[e] for p in lab.inputs}) for e in (0, 1))
            for k in libs) + " |")
    tables = ["## Liberty arcs",
              f"Worst delay over conditions (`when`) at {SHEET_POINT}:", "",
              "| arc | " + " | ".join(f"{k} rise / fall (ps)" for k in libs) + " |", head]
    for out in lab.outputs:
        for pin in lab.inputs:
            tables.append(f"| {pin} -> {out} | " + " | ".join(
                "-" if v is None else " / ".join(_ps(x) for x in v) for v in delays[(out, pin)].values()) + " |")
    if lab.clock:
        cons = {k: ch.lib_constraints(ch.parse_liberty(Path(p).read_text()), lab.name) for k, p in libs.items()}
        clocked = (f"Clocked: {lab.clock} -> output rise is the evaluate edge, fall the precharge edge; a data "
                   f"input -> output has the evaluate edge only. Constraints against {lab.clock} (ps; see the "
                   "Liberty header for how they are measured)")
        page += [""] + _wrap(
            f"Clocked: {lab.clock} -> output rise is the evaluate edge, fall the precharge edge; a data input "
            f"-> output has the evaluate edge only. The worst constraint against {lab.clock} over the data "
            f"inputs (in brackets), ps, measured as the Liberty header says; [each input]({TABLES}#liberty-constraints):",
            columns) + [
            "", "| corner | " + " | ".join(f"{typ} ({edge})" for typ, edge in ch.CHECKS) + " |",
            "|---|" + "---|" * len(ch.CHECKS)]
        for k in libs:
            page.append(f"| {k} | " + " | ".join(_worst({p: _ns_as_ps(cons[k].get((p, lab.clock, typ, edge)))
                                                           for p in lab.data_inputs}) for typ, edge in ch.CHECKS) + " |")
        tables += ["", "## Liberty constraints", *_wrap(clocked + ":", columns), "",
                   "| input | " + " | ".join(f"{k} {typ} ({edge})" for k in libs for typ, edge in ch.CHECKS) + " |",
                   "|---|" + "---|" * (len(libs) * len(ch.CHECKS))]
        for pin in lab.data_inputs:
            vals = [cons[k].get((pin, lab.clock, typ, edge)) for k in libs for typ, edge in ch.CHECKS]
            if any(v is not None for v in vals):
                tables.append(f"| {pin} | " + " | ".join(_ps(_ns_as_ps(v)) for v in vals) + " |")
    return page + [""], tables + [""]


def datasheet(lab: Lab, report: dict, lef: Path | None = None, libs: dict | None = None) -> dict[str, str]:
    """{file name: text} of datasheet.md, one printed page (goals.toml [cell_rows] datasheet_page),
    and datasheet_tables.md beside it, every table in full; from lab.toml, report.json and (if
    present) the LEF and Liberty files. The truth table stays on the page when the page still fits."""
    columns = datasheet_page()["columns"]
    cell = lab.data["cell"]
    t = template()
    truth = _truth_rows(lab)
    head = [f"# {lab.name}", "", *_wrap(
        f"**Function:** {cell.get('function', '')}. **Style:** {cell.get('style', '')}. "
        f"**Kit reference:** {cell.get('reference', '-')}.", columns), "", *_wrap(
        f"Generated by `ecdora datasheets` from lab.toml, build/{lab.name}/report.json and the views in "
        f"this folder; do not edit by hand. Every table in full: [{TABLES}]({TABLES}).", columns), "",
        "## Logic"] + [f"- `{o} = {lab.data['logic'][o]}`" for o in lab.outputs]
    body = ["## Pins", *_sheet_pins(lab, lef, libs), "", "## Size",
            f"- width {report['width_um']:.2f} um = {report['width_sites']} sites of {t['row']['site_um']} um "
            f"({t['row']['site_name']}), height {t['row']['height_um']} um; area {report['area_um2']:.2f} um^2, "
            f"{report.get('transistors', '-')} transistors",
            f"- layout picture: `build/{lab.name}/{lab.name}.png` (`make datasheets`)", "",
            *_sheet_bench(lab, report, columns), *_sheet_temps(lab)]
    tables = [f"# {lab.name}: datasheet tables", "", *_wrap(
        f"The tables of [datasheet.md](datasheet.md) in full, generated with it by `ecdora datasheets`; "
        "do not edit by hand.", columns), "", "## Truth table", *truth, "",
        "## Bench arcs", "Cascaded bench (sign-off), the delay of each arc:", "", "| figure | " + " | ".join(report["sim"])
        + " | band (must stay in) |", "|---|" + "---|" * len(report["sim"]) + "---|"]
    for a in sorted(report["sim"][next(iter(report["sim"]))]["delays_ps"]):
        tables.append(f"| delay {a} (ps) | " + " | ".join(
            f"{s['delays_ps'][a]:.1f}" for s in report["sim"].values()) + " | +-15 % |")
    tables.append("")
    if libs:
        page, more = _sheet_liberty(lab, libs, columns)
        body += page
        tables += more
    sheet = "\n".join(head + [""] + truth + [""] + body)
    if _page_problem(sheet, "datasheet.md"):
        sheet = "\n".join(head + [f"- truth table: {len(truth) - 2} rows, in [{TABLES}]({TABLES}#truth-table)", ""]
                          + body)
    return {"datasheet.md": sheet, TABLES: "\n".join(tables)}


RENDER = r"""
import pya
gds, png = $gds, $png
view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
colours = {(64, 20): 0xa0a0ff, (65, 20): 0x00cc66, (66, 20): 0xff3333, (67, 20): 0x9933ff,
           (68, 20): 0x3399ff, (67, 44): 0x000000, (66, 44): 0x000000, (81, 4): 0x808080}
order = [(64, 20), (65, 20), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (81, 4)]
view.clear_layers()
for (l, d) in order:
    p = pya.LayerPropertiesNode()
    p.source = f"{l}/{d}@1"
    p.fill_color = colours[(l, d)]
    p.frame_color = colours[(l, d)]
    p.dither_pattern = 1 if (l, d) in ((64, 20), (81, 4)) else 5   # 1: hollow frame
    view.insert_layer(view.end_layers(), p)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, 1600, 600)
"""


def render_png(gds: Path, png: Path) -> Path:
    """A picture of our layout with KLayout (klayout -zz and a small pya script)."""
    png.parent.mkdir(parents=True, exist_ok=True)
    script = png.parent / "render_png.py"
    script.write_text(RENDER.replace("$gds", repr(str(Path(gds).resolve()))).replace("$png", repr(str(png.resolve()))))
    png.unlink(missing_ok=True)
    run(["klayout", "-zz", "-r", str(script)], png.parent, png.parent / "render_png.log")
    if not png.is_file():
        raise EcdoraError(f"KLayout wrote no picture; see {png.parent / 'render_png.log'}")
    return png


def write_datasheet(lab: Lab, report: dict, gds: Path | None = None, png: bool = True) -> Path:
    """labs/<cell>/datasheet.md and datasheet_tables.md (and the layout picture); a datasheet longer
    than one printed page is refused and nothing is written."""
    libs = {c: p for c, p in lib_paths(lab).items() if p.is_file()}
    texts = datasheet(lab, report, lef_path(lab), libs if len(libs) == len(lib_paths(lab)) else None)
    problem = _page_problem(texts["datasheet.md"], "datasheet.md")
    if problem:
        raise EcdoraError(f"{lab.name}: {problem}")
    for name, text in texts.items():
        (lab.folder / name).write_text(text)
    path = lab.folder / "datasheet.md"
    if png:
        render_png(gds or layout.build(lab, lab.build / "views" / f"{lab.name}.gds"),
                   lab.build / f"{lab.name}.png")
    return path


def make_views(lab: Lab, liberty: bool = True) -> dict:
    """LEF, Liberty and datasheet of a signed-off lab into labs/<cell>/; returns timings."""
    start = time.monotonic()
    report = signed_off_report(lab)
    if report is None:
        raise EcdoraError(f"{lab.name} does not sign off (build/{lab.name}/report.json); no views")
    prep = prepare(lab)
    out = {"lef": write_lef(lab, prep=prep)}
    problems = check_lef(lab, prep["gds"], out["lef"])
    if problems:
        raise EcdoraError(f"{lab.name}: generated LEF disagrees with the GDS: {problems}")
    if liberty:
        out["liberty"] = write_libs(lab, prep=prep)
    out["datasheet"] = write_datasheet(lab, report, prep["gds"], png=False)
    out["runtime_s"] = round(time.monotonic() - start, 1)
    return out


def _labs(cells: list[str]) -> tuple[list[Lab], list[str]]:
    """The named labs, or every lab; and the names of those that do not load or have no
    reference layout (each named here: the run then fails)."""
    from .config import lab_names, load_lab
    if cells:
        return [load_lab(n) for n in cells], []
    labs, failed = [], []
    for n in lab_names():
        try:
            lab = load_lab(n)
        except EcdoraError as err:
            print(f"[{n}] fails: {err}")
            failed.append(n)
            continue
        if lab.generator.is_file():
            labs.append(lab)
        else:
            print(f"[{n}] fails: no layout.py (reference layout) yet")
            failed.append(n)
    return labs, failed


def main_views(cells: list[str], liberty: bool = True) -> int:
    """Views of every lab asked for; 1 when any of them has none."""
    labs, failed = _labs(cells)
    for lab in labs:
        print(f"[{lab.name}] views ...", flush=True)
        if signed_off_report(lab) is None:
            print(f"[{lab.name}] does not sign off: no views")
            failed.append(lab.name)
            continue
        out = make_views(lab, liberty=liberty)
        print(f"[{lab.name}] {out['lef'].relative_to(lab.folder.parent.parent)}")
        for c, r in out.get("liberty", {}).items():
            print(f"[{lab.name}] {Path(r['path']).relative_to(lab.folder.parent.parent)} "
                  f"({r['runtime_s']} s with {r['jobs']} jobs, ngspice CPU {r['cpu_s']} s)")
        print(f"[{lab.name}] {out['datasheet'].relative_to(lab.folder.parent.parent)}; total {out['runtime_s']} s")
    if failed:
        print(f"no views: {', '.join(failed)}")
    return 1 if failed else 0


def main_datasheets(cells: list[str]) -> int:
    """Datasheets of every lab asked for; 1 when any of them has none."""
    labs, failed = _labs(cells)
    for lab in labs:
        report = signed_off_report(lab)
        if report is None:
            print(f"[{lab.name}] does not sign off: no datasheet")
            failed.append(lab.name)
            continue
        path = write_datasheet(lab, report)
        print(f"[{lab.name}] {path}, {path.with_name(TABLES)} and {lab.build / (lab.name + '.png')}")
    if failed:
        print(f"no datasheet: {', '.join(failed)}")
    return 1 if failed else 0


def main_specify(cells: list[str]) -> int:
    labs, _ = _labs(cells)
    for lab in labs:
        print(patch_specify(lab))
    return 0
