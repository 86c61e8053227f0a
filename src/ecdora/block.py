"""A routed block of the lab cells (issue 9): our cells placed and routed by OpenROAD through
OpenROAD-flow-scripts (sky130hd), then signed off with our own tools.

  ecdora block [--until route]

The block is generated from lab data: a 4-bit ripple adder per full-adder lab (lab.toml [cell]
function = "full adder"), a 4-bit domino carry chain per clocked carry lab ([clock], data inputs
A B CIN), and one instance of every other lab. A lab takes part when it has a layout generator,
its LEF and both Liberty files (views), router access to every signal pin in its LEF
(router_access: OpenROAD's own pin_access), and a signed-off check (build/<cell>/report.json newer than its layout.py); the
others are named with the reason and left out.

Everything goes to build/block/: the Verilog, SDC and ORFS config.mk, ORFS's work folders under
orfs/, our GDS per cell (ecdora.layout.build), and the sign-off: router DRC (the detailed-route
report), OpenSTA at tt and ss (our Liberty and the kit's sky130_fd_sc_hd Liberty for the cells the
flow inserts), Magic drc(full) on the flattened merged GDS, netgen LVS of the merged GDS against
the flow's final netlist with power pins (our CDLs, the kit's CDL for kit cells), a picture.
"""
from __future__ import annotations

import json
import math
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import cache, drc, extract, layout, lvs, views
from .config import BUILD, EcdoraError, cores, Lab, lab_names, load_lab, flow_home, pdk_root, require_tool, shown, template

BLOCK = BUILD / "block"
TOP = "ecdora_block"
PLATFORM = "sky130hd"
BITS = 4
# The block clock: 10 ns holds a 4-bit ripple of the slowest adder at ss (8.0 ns measured, GDI-MUX)
# with margin; a domino lab's [clock] period_ns takes over when longer.  The block's data ports
# change and are sampled on the falling (precharge) edge, as a domino stage's inputs must: they
# settle while the dynamic nodes precharge and stay still through evaluate.
PERIOD_NS = 10.0
KIT_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
KIT_CDL = "sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl"
STA_CORNERS = {"tt": "tt_025C_1v80", "ss": "ss_100C_1v60"}
ORFS_STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
# Floorplan: a compact square core at this utilization of our cells' area (the flow adds taps),
# at least MIN_CORE_UM a side (room for the power straps and the block pins), whole sites and rows.
CORE_UTILIZATION = 0.40
MIN_CORE_UM = 16.0
MARGIN_UM = (2.76, 2.72)   # die edge to core: 6 sites, 1 row
PLACE_DENSITY = 0.65


# ---------------------------------------------------------------------------------------------
# Which labs, and the netlist
# ---------------------------------------------------------------------------------------------
@dataclass
class Inst:
    name: str
    master: str
    pins: dict[str, str]


@dataclass
class Design:
    labs: list[Lab]
    inputs: list[str] = field(default_factory=list)
    outputs: list[str] = field(default_factory=list)
    wires: list[str] = field(default_factory=list)
    insts: list[Inst] = field(default_factory=list)
    clock: str | None = None
    period_ns: float = PERIOD_NS
    roles: dict[str, str] = field(default_factory=dict)   # cell -> what it does in the block


PIN_ACCESS_TCL = """\
read_lef {tlef}
read_lef {lef}
read_verilog top.v
link_design top
initialize_floorplan -die_area {{0 0 {die_w:.2f} {die_h:.2f}}} -core_area {{{core}}} -site unithd
source {tracks}
place_pins -hor_layers met3 -ver_layers met2
set_routing_layers -signal met1-met5
place_inst -name u_r0 -origin {{{x0:.2f} {y0:.2f}}} -orientation R0 -status FIRM
place_inst -name u_mx -origin {{{x0:.2f} {y1:.2f}}} -orientation MX -status FIRM
pin_access
puts ECDORA_PIN_ACCESS_DONE
"""


def router_access(lef: Path, cell: str, pins: list[str], work: Path) -> dict[str, bool]:
    """{pin: whether OpenROAD's detailed router finds an access point}: the cell placed alone
    twice (R0 and MX, as on alternate rows) with the platform's tracks, and the router's own
    pin_access run on the connected pins; a pin it reports with no access point is left
    unconnected and the run repeated, until the rest pass. Once per LEF, pins and platform in a
    run (ecdora.cache): the block's readiness and its test share one result."""
    home = flow_home() / "platforms" / PLATFORM
    parts = (cache.source(lef), cell, tuple(pins), str(home), cache.source(home / "lef" / "sky130_fd_sc_hd.tlef"),
             cache.source(home / "make_tracks.tcl"))
    return cache.json_result("router_access", parts, lambda: _router_access(lef, cell, pins, work, home))


def _router_access(lef: Path, cell: str, pins: list[str], work: Path, home: Path) -> dict[str, bool]:
    w, _ = _lef_size(lef)
    row, site = template()["row"]["height_um"], template()["row"]["site_um"]
    m = (6 * site, row)
    die_w, die_h = w + 2 * m[0], 2 * row + 2 * m[1]
    work.mkdir(parents=True, exist_ok=True)
    (work / "pa.tcl").write_text(PIN_ACCESS_TCL.format(
        tlef=home / "lef" / "sky130_fd_sc_hd.tlef", lef=Path(lef).resolve(),
        die_w=die_w, die_h=die_h, core=f"{m[0]:.2f} {m[1]:.2f} {die_w - m[0]:.2f} {die_h - m[1]:.2f}",
        tracks=home / "make_tracks.tcl", x0=m[0], y0=m[1], y1=m[1] + 2 * row))
    result, connected = {p: True for p in pins}, list(pins)
    while connected:
        ports = ", ".join(connected)
        conns = lambda: ", ".join(f".{p}({p})" for p in connected)
        (work / "top.v").write_text(f"module top ({ports});\n  inout {ports};\n"
                                    f"  {cell} u_r0 ({conns()});\n  {cell} u_mx ({conns()});\nendmodule\n")
        require_tool("openroad")
        proc = subprocess.run(["openroad", "-no_init", "-exit", "pa.tcl"], cwd=work,
                              capture_output=True, text=True, timeout=600)
        out = proc.stdout + proc.stderr
        (work / "pa.log").write_text(out)
        if "ECDORA_PIN_ACCESS_DONE" in out:
            return result
        miss = re.search(r"No access point for u_\w+/(\S+) ", out)
        if not miss or miss.group(1) not in connected:
            raise EcdoraError(f"OpenROAD pin access failed without naming a pin, see {shown(work / 'pa.log')}")
        result[miss.group(1)] = False
        connected.remove(miss.group(1))
    return result


def _ready(name: str) -> tuple[Lab | None, str]:
    """(lab, "") if the lab can go into the block, else (None, reason)."""
    try:
        lab = load_lab(name)
    except EcdoraError as err:
        return None, str(err)
    if not lab.generator.is_file():
        return None, f"no {shown(lab.generator)}"
    missing = [shown(p) for p in [views.lef_path(lab), *views.lib_paths(lab).values()] if not p.is_file()]
    if missing:
        return None, "no " + ", ".join(map(str, missing))
    libs = views.lib_paths(lab)
    if {k[:2] for k in libs} != set(STA_CORNERS):
        return None, f"Liberty corners {sorted(libs)} are not tt and ss"
    access = router_access(views.lef_path(lab), lab.name, lab.inputs + lab.outputs, BLOCK / "pin_access" / lab.name)
    blocked = [p for p, ok in access.items() if not ok]
    if blocked:
        return None, (f"no router access to pin(s) {', '.join(blocked)} in {shown(views.lef_path(lab))}: "
                      "OpenROAD's pin_access finds no access point")
    report = lab.build / "report.json"
    from .check import check, current_report
    if current_report(lab) is None:       # a cell goes into the block only after its own sign-off
        check(lab)
    try:
        signed = json.loads(report.read_text()).get("signed_off")
    except json.JSONDecodeError:
        return None, f"{shown(report)} is not readable"
    if signed is not True:
        return None, "check does not pass (report.json signed_off is false)"
    return lab, ""


def ready_labs() -> tuple[list[Lab], dict[str, str]]:
    """The labs that go into the block, and {lab: reason} for those left out."""
    labs, skipped = [], {}
    for name in lab_names():
        lab, why = _ready(name)
        if lab is None:
            skipped[name] = why
        else:
            labs.append(lab)
    return labs, skipped


def _is_full_adder(lab: Lab) -> bool:
    return (lab.data["cell"].get("function") == "full adder" and not lab.clock
            and set(lab.inputs) == {"A", "B", "CIN"} and set(lab.outputs) == {"SUM", "COUT"})


def _is_domino_carry(lab: Lab) -> bool:
    return bool(lab.clock) and set(lab.data_inputs) == {"A", "B", "CIN"} and len(lab.outputs) == 1


def plan(labs: list[Lab]) -> Design:
    """The block netlist: shared operands a0..a3, b0..b3, cin (and clk), one output per result."""
    if not labs:
        raise EcdoraError("no lab is ready for the block (a LEF, both Liberty files and a passing check)")
    d = Design(labs)
    d.inputs = [f"a{i}" for i in range(BITS)] + [f"b{i}" for i in range(BITS)] + ["cin"]
    clocked = [lab for lab in labs if lab.clock]
    if clocked:
        d.clock = "clk"
        d.inputs.append("clk")
        d.period_ns = max([PERIOD_NS] + [float(lab.data["clock"].get("period_ns", 0)) for lab in clocked])
    pool = [s for i in range(BITS) for s in (f"a{i}", f"b{i}")] + ["cin"]
    others = 0
    for lab in labs:
        n = lab.name
        if _is_full_adder(lab) or _is_domino_carry(lab):
            out = "COUT" if _is_full_adder(lab) else lab.outputs[0]
            d.roles[n] = (f"{BITS}-bit ripple adder" if _is_full_adder(lab)
                          else f"{BITS}-bit domino carry chain")
            carry = "cin"
            for i in range(BITS):
                nxt = f"co_{n}" if i == BITS - 1 else f"c{i + 1}_{n}"
                pins = {"A": f"a{i}", "B": f"b{i}", "CIN": carry, out: nxt}
                if lab.clock:
                    pins[lab.clock] = d.clock
                if "SUM" in lab.outputs:
                    pins["SUM"] = f"s{i}_{n}"
                    d.outputs.append(f"s{i}_{n}")
                if i < BITS - 1:
                    d.wires.append(nxt)
                d.insts.append(Inst(f"{'fa' if _is_full_adder(lab) else 'dom'}{i}_{n}", n, pins))
                carry = nxt
            d.outputs.append(f"co_{n}")
            continue
        d.roles[n] = "one instance"
        pins = {}
        for j, p in enumerate(lab.data_inputs):
            pins[p] = pool[(others * 3 + j) % len(pool)]
        if lab.clock:
            pins[lab.clock] = d.clock
        for p in lab.outputs:
            pins[p] = f"{p.lower()}_{n}"
            d.outputs.append(pins[p])
        d.insts.append(Inst(f"u_{n}", n, pins))
        others += 1
    used = {net for inst in d.insts for net in inst.pins.values()}
    d.inputs = [p for p in d.inputs if p in used]   # a block input that nothing reads is left out
    return d


def verilog(d: Design) -> str:
    ports = d.inputs + d.outputs
    lines = [f"// {TOP}: generated by ecdora.block from labs/*/lab.toml; our cells are Liberty cells",
             f"module {TOP} ({', '.join(ports)});"]
    lines += [f"  input {p};" for p in d.inputs] + [f"  output {p};" for p in d.outputs]
    lines += [f"  wire {w};" for w in d.wires]
    for inst in d.insts:
        conn = ", ".join(f".{p}({net})" for p, net in inst.pins.items())
        lines.append(f"  {inst.master} {inst.name} ({conn});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def sdc(d: Design) -> str:
    clk = "clk" if d.clock else "vclk"
    data_in = [p for p in d.inputs if p != d.clock]
    src = f"[get_ports {d.clock}]" if d.clock else ""
    return "\n".join([
        f"# {TOP}: generated by ecdora.block",
        f"create_clock -name {clk} -period {d.period_ns:g} {src}".rstrip(),
        f"set_input_delay 0 -clock {clk} -clock_fall [get_ports {{{' '.join(data_in)}}}]",
        f"set_output_delay 0 -clock {clk} -clock_fall [all_outputs]",
        f"set_input_transition 0.1 [get_ports {{{' '.join(data_in)}}}]",
        "set_load 0.005 [all_outputs]",
    ]) + "\n"


# The platform's grid puts met4/met5 straps 27 um apart, wider than this block's core; ours keeps
# the same structure (met1 rails on the rows, met4 and met5 straps, block pins on met5) at a
# pitch that fits a small core.
PDN_TCL = """\
# {top}: power grid, generated by ecdora.block
add_global_connection -net {{VDD}} -inst_pattern {{.*}} -pin_pattern {{VPWR}} -power
add_global_connection -net {{VDD}} -inst_pattern {{.*}} -pin_pattern {{VPB}}
add_global_connection -net {{VSS}} -inst_pattern {{.*}} -pin_pattern {{VGND}} -ground
add_global_connection -net {{VSS}} -inst_pattern {{.*}} -pin_pattern {{VNB}}
global_connect
set_voltage_domain -name {{CORE}} -power {{VDD}} -ground {{VSS}}
define_pdn_grid -name {{grid}} -voltage_domains {{CORE}} -pins {{met5}}
add_pdn_stripe -grid {{grid}} -layer {{met1}} -width {{0.48}} -pitch {{5.44}} -offset {{0}} -followpins
add_pdn_stripe -grid {{grid}} -layer {{met4}} -width {{1.6}} -pitch {{{pitch}}} -offset {{{offset}}}
add_pdn_stripe -grid {{grid}} -layer {{met5}} -width {{1.6}} -pitch {{{pitch}}} -offset {{{offset}}}
add_pdn_connect -grid {{grid}} -layers {{met1 met4}}
add_pdn_connect -grid {{grid}} -layers {{met4 met5}}
"""
PDN_PITCH_UM = 10.88   # four rows
PDN_OFFSET_UM = 2.72


def _lef_size(lef: Path) -> tuple[float, float]:
    m = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", Path(lef).read_text(), re.M)
    if not m:
        raise EcdoraError(f"no SIZE in {shown(lef)}")
    return float(m.group(1)), float(m.group(2))


def floorplan(d: Design) -> tuple[tuple[float, ...], tuple[float, ...]]:
    """(die, core) boxes in um: square core of our cells' area / CORE_UTILIZATION."""
    sizes = {lab.name: _lef_size(views.lef_path(lab)) for lab in d.labs}
    area = sum(sizes[i.master][0] * sizes[i.master][1] for i in d.insts)
    side = max(math.sqrt(area / CORE_UTILIZATION), MIN_CORE_UM)
    site, row = 0.46, 2.72
    w, h = math.ceil(side / site) * site, math.ceil(side / row) * row
    mx, my = MARGIN_UM
    core = (mx, my, mx + w, my + h)
    die = (0.0, 0.0, w + 2 * mx, h + 2 * my)
    return die, core


def config_mk(d: Design, gds: dict[str, Path], cores: int) -> str:
    die, core = floorplan(d)
    ours = " ".join(lab.name for lab in d.labs)
    lefs = " ".join(str(views.lef_path(lab)) for lab in d.labs)
    libs = " ".join(str(p) for lab in d.labs for k, p in views.lib_paths(lab).items() if k.startswith("tt"))
    return "\n".join([
        f"# {TOP}: ORFS design config, generated by ecdora.block",
        f"export DESIGN_NAME = {TOP}",
        f"export DESIGN_NICKNAME = {TOP}",
        f"export PLATFORM = {PLATFORM}",
        f"export WORK_HOME = {BLOCK / 'orfs'}",
        f"export VERILOG_FILES = {BLOCK / (TOP + '.v')}",
        f"export SDC_FILE = {BLOCK / (TOP + '.sdc')}",
        f"export ADDITIONAL_LEFS = {lefs}",
        f"export ADDITIONAL_LIBS = {libs}",
        f"export ADDITIONAL_GDS = {' '.join(str(gds[lab.name]) for lab in d.labs)}",
        "# our cells are instantiated, never chosen: not for ABC, not for the resizer",
        f"export DONT_USE_CELLS = {ours}",
        "# flat synthesis of the top only: our cells are Liberty (black/white) boxes to Yosys",
        "export SYNTH_HIERARCHICAL = 0",
        "# the ports connect straight to our cells: no port buffers (they would double the area)",
        "export DONT_BUFFER_PORTS = 1",
        f"export DIE_AREA = {' '.join(f'{v:.2f}' for v in die)}",
        f"export CORE_AREA = {' '.join(f'{v:.2f}' for v in core)}",
        f"export PLACE_DENSITY = {PLACE_DENSITY}",
        f"export PDN_TCL = {BLOCK / 'pdn.tcl'}",
        f"export NUM_CORES = {cores}",
    ]) + "\n"


# ---------------------------------------------------------------------------------------------
# Running
# ---------------------------------------------------------------------------------------------
def orfs_paths() -> dict[str, Path]:
    work = BLOCK / "orfs"
    sub = Path(PLATFORM) / TOP / "base"
    return {k: work / k / sub for k in ("results", "reports", "logs", "objects")}


def _orfs(target: str, config: Path) -> None:
    log = BLOCK / "logs" / f"orfs_{target}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    cmd = ["make", "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={config}", target]
    with open(log, "w") as f:
        proc = subprocess.run(cmd, cwd=BLOCK, stdout=f, stderr=subprocess.STDOUT, timeout=3600)
    if proc.returncode != 0:
        tail = log.read_text().splitlines()[-15:]
        raise EcdoraError(f"ORFS '{target}' failed (exit {proc.returncode}), see {shown(log)}:\n"
                          + "\n".join(tail))


def _run(cmd: list[str], cwd: Path, log: Path, timeout: float = 1800) -> str:
    require_tool(cmd[0])
    cwd.mkdir(parents=True, exist_ok=True)
    proc = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    out = proc.stdout + proc.stderr
    log.write_text(out)
    if proc.returncode != 0:
        raise EcdoraError(f"{cmd[0]} failed (exit {proc.returncode}), see {shown(log)}")
    return out


# ---------------------------------------------------------------------------------------------
# Checks on the flow's results
# ---------------------------------------------------------------------------------------------
def _instances(netlist: str) -> dict[str, str]:
    """{instance: master} of a flat structural Verilog module (OpenROAD's write_verilog)."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", netlist, flags=re.S)
    insts = {}
    for stmt in text.split(";"):
        m = re.match(r"\s*([A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(", stmt)
        if m and m.group(1) not in ("module", "input", "output", "inout", "wire", "assign", "reg"):
            insts[m.group(2).lstrip("\\")] = m.group(1)
    return insts


def check_survival(d: Design, final_v: Path) -> dict:
    """Every instance of the generated block netlist is in the flow's final netlist with its
    master, and no other instance of our cells appeared."""
    found = _instances(final_v.read_text())
    ours = {lab.name for lab in d.labs}
    lost = [i.name for i in d.insts if found.get(i.name) != i.master]
    extra = [n for n, m in found.items() if m in ours and n not in {i.name for i in d.insts}]
    kit = sorted({m for m in found.values() if m not in ours})
    return {"ok": not lost and not extra, "lost": lost, "extra": extra,
            "ours": sum(1 for m in found.values() if m in ours), "kit_masters": kit}


def router_drc(paths: dict[str, Path]) -> dict:
    """Violations left by the detailed router: its final report and the last count in its log."""
    rpt = paths["reports"] / "5_route_drc.rpt"
    log = paths["logs"] / "5_2_route.log"
    if not log.is_file():
        raise EcdoraError(f"no detailed-route log {shown(log)}")
    text = log.read_text()
    counts = re.findall(r"Number of violations = (\d+)", text)
    if not counts:
        raise EcdoraError(f"the detailed-route log {shown(log)} gives no violation count")
    report = rpt.read_text() if rpt.is_file() else ""
    listed = len(re.findall(r"violation type:", report))
    return {"violations": max(int(counts[-1]), listed), "log_count": int(counts[-1]),
            "report_count": listed, "report": str(shown(rpt))}


_STA = """\
{libs}
read_verilog {{{netlist}}}
link_design {top}
read_sdc {{{sdc}}}
{spef}
{dcalc}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 4
report_checks -path_delay max -format full -digits 4
report_checks -path_delay min -format full -digits 4
puts ECDORA_STA_DONE
"""


def sta_corner(d: Design, paths: dict[str, Path], corner: str, work: Path) -> dict:
    """OpenSTA at one corner on the flow's final netlist and its extracted parasitics, with that
    corner's Liberty only: ours for our cells, the kit's for the cells the flow inserted. Our
    cells link only if our Liberty has them; report_dcalc on one arc of each shows the library
    that timed it."""
    name = STA_CORNERS[corner]
    res = paths["results"]
    libs = [f"read_liberty {{{pdk_root() / KIT_LIB.format(corner=name)}}}"]
    libs += [f"read_liberty {{{views.lib_paths(lab)[name]}}}" for lab in d.labs]
    spef = res / "6_final.spef"
    dcalc = []
    for lab in d.labs:
        inst = next(i for i in d.insts if i.master == lab.name)
        dcalc.append(f"puts \"ECDORA_DCALC {lab.name}\"\n"
                     f"report_dcalc -from {inst.name}/{lab.data_inputs[0]} -to {inst.name}/{lab.outputs[0]}")
    script = _STA.format(libs="\n".join(libs), netlist=res / "6_final.v", top=TOP, sdc=res / "6_final.sdc",
                         spef=f"read_spef {{{spef}}}" if spef.is_file() else "", dcalc="\n".join(dcalc))
    tcl = work / f"sta_{corner}.tcl"
    work.mkdir(parents=True, exist_ok=True)
    tcl.write_text(script)
    log = work / f"sta_{corner}.log"
    out = _run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], work, log)
    if "ECDORA_STA_DONE" not in out:
        raise EcdoraError(f"OpenSTA did not finish at {corner}, see {shown(log)}")
    setup = re.search(r"^worst slack max (\S+)", out, re.M)
    hold = re.search(r"^worst slack min (\S+)", out, re.M)
    tns = re.search(r"^tns max (\S+)", out, re.M)
    used = {}
    for block in out.split("ECDORA_DCALC ")[1:]:
        m = re.search(r"^Library:\s*(\S+)", block, re.M)
        used[block.split()[0]] = m.group(1) if m else None
    ok = all(used.get(lab.name) == f"{lab.name}__{name}" for lab in d.labs)
    problems = re.findall(r"^(?:Warning|Error).*$", out, re.M)
    return {"setup_ns": float(setup.group(1)) if setup else None,
            "hold_ns": float(hold.group(1)) if hold else None,
            "tns_ns": float(tns.group(1)) if tns else None,
            "our_libs": used, "our_libs_ok": ok, "spef": spef.is_file(),
            "warnings": problems, "log": str(shown(log))}


def sta(d: Design, paths: dict[str, Path], work: Path) -> dict:
    """sta_corner at tt and ss, side by side."""
    with ThreadPoolExecutor(len(STA_CORNERS)) as pool:
        jobs = {c: pool.submit(sta_corner, d, paths, c, work) for c in STA_CORNERS}
        per = {c: j.result() for c, j in jobs.items()}
    return {"corners": per, "our_libs_ok": all(r["our_libs_ok"] for r in per.values())}


# -- LVS --------------------------------------------------------------------------------------
_POWERED = """\
read_db {{{odb}}}
write_verilog -include_pwr_gnd {{{out}}}
puts ECDORA_WRITE_DONE
"""


def _subckt_pins(text: str) -> dict[str, list[str]]:
    pins = {}
    for card in lvs._cards(text):
        words = card.split()
        if words and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    return pins


def verilog_to_spice(netlist: str, top: str, subckt_pins: dict[str, list[str]]) -> str:
    """A flat structural Verilog module as a SPICE subcircuit of X cards, pins in each
    subcircuit's order; an unconnected pin, empty or left out of the instance (Verilog leaves it
    open, as CTS does for a dummy clock load's output), gets a net of its own."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", netlist, flags=re.S)
    m = re.search(rf"\bmodule\s+{re.escape(top)}\s*\((.*?)\)\s*;(.*?)\bendmodule", text, re.S)
    if not m:
        raise EcdoraError(f"no module {top} in the netlist")
    ident = lambda s: s.strip().lstrip("\\").strip()
    ports = [ident(p) for p in m.group(1).split(",") if p.strip()]
    cards = [f".subckt {top} {' '.join(ports)}"]
    n_open = 0
    for stmt in m.group(2).split(";"):
        s = stmt.strip()
        if not s or re.match(r"(input|output|inout|wire)\b", s):
            continue
        if s.startswith("assign"):
            raise EcdoraError(f"the netlist has an assign ({s}); LVS cannot take it")
        mi = re.match(r"([A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\((.*)\)\s*$", s, re.S)
        if not mi:
            raise EcdoraError(f"unreadable netlist statement: {s[:80]}")
        master, inst, body = mi.group(1), ident(mi.group(2)), mi.group(3)
        conn = {}
        for pin, net in re.findall(r"\.\s*(\w+)\s*\(\s*((?:\\\S+|[^()\s])*)\s*\)", body):
            conn[pin] = ident(net)
        if master not in subckt_pins:
            raise EcdoraError(f"no subcircuit for {master} (instance {inst})")
        nets = []
        for pin in subckt_pins[master]:
            if not conn.get(pin):
                n_open += 1
                conn[pin] = f"ecdora_open_{n_open}"
            nets.append(conn[pin])
        cards.append(f"X{inst} {' '.join(nets)} {master}")
    cards.append(f".ends {top}")
    return "\n".join(cards) + "\n"


def reference_netlist(d: Design, powered_v: Path, out: Path) -> Path:
    """The schematic side: our cells' CDLs, the kit's CDL subcircuits the flow used (MOS cards as
    sky130_fd_pr__ X cards, ecdora.lvs.kit_reference), and the block from the powered netlist."""
    netlist = powered_v.read_text()
    masters = set(_instances(netlist).values())
    ours = {lab.name: lab for lab in d.labs}
    kit_cdl = pdk_root() / KIT_CDL
    parts = []
    for master in sorted(masters):
        if master in ours:
            parts.append(ours[master].cdl.read_text())
        else:
            parts.append(lvs.kit_reference(kit_cdl, master, out.parent / "kit" / f"{master}.spice").read_text())
    body = "\n".join(parts)
    out.write_text(f"* {TOP}: reference for LVS, generated by ecdora.block\n{body}\n"
                   + verilog_to_spice(netlist, TOP, _subckt_pins(body)))
    return out


def run_lvs(d: Design, paths: dict[str, Path], gds: Path, work: Path) -> dict:
    work.mkdir(parents=True, exist_ok=True)
    powered = work / f"{TOP}.pwr.v"
    tcl = work / "write_powered.tcl"
    tcl.write_text(_POWERED.format(odb=paths["results"] / "6_final.odb", out=powered))
    out = _run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], work, work / "write_powered.log")
    if "ECDORA_WRITE_DONE" not in out or not powered.is_file():
        raise EcdoraError(f"OpenROAD did not write the powered netlist, see {shown(work / 'write_powered.log')}")
    ref = reference_netlist(d, powered, work / f"{TOP}.ref.spice")
    layout_spice = extract.extract_lvs(gds, TOP, work / "extract")
    result = lvs.lvs(layout_spice, TOP, ref, work / "netgen", alone=False)   # the kit's CDL writes fingers as one device (m=)
    result["report"] = str(shown(work / "netgen" / f"lvs_{TOP}.out"))
    return result


# -- picture ----------------------------------------------------------------------------------
_PICTURE = """\
import pya
view = pya.LayoutView()
view.load_layout({gds!r}, True)
view.load_layer_props({lyp!r})
view.max_hier()
it = view.begin_layers()
while not it.at_end():   # the boundary layer's hatch would cover the whole die
    if it.current().source_layer == 235:
        it.current().visible = False
    it.next()
view.zoom_fit()
view.save_image({png!r}, 1600, 1600)
print("ECDORA_PICTURE_DONE")
"""


def picture(gds: Path, png: Path) -> Path:
    script = png.with_suffix(".py")
    lyp = flow_home() / "platforms" / PLATFORM / f"{PLATFORM}.lyp"
    script.write_text(_PICTURE.format(gds=str(gds), lyp=str(lyp), png=str(png)))
    out = _run(["klayout", "-zz", "-r", str(script)], png.parent, png.with_suffix(".log"))
    if "ECDORA_PICTURE_DONE" not in out or not png.is_file():
        raise EcdoraError(f"KLayout wrote no picture, see {shown(png.with_suffix('.log'))}")
    return png


# ---------------------------------------------------------------------------------------------
# The whole flow
# ---------------------------------------------------------------------------------------------
def run_block(until: str = "all") -> dict:
    """Generate, place and route the block; with until="all" also sign it off. Returns the report
    (also build/block/report.json)."""
    if until not in ("route", "all"):
        raise EcdoraError("until must be 'route' or 'all'")
    pdk_root()
    for tool in ("make", "yosys", "openroad", "sta", "magic", "netgen", "klayout"):
        require_tool(tool)
    flow_home()
    times: dict[str, float] = {}
    start_all = time.monotonic()

    def timed(name, fn, *args):
        t0 = time.monotonic()
        try:
            return fn(*args)
        finally:
            times[name] = round(time.monotonic() - t0, 1)

    def prepare():
        labs, skipped = ready_labs()
        if not labs:
            raise EcdoraError("no lab is ready for the block (a LEF, both Liberty files, router access to its "
                              "pins and a passing check): "
                              + "; ".join(f"{k}: {v}" for k, v in skipped.items()))
        d = plan(labs)
        if BLOCK.exists():
            shutil.rmtree(BLOCK)
        (BLOCK / "cells").mkdir(parents=True)
        gds = {lab.name: layout.build(lab, BLOCK / "cells" / f"{lab.name}.gds") for lab in labs}
        (BLOCK / f"{TOP}.v").write_text(verilog(d))
        (BLOCK / f"{TOP}.sdc").write_text(sdc(d))
        (BLOCK / "pdn.tcl").write_text(PDN_TCL.format(top=TOP, pitch=PDN_PITCH_UM, offset=PDN_OFFSET_UM))
        (BLOCK / "config.mk").write_text(config_mk(d, gds, cores()))
        return d, skipped

    d, skipped = timed("prepare", prepare)
    config = BLOCK / "config.mk"
    paths = orfs_paths()
    for target in ORFS_STAGES if until == "all" else ORFS_STAGES[:-1]:
        timed(f"orfs {target}", _orfs, target, config)
    report = {"top": TOP, "cores": cores(), "cells": [lab.name for lab in d.labs], "roles": d.roles,
              "skipped": skipped, "instances": len(d.insts), "clock": d.clock, "period_ns": d.period_ns,
              # the sign-off each cell came from (the unmet list counts the block for a lab only
              # while that lab's report is current)
              "signoff_inputs": {lab.name: json.loads((lab.build / "report.json").read_text())["inputs_sha256"]
                                 for lab in d.labs}}
    report["router_drc"] = router_drc(paths)
    final_v = paths["results"] / ("6_final.v" if until == "all" else "5_route.v")
    if until == "route":
        _run(["openroad", "-no_init", "-no_splash", "-exit", str(_write_v(paths))], BLOCK, BLOCK / "logs" / "write_route_v.log")
    report["survival"] = check_survival(d, final_v)
    if until == "all":
        gds_src = paths["results"] / "6_final.gds"
        gds = BLOCK / f"{TOP}.gds"
        shutil.copyfile(gds_src, gds)
        report["gds"] = str(shown(gds))
        with ThreadPoolExecutor(4) as pool:
            jobs = {
                "sta": pool.submit(timed, "sta", sta, d, paths, BLOCK / "sta"),
                "magic_drc": pool.submit(timed, "magic drc", drc.magic_drc, gds, TOP, BLOCK / "drc"),
                "lvs": pool.submit(timed, "lvs", run_lvs, d, paths, gds, BLOCK / "lvs"),
                "picture": pool.submit(timed, "picture", picture, gds, BLOCK / f"{TOP}.png"),
            }
            results = {k: j.result() for k, j in jobs.items()}
        report["sta"] = results["sta"]
        report["magic_drc"] = {"errors": results["magic_drc"]["errors"],
                               "items": results["magic_drc"]["items"][:50]}
        report["lvs"] = results["lvs"]
        report["picture"] = str(shown(results["picture"]))
        report["die"] = _die(paths)
    times["total"] = round(time.monotonic() - start_all, 1)
    report["times_s"] = times
    report["passed"] = passed(report)
    (BLOCK / "report.json").write_text(json.dumps(report, indent=1) + "\n")
    return report


def _write_v(paths: dict[str, Path]) -> Path:
    tcl = BLOCK / "write_route_v.tcl"
    tcl.write_text(f"read_db {{{paths['results'] / '5_route.odb'}}}\n"
                   f"write_verilog {{{paths['results'] / '5_route.v'}}}\n")
    return tcl


def _die(paths: dict[str, Path]) -> dict | None:
    """Die size from the final DEF (um)."""
    def_file = paths["results"] / "6_final.def"
    if not def_file.is_file():
        return None
    text = def_file.read_text()
    units = re.search(r"UNITS DISTANCE MICRONS (\d+)", text)
    box = re.search(r"DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", text)
    if not units or not box:
        return None
    u = int(units.group(1))
    x0, y0, x1, y1 = (int(v) / u for v in box.groups())
    return {"width_um": x1 - x0, "height_um": y1 - y0, "area_um2": round((x1 - x0) * (y1 - y0), 1)}


def passed(report: dict) -> bool:
    """Router DRC clean, every instance kept and every lab placed (none left out), then at sign-off
    Magic DRC, LVS, our Liberty read and timing met at every corner."""
    ok = report["router_drc"]["violations"] == 0 and report["survival"]["ok"] and not report["skipped"]
    if "sta" in report:
        ok &= (report["magic_drc"]["errors"] == 0 and report["lvs"]["match"]
               and report["sta"]["our_libs_ok"] and meets_timing(report))
    return ok


def meets_timing(report: dict) -> bool:
    """Setup and hold slack at or above zero at every STA corner."""
    return all(v["setup_ns"] is not None and v["hold_ns"] is not None
               and v["setup_ns"] >= 0 and v["hold_ns"] >= 0 for v in report["sta"]["corners"].values())


def summary(report: dict) -> str:
    lines = [f"block {report['top']}: {report['instances']} of our instances, cells "
             + ", ".join(f"{c} ({report['roles'][c]})" for c in report["cells"])]
    for name, why in report["skipped"].items():
        lines.append(f"  left out {name}: {why}")
    s = report["survival"]
    lines.append(f"our cells in the final netlist: {s['ours']}" + ("" if s["ok"] else
                 f"  LOST {s['lost']} EXTRA {s['extra']}"))
    lines.append(f"router DRC violations: {report['router_drc']['violations']}")
    if "sta" in report:
        if report.get("die"):
            lines.append(f"die: {report['die']['width_um']:.2f} x {report['die']['height_um']:.2f} um")
        lines.append(f"Magic DRC errors: {report['magic_drc']['errors']}")
        lines.append(f"LVS: {'unique match' if report['lvs']['match'] else 'FAIL'} ({report['lvs']['summary']})")
        for c, v in report["sta"]["corners"].items():
            lines.append(f"STA {c}: worst setup slack {v['setup_ns']} ns, hold {v['hold_ns']} ns, "
                         f"period {report['period_ns']:g} ns; our cells timed with "
                         + ", ".join(sorted(set(map(str, v["our_libs"].values())))))
        if not meets_timing(report):
            lines.append("STA: PROBLEM, negative slack")
        if not report["sta"]["our_libs_ok"]:
            lines.append("STA: PROBLEM, not all our cells were timed with our Liberty")
        lines.append(f"picture: {report['picture']}")
    lines.append("wall time per stage (s): " + ", ".join(f"{k} {v:g}" for k, v in report["times_s"].items()))
    lines.append("PASS" if report["passed"] else "FAIL")
    return "\n".join(lines)


def main_block(until: str = "all") -> int:
    report = run_block(until)
    print(summary(report))
    return 0 if report["passed"] else 1
