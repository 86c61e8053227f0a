"""Grading a student's layout of a lab: intake, every check once, and the grade sheet.

`grade(lab, submission)` runs pytest (in a child process) over ecdora.grade_checks, one test per
line of the sheet; this module is also the pytest plugin (-p ecdora.grade) that collects each
test's points and writes build/grades/<cell>/<name>.md, .json and (via --junitxml) .xml.

The tools run once per submission, in parallel, in the session fixture of grade_checks
(`evaluate`): DRC with Magic and KLayout on the taps and array arrangements, LVS, RC extraction
and the bench at tt and ss, the lab's reference figures, and the pictures with DRC markers.

A student's submission is graded in full.  The test suite's damaged copies of a reference name the
lines their damage may change (known_damage): the DRC, bench and domino steps that feed only such
lines reuse a result kept in this run for the same input (ecdora.cache) or are not run, and those
lines say `not run`; a damaged copy gets no pictures.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys
import threading
import time
import traceback
import xml.etree.ElementTree as ET
from concurrent.futures import Future, ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import gdstk
import pytest

from .config import BUILD, EcdoraError, Lab, kit_file, load_lab, template
from .config import layer as _layer

MAX_BYTES = 20 * 2**20      # larger files are refused before they are read
PERF_BAND = 1.25            # delay, energy and area earn their points within this factor of the lab reference
EPS = 5e-4                  # half a GDS grid step (um): geometry comparisons
MAGIC_HEADER = b"magic"
GDS_HEADER = b"\x00\x06\x00\x02"
PROGRESS = "progress.log"    # in the work folder: a line per finished step, for the caller to show


@dataclass(frozen=True)
class Check:
    key: str
    section: str
    title: str
    points: int
    needs: tuple[str, ...] = ()     # what it is computed from, for the dependency notes
    lab_section: str = ""           # the line applies only to labs whose lab.toml has this section

    def applies(self, lab: Lab) -> bool:
        return not self.lab_section or self.lab_section in lab.data


CHECKS = (
    Check("top_cell", "Template", "one top cell, named {cell}", 2),
    Check("areaid", "Template", "areaid.standardc boundary present, from (0, 0)", 2),
    Check("height", "Template", "cell height {height} um", 2, ("areaid",)),
    Check("width", "Template", "width a whole number of {site} um sites, at most {max_sites}", 2, ("areaid",)),
    Check("rails", "Template", "met1 and li1 rails across the width, VGND/VPWR labels on them", 2),
    Check("pins", "Template", "signal pin labels on li1 pins at the template positions", 2),
    Check("drc_magic_taps", "DRC", "Magic drc(full), cell between taps", 6, ("areaid",)),
    Check("drc_klayout_taps", "DRC", "KLayout deck, cell between taps", 6, ("areaid",)),
    Check("drc_magic_array", "DRC", "Magic drc(full), abutment array", 6, ("areaid",)),
    Check("drc_klayout_array", "DRC", "KLayout deck, abutment array", 6, ("areaid",)),
    Check("lvs", "LVS", "netgen LVS against the lab CDL", 25),
    Check("vectors_tt", "Function", "cascaded vectors on the RC extraction, tt", 10),
    Check("vectors_ss", "Function", "cascaded vectors on the RC extraction, ss", 10),
    Check("domino", "Function", "domino tests on the RC extraction (keeper hold, evaluate, noise, "
          "charge sharing, release)", 10, lab_section="domino"),
    Check("swing", "Function", "output levels against the lab's reduced swing", 0, ("vectors_tt", "vectors_ss"),
          lab_section="swing"),
    Check("delay", "Performance", "worst tt delay within the band of the lab reference", 3, ("vectors_tt",)),
    Check("energy", "Performance", "tt energy per vector within the band of the lab reference", 3, ("vectors_tt",)),
    Check("area", "Performance", "area within the band of the lab reference", 3, ("areaid",)),
)
BY_KEY = {c.key: c for c in CHECKS}
# the costly steps and the sheet lines each one feeds: with every line it feeds in known_damage, a
# step reuses a kept result or is not run
STEP_LINES = {"magic_taps": ("drc_magic_taps",), "klayout_taps": ("drc_klayout_taps",),
              "magic_array": ("drc_magic_array",), "klayout_array": ("drc_klayout_array",),
              "bench_tt": ("vectors_tt", "swing", "delay", "energy"), "bench_ss": ("vectors_ss", "swing"),
              "domino": ("domino",)}


def reuse_only(step: str, known_damage) -> bool:
    """Whether a step of the grading only reuses a kept result: a costly step (STEP_LINES) whose
    every line is in known_damage."""
    return step in STEP_LINES and set(STEP_LINES[step]) <= set(known_damage)


def max_points(lab: Lab) -> int:
    """The most a submission of lab can score: the points of the lines that apply to it (a line
    that does not apply is n/a and carries no points; a domino lab's sheet totals 100)."""
    return sum(c.points for c in CHECKS if c.applies(lab))


def dependencies_text() -> list[str]:
    return [
        "height, width, area and the four DRC lines are measured on the areaid.standardc box: "
        "without it they fail (the cell cannot be placed between taps or abutted).",
        "the vector lines need a netlist Magic can extract with the lab's pins as ports; "
        "DRC and LVS results do not enter them (a DRC error costs DRC points only).",
        "delay and energy need the tt vector line to pass (figures of a wrong circuit are not graded); "
        "the swing line (reduced-swing labs only, no points) reads the tt and ss benches.",
        "LVS, DRC and the template lines are independent of each other and of the benches.",
    ]


class Refused(Exception):
    """The submission cannot be graded at all: one clear reason."""


def sheet_name(submission: Path | None) -> str:
    if submission is None:
        return "reference"
    return re.sub(r"[^A-Za-z0-9._-]+", "_", Path(submission).stem) or "submission"


def _boxes(polys) -> list[tuple[float, float, float, float]]:
    out = []
    for p in polys:
        (x0, y0), (x1, y1) = p.bounding_box()
        out.append((x0, y0, x1, y1))
    return out


# ---- intake -----------------------------------------------------------------------------------

def mag_to_gds(mag: Path, cell: str, out: Path, workdir: Path) -> Path:
    """Magic loads mag (its folder on the search path) and writes the cell as GDS to out."""
    from .tools import run_magic
    mag = Path(mag).resolve()
    out = Path(out).resolve()
    out.unlink(missing_ok=True)
    script = (f"addpath {{{mag.parent}}}\n"
              f"load {{{mag.with_suffix('')}}} -silent\n"
              f"if {{[cellname list exists {{{cell}}}] == 0}} {{puts ECDORA_NO_CELL; quit -noprompt}}\n"
              f"select top cell\n"
              f"gds write {{{out}}}\n")
    log_out = run_magic(script, Path(workdir), "mag2gds")
    if "ECDORA_NO_CELL" in log_out or not out.is_file():
        raise Refused(f"Magic could not read {mag.name} as cell {cell}")
    return out


def _screen_file(lab: Lab, path: Path) -> str:
    """"gds" or "mag": what the file is; raises Refused for a missing, too large or unknown file
    and a .mag not named after the lab."""
    if not path.is_file():
        raise Refused(f"no such file: {path}")
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise Refused(f"file is {size / 2**20:.0f} MB; the limit is {MAX_BYTES // 2**20} MB (not read)")
    with open(path, "rb") as f:
        head = f.read(8)
    if head.startswith(GDS_HEADER):
        return "gds"
    if head.startswith(MAGIC_HEADER) and path.suffix == ".mag":
        if path.stem != lab.name:
            raise Refused(f"Magic names the cell after its file: the top cell would be '{path.stem}', "
                          f"expected '{lab.name}' (name the file {lab.name}.mag)")
        return "mag"
    raise Refused(f"{path.name} is neither a GDS-II file nor a Magic .mag file")


def screen(lab: Lab, submission: Path) -> None:
    """The refusals decided without a tool (Refused with the reason): those of the file, and of the
    GDS for a GDS submission; a .mag's GDS is read after Magic converts it (intake)."""
    path = Path(submission)
    if _screen_file(lab, path) == "gds":
        _screen_gds(lab, path, path.name)


def intake(lab: Lab, submission: Path | None, work: Path) -> tuple[Path, dict]:
    """The submission as a GDS holding one top cell lab.name; raises Refused with the reason."""
    work.mkdir(parents=True, exist_ok=True)
    if submission is None:
        from . import layout
        return layout.build(lab, work / "submission" / f"{lab.name}.gds"), {"source": "lab reference layout"}
    path = Path(submission)
    if _screen_file(lab, path) == "gds":
        gds = path
    else:
        gds = mag_to_gds(path, lab.name, work / "submission" / f"{lab.name}.gds", work / "submission")
    _screen_gds(lab, gds, path.name)
    dest = work / "submission" / f"{lab.name}.gds"
    if Path(gds).resolve() != dest.resolve():
        dest.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(gds, dest)
    return dest, {"source": str(path), "bytes": path.stat().st_size}


def _screen_gds(lab: Lab, gds: Path, shown_name: str) -> None:
    """Refused unless gds reads as one non-empty top cell lab.name of row height with every pin label."""
    try:
        lib = gdstk.read_gds(str(gds), unit=1e-6)
    except Exception as err:  # gdstk raises several kinds on a damaged stream
        raise Refused(f"{shown_name} is not a readable GDS-II file ({err})") from None
    tops = lib.top_level()
    if not tops:
        raise Refused("the file holds no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(c.name for c in tops))
        raise Refused(f"several top cells ({names}); submit exactly one, named {lab.name}")
    top = tops[0]
    if top.name != lab.name:
        raise Refused(f"the top cell is '{top.name}', expected '{lab.name}'")
    if not top.get_polygons(depth=None):
        raise Refused(f"cell {lab.name} is empty")
    area = top.get_polygons(depth=None, layer=_layer("areaid_sc")[0], datatype=_layer("areaid_sc")[1])
    height = template()["row"]["height_um"]
    if area:
        bb = _boxes(area)
        h = max(b[3] for b in bb) - min(b[1] for b in bb)
        if abs(h - height) > EPS:
            raise Refused(f"the cell is {h:.3f} um high (areaid.standardc); the row is {height} um")
    texts = {l.text for l in top.get_labels(depth=None)}
    missing = [p for p in lab.pins if p not in texts]
    if missing:
        raise Refused(f"missing pin label{'s' if len(missing) > 1 else ''}: {', '.join(missing)}")


# ---- template ---------------------------------------------------------------------------------

def _covered(box, polys) -> bool:
    """Whether the union of polys covers the rectangle box."""
    rect = gdstk.rectangle(box[:2], box[2:])
    return not gdstk.boolean(rect, list(polys), "not", precision=1e-4) if polys else False


def template_checks(lab: Lab, gds: Path, ref_pins: dict[str, tuple[float, float]]) -> dict[str, tuple[bool, str]]:
    """{check key: (passed, detail)} for the template lines."""
    t = template()
    row, site, height = t["row"], t["row"]["site_um"], t["row"]["height_um"]
    top = gdstk.read_gds(str(gds), unit=1e-6).top_level()[0]

    def polys(key):
        lay, dt = _layer(key)
        return top.get_polygons(depth=None, layer=lay, datatype=dt)

    def labels(key):
        lay, tt = _layer(key)
        return [l for l in top.get_labels(depth=None) if (l.layer, l.texttype) == (lay, tt)]

    out: dict[str, tuple[bool, str]] = {"top_cell": (True, f"top cell {top.name}")}
    area = _boxes(polys("areaid_sc"))
    if not area:
        msg = "no areaid.standardc (81/4) shape"
        out["areaid"] = (False, msg)
        out["height"] = (False, msg + ": height not measurable")
        out["width"] = (False, msg + ": width not measurable")
        width = None
    else:
        x0, y0 = min(b[0] for b in area), min(b[1] for b in area)
        x1, y1 = max(b[2] for b in area), max(b[3] for b in area)
        width = x1 - x0
        at_origin = abs(x0) < EPS and abs(y0) < EPS
        out["areaid"] = (at_origin, f"areaid.standardc ({x0:.3f}, {y0:.3f}) - ({x1:.3f}, {y1:.3f})"
                         + ("" if at_origin else ": it must start at (0, 0)"))
        out["height"] = (abs(y1 - y0 - height) < EPS, f"height {y1 - y0:.3f} um")
        sites = width / site
        whole = abs(sites - round(sites)) * site < EPS
        max_sites = lab.data.get("limits", {}).get("max_sites")
        within = max_sites is None or round(sites) <= max_sites
        detail = f"width {width:.3f} um = {sites:.3f} sites" + ("" if whole else " (not whole)")
        if not within:
            detail += f", more than {max_sites}"
        out["width"] = (whole and within, detail)

    # rails: met1 rail_width and li1 li_rail bands across the width, power labels on the met1 rails
    # the width to cover: areaid.standardc, else the prBoundary Magic writes, else the met1 extent
    other = _boxes(polys("prbndry")) or _boxes(polys("met1"))
    w = width if width else max((b[2] for b in other), default=0.0)
    half_m1, half_li = row["rail_width_um"] / 2, t["layout"]["li_rail"] / 2
    problems = []
    met1, li1 = polys("met1"), polys("li1")
    for net, y in (("VGND", 0.0), ("VPWR", height)):
        if not _covered((0.0, y - half_m1, w, y + half_m1), met1):
            problems.append(f"met1 {net} rail does not cover {row['rail_width_um']} um x {w:.2f} um at y = {y}")
        if not _covered((0.0, y - half_li, w, y + half_li), li1):
            problems.append(f"li1 rail under {net} does not cover the width")
        if not any(l.text == net and y - half_m1 - EPS <= l.origin[1] <= y + half_m1 + EPS for l in labels("met1_label")):
            problems.append(f"no met1 label {net} on its rail")
    out["rails"] = (not problems, "; ".join(problems) or "VGND and VPWR rails and labels in place")

    # pins: each signal label on an li1 pin shape (with li1) that covers the template position
    pin_polys, problems = polys("li1_pin"), []
    for net, (x, y) in ref_pins.items():
        mine = [l for l in labels("li1_label") if l.text == net]
        if not mine:
            problems.append(f"{net}: no label on li1 ({'/'.join(map(str, _layer('li1_label')))})")
            continue
        ok = False
        for l in mine:
            shapes = [p for p in pin_polys if gdstk.inside([l.origin], p)[0]]
            if any(gdstk.inside([(x, y)], p)[0] for p in shapes) and any(gdstk.inside([(x, y)], p)[0] for p in li1):
                ok = True
        if not ok:
            lx, ly = mine[0].origin
            problems.append(f"{net}: label at ({lx:.3f}, {ly:.3f}); its li1 pin does not cover "
                            f"the template position ({x:.3f}, {y:.3f})")
    out["pins"] = (not problems, "; ".join(problems) or "all signal pins at their template positions")
    return out


# ---- DRC details ------------------------------------------------------------------------------

def _dut_origin(arrangement_gds: Path, cell: str) -> tuple[float, float]:
    top = gdstk.read_gds(str(arrangement_gds), unit=1e-6).top_level()[0]
    ref = next(r for r in top.references if (r.cell.name if hasattr(r.cell, "name") else r.cell) == cell)
    return float(ref.origin[0]), float(ref.origin[1])


_RENDER = r'''
import json, pya
for spec in json.load(open(SPEC)):
    lv = pya.LayoutView()
    lv.load_layout(spec["gds"], True)
    lv.load_layer_props(spec["lyp"])
    lv.max_hier()
    cv = lv.cellview(0)
    ly, top = cv.layout(), cv.cell
    for n, (tool, colour) in enumerate((("magic", 0xff2020), ("klayout", 0xffff00))):
        li = ly.layer(1000 + n, 0)
        for rule, (x0, y0, x1, y1) in spec[tool]:
            top.shapes(li).insert(pya.DBox(x0 - 0.02, y0 - 0.02, x1 + 0.02, y1 + 0.02))
        p = pya.LayerPropertiesNode()
        p.source = "%d/0@1" % (1000 + n)
        p.name = tool + " DRC"
        p.fill_color = p.frame_color = colour
        p.width = 3
        p.dither_pattern = 1
        lv.insert_layer(lv.end_layers(), p)
    lv.zoom_fit()
    lv.save_image(spec["png"], spec["w"], spec["h"])
'''


def render(pictures: list[tuple[Path, list, list, Path]], workdir: Path) -> list[Path]:
    """Pictures (gds, magic boxes, klayout boxes, png) of each gds with its DRC boxes (top-cell
    coordinates) drawn over it, in one KLayout run (-zz)."""
    from .tools import run
    workdir.mkdir(parents=True, exist_ok=True)
    specs = []
    for gds, magic, klayout, png in pictures:
        bbox = gdstk.read_gds(str(gds), unit=1e-6).top_level()[0].bounding_box()
        (x0, y0), (x1, y1) = bbox if bbox is not None else ((0, 0), (1, 1))
        w = 1800
        h = max(300, min(1800, int(w * (y1 - y0) / max(x1 - x0, 1e-3)) + 60))
        specs.append({"gds": str(Path(gds).resolve()), "png": str(Path(png).resolve()),
                      "lyp": str(kit_file("klayout_drc").parents[1] / "tech" / "sky130A.lyp"),
                      "magic": magic, "klayout": klayout, "w": w, "h": h})
    spec = workdir / "pictures.json"
    spec.write_text(json.dumps(specs))
    script = workdir / "render.py"
    script.write_text(f"SPEC = {str(spec)!r}\n" + _RENDER)
    run(["klayout", "-zz", "-r", str(script)], workdir, workdir / "render.log")
    missing = [p for *_, p in pictures if not Path(p).is_file()]
    if missing:
        raise EcdoraError(f"KLayout wrote no picture {missing[0]}")
    return [p for *_, p in pictures]


# ---- evaluation -------------------------------------------------------------------------------

@dataclass
class Outcome:
    ok: bool
    value: object = None
    error: str = ""
    internal: bool = False   # a grader fault, not the submission's
    seconds: float = 0.0     # wall time of the job (with its waits for upstream jobs)
    how: str = "run"         # run, reused (every kept result it asked for was there) or not run


class _NotRun(Exception):
    """An upstream step was not run (a damaged copy's known damage)."""


def _attempt(fn, *args, reuse_only: bool = False) -> Outcome:
    from . import cache
    start = time.monotonic()
    with cache.tracked() as counts:
        try:
            if reuse_only:
                with cache.reuse_only():
                    out = Outcome(True, fn(*args))
            else:
                out = Outcome(True, fn(*args))
        except (cache.NotKept, _NotRun) as err:
            out = Outcome(False, error=f"not run on this damaged copy, which may change it: {err}", how="not run")
        except (EcdoraError, Refused) as err:
            out = Outcome(False, error=str(err))
        except Exception as err:
            out = Outcome(False, error=f"grader error: {type(err).__name__}: {err}\n{traceback.format_exc()}",
                          internal=True)
    if out.how == "run" and counts["hits"] and not counts["misses"]:
        out.how = "reused"
    out.seconds = round(time.monotonic() - start, 2)
    return out


def _value(job: Future) -> object:
    """Result of an upstream job, or EcdoraError carrying its reason (_NotRun for one not run)."""
    out: Outcome = job.result()
    if out.how == "not run":
        raise _NotRun("an upstream step was not run")
    if not out.ok:
        raise EcdoraError(out.error.splitlines()[0])
    return out.value


def lab_reference(lab: Lab, work: Path) -> dict:
    """Figures of the lab's reference layout (build/<cell>/report.json, made by the check where it
    is missing or was made from another layout, lab or code: check.current_report) and of the kit
    cell (its reference bench, its area from the kit GDS)."""
    from . import check as signoff
    from . import layout
    from .arrange import kit_cell_gds
    path = lab.build / "report.json"
    report = signoff.current_report(lab) or signoff.check(lab)
    kit = report.get("reference")
    if not kit:
        kit = {"cell": lab.data["cell"]["reference"], "sim": signoff.reference_sim(lab)}
    kit_gds = kit_cell_gds(kit["cell"], work / "kit")
    kit_area = layout.cell_width(kit_gds, kit["cell"]) * template()["row"]["height_um"]
    when = time.strftime("%Y-%m-%d %H:%M", time.localtime(path.stat().st_mtime))
    return {"lab": {"area_um2": report["area_um2"], "sim": report["sim"], "signed_off": report.get("signed_off"),
                    "report": f"build/{lab.name}/report.json of {when}"},
            "kit": {"cell": kit["cell"], "area_um2": round(kit_area, 4), "sim": kit["sim"]}}


def evaluate(lab: Lab, submission: Path | None, work: Path, known_damage: frozenset = frozenset(),
             pictures: bool = True) -> dict:
    """Run every tool once on the submission, in parallel; {name: Outcome}, plus the intake.
    A step of STEP_LINES whose lines are all in known_damage only reuses a kept result."""
    from . import bench, domino, drc, extract, lvs, stub
    from .arrange import build_arrangements

    work.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    res: dict[str, object] = {"intake": _attempt(intake, lab, submission, work)}
    if not res["intake"].ok:
        res["seconds"] = round(time.monotonic() - start, 2)
        return res
    gds, info = res["intake"].value
    corners = ("tt", "ss")
    progress = work / PROGRESS
    lock = threading.Lock()

    def report(key: str, job: Future) -> None:
        out: Outcome = job.result()
        word = {"not run": "not run", "reused": "reused"}.get(out.how, "done" if out.ok else "failed")
        with lock, open(progress, "a") as f:
            f.write(f"{key} {word} in {out.seconds:.0f} s "
                    f"({time.monotonic() - start:.0f} s since the start)\n")

    with ThreadPoolExecutor(16) as pool:
        jobs: dict[str, Future] = {}

        def sub(key, fn, *a):
            jobs[key] = pool.submit(_attempt, fn, *a, reuse_only=reuse_only(key, known_damage))
            jobs[key].add_done_callback(lambda job, k=key: report(k, job))

        sub("reference", lab_reference, lab, work)
        sub("arrange", build_arrangements, gds, lab.name, work / "drc")
        for key in ("taps", "array"):
            top = f"{lab.name}_{key}"
            sub(f"magic_{key}", lambda k=key, t=top: drc.magic_drc(_value(jobs["arrange"])[k], t, work / "drc" / k))
            sub(f"klayout_{key}", lambda k=key, t=top: _klayout(drc, _value(jobs["arrange"])[k], t, work / "drc" / k))
        sub("lvs", lambda: lvs.lvs(extract.extract_lvs(gds, lab.name, work / "lvs"), lab.name, lab.cdl, work / "lvs",
                                       lab.pins))
        sub("rc", extract.extract_rc, gds, lab.name, work / "rc")
        for c in corners:
            sub(f"bench_{c}", lambda c=c: bench.run_bench(lab, _value(jobs["rc"]), lab.name, c, work / "bench" / c))
        if "domino" in lab.data:
            sub("domino", lambda: domino.run_tests(lab, _value(jobs["rc"]), work / "domino"))

        def ref_pins():
            ref = stub.reference_gds(lab, work / "reference")
            return stub.reference_pins(lab, ref)
        sub("ref_pins", ref_pins)
        sub("template", lambda: template_checks(lab, gds, _value(jobs["ref_pins"])))
        if pictures:
            sub("pictures", _pictures, lab, jobs, gds, work)
        for k, j in jobs.items():
            res[k] = j.result()
    res["gds"] = str(gds)
    res["seconds"] = round(time.monotonic() - start, 2)
    return res


def _klayout(drc_mod, gds: Path, top: str, workdir: Path) -> dict:
    result = drc_mod.klayout_drc(gds, top, workdir)
    result["items"] = drc_mod.klayout_items(workdir / f"{top}.lyrdb", top)
    return result


def _pictures(lab: Lab, jobs: dict, gds: Path, work: Path) -> dict[str, Path]:
    """{"taps": work/taps.png, "array": work/array.png}: each arrangement with both tools' boxes,
    in one KLayout run; the bare cell between taps if the arrangements could not be made."""
    arr = jobs["arrange"].result()
    if not arr.ok:
        return {"taps": render([(gds, [], [], work / "taps.png")], work / "render")[0]}
    pictures = []
    for key in ("taps", "array"):
        mg, kl = jobs[f"magic_{key}"].result(), jobs[f"klayout_{key}"].result()
        magic = [(r, b) for r, b in mg.value["items"]] if mg.ok else []
        klay = [(i["rule"], i["top_box"]) for i in kl.value["items"] if i["top_box"]] if kl.ok else []
        pictures.append((arr.value[key], magic, klay, work / f"{key}.png"))
    return dict(zip(("taps", "array"), render(pictures, work / "render")))


# ---- the pytest plugin: points per test, and the sheet ----------------------------------------

STATE: dict = {}   # filled by grade_checks' session fixture: lab, evaluation, out paths


def pytest_configure(config):
    config.addinivalue_line("markers", "check(key): the grade-sheet line this test decides")
    config._ecdora_lines = {}


def _line_of(item):
    m = item.get_closest_marker("check")
    return BY_KEY[m.args[0]] if m else None


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    """Points and outcome of each check, for the sheet and the JUnit properties."""
    outcome = yield
    rep = outcome.get_result()
    check = _line_of(item)
    if check is None:
        return
    lines = item.config._ecdora_lines
    if rep.when == "setup" and rep.outcome != "passed" or rep.when == "call":
        if rep.skipped:
            status, reason = "n/a", (rep.longrepr[2] if isinstance(rep.longrepr, tuple) else str(rep.longrepr))
            reason = reason.removeprefix("Skipped: ")
        elif rep.passed:
            status, reason = "pass", ""
        else:
            internal = any(k == "internal" for k, _ in item.user_properties)
            not_run = any(k == "not_run" for k, _ in item.user_properties)
            status = "not run" if not_run else "error" if internal or rep.when == "setup" else "fail"
            reason = getattr(rep.longrepr, "reprcrash", None)
            reason = reason.message if reason else str(rep.longrepr)
            reason = reason.removeprefix("Failed: ")
        most = 0 if status == "n/a" else check.points     # n/a: the line does not apply to the lab
        got = most if status == "pass" else 0
        detail = [v for k, v in item.user_properties if k == "detail"]
        lines[check.key] = {"key": check.key, "section": check.section, "points": got, "max": most,
                            "status": status, "reason": reason.strip(), "detail": detail}
        # junitxml writes the item's properties with the teardown report
        item.user_properties.append(("points", got))
        item.user_properties.append(("max_points", most))


def pytest_sessionfinish(session, exitstatus):
    if not STATE:
        return
    lines = session.config._ecdora_lines
    STATE["out_md"].write_text(sheet(STATE, lines))
    summary = {"cell": STATE["lab"].name, "submission": STATE["source"], "lines": lines,
               "score": sum(l["points"] for l in lines.values()), "max": max_points(STATE["lab"]),
               "refused": STATE["evaluation"]["intake"].error if not STATE["evaluation"]["intake"].ok else None,
               "seconds": STATE["evaluation"].get("seconds"),
               "known_damage": sorted(STATE.get("known_damage", ())),
               "stages_s": {k: v.seconds for k, v in STATE["evaluation"].items() if isinstance(v, Outcome)},
               "stages_how": {k: v.how for k, v in STATE["evaluation"].items() if isinstance(v, Outcome)}}
    STATE["out_json"].write_text(json.dumps(summary, indent=2) + "\n")


def _f(v, spec=".0f"):
    return "-" if v is None else format(v, spec)


def sheet(state: dict, lines: dict) -> str:
    lab, ev = state["lab"], state["evaluation"]
    score = sum(l["points"] for l in lines.values())
    t = template()
    fmt = dict(cell=lab.name, height=t["row"]["height_um"], site=t["row"]["site_um"],
               max_sites=lab.data.get("limits", {}).get("max_sites", "any"))
    out = [f"# Grade sheet: {lab.name}", "",
           f"- submission: `{state['source']}`",
           f"- score: **{score} / {max_points(lab)}**"]
    intake_res = ev["intake"]
    if not intake_res.ok:
        out += [f"- **REFUSED: {intake_res.error}**", "",
                "Nothing was graded. Fix the reason above and run the grader again.", ""]
    if state.get("known_damage"):
        out.append("- a damaged copy of the lab's reference: the lines its damage may change ("
                   + ", ".join(sorted(state["known_damage"])) + ") reuse a result of the same input or are "
                   "`not run`; no pictures")
    out += [f"- grading time: {ev.get('seconds', 0):.1f} s", "",
            "| # | section | check | points | result | reason |", "|---|---|---|---|---|---|"]
    for n, c in enumerate(CHECKS, 1):
        l = lines.get(c.key, {"points": 0, "status": "missing", "reason": "not run"})
        pts = "n/a" if not c.applies(lab) else f"{l['points']} / {c.points}" if c.points else "info"
        out.append(f"| {n} | {c.section} | {c.title.format(**fmt)} | {pts} | {l['status']} | "
                   f"{l['reason'].splitlines()[0] if l['reason'] else ''} |".replace("\n", " "))
    if not intake_res.ok:
        return "\n".join(out) + "\n"
    for c in CHECKS:
        l = lines.get(c.key)
        if l and l["detail"]:
            out += ["", f"## {c.section}: {c.title.format(**fmt)}", ""]
            for d in l["detail"]:
                out += [d, ""]
    pngs = [p for p in state.get("pngs", []) if p.is_file()]
    if pngs:
        out += ["", "## Pictures", ""] + [f"![{p.stem}]({p.name})" for p in pngs]
    return "\n".join(out) + "\n"


# ---- running it -------------------------------------------------------------------------------

def grade(lab: Lab, submission: Path | None = None, outdir: Path | None = None,
          name: str | None = None, progress=lambda line: None, known_damage: frozenset = frozenset(),
          niceness: int = 0) -> dict:
    """Grade submission (None: the lab's reference layout) into outdir (build/grades/<cell>/):
    <name>.md, <name>.xml (JUnit), <name>.json, <name>_taps.png, <name>_array.png; returns the summary
    (with "progress": one line per finished step, each also handed to progress as it comes).
    known_damage: for a damaged copy of the reference, the sheet lines its damage may change (see
    the module's docstring); no pictures then. niceness: added to the grading process's (and its
    tools') nice value, to grade in the background of other work."""
    unknown = set(known_damage) - set(BY_KEY)
    if unknown:
        raise EcdoraError(f"known_damage names no sheet line: {', '.join(sorted(unknown))}")
    outdir = Path(outdir or BUILD / "grades" / lab.name).resolve()
    name = name or sheet_name(submission)
    work = outdir / f"{name}.work"
    if work.exists():
        shutil.rmtree(work)
    for suffix in (".md", ".xml", ".json", "_taps.png", "_array.png"):
        (outdir / f"{name}{suffix}").unlink(missing_ok=True)
    if submission is not None:
        try:
            screen(lab, Path(submission))
        except Refused as err:      # decided here, in this process: no tool runs
            return _refused(lab, Path(submission), outdir, name, str(err))
    work.mkdir(parents=True)
    env = {**os.environ,
           "ECDORA_GRADE_CELL": lab.name,
           "ECDORA_GRADE_SUBMISSION": str(Path(submission).resolve()) if submission else "",
           "ECDORA_GRADE_OUT": str(outdir),
           "ECDORA_GRADE_NAME": name,
           "ECDORA_GRADE_KNOWN_DAMAGE": ",".join(sorted(known_damage)),
           "PYTHONDONTWRITEBYTECODE": "1"}
    cmd = [sys.executable, "-m", "pytest", "-p", "ecdora.grade", "-p", "no:cacheprovider",
           "--pyargs", "ecdora.grade_checks", "-q", "--tb=no", "-rN", "--no-header",
           "--rootdir", str(work), "-c", os.devnull,
           f"--junitxml={outdir / f'{name}.xml'}", "-o", "junit_suite_name=" + lab.name,
           "-o", "junit_logging=no", "-o", "junit_family=xunit1"]
    steps: list[str] = []
    with open(work / "pytest.log", "w") as log:
        proc = subprocess.Popen(cmd, cwd=work, env=env, stdout=log, stderr=subprocess.STDOUT,
                                preexec_fn=(lambda: os.nice(niceness)) if niceness else None)
        while True:
            finished = proc.poll() is not None
            text = (work / PROGRESS).read_text() if (work / PROGRESS).is_file() else ""
            lines = text.split("\n")[:-1]      # whole lines only: the last may be half written
            for line in lines[len(steps):]:
                progress(line)
            steps = lines
            if finished:
                break
            time.sleep(0.1)
    summary_file = outdir / f"{name}.json"
    if not summary_file.is_file():
        raise EcdoraError(f"the grader did not finish; see {work / 'pytest.log'}")
    summary = json.loads(summary_file.read_text())
    summary["progress"] = steps
    summary["sheet"] = str(outdir / f"{name}.md")
    summary["junit"] = str(outdir / f"{name}.xml")
    return summary


def _refused(lab: Lab, submission: Path, outdir: Path, name: str, reason: str) -> dict:
    """The sheet, JSON summary and JUnit XML of a refused submission, as the graded run writes them:
    every line 0 points, the top-cell line with the reason, the others not graded."""
    lines = {}
    for c in CHECKS:
        if not c.applies(lab):
            lines[c.key] = {"key": c.key, "section": c.section, "points": 0, "max": 0, "status": "n/a",
                            "reason": "does not apply to this lab", "detail": []}
        else:
            why = reason if c.key == "top_cell" else "not graded: the submission was refused"
            lines[c.key] = {"key": c.key, "section": c.section, "points": 0, "max": c.points, "status": "fail",
                            "reason": why, "detail": []}
    outdir.mkdir(parents=True, exist_ok=True)
    state = {"lab": lab, "source": str(submission), "evaluation": {"intake": Outcome(False, error=reason)}}
    (outdir / f"{name}.md").write_text(sheet(state, lines))
    summary = {"cell": lab.name, "submission": str(submission), "lines": lines, "score": 0,
               "max": max_points(lab), "refused": reason, "seconds": 0.0, "known_damage": [],
               "stages_s": {}, "stages_how": {}}
    (outdir / f"{name}.json").write_text(json.dumps(summary, indent=2) + "\n")
    suite = ET.Element("testsuite", name=lab.name, tests=str(len(CHECKS)),
                       failures=str(sum(l["status"] == "fail" for l in lines.values())), errors="0",
                       skipped=str(sum(l["status"] == "n/a" for l in lines.values())))
    for c in CHECKS:
        case = ET.SubElement(suite, "testcase", classname="ecdora.grade_checks", name=f"test_{c.key}")
        props = ET.SubElement(case, "properties")
        ET.SubElement(props, "property", name="points", value="0")
        ET.SubElement(props, "property", name="max_points", value=str(lines[c.key]["max"]))
        if lines[c.key]["status"] == "n/a":
            ET.SubElement(case, "skipped", message=lines[c.key]["reason"])
        else:
            ET.SubElement(case, "failure", message=lines[c.key]["reason"])
    root = ET.Element("testsuites")
    root.append(suite)
    ET.ElementTree(root).write(outdir / f"{name}.xml", encoding="utf-8", xml_declaration=True)
    return {**summary, "progress": [], "sheet": str(outdir / f"{name}.md"), "junit": str(outdir / f"{name}.xml")}


def main_grade(cell: str, submission: str | None, outdir: str | None = None) -> int:
    lab = load_lab(cell)
    sub = Path(submission) if submission else None
    print(f"[{cell}] grading {submission or 'the reference layout'} ...", file=sys.stderr, flush=True)
    result = grade(lab, sub, Path(outdir) if outdir else None,
                   progress=lambda line: print(f"[{cell}]   {line}", file=sys.stderr, flush=True))
    print(f"[{cell}] {result['submission']}: {result['score']} / {result['max']}"
          + (f"  REFUSED: {result['refused']}" if result["refused"] else ""))
    for key, l in ([] if result["refused"] else result["lines"].items()):
        if l["status"] not in ("pass", "n/a") and l["max"]:
            print(f"  lost {l['max']:>2}  {key}: {l['reason'].splitlines()[0] if l['reason'] else ''}")
    print(f"sheet: {result['sheet']}\njunit: {result['junit']}")
    if result["refused"]:
        return 2
    return 0 if result["score"] == result["max"] else 1
