"""The student's starting point for a lab: the empty template cell and a short handout.

The stub is the template frame drawn by ecdora.layout.Cell (rails, li1 rails, nwell, implants,
areaid.standardc, power labels) at the width of the lab's reference layout, with one small li1 pin
under each signal label at the position the reference layout puts it; no devices. It is written as
GDS (build/stubs/<cell>.gds) and converted to Magic (labs/<cell>/stub/<cell>.mag) by Magic itself.
"""
from __future__ import annotations

from pathlib import Path

import gdstk

from . import layout
from .config import BUILD, EcdoraError, Lab, kit_file, template
from .schematic import devices
from .tools import run_magic

PIN_W, PIN_H = 0.17, 0.34   # li1 pin under each signal label: li.1 min width, area above li.6
LI_MIN_AREA = 0.0561        # li.6 (um2)


def reference_gds(lab: Lab, workdir: Path) -> Path:
    """The lab's reference layout, built fresh by its generator into workdir."""
    return layout.build(lab, Path(workdir) / f"{lab.name}.gds")


def reference_pins(lab: Lab, gds: Path) -> dict[str, tuple[float, float]]:
    """{signal pin: (x, y)} of the li1 pin labels of the reference layout."""
    lay, tt = template()["layers"]["li1_label"]
    cell = next((c for c in gdstk.read_gds(str(gds), unit=1e-6).cells if c.name == lab.name), None)
    if cell is None:
        raise EcdoraError(f"reference layout {gds} has no cell {lab.name}")
    found = {l.text: (round(l.origin[0], 4), round(l.origin[1], 4))
             for l in cell.get_labels(depth=None) if (l.layer, l.texttype) == (lay, tt)}
    signals = lab.inputs + lab.outputs
    missing = [p for p in signals if p not in found]
    if missing:
        raise EcdoraError(f"reference layout of {lab.name} has no li1 pin label for {', '.join(missing)}")
    return {p: found[p] for p in signals}


def reference_pin_boxes(lab: Lab, gds: Path) -> dict[str, tuple[tuple, gdstk.Polygon]]:
    """{signal pin: (bounding box of the reference's li1 pin shape under its label, the merged
    li1 of the reference under the label)}."""
    pins = reference_pins(lab, gds)
    layers = template()["layers"]
    cell = next(c for c in gdstk.read_gds(str(gds), unit=1e-6).cells if c.name == lab.name)
    shapes = cell.get_polygons(depth=None, layer=layers["li1_pin"][0], datatype=layers["li1_pin"][1])
    li1 = gdstk.boolean(cell.get_polygons(depth=None, layer=layers["li1"][0], datatype=layers["li1"][1]),
                        [], "or", precision=1e-4)
    boxes = {}
    for net, xy in pins.items():
        under = [p for p in shapes if gdstk.inside([xy], p)[0]]
        island = [p for p in li1 if gdstk.inside([xy], p)[0]]
        if not under or not island:
            raise EcdoraError(f"reference layout of {lab.name}: label {net} is on no li1 pin shape")
        (x0, y0), (x1, y1) = under[0].bounding_box()
        boxes[net] = ((x0, y0, x1, y1), island[0])
    return boxes


def _inside(box, island) -> bool:
    rect = gdstk.rectangle(box[:2], box[2:])
    return not gdstk.boolean(rect, island, "not", precision=1e-4)


def _stub_pin(xy, ref) -> tuple[float, float, float, float] | None:
    """A small pin around the label: the part of the reference's pin shape near it (so it keeps
    that shape's clearances to the rails and the other pins), grown inside the reference's li1
    under the label until it has the li1 minimum area; None if no rectangle there has it."""
    (x, y), ((bx0, by0, bx1, by1), island) = xy, ref
    snap = lambda v: round(v / 0.005) * 0.005
    box = [snap(max(bx0, x - PIN_W / 2)), snap(max(by0, y - PIN_H / 2)),
           snap(min(bx1, x + PIN_W / 2)), snap(min(by1, y + PIN_H / 2))]
    area = lambda b: (b[2] - b[0]) * (b[3] - b[1])
    while area(box) < LI_MIN_AREA - 1e-9:
        grown = False
        for side, step in ((1, -0.005), (3, 0.005), (0, -0.005), (2, 0.005)):
            trial = list(box)
            trial[side] = round(trial[side] + step, 4)
            if _inside(trial, island):
                box, grown = trial, True
                if area(box) >= LI_MIN_AREA - 1e-9:
                    break
        if not grown:
            return None
    return tuple(box)


def reference_sites(lab: Lab, gds: Path) -> int:
    return round(layout.cell_width(gds, lab.name) / template()["row"]["site_um"])


def stub_cell(lab: Lab, sites: int, pins: dict[str, tuple[float, float]],
              boxes: dict[str, tuple]) -> layout.Cell:
    """The frame only, plus a small li1 pin with its label at each signal pin position."""
    cell = layout.Cell(lab.name, sites)
    li1 = template()["layers"]["li1"]
    for net, xy in pins.items():
        box = _stub_pin(xy, boxes[net])
        if box is None:     # the reference's li1 under the label, whole, with its pin shape
            box, island = boxes[net]
            cell.gds.add(gdstk.Polygon(island.points, layer=li1[0], datatype=li1[1]))
        else:
            cell.li(*box)
        cell.pin(net, *box)
    return cell


def gds_to_mag(gds: Path, cell: str, out_dir: Path, workdir: Path) -> Path:
    """Magic reads gds and saves cell as out_dir/<cell>.mag. Layers Magic derives when it writes
    GDS (areaid.standardc, nsdm, psdm, hvtp, lvtn, npc) are kept as mask hints (MASKHINTS_*
    properties), so the cell writes back with the template's full-width bands."""
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    target = out_dir / f"{cell}.mag"
    target.unlink(missing_ok=True)
    script = ("gds maskhints yes\n"
              f"gds read {{{Path(gds).resolve()}}}\n"
              f"load {{{cell}}}\n"
              f"save {{{out_dir / cell}}}\n")
    run_magic(script, Path(workdir), f"mag_{cell}")
    if not target.is_file():
        raise EcdoraError(f"Magic wrote no {target}; see {Path(workdir) / f'mag_{cell}.log'}")
    return target


def build_stub_gds(lab: Lab, out: Path | None = None) -> tuple[Path, int, dict]:
    """Write the stub GDS (default build/stubs/<cell>.gds); returns (path, sites, pin positions)."""
    work = BUILD / "stubs" / lab.name
    ref = reference_gds(lab, work)
    pins = reference_pins(lab, ref)
    sites = reference_sites(lab, ref)
    path = stub_cell(lab, sites, pins, reference_pin_boxes(lab, ref)).write(out or BUILD / "stubs" / f"{lab.name}.gds")
    return path, sites, pins


def write_stub(lab: Lab) -> list[Path]:
    """build/stubs/<cell>.gds, labs/<cell>/stub/<cell>.mag and labs/<cell>/stub/HANDOUT.md."""
    gds, sites, pins = build_stub_gds(lab)
    folder = lab.folder / "stub"
    mag = gds_to_mag(gds, lab.name, folder, BUILD / "stubs" / lab.name)
    handout = folder / "HANDOUT.md"
    handout.write_text(handout_text(lab, sites, pins))
    return [gds, mag, handout]


def magic_types(models: list[str]) -> dict[str, str]:
    """For each kit device model, the Magic type to draw it with: the standard-cell type (sc...)
    where the kit's Magic technology has one, else its first type."""
    tech = Path(kit_file("magicrc")).with_suffix(".tech")
    found = {}
    for line in tech.read_text().splitlines():
        f = line.split()
        if len(f) > 3 and f[:2] == ["device", "msubcircuit"] and f[2] in models and f[2] not in found:
            types = f[3].split(",")
            found[f[2]] = next((t for t in types if t.startswith("sc")), types[0])
    missing = [m for m in models if m not in found]
    if missing:
        raise EcdoraError(f"no Magic device type for {', '.join(missing)} in {tech}")
    return found


def _points(check, lab: Lab) -> str:
    """A sheet line's points as the handout lists them."""
    return str(check.points) if check.points else "info, no points"


def handout_text(lab: Lab, sites: int, pins: dict[str, tuple[float, float]]) -> str:
    from .grade import CHECKS, MAX_BYTES, PERF_BAND, dependencies_text, max_points

    t = template()
    row, lay, dev = t["row"], t["layers"], t["devices"]
    name, site = lab.name, row["site_um"]
    max_sites = lab.data.get("limits", {}).get("max_sites")
    high, low = lab.swing
    cell = lab.data["cell"]
    L = lambda k: f"{lay[k][0]}/{lay[k][1]}"
    models = sorted({d.type for d in devices(lab.cdl)})
    types = magic_types(models)
    both = lambda xs: ", ".join(xs[:-1]) + " and " + xs[-1] if len(xs) > 1 else xs[0]
    drawn = both([f"`{types[m]}`" for m in models])
    lines = [
        f"# {name}: student handout",
        "",
        f"Draw a **{cell.get('function', name)}** in the style *{cell.get('style', '')}* as one SKY130 "
        f"standard cell named `{name}`, on the course template. Its transistor netlist is "
        f"`labs/{name}/{name}.cdl` (schematic `{name}.sch`); your layout must match it device for "
        f"device (LVS) and compute `{', '.join(f'{o} = {e}' for o, e in lab.data.get('logic', {}).items())}`.",
        "",
        "## Start from the stub",
        "",
        f"`labs/{name}/stub/{name}.mag` (Magic) is the empty template cell; `make stubs` also writes "
        f"the same cell as GDS to `build/stubs/{name}.gds` for KLayout. It holds the frame only: "
        "met1 and li1 rails with their labels, nwell, nsdm/psdm/hvtp, npc band, areaid.standardc "
        "and a small li1 pin under each signal label. Add the devices and wiring; keep the frame and "
        "the pins where they are (you may grow a pin shape, not move it).",
        "",
        "In Magic: the implants (nsdm, psdm, hvtp), the npc band and areaid.standardc are not "
        "drawn layers in Magic; the .mag keeps them as mask hints (properties MASKHINTS_NSDM, "
        "MASKHINTS_STDCELL, ...), and Magic writes them into the GDS beside what it derives from "
        "your devices. Keep those properties and FIXED_BBOX. If you widen the cell, widen every one "
        "of them with `property <name> {x0 y0 x1 y1}` (Magic units: 0.005 um). Measured: the lab's "
        "reference layout read into Magic this way and handed in as .mag gets full marks. Draw the "
        f"transistors with the standard-cell types {drawn}, as the kit's own .mag cells do (Magic "
        "locks these types: type `tech unlock *` once per session).",
        "",
        "## Template numbers (tech/template.toml)",
        "",
        f"- row height {row['height_um']} um (areaid.standardc {L('areaid_sc')} from y = 0 to {row['height_um']}); "
        f"width a whole number of {site} um `{row['site_name']}` sites"
        + (f", at most {max_sites} sites ({max_sites * site:.2f} um)" if max_sites else "")
        + f"; the stub is {sites} sites ({sites * site:.2f} um), the width of the lab's reference layout.",
        f"- met1 rails {row['rail_width_um']} um wide centred on y = 0 (VGND) and y = {row['height_um']} (VPWR), "
        f"across the full width; li1 rails {t['layout']['li_rail']} um under them.",
        f"- nwell from y = {row['nwell_bottom_um']} to {row['nwell_top_um']}; nsdm {t['layout']['nsdm']}, "
        f"psdm {t['layout']['psdm']}, hvtp {t['layout']['hvtp']}.",
        f"- devices: {both([f'`{m}`' for m in models])}, L = {dev['gate_length_um']} um, "
        f"nfet W >= {dev['min_nfet_w_um']} um (widths as in the CDL).",
        f"- signal pins on {row['pin_layer']} (drawing {L('li1')}, pin {L('li1_pin')}, label {L('li1_label')}); "
        "the label of each pin must sit on a pin shape that covers the template position:",
        "",
        "| pin | x (um) | y (um) |",
        "|---|---|---|",
        *[f"| {p} | {x:.3f} | {y:.3f} |" for p, (x, y) in pins.items()],
        "",
        f"- power labels: VGND and VPWR on met1 ({L('met1_label')}), VNB on pwell ({L('pwell_label')}), "
        f"VPB on nwell ({L('nwell_label')}), as in the stub.",
        "",
        "## Run the grader on your file",
        "",
        "```",
        f"make grade CELL={name} SUBMISSION=path/to/{name}.mag   # or path/to/{name}.gds",
        "```",
        "",
        f"A `.mag` file must be named `{name}.mag` (Magic names the cell after the file); subcells it "
        f"uses must sit beside it. A GDS must hold exactly one top cell, named `{name}`. Files over "
        f"{MAX_BYTES // 2**20} MB are refused unread. The grader writes only under `build/`: the grade "
        f"sheet `build/grades/{name}/<file name>.md`, JUnit XML `<file name>.xml` and pictures "
        f"`<file name>_taps.png` / `<file name>_array.png` with the DRC error boxes drawn on the layout. "
        "`make grade CELL=... ` without SUBMISSION grades the lab's reference layout (full marks).",
        "",
        "## Points",
        "",
        "| check | points |",
        "|---|---|",
        *[f"| {c.section}: {c.title.format(cell=name, max_sites=max_sites, site=site, height=row['height_um'])} "
          f"| {_points(c, lab)} |" for c in CHECKS if c.applies(lab)],
        f"| **total** | **{max_points(lab)}** |",
        "",
        f"Performance band: worst tt delay, tt energy per vector and area each earn their points when "
        f"within {PERF_BAND:g} x the lab's reference layout; the kit cell `{cell['reference']}` is shown beside "
        "for information. Output levels count as 1 at or above "
        f"{high:g} x VDD and as 0 at or below {low:g} x VDD.",
        "",
        "Each check loses only its own points, except where one check needs another's result:",
        "",
        *[f"- {d}" for d in dependencies_text()],
        "",
        "Refused outright (0 points, one reason on the sheet): not a GDS or Magic file, a file over the "
        f"size limit, several top cells or a top cell not named `{name}`, an empty cell, a cell whose "
        f"areaid.standardc is not {row['height_um']} um high, a missing pin label (any of "
        f"{', '.join(lab.pins)}).",
        "",
    ]
    return "\n".join(lines)
