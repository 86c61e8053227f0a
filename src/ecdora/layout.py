"""Drawing primitives for template cells, and the step that builds a lab's reference layout.

A cell is one 2.72 um row: an nfet strip low, a pfet strip high, poly-contact rows L/M/H between
them, and met1 tracks N1 (over the nfets), T1/T2/T3 (on the poly-contact rows) and P1 (over the
pfets). The numbers live in tech/template.toml; a lab's layout.py places gates, contacts and wires
on this plan explicitly, in the manner of a hand layout.
"""
from __future__ import annotations

import importlib.util
from pathlib import Path

import gdstk

from . import edges
from .config import EcdoraError, Lab, template


def _snap(v: float) -> float:
    return round(v / 0.005) * 0.005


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


class Cell:
    """A template cell under construction: one gdstk cell plus the template's vertical plan."""

    def __init__(self, name: str, sites: int):
        t = template()
        self.row, self.plan, self.rules, self.layers = t["row"], t["layout"], t["rules"], t["layers"]
        self.name = name
        self.sites = sites
        self.width = _snap(sites * self.row["site_um"])
        self.height = self.row["height_um"]
        self.gds = gdstk.Cell(name)
        self.npc_gaps: list[tuple[float, float]] = []
        self.hvtp_bottom = self.plan["hvtp"][0]
        self._lvtn_tops: list[float] = []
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

    def label(self, text: str, layer: str, x: float, y: float) -> None:
        lay, tt = self.layers[layer]
        self.gds.add(gdstk.Label(text, (_snap(x), _snap(y)), layer=lay, texttype=tt))

    # -- the template frame -------------------------------------------------------------------
    def _frame(self) -> None:
        w, h, p = self.width, self.height, self.plan
        rail = self.row["rail_width_um"] / 2
        for y in (0.0, h):
            self.met1(0, y - rail, w, y + rail)
            self.li(0, y - p["li_rail"] / 2, w, y + p["li_rail"] / 2)
            for k in range(self.sites):
                self.box("mcon", (k + 0.5) * self.row["site_um"], y, self.rules["mcon"], self.rules["mcon"])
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
        ext = self.rules["poly_ext"]
        half = self.rules["poly_w"] / 2
        bottom, top = self.plan["ndiff"][0] - ext, self.plan["pdiff"][1] + ext
        pad = self.rules["licon"] / 2 + self.rules["poly_enc_licon"][1]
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
        c, enc = self.rules["licon"], self.rules["li_enc_licon"]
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
        self.li(x - self.rules["li_w"] / 2, li_bottom if li_bottom is not None else lo,
                x + self.rules["li_w"] / 2, li_top if li_top is not None else hi)

    def poly_contact(self, x: float, row: str | float, gate_x: float | None = None,
                     mcon: bool = True) -> tuple[float, float]:
        """A poly pad with licon and li1 pad at (x, row); joined by poly to a gate at gate_x.
        With mcon it also lands on met1 at the same point. Returns the contact centre."""
        y = self.plan["poly_rows"][row] if isinstance(row, str) else row
        c = self.rules["licon"]
        ex, ey = self.rules["poly_enc_licon"]
        self.box("poly", x, y, c + 2 * ex, c + 2 * ey)
        if gate_x is not None and abs(gate_x - x) > 1e-6:
            half = self.rules["poly_w"] / 2
            self.poly(min(x, gate_x), y - half, max(x, gate_x), y + half)
        self.box("licon1", x, y, c, c)
        self.box("li1", x, y, self.rules["li_w"], c + 2 * self.rules["li_enc_licon"])
        if mcon:
            self.via(x, y)
        return x, y

    def via(self, x: float, y: float) -> None:
        """mcon from li1 to met1 with the met1 landing around it."""
        c = self.rules["mcon"]
        ex, ey = self.rules["m1_enc_mcon"]
        self.box("mcon", x, y, c, c)
        self.box("met1", x, y, c + 2 * ex, c + 2 * ey)

    # -- routing ------------------------------------------------------------------------------
    def li_column(self, x: float, y0: float, y1: float, vias_at=()) -> None:
        """A minimum-width li1 column at x from y0 to y1, with an mcon to met1 at each y of vias_at."""
        half = self.rules["li_w"] / 2
        self.li(x - half, y0, x + half, y1)
        for y in vias_at:
            self.via(x, y)

    def track(self, name: str, x0: float, x1: float) -> None:
        """A met1 wire along the named track from x0 to x1."""
        y = self.plan["tracks"][name]
        half = self.rules["m1_w"] / 2
        self.met1(x0, y - half, x1, y + half)

    def li_wire(self, x0: float, y0: float, x1: float, y1: float) -> None:
        """An li1 wire of minimum width between two points on one axis."""
        half = self.rules["li_w"] / 2
        self.li(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    def met1_wire(self, x0: float, y0: float, x1: float, y1: float) -> None:
        half = self.rules["m1_w"] / 2
        self.met1(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    def pin(self, net: str, x0: float, y0: float, x1: float, y1: float) -> None:
        """An li1 pin: a pin shape over li1 already drawn there, and its label."""
        self.rect("li1_pin", x0, y0, x1, y1)
        self.label(net, "li1_label", (x0 + x1) / 2, (y0 + y1) / 2)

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
        r, enc = self.rules, self.rules["vt_enc_gate"]
        y0 = (bottom if bottom is not None else self.plan["ndiff"][0]) - enc
        y1 = (top if top is not None else self.plan["ndiff"][1]) + enc
        x0, x1 = x0 - enc, x1 + enc
        if min(x1 - x0, y1 - y0) < r["vt_w"] - 1e-9 or (x1 - x0) * (y1 - y0) < r["vt_area"] - 1e-9:
            raise EcdoraError(f"{self.name}: lvtn box {x0:.3f}..{x1:.3f} is below lvtn.1a/lvtn.13")
        self._lvtn_tops.append(y1)
        self.rect("lvtn", x0, y0, x1, y1)

    def hvtp_from(self, y: float) -> None:
        """Start the hvtp band at y instead of the plan's bottom edge, across the whole width (it
        still reaches the top edge everywhere): room for lvtn.9 above an lvtn box that a lifted or
        grown nfet strip raised. Its gates must stay vt_enc_gate inside it (hvtp.3)."""
        if y > self.plan["pdiff"][0] - self.rules["vt_enc_gate"] + 1e-9:
            raise EcdoraError(f"{self.name}: hvtp from y {y:.3f} leaves the pfet gates (hvtp.3)")
        self.gds.remove(self._hvtp_band)
        self.rect("hvtp", 0, y, self.width, self.plan["hvtp"][1])
        self._hvtp_band = self.gds.polygons[-1]
        self.hvtp_bottom = y

    def _check_vt(self) -> None:
        """lvtn.9: every lvtn box keeps lvtn_hvtp below the hvtp band."""
        for top in self._lvtn_tops:
            if top + self.rules["lvtn_hvtp"] > self.hvtp_bottom + 1e-9:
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

    def write(self, path: Path) -> Path:
        self._npc()
        self._check_vt()
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        lib.add(self.gds)
        path.parent.mkdir(parents=True, exist_ok=True)
        lib.write_gds(str(path))
        return path


def build(lab: Lab, out: Path | None = None) -> Path:
    """Run the lab's layout.py (its create_layout(Cell, name)); write out (build/<cell>/<cell>.gds)."""
    script = lab.folder / "layout.py"
    if not script.is_file():
        raise EcdoraError(f"lab {lab.name} has no layout generator: {script} is missing")
    spec = importlib.util.spec_from_file_location(f"ecdora_lab_{lab.name}", script)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    cell = module.create_layout(Cell, lab.name)
    return cell.write(out or lab.build / f"{lab.name}.gds")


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
