"""SKY130 technology file for LibreCell lclayout 0.0.18 (Ecdora's own).

Run by lclayout (`lclayout --tech tech/lclayout_sky130.py ...`) in its own venv with klayout<0.29.
Numbers come from tech/template.toml; lengths are in nm (db_unit 1 nm).

Layer model: lclayout's `metal1` is SKY130 li1 (diffusion and poly contacts land on it, as licon
lands on li1), `via1` is mcon and `metal2` is met1. lclayout draws the rails on li1 only; the writer
below adds what lclayout doesn't draw: met1 rails with mcons and met1 pins, the template nwell,
nsdm/psdm, hvtp, npc around poly contacts, areaid.standardc and prbndry, and rounds the width up
to whole sites. lclayout's pwell and well-tap layers are not written; well taps are switched off
(cells get their taps from the kit's tap cells).

Two work-arounds: klayout 0.28.17 drops text labels in boolean operations, which left lclayout's
source/drain nets unnamed and unroutable, so `lvs.extract_l2n` is replaced by a version that
connects the diffusion labels; and lclayout's SMT min-area step fails on li1 pads over contacts,
so the writer itself grows pads for li.5 (licon enclosure) and li.6/met1.6 (min area).
With transistor_offset_y = 0.29 the template nwell (from 1.305) fits nfets up to W = 0.675 and
pfets up to W = 0.945; the writer refuses wider ones.
"""
import math
import os
import tomllib
from pathlib import Path

from klayout import db
from lclayout.layout.layers import *  # noqa: F401,F403  (layer names and via_layers for lclayout)
from lclayout.lvs import lvs
from lclayout.writer.writer import Writer, remap_layers


def nm(um: float) -> int:
    return round(um * 1000)


# lclayout loads this file without __file__; the code object still knows its path.
with open(Path(nm.__code__.co_filename).resolve().parent / "template.toml", "rb") as _f:
    T = tomllib.load(_f)


ROW = T["row"]
LAYERS = {k: tuple(v) for k, v in T["layers"].items()}
HEIGHT = nm(ROW["height_um"])
SITE = nm(ROW["site_um"])
RAIL = nm(ROW["rail_width_um"])
LI_RAIL = nm(T["layout"]["li_rail"])   # li1 strip under each met1 rail, as the hd cells

db_unit = 1e-9
unit_cell_width = 690          # gate pitch; 460 (one site) was unroutable
unit_cell_height = HEIGHT
routing_grid_pitch_x = unit_cell_width // 2   # li1 track at every gate and every diffusion contact
routing_grid_pitch_y = 340
grid_offset_x = 0
grid_offset_y = 170
# li1 tracks as the hd cells have them (0.17 + k * 0.34); the first and last lie inside the rails
grid_ys = list(range(grid_offset_y, HEIGHT, routing_grid_pitch_y))

gate_length = nm(T["devices"]["gate_length_um"])
gate_extension = 130           # poly.8 endcap
transistor_offset_y = 290      # diffusion edge from the rail centre
transistor_channel_width_sizing = 1
minimum_gate_width_nfet = nm(T["devices"]["min_nfet_w_um"])
minimum_gate_width_pfet = 420

power_rail_width = RAIL       # li1 rails holding the supplies' routing nodes; the writer cuts them to LI_RAIL
power_layer = [l_metal1]       # li1 rails; the writer adds the met1 rails
pin_layer = l_metal1           # template pin_layer = li1
minimum_pin_width = 170

# diffusion is a routing layer without wires: its nodes are where contacts may go
routing_layers = {l_ndiffusion: "", l_pdiffusion: "", l_poly: "v", l_metal1: "hv", l_metal2: "hv"}
weights_horizontal = {l_poly: 10, l_metal1: 2, l_metal2: 1}
weights_vertical = {l_poly: 10, l_metal1: 2, l_metal2: 1}
via_weights = {
    (l_metal1, l_ndiffusion): 50, (l_metal1, l_pdiffusion): 50,
    (l_metal1, l_poly): 100, (l_metal1, l_metal2): 200,
    (l_metal1, l_nplus): 50, (l_metal1, l_pplus): 50,
}
multi_via = {}
orientation_change_penalty = 100

wire_width = {l_poly: gate_length, l_metal1: 170, l_metal2: 140}
wire_width_horizontal = wire_width

via_size = {l_ndiff_contact: 170, l_pdiff_contact: 170, l_poly_contact: 170, l_via1: 170}

_WELL_TAPS_OFF = 10**7         # enclosure no well can meet: lclayout finds no tap location
minimum_enclosure = {
    (l_ndiffusion, l_ndiff_contact): 60,   # licon.5c
    (l_pdiffusion, l_pdiff_contact): 60,
    (l_poly, l_poly_contact): 80,          # licon.8a
    (l_metal1, l_ndiff_contact): 0,
    (l_metal1, l_pdiff_contact): 0,
    (l_metal1, l_poly_contact): 0,
    (l_metal1, l_via1): 0,                 # li1 around mcon
    (l_metal2, l_via1): 60,                # met1.5
    (l_nwell, l_pdiffusion): 180,          # nwell.5
    (l_nplus, l_ndiff_contact): 125,
    (l_pplus, l_pdiff_contact): 125,
    (l_nwell, l_nplus): _WELL_TAPS_OFF,
    (l_pwell, l_pplus): _WELL_TAPS_OFF,
}

min_spacing = {
    (l_ndiffusion, l_ndiffusion): 270,     # difftap.3
    (l_pdiffusion, l_pdiffusion): 270,
    (l_ndiffusion, l_pdiffusion): 270,
    (l_nwell, l_pwell): 0,
    (l_poly, l_poly): 210,                 # poly.2
    (l_poly, l_ndiffusion): 75,            # poly.4
    (l_poly, l_pdiffusion): 75,
    (l_poly, l_ndiff_contact): 55,         # licon.11
    (l_poly, l_pdiff_contact): 55,
    (l_poly_contact, l_ndiffusion): 190,   # licon.14
    (l_poly_contact, l_pdiffusion): 190,
    (l_ndiff_contact, l_ndiff_contact): 170,
    (l_pdiff_contact, l_pdiff_contact): 170,
    (l_poly_contact, l_poly_contact): 170,
    (l_ndiff_contact, l_poly_contact): 170,
    (l_pdiff_contact, l_poly_contact): 170,
    (l_metal1, l_metal1): 170,             # li.3
    (l_via1, l_via1): 190,                 # ct.2
    (l_metal2, l_metal2): 140,             # met1.2
    (l_metal1, l_border_horizontal): 85,   # half li1 spacing to the left/right neighbour
    (l_metal2, l_border_horizontal): 70,
    (l_metal2, l_border_vertical): RAIL // 2 + 140 + 115 - 70,  # clear of the met1 rails the writer adds
}

minimum_width = {l_poly: 150, l_ndiffusion: 150, l_pdiffusion: 150, l_metal1: 170, l_metal2: 140}
minimum_notch = {l_poly: 210, l_ndiffusion: 270, l_pdiffusion: 270, l_metal1: 170, l_metal2: 140}
# lclayout's SMT min-area fixing fails on li1 pads over contacts ("relative immutable shapes"),
# so it gets no min-area rules; the writer grows small li1/met1 pieces instead (MIN_AREA).
min_area = {}
MIN_AREA = {"li1": (56100, 170), "met1": (83000, 140)}   # li.6, met1.6 (nm^2); spacing li.3, met1.2
connectable_layers = {l_nwell}

output_map = {
    l_ndiffusion: LAYERS["diff"], l_pdiffusion: LAYERS["diff"], l_poly: LAYERS["poly"],
    l_ndiff_contact: LAYERS["licon1"], l_pdiff_contact: LAYERS["licon1"], l_poly_contact: LAYERS["licon1"],
    l_metal1: LAYERS["li1"], l_metal1_label: LAYERS["li1_label"], l_metal1_pin: LAYERS["li1_pin"],
    l_via1: LAYERS["mcon"], l_metal2: LAYERS["met1"], l_metal2_label: LAYERS["met1_label"],
    l_metal2_pin: LAYERS["met1_pin"],
}


def _extract_l2n(layout: db.Layout, top_cell: db.Cell) -> db.LayoutToNetlist:
    """lclayout's MOS3 extraction, plus the diffusion labels connected to source/drain.

    lclayout names diffusion nets with text labels on the diffusion layers; klayout 0.28.17
    drops texts in boolean operations, so its nsd/psd nets came out unnamed and lclayout found
    no routing terminal for nets that touch only diffusion (for instance an inverter output).
    """
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top_cell, []))
    lay = {n: l2n.make_layer(layout.layer(*layermap[n]), n) for n in (
        l_nwell, l_pwell, l_ndiffusion, l_pdiffusion, l_poly, l_ndiff_contact, l_pdiff_contact,
        l_poly_contact, l_metal1, l_metal1_label, l_via1, l_metal2, l_metal2_label)}
    contact = lay[l_ndiff_contact] + lay[l_pdiff_contact]
    pactive = lay[l_pdiffusion] & lay[l_nwell]
    nactive = lay[l_ndiffusion] - lay[l_nwell]
    layers = {}
    for name, active, well in (("p", pactive, lay[l_nwell]), ("n", nactive, lay[l_pwell])):
        gate = active & lay[l_poly]
        sd = active - gate
        for suffix, r in (("active", active), ("gate", gate), ("sd", sd)):
            l2n.register(r, name + suffix)
        l2n.extract_devices(db.DeviceExtractorMOS3Transistor(name.upper() + "MOS"),
                            {"SD": sd, "G": gate, "W": well, "tS": sd, "tD": sd, "tG": lay[l_poly]})
        layers[name] = sd
    for r in (lay[l_via1], layers["p"], layers["n"], lay[l_poly], contact, lay[l_poly_contact],
              lay[l_metal1], lay[l_metal2]):
        l2n.connect(r)
    for sd, diff in ((layers["p"], l_pdiffusion), (layers["n"], l_ndiffusion)):
        l2n.connect(sd, contact)
        l2n.connect(sd, l2n.make_text_layer(layout.layer(*layermap[diff]), diff + "_text"))
    for a, b in ((lay[l_poly], lay[l_poly_contact]), (lay[l_poly_contact], lay[l_metal1]),
                 (contact, lay[l_metal1]), (lay[l_metal1], lay[l_via1]), (lay[l_via1], lay[l_metal2]),
                 (lay[l_metal1], lay[l_metal1_label]), (lay[l_metal2], lay[l_metal2_label])):
        l2n.connect(a, b)
    l2n.extract_netlist()
    return l2n


lvs.extract_l2n = _extract_l2n


def _grow_min_area(region: db.Region, area: int, spacing: int) -> db.Region:
    """Stretch each polygon smaller than `area` up, down, right or left, where it keeps `spacing`."""
    out = region.dup()
    for poly in region.each():
        if poly.area() >= area:
            continue
        b = poly.bbox()
        others = region - db.Region([poly])
        dy = -(-area // b.width()) - b.height()
        dx = -(-area // b.height()) - b.width()
        for grow in (db.Box(b.left, b.top, b.right, b.top + dy), db.Box(b.left, b.bottom - dy, b.right, b.bottom),
                     db.Box(b.right, b.bottom, b.right + dx, b.top), db.Box(b.left - dx, b.bottom, b.left, b.top)):
            if (others & db.Region(grow).sized(spacing)).is_empty():
                out.insert(grow)
                break
    return out.merged()


def _narrow_rails(li: db.Region, width: int) -> db.Region:
    """li1 rails cut from lclayout's RAIL to the hd cells' LI_RAIL strip (a wider one comes within
    li.3 of a neighbour's li1), each wire that runs into a rail kept down to the strip."""
    bands = db.Region()
    for y in (0, HEIGHT):
        bands.insert(db.Box(0, y - RAIL // 2, width, y + RAIL // 2))
    inner = li - bands
    out = inner.dup()
    for y in (0, HEIGHT):
        out.insert(db.Box(0, y - LI_RAIL // 2, width, y + LI_RAIL // 2))
    for entry in (inner.sized(0, 1, 2) & bands).each():  # where a wire meets a rail band
        b = entry.bbox()
        if b.top <= HEIGHT // 2:
            out.insert(db.Box(b.left, LI_RAIL // 2, b.right, RAIL // 2))
        else:
            out.insert(db.Box(b.left, HEIGHT - RAIL // 2, b.right, HEIGHT - LI_RAIL // 2))
    return out.merged()


def _enclose_licon(li: db.Region, licon: db.Region, ext: int = 80, spacing: int = 170) -> db.Region:
    """li.5: give each licon 0.08 of li1 on two opposite sides (vertically if there is room)."""
    out = li.dup()
    for c in licon.each():
        b = c.bbox()
        own = li.interacting(db.Region([c]))
        others = li - own
        for grow in (db.Box(b.left, b.bottom - ext, b.right, b.top + ext),
                     db.Box(b.left - ext, b.bottom, b.right + ext, b.top)):
            if (db.Region(grow) - own).is_empty():
                break
            if (others & db.Region(grow).sized(spacing)).is_empty():
                out.insert(grow)
                break
    return out.merged()


def _box(layout, cell, name, *xy):
    cell.shapes(layout.layer(*LAYERS[name])).insert(db.Box(*xy))


class Sky130GdsWriter(Writer):
    """Writes <cell>.gds with SKY130 layer numbers and the layers lclayout doesn't draw."""

    def write_layout(self, layout, pin_geometries, top_cell, output_dir):
        out = remap_layers(layout, output_map)
        out.dbu = db_unit * 1e6
        cell = out.cell(top_cell.name)
        region = lambda name: db.Region(cell.shapes(out.layer(*LAYERS[name])))  # noqa: E731
        boundary = top_cell.bbox_per_layer(layout.layer(*layermap[l_abutment_box]))
        width = math.ceil(boundary.right / SITE) * SITE   # whole sites
        h = HEIGHT
        # lclayout leaves its net labels on every layer: keep the label layers' texts only.
        for li in out.layer_indexes():
            if out.get_info(li).datatype not in (LAYERS["li1_label"][1], LAYERS["met1_label"][1]):
                for t in [s for s in cell.shapes(li).each() if s.is_text()]:
                    cell.shapes(li).erase(t)

        # Rails: li1 (lclayout's, narrowed and extended) + met1 with an mcon every half site, pins on met1.
        li = cell.shapes(out.layer(*LAYERS["li1"]))
        narrowed = _narrow_rails(db.Region(li).merged(), width)
        li.clear()
        li.insert(narrowed)
        for y in (0, h):
            _box(out, cell, "met1", 0, y - RAIL // 2, width, y + RAIL // 2)
            _box(out, cell, "met1_pin", 0, y - RAIL // 2, width, y + RAIL // 2)
            for x in range(SITE // 2, width, SITE):
                _box(out, cell, "mcon", x - 85, y - 85, x + 85, y + 85)
        li_pin = out.layer(*LAYERS["li1_pin"])   # lclayout also marks its rails as li1 pins: keep signal pins only
        kept = db.Region(cell.shapes(li_pin)) & db.Region(db.Box(0, RAIL // 2, width, h - RAIL // 2))
        cell.shapes(li_pin).clear()
        cell.shapes(li_pin).insert(kept)
        li_label, m1_label = out.layer(*LAYERS["li1_label"]), out.layer(*LAYERS["met1_label"])
        for s in list(cell.shapes(li_label).each()):
            if s.is_text() and s.text.y in (0, h):
                cell.shapes(m1_label).insert(s.text)
                cell.shapes(li_label).erase(s)

        # Wells, implants and threshold adjust as sky130_fd_sc_hd cells draw them.
        diff = region("diff")
        nwell_lo, nwell_hi = nm(ROW["nwell_bottom_um"]), nm(ROW["nwell_top_um"])
        ndiff = diff & db.Region(db.Box(0, 0, width, nwell_lo))
        pdiff = diff - ndiff
        if ndiff.bbox().top > nwell_lo - 340 or pdiff.bbox().bottom < nwell_lo + 180:
            raise ValueError(f"{top_cell.name}: diffusion too wide for the template nwell at {nwell_lo} nm")
        nsdm_top = max(1015, ndiff.bbox().top + 125)
        psdm_bot = min(1355, pdiff.bbox().bottom - 125)
        _box(out, cell, "nwell", -190, nwell_lo, width + 190, nwell_hi)
        _box(out, cell, "nsdm", 0, -190, width, nsdm_top)
        _box(out, cell, "psdm", 0, psdm_bot, width, nwell_hi)
        _box(out, cell, "hvtp", 0, 1250, width, h)
        for well, text, y in (("nwell", "VPB", h), ("pwell", "VNB", 0)):   # body pins as the hd cells
            _box(out, cell, f"{well}_pin", width // 2 - 85, y - 85, width // 2 + 85, y + 85)
            cell.shapes(out.layer(*LAYERS[f"{well}_label"])).insert(db.Text(text, width // 2, y))
        poly_licon = region("licon1") & region("poly")
        npc = poly_licon.sized(100).sized(135).sized(-135)   # npc.2 spacing 0.27 closed up
        cell.shapes(out.layer(*LAYERS["npc"])).insert(npc)
        li = cell.shapes(out.layer(*LAYERS["li1"]))
        grown = _enclose_licon(db.Region(li).merged(), region("licon1"))
        li.clear()
        li.insert(grown)
        for name, (area, spacing) in MIN_AREA.items():
            shapes = cell.shapes(out.layer(*LAYERS[name]))
            grown = _grow_min_area(db.Region(shapes).merged(), area, spacing)
            shapes.clear()
            shapes.insert(grown)
        _box(out, cell, "areaid_sc", 0, 0, width, h)
        _box(out, cell, "prbndry", 0, 0, width, h)
        out.write(os.path.join(output_dir, f"{top_cell.name}.gds"))


output_writers = [Sky130GdsWriter()]
