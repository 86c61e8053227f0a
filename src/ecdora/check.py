"""The sign-off path of one lab: schematic, layout, DRC, LVS, extraction, bench, and its report."""
from __future__ import annotations

import json
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import bench, drc, extract, layout, lvs, schematic
from .arrange import kit_cell_gds
from .config import Lab, template

CORNERS = tuple(template()["bench"]["signoff_corners"])


def _timed(stages: dict, name: str, fn, *args):
    start = time.monotonic()
    try:
        return fn(*args)
    finally:
        stages[name] = round(time.monotonic() - start, 2)


def _sim(lab: Lab, gds: Path, cell: str, workdir: Path) -> dict:
    netlist = extract.extract_rc(gds, cell, workdir / "rc")
    return bench.run_corners(lab, netlist, cell, workdir / "bench", CORNERS)


def _summary(sim: dict) -> dict:
    keys = ("pass", "worst_delay_ps", "delays_ps", "energy_fj", "voh_min_v", "vol_max_v", "runtime_s")
    return {corner: {k: r[k] for k in keys} for corner, r in sim.items()}


_reference_runs: dict[tuple, dict] = {}


def reference_sim(lab: Lab) -> dict:
    """The bench on the lab's kit reference cell, extracted from $PDK_ROOT at run time; labs with
    the same reference, pins and Verilog model share one run per process."""
    name = lab.data["cell"]["reference"]
    model = lab.folder / f"{lab.name}.v"
    key = (name, tuple(lab.pins), tuple(lab.inputs), tuple(lab.outputs), lab.swing,
           model.read_text().replace(lab.name, "<cell>") if model.is_file() else "")
    if key not in _reference_runs:
        work = lab.build / "reference"
        gds = kit_cell_gds(name, work)
        _reference_runs[key] = _summary(_sim(lab, gds, name, work))
    return _reference_runs[key]


def check(lab: Lab, with_reference: bool = True) -> dict:
    """Run every step for lab into build/<cell>/ and write report.json; returns the report."""
    work = lab.build
    work.mkdir(parents=True, exist_ok=True)
    stages: dict[str, float] = {}
    start = time.monotonic()
    _timed(stages, "schematic", schematic.check_cdl, lab, work / "xschem")
    gds = _timed(stages, "layout", layout.build, lab)
    with ThreadPoolExecutor(3) as pool:
        drc_job = pool.submit(_timed, stages, "drc", drc.check_drc, gds, lab.name, work / "drc")
        ref_job = pool.submit(_timed, stages, "reference", reference_sim, lab) if with_reference else None
        spice = _timed(stages, "extract_lvs", extract.extract_lvs, gds, lab.name, work / "lvs")
        lvs_result = _timed(stages, "lvs", lvs.lvs, spice, lab.name, lab.cdl, work / "lvs")
        sim = _timed(stages, "bench", _sim, lab, gds, lab.name, work)
        drc_result = drc_job.result()
        reference = ref_job.result() if ref_job else None
    width = layout.cell_width(gds, lab.name)
    sites = width / template()["row"]["site_um"]
    report = {
        "cell": lab.name,
        "area_um2": round(width * template()["row"]["height_um"], 4),
        "width_um": round(width, 4),
        "width_sites": round(sites),
        "transistors": schematic.transistor_count(lab.cdl),
        "drc": {
            "magic": sum(a["magic"]["errors"] for a in drc_result["arrangements"].values()),
            "klayout": sum(a["klayout"]["errors"] for a in drc_result["arrangements"].values()),
            "arrangements": {k: {"magic": a["magic"]["errors"], "klayout": a["klayout"]["errors"],
                                 "magic_items": a["magic"]["items"][:50], "klayout_rules": a["klayout"]["rules"]}
                             for k, a in drc_result["arrangements"].items()},
        },
        "lvs": lvs_result,
        "sim": _summary(sim),
        "reference": {"cell": lab.data["cell"]["reference"], "sim": reference} if reference else None,
        "stages_s": stages,
        "total_s": round(time.monotonic() - start, 2),
    }
    report["signed_off"] = passed(report)
    (work / "report.json").write_text(json.dumps(report, indent=2) + "\n")
    return report


def passed(report: dict) -> bool:
    """A cell counts only when every check holds."""
    return (report["drc"]["magic"] == 0 and report["drc"]["klayout"] == 0 and report["lvs"]["match"]
            and all(report["sim"][c]["pass"] for c in CORNERS)
            and abs(report["width_sites"] - report["width_um"] / template()["row"]["site_um"]) < 1e-6)
