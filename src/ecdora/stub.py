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
from .config import BUILD, ROOT, EcdoraError, Lab, template
from .tools import run_magic

PIN_W, PIN_H = 0.17, 0.34   # li1 pin under each signal label: min width, and li.6 min area 0.0561 um2


def reference_gds(lab: Lab, workdir: Path) -> Path:
    """The lab's reference layout, built fresh from its layout.py into workdir."""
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


def reference_sites(lab: Lab, gds: Path) -> int:
    return round(layout.cell_width(gds, lab.name) / template()["row"]["site_um"])


def stub_cell(lab: Lab, sites: int, pins: dict[str, tuple[float, float]]) -> layout.Cell:
    """The frame only, plus a minimum li1 pin with its label at each signal pin position."""
    cell = layout.Cell(lab.name, sites)
    for net, (x, y) in pins.items():
        x0, y0, x1, y1 = x - PIN_W / 2, y - PIN_H / 2, x + PIN_W / 2, y + PIN_H / 2
        cell.li(x0, y0, x1, y1)
        cell.pin(net, x0, y0, x1, y1)
    return cell


def gds_to_mag(gds: Path, cell: str, out_dir: Path, workdir: Path) -> Path:
    """Magic reads gds and saves cell as out_dir/<cell>.mag."""
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    target = out_dir / f"{cell}.mag"
    target.unlink(missing_ok=True)
    script = (f"gds read {{{Path(gds).resolve()}}}\n"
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
    path = stub_cell(lab, sites, pins).write(out or BUILD / "stubs" / f"{lab.name}.gds")
    return path, sites, pins


def write_stub(lab: Lab) -> list[Path]:
    """build/stubs/<cell>.gds, labs/<cell>/stub/<cell>.mag and labs/<cell>/stub/HANDOUT.md."""
    gds, sites, pins = build_stub_gds(lab)
    folder = lab.folder / "stub"
    mag = gds_to_mag(gds, lab.name, folder, BUILD / "stubs" / lab.name)
    handout = folder / "HANDOUT.md"
    handout.write_text(handout_text(lab, sites, pins))
    return [gds, mag, handout]


def handout_text(lab: Lab, sites: int, pins: dict[str, tuple[float, float]]) -> str:
    from .grade import CHECKS, MAX_BYTES, PERF_BAND, dependencies_text

    t = template()
    row, lay, dev = t["row"], t["layers"], t["devices"]
    name, site = lab.name, row["site_um"]
    max_sites = lab.data.get("limits", {}).get("max_sites")
    high, low = lab.swing
    cell = lab.data["cell"]
    L = lambda k: f"{lay[k][0]}/{lay[k][1]}"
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
        f"- devices: `{dev['nfet']}` and `{dev['pfet']}`, L = {dev['gate_length_um']} um, "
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
          f"| {c.points if c.points else 'info'} |" for c in CHECKS],
        f"| **total** | **{sum(c.points for c in CHECKS)}** |",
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
