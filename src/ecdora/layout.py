"""Drawing primitives for template cells, and the step that builds a lab's reference layout.

A cell is one 2.72 um row: an nfet strip low, a pfet strip high, poly-contact rows L/M/H between
them, and met1 tracks N1 (over the nfets), T1/T2/T3 (on the poly-contact rows) and P1 (over the
pfets). The numbers live in tech/template.toml; a lab's layout.py places gates, contacts and wires
on this plan explicitly, in the manner of a hand layout.
"""
from __future__ import annotations

import hashlib
import importlib.util
import math
from pathlib import Path

import gdstk

from . import edges
from .config import EcdoraError, Lab, template


GRID = 0.005    # the manufacturing grid (um)


def _snap(v: float) -> float:
    return round(v / GRID) * GRID


def site_centre_in(x0: float, x1: float, margin: float = 0.085) -> float:
    """The first site centre (pin position) at least margin inside [x0, x1]."""
    site = template()["row"]["site_um"]
    k = 0
    while (k + 0.5) * site < x0 + margin - 1e-9:
        k += 1
    centre = (k + 0.5) * site
    if centre > x1 - margin + 1e-9:
        raise EcdoraError(f"no site centre {margin} um inside [{x0:.3f}, {x1:.3f}]")
    return centre


class Rules(dict):
    """tech/template.toml [rules] under the kit's rule names, and the distances the drawing
    vocabulary places by, each derived from them."""

    @property
    def contact(self) -> float:
        """Gate centre to a diffusion contact's centre: poly.1a / 2 + licon.11 + licon.1 / 2."""
        return self["poly.1a"] / 2 + self["licon.11"] + self["licon.1"] / 2

    @property
    def diff_end(self) -> float:
        """A diffusion contact's centre to the end of its strip: licon.1 / 2 + licon.5c."""
        return self["licon.1"] / 2 + self["licon.5c"]

    @property
    def series(self) -> float:
        """Gate pitch with no contact between (a series stack): poly.1a + poly.2."""
        return self["poly.1a"] + self["poly.2"]

    @property
    def pad(self) -> tuple[float, float]:
        """(width, height) of the poly pad around a poly licon: licon.8 across, licon.8a along."""
        return self["licon.1"] + 2 * self["licon.8"], self["licon.1"] + 2 * self["licon.8a"]

    @property
    def pad_pitch(self) -> float:
        """Two poly pads side by side on rows nearer than a pad's height plus poly.2."""
        return self.pad[0] + self["poly.2"]

    @property
    def pad_gate(self) -> float:
        """A poly pad's centre to the next gate line: half a pad, poly.2, half a gate."""
        return self.pad[0] / 2 + self["poly.2"] + self["poly.1a"] / 2

    @property
    def li_pass(self) -> float:
        """A gate's li1 pad centre to an li1 column passing beside it: li.1 + li.3."""
        return self["li.1"] + self["li.3"]

    @property
    def strip_gap(self) -> float:
        """Last contact of one strip to the first of the next: two strip ends and difftap.3."""
        return 2 * self.diff_end + self["difftap.3"]

    @property
    def li_half(self) -> float:
        """Half an li1 wire: li.1 / 2."""
        return self["li.1"] / 2

    @property
    def licon_li(self) -> float:
        """A licon's centre to the end of the li1 over it: licon.1 / 2 + li.5."""
        return self["licon.1"] / 2 + self["li.5"]

    @property
    def landing(self) -> tuple[float, float]:
        """Half the met1 landing over an mcon, across and along: mcon.1 / 2 + met1.5, + met1.4."""
        return self["mcon.1"] / 2 + self["met1.5"], self["mcon.1"] / 2 + self["met1.4"]

    @property
    def licon_pitch(self) -> float:
        """Licons stacked across a wide device: licon.1 + licon.2."""
        return self["licon.1"] + self["licon.2"]


def parse_chain(spec: str) -> list[tuple[str, str]]:
    """A chain written as the docstrings write it, "VGND [A] n1 [B] X": [("c", "VGND"), ("g", "A"),
    ("c", "n1"), ("g", "B"), ("c", "X")]; a contact (c) at each end, gates (g) in brackets, two
    gates side by side share a diffusion with no contact (a series stack)."""
    items = [("g", t[1:-1]) if t.startswith("[") and t.endswith("]") else ("c", t) for t in spec.split()]
    if len(items) < 3 or items[0][0] != "c" or items[-1][0] != "c" or any(
            a == b == "c" for (a, _), (b, _) in zip(items, items[1:])) or any(not n for _, n in items):
        raise EcdoraError(f"chain '{spec}': contacts at both ends, [gate] between, no two contacts side by side")
    return items


def fingers(k: int, gate: str, a: str, b: str) -> str:
    """k devices of one gate in parallel on one strip, their contacts alternating from a at the
    left: 1 "a [G] b", 2 "a [G] b [G] a", 3 "a [G] b [G] a [G] b" ..."""
    if k < 1:
        raise EcdoraError(f"a device needs at least one finger, not {k}")
    tokens = [a]
    for i in range(k):
        tokens += [f"[{gate}]", b if i % 2 == 0 else a]
    return " ".join(tokens)


def output_stage(k: int, inp: str, out: str, rail: str) -> str:
    """An inverter of k fingers on one strip ending with its output contact at the right:
    1 "VGND [A] Y", 2 "Y [A] VGND [A] Y", 3 "VGND [A] Y [A] VGND [A] Y" ..."""
    return fingers(k, inp, rail, out) if k % 2 else fingers(k, inp, out, rail)


class Chain:
    """Where a chain's gates and contacts went: gates and contacts as (net, x) in order, the
    strip's ends x0 and x1."""

    def __init__(self, gates: list[tuple[str, float]], contacts: list[tuple[str, float]], x0: float, x1: float):
        self.gates, self.contacts, self.x0, self.x1 = gates, contacts, x0, x1

    def gate_x(self, net: str) -> list[float]:
        return [x for n, x in self.gates if n == net]

    def contact_x(self, net: str) -> list[float]:
        return [x for n, x in self.contacts if n == net]


class Cell:
    """A template cell under construction: one gdstk cell plus the template's vertical plan."""

    def __init__(self, name: str, sites: int):
        t = template()
        self.row, self.plan, self.layers = t["row"], t["layout"], t["layers"]
        self.rules = Rules(t["rules"])
        self.name = name
        self.sites = sites
        self.width = _snap(sites * self.row["site_um"])
        self.height = self.row["height_um"]
        self.gds = gdstk.Cell(name)
        self.npc_gaps: list[tuple[float, float]] = []
        self._grown: list[tuple[str, float, float, float, float]] = []
        self.hvtp_bottom = self.plan["hvtp"][0]
        self._lvtn_tops: list[float] = []
        self.marks: dict[str, tuple[float, float, float, float]] = {}
        self._frame()

    # -- basic shapes -------------------------------------------------------------------------
    def rect(self, layer: str, x0: float, y0: float, x1: float, y1: float) -> None:
        lay, dt = self.layers[layer]
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.gds.add(gdstk.rectangle((_snap(x0), _snap(y0)), (_snap(x1), _snap(y1)), layer=lay, datatype=dt))

    def box(self, layer: str, x: float, y: float, w: float, h: float) -> None:
        """A rectangle of size w x h centred on (x, y)."""
        self.rect(layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)

    def li(self, x0, y0, x1, y1):
        self.rect("li1", x0, y0, x1, y1)

    def met1(self, x0, y0, x1, y1):
        self.rect("met1", x0, y0, x1, y1)

    def poly(self, x0, y0, x1, y1):
        self.rect("poly", x0, y0, x1, y1)

    def mark(self, name: str, x0: float, y0: float, x1: float, y1: float) -> tuple:
        """Name a box of the drawing (a device's channel, a contact) for the tests that damage a
        copy (tests/faults.py reads layout.draw(lab).marks); nothing is drawn."""
        box = tuple(_snap(v) for v in (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
        self.marks[name] = box
        return box

    def label(self, text: str, layer: str, x: float, y: float) -> None:
        lay, tt = self.layers[layer]
        self.gds.add(gdstk.Label(text, (_snap(x), _snap(y)), layer=lay, texttype=tt))

    # -- the template frame -------------------------------------------------------------------
    def fit(self, right: float) -> None:
        """Make the cell the fewest whole sites that keep a drawing ending at x = right (its
        rightmost diffusion) the [edges] setback from the right edge, and the implant over a grown
        strip its window: a generator whose width follows its drive draws first and fits after,
        then draws what reaches the right edge."""
        right = max([right + edges.setback("diff")]
                    + [x1 + edges.windows()[layer] for layer, _, _, x1, _ in self._implant_bumps()])
        sites = math.ceil((right - 1e-9) / self.row["site_um"])
        if sites == self.sites:
            return
        self.gds.remove(*self._frame_items)
        self.sites, self.width = sites, _snap(sites * self.row["site_um"])
        self._frame()

    def _frame(self) -> None:
        start, labels = len(self.gds.polygons), len(self.gds.labels)
        self._draw_frame()
        self._frame_items = self.gds.polygons[start:] + self.gds.labels[labels:]

    def _draw_frame(self) -> None:
        w, h, p = self.width, self.height, self.plan
        rail = self.row["rail_width_um"] / 2
        for y in (0.0, h):
            self.met1(0, y - rail, w, y + rail)
            self.li(0, y - p["li_rail"] / 2, w, y + p["li_rail"] / 2)
            for k in range(self.sites):
                self.box("mcon", (k + 0.5) * self.row["site_um"], y, self.rules["mcon.1"], self.rules["mcon.1"])
        self.rect("nwell", -0.19, self.row["nwell_bottom_um"], w + 0.19, self.row["nwell_top_um"])
        self.rect("nsdm", 0, p["nsdm"][0], w, p["nsdm"][1])
        self.rect("psdm", 0, p["psdm"][0], w, p["psdm"][1])
        self.rect("hvtp", 0, p["hvtp"][0], w, p["hvtp"][1])
        self._hvtp_band = self.gds.polygons[-1]
        self.rect("areaid_sc", 0, 0, w, h)
        for net, layer, y in (("VGND", "met1", 0.0), ("VPWR", "met1", h)):
            self.rect(layer + "_pin", 0, y - rail, w, y + rail)
            self.label(net, layer + "_label", self.row["site_um"] / 2, y)
        x = self.row["site_um"] / 2
        self.rect("pwell_pin", x - 0.085, -0.085, x + 0.085, 0.085)
        self.label("VNB", "pwell_label", x, 0.0)
        self.rect("nwell_pin", x - 0.085, h - 0.085, x + 0.085, h + 0.085)
        self.label("VPB", "nwell_label", x, h)

    # -- devices ------------------------------------------------------------------------------
    def strip(self, kind: str, x0: float, x1: float, inner: float | None = None, lift: float = 0.0) -> None:
        """A diffusion strip of the nfet ('n') or pfet ('p') row from x0 to x1; inner moves its
        edge towards the middle of the row (a wider device); lift moves the whole strip that far
        towards the middle of the row (same width: a device whose implant must keep clear of the
        rail, as lvtn of the bottom edge, template [edges]), its contacts with it (sd lift)."""
        y0, y1 = self._row(kind, "diff", lift)
        if inner is not None:
            y0, y1 = (y0, inner) if kind == "n" else (inner, y1)
        self.rect("diff", x0, y0, x1, y1)

    def _row(self, kind: str, what: str, lift: float = 0.0) -> tuple[float, float]:
        """The plan's y span of what ('diff' or 'licon') on strip kind, moved lift towards the middle."""
        key = {("n", "diff"): "ndiff", ("p", "diff"): "pdiff", ("n", "licon"): "nlicon", ("p", "licon"): "plicon"}
        y0, y1 = self.plan[key[kind, what]]
        d = lift if kind == "n" else -lift
        return y0 + d, y1 + d

    def gate(self, x: float, part: str = "np") -> None:
        """A poly gate line at x: 'np' crosses both strips (one net on the nfet and the pfet);
        'n' or 'p' is a split gate on one strip, reaching the row-L (nfet) or row-H (pfet)
        poly-contact row, so that the two halves of a column can carry different nets."""
        ext = self.rules["poly.8"]
        half = self.rules["poly.1a"] / 2
        bottom, top = self.plan["ndiff"][0] - ext, self.plan["pdiff"][1] + ext
        pad = self.rules["licon.1"] / 2 + self.rules["licon.8a"]
        if part == "n":
            top = self.plan["poly_rows"]["L"] + pad
        elif part == "p":
            bottom = self.plan["poly_rows"]["H"] - pad
        self.poly(x - half, bottom, x + half, top)

    def sd(self, kind: str, x: float, to: str | None = None, li_top: float | None = None,
           li_bottom: float | None = None, licons: int = 1, lift: float = 0.0) -> None:
        """A source/drain contact at x on strip kind; to='rail' ties it to its supply rail,
        to='N1'/'P1' lands an mcon on that met1 track. li_top/li_bottom stretch its li1;
        licons > 1 stacks more contacts towards the middle of the row (wider devices); lift as
        the strip's (strip lift)."""
        c, enc = self.rules["licon.1"], self.rules["li.5"]
        y0, y1 = self._row(kind, "licon", lift)
        step = 2 * c if kind == "n" else -2 * c
        for k in range(licons):
            self.box("licon1", x, (y0 + y1) / 2 + k * step, c, c)
        if licons > 1:
            y0, y1 = (y0, y1 + (licons - 1) * step) if kind == "n" else (y0 + (licons - 1) * step, y1)
        lo, hi = y0 - enc, y1 + enc
        if to == "rail":
            lo, hi = (0.0, hi) if kind == "n" else (lo, self.height)
        elif to in ("N1", "P1"):
            y = self.plan["tracks"][to]
            lo, hi = min(lo, y - c / 2), max(hi, y + c / 2)
            self.via(x, y)
        self.li(x - self.rules["li.1"] / 2, li_bottom if li_bottom is not None else lo,
                x + self.rules["li.1"] / 2, li_top if li_top is not None else hi)

    def poly_contact(self, x: float, row: str | float, gate_x: float | None = None,
                     mcon: bool = True) -> tuple[float, float]:
        """A poly pad with licon and li1 pad at (x, row); joined by poly to a gate at gate_x.
        With mcon it also lands on met1 at the same point. Returns the contact centre."""
        y = self.plan["poly_rows"][row] if isinstance(row, str) else row
        c = self.rules["licon.1"]
        ex, ey = self.rules["licon.8"], self.rules["licon.8a"]
        self.box("poly", x, y, c + 2 * ex, c + 2 * ey)
        if gate_x is not None and abs(gate_x - x) > 1e-6:
            half = self.rules["poly.1a"] / 2
            self.poly(min(x, gate_x), y - half, max(x, gate_x), y + half)
        self.box("licon1", x, y, c, c)
        self.box("li1", x, y, self.rules["li.1"], c + 2 * self.rules["li.5"])
        if mcon:
            self.via(x, y)
        return x, y

    def via(self, x: float, y: float) -> None:
        """mcon from li1 to met1 with the met1 landing around it."""
        c = self.rules["mcon.1"]
        ex, ey = self.rules["met1.5"], self.rules["met1.4"]
        self.box("mcon", x, y, c, c)
        self.box("met1", x, y, c + 2 * ex, c + 2 * ey)

    # -- the vocabulary: chains of devices --------------------------------------------------------
    def licons_for(self, kind: str, w: float) -> int:
        """How many licons a contact stacks on a strip of kind grown to width w (licon.5c inside)."""
        y0, y1 = self._row(kind, "diff")
        c0, c1 = self._row(kind, "licon")
        plan = (c1 - y0) if kind == "n" else (y1 - c0)
        return 1 + max(0, int((w - plan - self.rules["licon.5c"] + 1e-9) // self.rules.licon_pitch))

    def _pitch(self, left: tuple, right: tuple, between: str | None, columns: set, pads: dict,
               hop: str | None = None) -> tuple[float, float, float]:
        """The least distance from gate left to gate right ((net, x) as placed so far) with contact
        between (a net, or None for a series stack), and the least distances of that contact from
        each of the two gates."""
        r = self.rules
        rows = self.plan["poly_rows"]
        a, b = pads.get(left[0]), pads.get(right[0])
        side = [r.contact, r.contact]
        if between is None:
            need = r.series
        else:
            side = [r.li_pass if p and (between in columns or (between == hop and self._under_hop(p))) else r.contact
                    for p in (a, b)]
            need = sum(side)
        if a and b:
            clash = abs(rows[a] - rows[b]) < r.pad[1] + r["poly.2"] - 1e-9
            need = max(need, r.pad_pitch if clash else r.pad_gate)
        elif a or b:
            need = max(need, r.pad_gate)
        return need, side[0], side[1]

    @property
    def _hop_top(self) -> float:
        """Top of an li1 hop over the nfets' VGND contacts: li.3 above their licons, li.1 high."""
        return self.plan["nlicon"][1] + self.rules["li.3"] + self.rules["li.1"]

    def _under_hop(self, row: str) -> bool:
        """Whether the li1 pad of a poly contact on row comes within li.3 of a hop."""
        pad_bottom = self.plan["poly_rows"][row] - self.rules["licon.1"] / 2 - self.rules["li.5"]
        return pad_bottom < self._hop_top + self.rules["li.3"] - 1e-9

    @staticmethod
    def _hop_spans(contacts: list[tuple[str, float]], hop: str | None) -> list[tuple[float, float]]:
        """(first, last) x of each run of hop's contacts with other contacts between."""
        at = [x for net, x in contacts if net == hop]
        return [(at[k], at[k + 1]) for k in range(len(at) - 1)]

    def _low_rail_contact(self, x: float) -> None:
        """A VGND contact under a hop: its li1 encloses the licon sideways (li.5 across), no higher
        than the licon."""
        c, enc = self.rules["licon.1"], self.rules["li.5"]
        y0, y1 = self._row("n", "licon")
        self.box("licon1", x, (y0 + y1) / 2, c, c)
        self.li(x - c / 2 - enc, 0.0, x + c / 2 + enc, y1)

    def _place(self, items: list, x0: float, pads: dict, columns: set, hop: str | None,
               space: dict) -> tuple[list[tuple[str, float]], list[float]]:
        """Gates and contact x of a parsed chain from x0: each gate at the least pitch from the one
        before (_pitch), a contact between two gates its least distance from each with the slack
        shared, the end contacts beside their gate; space adds to the distance before gate k."""
        r = self.rules
        gates: list[tuple[str, float]] = []
        sides: list[tuple[float, float]] = []
        for j, (kind, net) in enumerate(items):
            if kind != "g":
                continue
            if not gates:
                first = items[j - 1][1]
                x = x0 + (r.li_pass if first in columns and net in pads else r.contact)
            else:
                between = items[j - 1][1] if items[j - 1][0] == "c" else None
                need, left, right = self._pitch(gates[-1], (net, 0.0), between, columns, pads, hop)
                x = gates[-1][1] + need
                sides.append((left, right))
            gates.append((net, _snap(x + space.get(len(gates), 0.0))))
        xs: list[float] = []
        gx = [x for _, x in gates]
        k = 0
        for j, (kind, net) in enumerate(items):
            if kind == "g":
                k += 1
                continue
            if j == 0:
                xs.append(x0)
            elif j == len(items) - 1:
                xs.append(_snap(gx[-1] + (r.li_pass if net in columns and items[j - 1][1] in pads else r.contact)))
            else:
                left, right = sides[k - 1]
                slack = gx[k] - gx[k - 1] - left - right
                xs.append(_snap(gx[k - 1] + left + slack / 2))
        if hop:
            ends = [x for (kind, net), x in zip([t for t in items if t[0] == "c"], xs) if net == hop]
            inside = [net for net, x in gates if ends and ends[0] < x < ends[-1] and net in pads
                      and self._under_hop(pads[net])]
            if inside:
                raise EcdoraError(f"{self.name}: the pads of {inside} on rows under the {hop} hop")
        return gates, xs

    def _contacts(self, kind: str, width: float | None, contacts: list[tuple[str, float]], lo: float, hi: float,
                  tracks: dict, hop: str | None) -> None:
        """One strip from lo to hi (grown to width) and its contacts: a rail net to its rail, a net
        on the strip's own track (N1, P1) to that track, joined along it; hop as pair's."""
        r = self.rules
        rail, own = {"n": ("VGND", "N1"), "p": ("VPWR", "P1")}[kind]
        inner = None
        if width is not None:
            y0, y1 = self._row(kind, "diff")
            inner = y0 + width if kind == "n" else y1 - width
        self.strip(kind, lo, hi, inner=inner)
        if inner is not None:
            self._grown.append((kind, lo, hi, *sorted((inner, self._row(kind, "diff")[0 if kind == "n" else 1]))))
        licons = self.licons_for(kind, width) if width is not None else 1
        under = self._hop_spans(contacts, hop) if kind == "n" else []
        for net, x in contacts:
            to = "rail" if net == rail else own if tracks.get(net) == own else None
            if to == "rail" and any(a < x < b for a, b in under):
                self._low_rail_contact(x)
            else:
                self.sd(kind, x, to=to, licons=licons, li_top=self._hop_top if kind == "n" and net == hop else None)
        for net in sorted({net for net, _ in contacts if tracks.get(net) == own}):
            at = [x for m, x in contacts if m == net]
            if len(at) > 1:
                self.track(own, min(at), max(at))
        for a, b in under:
            self.li(a - r["li.1"] / 2, self._hop_top - r["li.1"], b + r["li.1"] / 2, self._hop_top)

    def chain(self, kind: str, spec: str, x0: float, w: float | None = None, pads: dict[str, str] | None = None,
              tracks: dict[str, str] | None = None, space: dict[int, float] | None = None) -> Chain:
        """One strip's device chain (kind 'n' or 'p'), e.g. chain("n", "VGND [A] n1 [B] X", x0), each
        [gate] a split gate on that strip reaching its own poly-contact row (L for the nfets, H for
        the pfets: Cell.gate part), placed and contacted as pair places them; pads may name only
        that row. Returns the Chain."""
        pads, tracks, space = pads or {}, tracks or {}, space or {}
        own = {"n": "L", "p": "H"}[kind]
        wrong = {net: row for net, row in pads.items() if row != own}
        if wrong:
            raise EcdoraError(f"{self.name}: a split {kind} gate reaches row {own} only, not {wrong}")
        items = parse_chain(spec)
        gates, xs = self._place(items, x0, pads, set(), None, space)
        contacts = list(zip([net for k, net in items if k == "c"], xs))
        lo, hi = xs[0] - self.rules.diff_end, xs[-1] + self.rules.diff_end
        self._contacts(kind, w, contacts, lo, hi, tracks, None)
        for net, x in gates:
            self.gate(x, kind)
            if net in pads:
                self.poly_contact(x, own)
        return Chain(gates, contacts, lo, hi)

    def pair(self, nspec: str, pspec: str, x0: float, pads: dict[str, str] | None = None,
             tracks: dict[str, str] | None = None, w: tuple[float | None, float | None] = (None, None),
             space: dict[int, float] | None = None, hop: str | None = None) -> Chain:
        """An nfet chain and a pfet chain on one set of gate columns (each [gate] crosses both
        strips: the same net on the nfet and the pfet), the first contact at x0, every distance
        the least the rules allow (Rules).

        pads: gate net -> poly-contact row (L, M, H): a poly pad with an mcon on each of its gates.
        tracks: contact net -> met1 track (N1, P1): a via on its contacts and the track between
        the first and the last of them in this chain.
        A net at the same place in both chains other than a rail is a column: an li1 wire joins its
        nfet and pfet contacts (and keeps li_pass from a neighbour's pad). VGND on the nfets and
        VPWR on the pfets go to their rails.
        w: the nfet and pfet widths (None: the plan's strip; wider strips grow towards the middle
        and stack licons_for their width).  space: extra distance before gate k (0 = the first).
        hop: an nfet net whose contacts are joined on li1 over the VGND contacts between them
        (their li1 kept low, li.3 under the hop); a padded gate beside the hop keeps li_pass.
        Returns the Chain of the nfet contacts' nets (the pfet contact at the same x is its pair)."""
        pads, tracks, space = pads or {}, tracks or {}, space or {}
        n, p = parse_chain(nspec), parse_chain(pspec)
        if [(k, v if k == "g" else "") for k, v in n] != [(k, v if k == "g" else "") for k, v in p]:
            raise EcdoraError(f"chains '{nspec}' and '{pspec}' do not share their gates")
        columns = {a[1] for a, b in zip(n, p) if a[0] == "c" and a[1] == b[1] and a[1] not in ("VGND", "VPWR")}
        r = self.rules
        gates, xs = self._place(n, x0, pads, columns, hop, space)
        contacts_n = list(zip([net for kind, net in n if kind == "c"], xs))
        contacts_p = list(zip([net for kind, net in p if kind == "c"], xs))
        lo, hi = xs[0] - r.diff_end, xs[-1] + r.diff_end
        self._contacts("n", w[0], contacts_n, lo, hi, tracks, hop)
        self._contacts("p", w[1], contacts_p, lo, hi, tracks, None)
        for net, x in contacts_n:
            if net in columns:
                self.li_column(x, self.plan["nlicon"][0] - r["li.5"], self.plan["plicon"][1] + r["li.5"])
        for net, x in gates:
            self.gate(x)
            if net in pads:
                self.poly_contact(x, pads[net])
        return Chain(gates, contacts_n, lo, hi)

    # -- routing ------------------------------------------------------------------------------
    def li_column(self, x: float, y0: float, y1: float, vias_at=()) -> None:
        """A minimum-width li1 column at x from y0 to y1, with an mcon to met1 at each y of vias_at."""
        half = self.rules["li.1"] / 2
        self.li(x - half, y0, x + half, y1)
        for y in vias_at:
            self.via(x, y)

    def track(self, name: str, x0: float, x1: float) -> None:
        """A met1 wire along the named track from x0 to x1."""
        y = self.plan["tracks"][name]
        half = self.rules["met1.1"] / 2
        self.met1(x0, y - half, x1, y + half)

    def li_wire(self, x0: float, y0: float, x1: float, y1: float) -> None:
        """An li1 wire of minimum width between two points on one axis."""
        half = self.rules["li.1"] / 2
        self.li(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    def met1_wire(self, x0: float, y0: float, x1: float, y1: float) -> None:
        half = self.rules["met1.1"] / 2
        self.met1(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    def pin(self, net: str, x0: float, y0: float, x1: float, y1: float) -> None:
        """An li1 pin: a pin shape over li1 already drawn there, and its label."""
        self.rect("li1_pin", x0, y0, x1, y1)
        self.label(net, "li1_label", (x0 + x1) / 2, (y0 + y1) / 2)

    def pad_pin(self, net: str, xs: list[float], row: str) -> tuple[float, float]:
        """Make net's pin of the li1 pad of one of its poly contacts at xs on row, widened along
        the row to the nearest site centre that li.3 from every other li1 shape leaves room for
        (the shortest widening over the pads); returns the pin's x span."""
        r, lay = self.rules, self.layers["li1"]
        y, half = self.plan["poly_rows"][row], self.rules["licon.1"] / 2 + self.rules["li.5"]
        boxes = [p.bounding_box() for p in self.gds.polygons if (p.layer, p.datatype) == tuple(lay)]
        best = None
        for x in xs:
            mine = [b for b in boxes if b[0][0] <= x <= b[1][0] and b[0][1] <= y <= b[1][1]]
            near = [b for b in boxes if b not in mine and b[0][1] < y + half + r["li.3"] - 1e-9
                    and b[1][1] > y - half - r["li.3"] + 1e-9]
            lo = max([b[1][0] + r["li.3"] for b in near if b[1][0] <= x] + [edges.setback("li1")])
            hi = min([b[0][0] - r["li.3"] for b in near if b[0][0] >= x] + [self.width - edges.setback("li1")])
            for centre in ((k + 0.5) * self.row["site_um"] for k in range(self.sites)):
                x0, x1 = min(x, centre) - r["li.1"] / 2, max(x, centre) + r["li.1"] / 2
                if x0 >= lo - 1e-9 and x1 <= hi + 1e-9 and (best is None or x1 - x0 < best[1] - best[0]):
                    best = (_snap(x0), _snap(x1))
        if best is None:
            raise EcdoraError(f"{self.name}: no site centre within reach of a pad of {net} on row {row}")
        self.li(best[0], y - half, best[1], y + half)
        self.pin(net, best[0], y - half, best[1], y + half)
        return best

    def site_x(self, k: int) -> float:
        """Centre of site k: the x positions where pins sit."""
        return (k + 0.5) * self.row["site_um"]

    def no_npc(self, x0: float, x1: float) -> None:
        """Keep the npc band (which every poly licon sits in) off x0..x1, e.g. over tall diffusion
        whose licons must stay 0.09 from npc (licon.4)."""
        self.npc_gaps.append((x0, x1))

    # -- device flavours (threshold implants) ---------------------------------------------------
    def lvt_nfets(self, x0: float, x1: float, top: float | None = None, bottom: float | None = None) -> None:
        """lvtn over the nfet gates whose poly lies within x0..x1 (their outer gate edges): the
        nfets there extract as the kit's lvt nfet. top, bottom: the strip's inner and outer edges
        where it was grown (strip inner) or lifted (strip lift). A standard-Vt gate on the same
        strip must stay 0.235 beyond the box (lvtn.3b; not checked here); the hvtp band must stay
        lvtn.9 above the box (hvtp_from; checked when the cell is written)."""
        r, enc = self.rules, self.rules["lvtn.4b"]
        y0 = (bottom if bottom is not None else self.plan["ndiff"][0]) - enc
        y1 = (top if top is not None else self.plan["ndiff"][1]) + enc
        x0, x1 = x0 - enc, x1 + enc
        if min(x1 - x0, y1 - y0) < r["lvtn.1a"] - 1e-9 or (x1 - x0) * (y1 - y0) < r["lvtn.13"] - 1e-9:
            raise EcdoraError(f"{self.name}: lvtn box {x0:.3f}..{x1:.3f} is below lvtn.1a/lvtn.13")
        self._lvtn_tops.append(y1)
        self.rect("lvtn", x0, y0, x1, y1)

    def hvtp_from(self, y: float) -> None:
        """Start the hvtp band at y instead of the plan's bottom edge, across the whole width (it
        still reaches the top edge everywhere): room for lvtn.9 above an lvtn box that a lifted or
        grown nfet strip raised. Its gates must stay hvtp.3 inside it (hvtp.3)."""
        if y > self.plan["pdiff"][0] - self.rules["hvtp.3"] + 1e-9:
            raise EcdoraError(f"{self.name}: hvtp from y {y:.3f} leaves the pfet gates (hvtp.3)")
        self.gds.remove(self._hvtp_band)
        self.rect("hvtp", 0, y, self.width, self.plan["hvtp"][1])
        self._hvtp_band = self.gds.polygons[-1]
        self.hvtp_bottom = y

    def _check_vt(self) -> None:
        """lvtn.9: every lvtn box keeps its distance below the hvtp band."""
        for top in self._lvtn_tops:
            if top + self.rules["lvtn.9"] > self.hvtp_bottom + 1e-9:
                raise EcdoraError(f"{self.name}: lvtn top {top:.3f} is within lvtn.9 of the hvtp band "
                                  f"(from y {self.hvtp_bottom:.3f}; Cell.hvtp_from)")

    def _npc(self) -> None:
        """The npc band over the poly-contact rows, less the lab's gaps, a full npc.2 spacing short
        of the left and right edges (the [edges] setback, which covers the kit's npc reaching past
        its edge)."""
        y0, y1 = self.plan["npc"]
        setback = edges.setback("npc")
        x, end = setback, self.width - setback
        for g0, g1 in sorted(self.npc_gaps):
            if g0 > x:
                self.rect("npc", x, y0, min(g0, end), y1)
            x = max(x, g1)
        if x < end:
            self.rect("npc", x, y0, end, y1)

    def _implant_bumps(self) -> list[tuple[str, float, float, float, float]]:
        """(layer, x0, y0, x1, y1) of the nsdm (psdm) each strip the vocabulary grew out of the
        plan's implant band needs: the strip and nsd.5a (psd.5a) around it, as Magic draws it from
        the diffusion of a cell handed in as .mag."""
        out = []
        for kind, x0, x1, y0, y1 in self._grown:
            layer, rule = ("nsdm", "nsd.5a") if kind == "n" else ("psdm", "psd.5a")
            enc, (b0, b1) = self.rules[rule], self.plan[layer]
            if y0 - enc < b0 - 1e-9 or y1 + enc > b1 + 1e-9:
                out.append((layer, x0 - enc, min(y0 - enc, b0), x1 + enc, max(y1 + enc, b1)))
        return out

    def _implants(self) -> None:
        """Draw the implant bumps; each must end the [edges] window of its layer from both side
        edges, where a neighbour's implant (a tap's n-tap implant above the band) would come closer
        than the rule (Cell.fit keeps the right one)."""
        for layer, x0, y0, x1, y1 in self._implant_bumps():
            window = edges.windows()[layer]
            if x0 < window - 1e-9 or self.width - x1 < window - 1e-9:
                raise EcdoraError(f"{self.name}: the {layer} over a grown strip ({x0:.3f}..{x1:.3f}) comes within "
                                  f"{window} of a side edge")
            self.rect(layer, x0, y0, x1, y1)

    def write(self, path: Path) -> Path:
        self._npc()
        self._implants()
        self._check_vt()
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        lib.add(self.gds)
        path.parent.mkdir(parents=True, exist_ok=True)
        lib.write_gds(str(path))
        return path


def draw(lab: Lab) -> "Cell":
    """The lab's reference layout as drawn by its generator: a lab's own layout.py
    (create_layout(Cell, name)) or its family's (create_layout(Cell, name, drive))."""
    script = lab.generator
    if not script.is_file():
        raise EcdoraError(f"lab {lab.name} has no layout generator: {script} is missing")
    spec = importlib.util.spec_from_file_location(f"ecdora_lab_{lab.name}", script)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    if lab.family:
        return module.create_layout(Cell, lab.name, lab.drive)
    return module.create_layout(Cell, lab.name)


def build(lab: Lab, out: Path | None = None) -> Path:
    """Draw the lab's reference layout and write it to out (build/<cell>/<cell>.gds)."""
    return draw(lab).write(out or lab.build / f"{lab.name}.gds")


def geometry_digest(gds: Path, cell: str) -> str:
    """sha256 of cell's shapes (every layer, flattened) and labels in a GDS, whatever order they
    were drawn in: each polygon as its points in nm from its lowest, leftmost one, all sorted."""
    lib = gdstk.read_gds(str(gds), unit=1e-6)
    cells = {c.name: c for c in lib.cells}
    if cell not in cells:
        raise EcdoraError(f"cell '{cell}' is not in {gds}")
    lines = []
    for p in cells[cell].get_polygons():
        pts = [(round(x * 1000), round(y * 1000)) for x, y in p.points]
        k = pts.index(min(pts, key=lambda q: (q[1], q[0])))
        lines.append(f"{p.layer}/{p.datatype} " + " ".join(f"{x},{y}" for x, y in pts[k:] + pts[:k]))
    for t in cells[cell].get_labels():
        lines.append(f"{t.layer}/{t.texttype} {t.text} {round(t.origin[0] * 1000)},{round(t.origin[1] * 1000)}")
    return hashlib.sha256("\n".join(sorted(lines)).encode()).hexdigest()


def cell_width(gds: Path, cell: str) -> float:
    """Width of cell's areaid.standardc box in a GDS."""
    lay, dt = template()["layers"]["areaid_sc"]
    lib = gdstk.read_gds(str(gds), unit=1e-6)
    cells = {c.name: c for c in lib.cells}
    if cell not in cells:
        raise EcdoraError(f"cell '{cell}' is not in {gds}")
    boxes = [p.bounding_box() for p in cells[cell].get_polygons(layer=lay, datatype=dt, depth=0)]
    if not boxes:
        raise EcdoraError(f"cell '{cell}' in {gds} has no areaid.standardc ({lay}/{dt})")
    return max(b[1][0] for b in boxes) - min(b[0][0] for b in boxes)
