"""The faults the tests make on copies of a lab's reference layout: deliberate damage, never a
switch in the product. goals.toml [[fault]] lists them, says where each applies and which grade
sheet lines must catch it; EDITS names the function that makes each on a copy.

Each edit(cell, lab) changes the reference top cell (a gdstk.Cell) in place; copy() writes the
damaged copy.
"""
from __future__ import annotations

from pathlib import Path

import gdstk

from ecdora import layout
from ecdora.config import EcdoraError, template
from ecdora.status import asymmetric_pairs


class CannotMake(EcdoraError):
    """The fault cannot be made on this lab's layout (the reason names what is missing)."""


def layer(key):
    """(layer, datatype) of a template layer."""
    return tuple(template()["layers"][key])


def on_layer(cell, key):
    """The polygons of cell on a template layer."""
    return [p for p in cell.polygons if (p.layer, p.datatype) == layer(key)]


def bbox(p):
    """(x0, y0, x1, y1) of a polygon's bounding box."""
    (x0, y0), (x1, y1) = p.bounding_box()
    return x0, y0, x1, y1


def _touch(a, b, eps=1e-6):
    return a[0] <= b[2] + eps and b[0] <= a[2] + eps and a[1] <= b[3] + eps and b[1] <= a[3] + eps


def _inside(poly, box, eps=1e-6):
    x0, y0, x1, y1 = bbox(poly)
    return x0 >= box[0] - eps and y0 >= box[1] - eps and x1 <= box[2] + eps and y1 <= box[3] + eps


def copy(lab, gds: Path, out: Path, edit) -> Path:
    """Write out: the lab's top cell read from gds, damaged by edit(cell, lab)."""
    lib = gdstk.read_gds(str(gds), unit=1e-6)
    top = next(c for c in lib.cells if c.name == lab.name)
    edit(top, lab)
    new = gdstk.Library(unit=1e-6, precision=1e-9)
    new.add(top, *top.dependencies(True))
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    new.write_gds(str(out))
    return Path(out)


# ---- connectivity of a flat reference cell (rectangles), for choosing where to damage it -----------

CONDUCTORS = ("poly", "licon1", "li1", "mcon", "met1")
JOINS = {("poly", "poly"), ("li1", "li1"), ("met1", "met1"), ("licon1", "poly"), ("licon1", "li1"),
         ("mcon", "li1"), ("mcon", "met1")}


def nets(cell) -> tuple[list, list[int], dict[int, set[str]]]:
    """(shapes [(layer key, polygon)], net id per shape, labels per net id)."""
    shapes = [(k, p) for k in CONDUCTORS for p in on_layer(cell, k)]
    boxes = [bbox(p) for _, p in shapes]
    parent = list(range(len(shapes)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for i in range(len(shapes)):
        for j in range(i + 1, len(shapes)):
            pair = (shapes[i][0], shapes[j][0])
            if (pair in JOINS or pair[::-1] in JOINS) and _touch(boxes[i], boxes[j]):
                parent[find(i)] = find(j)
    ids = [find(i) for i in range(len(shapes))]
    labels: dict[int, set[str]] = {}
    for label in cell.labels:
        key = {layer("li1_label"): "li1", layer("met1_label"): "met1"}.get((label.layer, label.texttype))
        for (k, p), n in zip(shapes, ids):
            if k == key and gdstk.inside([label.origin], p)[0]:
                labels.setdefault(n, set()).add(label.text)
    return shapes, ids, labels


def _net_count(cell) -> int:
    return len(set(nets(cell)[1]))


# ---- the faults -----------------------------------------------------------------------------------

def spacing_cut(cell, lab):
    """A met1 box 0.07 um under the VPWR rail (met1.2 asks 0.14), clear of other met1 by more
    than the rule (so the DRC lines fail and nothing else)."""
    row = template()["row"]
    y = row["height_um"] - row["rail_width_um"] / 2 - 0.07
    met1 = [bbox(p) for p in on_layer(cell, "met1")]
    width = max(bbox(p)[2] for p in on_layer(cell, "areaid_sc"))
    for k in range(int(width / 0.05)):
        x = 0.2 + 0.05 * k
        box = (x, y - 0.3, x + 0.3, y)      # 0.09 um2: above the met1.6 area
        halo = (box[0] - 0.15, box[1] - 0.15, box[2] + 0.15, box[3] - 0.01)
        if x + 0.3 < width - 0.2 and not any(_touch(halo, b) for b in met1):
            cell.add(gdstk.rectangle(box[:2], box[2:], *layer("met1")))
            return
    raise CannotMake("no room for a met1 box under the VPWR rail")


def only_contact_removed(cell, lab):
    """Remove the licon of the leftmost source/drain region that has exactly one."""
    diff = on_layer(cell, "diff")
    regions = gdstk.boolean(diff, on_layer(cell, "poly"), "not")
    licons = [p for p in on_layer(cell, "licon1") if any(all(gdstk.inside(p.points, d)) for d in diff)]
    singles = []
    for r in regions:
        inside = [p for p in licons if all(gdstk.inside(p.points, r))]
        if len(inside) == 1:
            singles.append(inside[0])
    if not singles:
        raise CannotMake("no source/drain region with a single contact")
    cell.remove(min(singles, key=lambda p: bbox(p)[0]))


def _swap_labels(cell, a: str, b: str) -> None:
    labels = [label for label in cell.labels if label.text in (a, b)]
    if {label.text for label in labels} != {a, b}:
        raise CannotMake(f"no pin label of {a} or {b}")
    for label in labels:
        label.text = b if label.text == a else a


def inputs_swapped(cell, lab):
    """Swap the pin labels of the first two inputs."""
    _swap_labels(cell, *lab.inputs[:2])


def asymmetric_inputs_swapped(cell, lab):
    """Swap the pin labels of the lab's first pair of inputs whose exchange changes its function
    (status.asymmetric_pairs): the vectors must notice, not only LVS."""
    pairs = asymmetric_pairs(lab)
    if not pairs:
        raise CannotMake("no pair of inputs whose exchange changes the function")
    _swap_labels(cell, *pairs[0])


def inner_node_cut(cell, lab):
    """Cut a gap (the layer's spacing rule) into the longest met1 (else li1) wire of an unlabelled
    net where the gap splits that net; the two ends stay long, so no width/area rule is broken."""
    shapes, ids, labels = nets(cell)
    before = _net_count(cell)
    for key, gap in (("met1", 0.14), ("li1", 0.17)):
        cands = [(p, n) for (k, p), n in zip(shapes, ids) if k == key and n not in labels]
        for p, _ in sorted(cands, key=lambda c: -max(bbox(c[0])[2] - bbox(c[0])[0], bbox(c[0])[3] - bbox(c[0])[1])):
            x0, y0, x1, y1 = bbox(p)
            horizontal = x1 - x0 >= y1 - y0
            lo, hi = (x0, x1) if horizontal else (y0, y1)
            others = [bbox(q) for (k, q) in shapes if k == key and q is not p and _touch(bbox(q), (x0, y0, x1, y1))]
            covered = sorted((b[0], b[2]) if horizontal else (b[1], b[3]) for b in others)
            # free stretches along the wire, away from every shape that lands on it
            free, start = [], lo
            for a, b in covered:
                if a > start:
                    free.append((start, a))
                start = max(start, b)
            if start < hi:
                free.append((start, hi))
            for a, b in sorted(free, key=lambda f: f[0] - f[1]):
                if b - a < gap + 0.6:
                    continue
                m = round((a + b) / 2 / 0.005) * 0.005     # on the 5 nm grid
                cut = [(x0, y0, m - gap / 2, y1), (m + gap / 2, y0, x1, y1)] if horizontal else \
                      [(x0, y0, x1, m - gap / 2), (x0, m + gap / 2, x1, y1)]
                cell.remove(p)
                pieces = [gdstk.rectangle(c[:2], c[2:], *layer(key)) for c in cut]
                cell.add(*pieces)
                if _net_count(cell) > before:
                    return
                cell.remove(*pieces)
                cell.add(p)
    raise CannotMake("no internal wire whose cut splits its net")


def _mark(lab, name: str) -> tuple[float, float, float, float]:
    """The box the lab's layout generator marks as name (Cell.mark; layout.draw(lab).marks)."""
    box = layout.draw(lab).marks.get(name)
    if box is None:
        raise CannotMake(f"lab {lab.name}: its layout generator marks no '{name}' (Cell.mark)")
    return box


def keeper_removed(cell, lab):
    """Delete the keeper: no diffusion and no licon in the box the generator marks "keeper" (its
    gate poly stays as a wire)."""
    box = _mark(lab, "keeper")
    cut = gdstk.rectangle(box[:2], box[2:])
    diff = on_layer(cell, "diff")
    licon = [p for p in on_layer(cell, "licon1") if _inside(p, box)]
    if not any(gdstk.boolean(p, cut, "and") for p in diff):
        raise CannotMake(f"lab {lab.name}: its 'keeper' mark {box} holds no diffusion")
    for p in diff + licon:
        cell.remove(p)
    for p in diff:
        cell.add(*gdstk.boolean(p, cut, "not", layer=layer("diff")[0], datatype=layer("diff")[1]))


def footer_contact_removed(cell, lab):
    """Remove the licons in the box the generator marks "footer_contact"."""
    box = _mark(lab, "footer_contact")
    licon = [p for p in on_layer(cell, "licon1") if _inside(p, box)]
    if not licon:
        raise CannotMake(f"lab {lab.name}: its 'footer_contact' mark {box} holds no licon")
    cell.remove(*licon)


def cin_passing_nfet_deleted(cell, lab):
    """ec_fa_hyb_1: delete MN11 (gate XN, between SUM' and CIN'), the one device that pulls SUM'
    low at A = B = CIN = 1, where the SEMI XOR output floats and the SEMI XNOR output only reaches
    VDD - Vt. MN11 has the cell's only nfet-only gate; its diffusion is removed between the
    contacts either side (keeping their enclosure) and what is left narrower than difftap.1 goes
    too, so the copy stays DRC clean."""
    lay, rules = template()["layout"], template()["rules"]
    strip_top = lay["poly_rows"]["L"]
    bottom = lay["ndiff"][0] - rules["poly.8"]
    gates = [(x0 + x1) / 2 for x0, y0, x1, y1 in map(bbox, on_layer(cell, "poly"))
             if abs((x1 - x0) - rules["poly.1a"]) < 1e-6 and abs(y0 - bottom) < 1e-6 and y1 < lay["poly_rows"]["M"]]
    if len(gates) != 1:
        raise CannotMake(f"expected one nfet-only gate, found {gates}")
    x = gates[0]
    diffs = [p for p in on_layer(cell, "diff") if bbox(p)[3] <= strip_top]
    contacts = [b for b in map(bbox, on_layer(cell, "licon1")) if b[3] <= strip_top
                and any(gdstk.inside([((b[0] + b[2]) / 2, (b[1] + b[3]) / 2)], d)[0] for d in diffs)]
    left = max(b[2] for b in contacts if b[2] < x) + rules["licon.5c"]
    right = min(b[0] for b in contacts if b[0] > x) - rules["licon.5c"]
    window = gdstk.rectangle((left, -1), (right, strip_top))
    hit = [p for p in diffs if gdstk.boolean(p, window, "and")]
    cell.remove(*hit)
    rest = gdstk.boolean(hit, window, "not")
    half = rules["difftap.1"] / 2 - 1e-4       # opening: slivers under difftap.1 go, wider shapes keep their corners
    opened = gdstk.offset(gdstk.offset(rest, -half, join="miter"), half, join="miter", layer=layer("diff")[0],
                          datatype=layer("diff")[1])
    cell.add(*opened)


def select_and_data_swapped(cell, lab):
    """ec_mux2_gdi_1: exchange the S and A0 pin labels (S now sits on the A0 wiring)."""
    _swap_labels(cell, "S", "A0")


EDITS = {f.__name__: f for f in (spacing_cut, only_contact_removed, inputs_swapped, asymmetric_inputs_swapped,
                                 inner_node_cut, keeper_removed, footer_contact_removed, cin_passing_nfet_deleted,
                                 select_and_data_swapped)}
