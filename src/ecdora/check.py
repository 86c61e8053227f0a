"""The sign-off path of one lab: schematic, layout, DRC, LVS, extraction, bench, and its report."""
from __future__ import annotations

import json
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import re

from . import bench, cache, domino, drc, extract, layout, lvs, schematic
from .arrange import kit_cell_gds
from .config import TEMPLATE_FILE, EcdoraError, Lab, kit_file, lab_names, read_lab, template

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


def _sim_domino(lab: Lab, gds: Path, workdir: Path) -> tuple[dict, dict | None]:
    """The bench at the sign-off corners and, for a lab with [domino], the domino tests, side by side
    on one extracted netlist."""
    netlist = extract.extract_rc(gds, lab.name, workdir / "rc")
    if "domino" not in lab.data:
        return bench.run_corners(lab, netlist, lab.name, workdir / "bench", CORNERS), None
    with ThreadPoolExecutor(1) as pool:
        dom = pool.submit(domino.run_tests, lab, netlist, workdir / "domino")
        sim = bench.run_corners(lab, netlist, lab.name, workdir / "bench", CORNERS)
        return sim, dom.result()


def reference_lab(lab: Lab) -> Lab:
    """The lab as its kit reference cell is benched: the lab itself for a combinational lab.

    A clocked lab's reference is a combinational kit cell: it is benched with the lab's data inputs
    renamed by lab.toml [reference] pins = {OURS = "KITS"} and a Verilog model made from [logic]
    (build/<cell>/reference/model/<kit cell>.v); the clock pin has no counterpart."""
    if not lab.clock:
        return lab
    name = lab.data["cell"]["reference"]
    ren = lab.data.get("reference", {}).get("pins", {})

    def r(p: str) -> str:
        return ren.get(p, p)

    own = lab.data.get("reference", {}).get("logic")
    if own:
        return _reference_lab_own(lab, name, own)
    logic = lab.data.get("logic", {})
    if set(logic) != set(lab.outputs):
        raise EcdoraError(f"lab {lab.name}: [logic] must give every output for the reference bench")
    exprs = {}
    for out, expr in logic.items():
        if not re.fullmatch(r"[A-Za-z0-9_&|^~() ]+", expr):
            raise EcdoraError(f"lab {lab.name}: [logic] {out} uses more than & | ^ ~ ( ) and pin names")
        exprs[r(out)] = re.sub(r"[A-Za-z_][A-Za-z0-9_]*", lambda m: r(m.group(0)), expr)
    inputs = [r(p) for p in lab.data_inputs]
    outputs = [r(p) for p in lab.outputs]
    folder = lab.build / "reference" / "model"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.v").write_text(
        f"// combinational model of {name} for the {lab.name} reference bench, from its [logic]\n"
        f"module {name} ({', '.join(outputs + inputs)});\n"
        f"    output {', '.join(outputs)};\n    input {', '.join(inputs)};\n"
        + "".join(f"    assign {o} = {e};\n" for o, e in exprs.items()) + "endmodule\n")
    data = {"cell": {"name": name, "pins": [r(p) for p in lab.pins if p != lab.clock],
                     "inputs": inputs, "outputs": outputs, "reference": name},
            "logic": exprs, **({"swing": lab.data["swing"]} if "swing" in lab.data else {})}
    return Lab(name, folder, data)


def _reference_lab_own(lab: Lab, name: str, logic: dict) -> Lab:
    """The reference lab of a clocked lab whose kit cell does not share its pins (dual-rail inputs,
    extra outputs, a wider cell compared per bit): lab.toml [reference] logic = {KIT_OUT = "expr"}
    gives the kit cell's outputs and functions over the kit's input names (inputs in order of first
    appearance, or [reference] inputs = [...])."""
    names = []
    for out, expr in logic.items():
        if not re.fullmatch(r"[A-Za-z0-9_&|^~() ]+", expr):
            raise EcdoraError(f"lab {lab.name}: [reference] logic {out} uses more than & | ^ ~ ( ) and pin names")
        names += [n for n in dict.fromkeys(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", expr)) if n not in names]
    inputs = list(lab.data["reference"].get("inputs", names))
    outputs = list(logic)
    folder = lab.build / "reference" / "model"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.v").write_text(
        f"// combinational model of {name} for the {lab.name} reference bench, from its [reference] logic\n"
        f"module {name} ({', '.join(outputs + inputs)});\n"
        f"    output {', '.join(outputs)};\n    input {', '.join(inputs)};\n"
        + "".join(f"    assign {o} = {e};\n" for o, e in logic.items()) + "endmodule\n")
    pins = inputs + ["VGND", "VNB", "VPB", "VPWR"] + outputs
    data = {"cell": {"name": name, "pins": pins, "inputs": inputs, "outputs": outputs, "reference": name},
            "logic": dict(logic)}
    return Lab(name, folder, data)


def _summary(sim: dict) -> dict:
    keys = ("pass", "worst_delay_ps", "delays_ps", "energy_fj", "voh_min_v", "vol_max_v", "runtime_s")
    clocked = ("precharge_delay_ps", "clock_energy_fj", "period_ns")   # the clocked bench's extras
    return {corner: {k: r[k] for k in keys + clocked if k in keys or k in r} for corner, r in sim.items()}


_reference_runs: dict[tuple, dict] = {}
_reference_locks: dict[tuple, threading.Lock] = {}


def reference_sim(lab: Lab) -> dict:
    """The bench on the lab's kit reference cell, extracted from $PDK_ROOT at run time; labs with
    the same reference, pins and Verilog model share one run per process (labs checked in
    parallel threads wait for it)."""
    name = lab.data["cell"]["reference"]
    rlab = reference_lab(lab)
    model = rlab.folder / f"{rlab.name}.v"
    key = (name, tuple(rlab.pins), tuple(rlab.inputs), tuple(rlab.outputs), rlab.swing,
           model.read_text().replace(rlab.name, "<cell>") if model.is_file() else "")
    with _reference_locks.setdefault(key, threading.Lock()):
        if key not in _reference_runs:
            work = lab.build / "reference"
            gds = kit_cell_gds(name, work)
            _reference_runs[key] = _summary(_sim(rlab, gds, name, work))
    return _reference_runs[key]


def signoff_inputs(lab: Lab, gds: Path) -> str:
    """sha256 of everything a sign-off report is computed from: the layout's geometry, the lab's
    data, schematic, CDL and Verilog model, the template, the package's code, the kit's GDS, and
    the data and generator of every other lab (the abutment arrangement places their layouts);
    a report whose key differs is not reused (grading, the block, the unmet list)."""
    others = [p for n in lab_names(lab.folder.parent) if n != lab.name for p in read_lab(lab.folder.parent / n).sources]
    kit = kit_file("gds")
    return cache.key(cache.gds_digest(gds), repr(lab.data), cache.source(lab.schematic), cache.source(lab.cdl),
                     cache.source(lab.folder / f"{lab.name}.v"), cache.source(TEMPLATE_FILE),
                     cache.package_digest(), str(kit), kit.stat().st_size, kit.stat().st_mtime_ns,
                     *(cache.source(p) for p in others))


def current_report(lab: Lab) -> dict | None:
    """build/<cell>/report.json if it was made from the lab and code as they are now, else None."""
    path = lab.build / "report.json"
    if not path.is_file():
        return None
    report = json.loads(path.read_text())
    with tempfile.TemporaryDirectory(dir=lab.build) as tmp:     # callers may ask at once
        key = signoff_inputs(lab, layout.build(lab, Path(tmp) / f"{lab.name}.gds"))
    return report if report.get("inputs_sha256") == key else None


def check(lab: Lab, with_reference: bool = True) -> dict:
    """Run every step for lab into build/<cell>/ and write report.json; returns the report."""
    work = lab.build
    work.mkdir(parents=True, exist_ok=True)
    stages: dict[str, float] = {}
    start = time.monotonic()
    _timed(stages, "schematic", schematic.check_cdl, lab, work / "xschem")
    gds = _timed(stages, "layout", layout.build, lab)
    with ThreadPoolExecutor(4) as pool:
        drc_job = pool.submit(_timed, stages, "drc", drc.check_drc, gds, lab.name, work / "drc")
        abut_job = pool.submit(_timed, stages, "abutment", drc.check_abutment, gds, lab.name, work / "abut")
        ref_job = pool.submit(_timed, stages, "reference", reference_sim, lab) if with_reference else None
        spice = _timed(stages, "extract_lvs", extract.extract_lvs, gds, lab.name, work / "lvs")
        lvs_result = _timed(stages, "lvs", lvs.lvs, spice, lab.name, lab.cdl, work / "lvs", lab.pins)
        sim, dom = _timed(stages, "bench", _sim_domino, lab, gds, work)
        drc_result = drc_job.result()
        abutment = abut_job.result()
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
            "npc_licon": drc_result["npc_licon"],
            "arrangements": {k: {"magic": a["magic"]["errors"], "klayout": a["klayout"]["errors"],
                                 "magic_items": a["magic"]["items"][:50], "klayout_rules": a["klayout"]["rules"]}
                             for k, a in drc_result["arrangements"].items()},
        },
        "abutment": {**abutment, "clean": drc.abutment_clean(abutment)},
        "lvs": lvs_result,
        "sim": _summary(sim),
        "reference": _reference_entry(lab, reference) if reference else None,
        "stages_s": stages,
        "total_s": round(time.monotonic() - start, 2),
        "inputs_sha256": signoff_inputs(lab, gds),
        "geometry_sha256": layout.geometry_digest(gds, lab.name),
    }
    if dom is not None:
        report["domino"] = dom
    report["signed_off"] = passed(report)
    (work / "report.json").write_text(json.dumps(report, indent=2) + "\n")
    return report


def _reference_entry(lab: Lab, sim: dict) -> dict:
    """The kit reference cell's bench figures with its size, measured from the kit GDS."""
    name = lab.data["cell"]["reference"]
    width = layout.cell_width(kit_cell_gds(name, lab.build / "reference"), name)
    return {"cell": name, "width_sites": round(width / template()["row"]["site_um"]),
            "area_um2": round(width * template()["row"]["height_um"], 4), "sim": sim}


def passed(report: dict) -> bool:
    """A cell counts only when every check holds: DRC between taps and in the array, licon.15, the
    abutment beside every kit edge group and every lab, LVS, the benches, the domino tests and a
    whole number of sites."""
    return (report["drc"]["magic"] == 0 and report["drc"]["klayout"] == 0 and not report["drc"]["npc_licon"]
            and report["abutment"]["clean"] and report["lvs"]["match"]
            and all(report["sim"][c]["pass"] for c in CORNERS)
            and (report.get("domino") is None or report["domino"]["pass"])
            and abs(report["width_sites"] - report["width_um"] / template()["row"]["site_um"]) < 1e-6)
