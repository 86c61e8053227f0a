"""NLDM characterisation of a lab cell with ngspice on its Magic RC-extracted netlist; Liberty writer.

Arcs come from lab.toml [logic]: for every input pin and output, every combination of the other
inputs under which the output follows the pin is one timing arc (with `when` = that combination,
timing_sense positive or negative unate), as the kit's full adders do.

One ngspice process per arc holds one DUT (the ports of the extracted subcircuit; VPWR = VPB on one
supply source, VGND = VNB = 0), an ideal input ramp (Liberty slew = 20-80 % time, so the ramp's
0-100 % time is slew / 0.6), the side inputs at DC levels and a load capacitor on the arc's output.
Its control block runs one transient per (slew, load) point (alterparam + reset): the input rises,
then falls, each edge followed by a settle window that grows with the load; the largest time step
is a tenth of a rough output transition time at that load. Waveforms are written with wrdata and
measured here with numpy:

  delay       50 % input to the last 50 % output crossing in the edge's window
  transition  the last 20 % -> 80 % (or 80 -> 20 %) output crossing pair in the window
  energy      supply energy over the window, less static power x window, less 0.5 C V^2 of the
              external load (the part an STA tool counts as switching power); pJ = pF V^2
  input cap   input source charge over an edge window / VDD at the smallest load, averaged
              over slews, then over the pin's arcs

Every output must settle to the lab's swing levels at the end of each window, else it is an error.

Clocked (domino) labs (lab.toml [clock]): the outputs come from the Verilog model for every input
vector with the clock low (precharge) and high (evaluate) (bench.clocked_table). Three kinds of arc:

  clock  CLK -> output for each data vector whose evaluated output differs from the precharged one:
         CLK rises (evaluate) then falls (precharge) with the data inputs at DC; Liberty
         rising_edge (the evaluate edge) and falling_edge (the precharge edge) groups
  eval   a data input -> output during evaluate (CLK high), one output edge (combinational, the
         other edge's tables absent): the clock rises first, then the input rises (measured) and
         falls (the output must hold its evaluated level: it may not recharge in evaluate)

A dual-rail data input (lab.toml [cell] complements) has eval arcs from each rail: from both rails
low, that rail rises while the other stays low (domino inputs are monotonic). A lab with [bench]
vectors = "sensitizing" gets the arcs and leakage of the bench's sensitizing set only
(clocked_selection). Three constraints of each data input against CLK, by bisection in one ngspice process per eval
arc (constraint_deck), the worst over the input's eval arcs: setup_rising (fall: a falling input must settle before evaluate, else
the dynamic node discharges and the output glitches), hold_rising (fall: an input that evaluates
the output must stay until the node has discharged) and setup_falling (rise: a late-rising input must
arrive early enough in evaluate for the output to reach its high level before precharge).
"""
from __future__ import annotations

import dataclasses
import datetime
import hashlib
import itertools
import os
import re
import resource
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .config import EcdoraError, Lab, cores, template
from .tools import ngspice, spice_models, spice_number

GROUND_PINS = ("VGND", "VNB")
SUPPLY_PINS = ("VPWR", "VPB")

# Index values in the manner of the kit's hd library for x1 cells: 7 input slews from 10 ps to
# 1.5 ns and 7 loads from 0.5 fF to the x1 full adder's max_capacitance (0.1566 pF), each
# geometrically spaced (ns, pF).
SLEWS_NS = tuple(float(f"{v:.7g}") for v in np.geomspace(0.01, 1.5, 7))
LOADS_PF = tuple(float(f"{v:.7g}") for v in np.geomspace(0.0005, 0.1565651, 7))
MAX_TRANSITION_NS = 1.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8      # slew thresholds (fractions of VDD)


@dataclass(frozen=True)
class Corner:
    """A Liberty corner: the kit's naming (process_TTTC_VvVV), simulated at exactly that point."""

    key: str          # template corner key (tt, ss)
    lib: str          # model section of the kit's spice lib
    temp_c: float
    vdd_v: float

    @property
    def name(self) -> str:
        t = int(round(self.temp_c))
        temp = f"n{-t:02d}C" if t < 0 else f"{t:03d}C"
        return f"{self.lib}_{temp}_{self.vdd_v:.2f}".replace(".", "v")


def corners() -> list[Corner]:
    """The template's sign-off corners, tt at 25 C (the kit's tt_025C_1v80; the template's bench
    runs tt at 27 C), the others at the template's temperature (ss: ss_100C_1v60)."""
    out = []
    for key in template()["bench"]["signoff_corners"]:
        c = template()["corners"][key]
        temp = 25.0 if key == "tt" else float(c["temp_c"])
        out.append(Corner(key, c["lib"], temp, float(c["vdd_v"])))
    return out


def corner(name: str) -> Corner:
    for c in corners():
        if name in (c.key, c.name):
            return c
    raise EcdoraError(f"unknown corner {name}")


# ---------------------------------------------------------------------------------------------
# Logic and arcs
# ---------------------------------------------------------------------------------------------
def truth_table(lab: Lab) -> dict[tuple[int, ...], dict[str, int]]:
    """Outputs for every input combination, from the lab's [logic] Python expressions."""
    table = {}
    for vec in itertools.product((0, 1), repeat=len(lab.inputs)):
        env = dict(zip(lab.inputs, vec))
        row = {}
        for out in lab.outputs:
            expr = lab.data["logic"][out]
            v = eval(compile(expr, f"{lab.name}:{out}", "eval"), {"__builtins__": {}}, dict(env))
            row[out] = int(bool(v)) if isinstance(v, bool) else int(v) & 1
        table[vec] = row
    return table


@dataclass(frozen=True)
class Arc:
    pin: str
    out: str
    side: tuple[tuple[str, int], ...]   # the other inputs' values
    positive: bool                       # output follows the pin (positive unate) or inverts it
    kind: str = "combinational"          # or, for clocked labs: "clock", "eval"

    @property
    def when(self) -> str:
        """Liberty condition of the side inputs, e.g. "!B&CIN"."""
        return "&".join(("" if v else "!") + p for p, v in self.side)

    @property
    def sense(self) -> str:
        return "positive_unate" if self.positive else "negative_unate"

    @property
    def label(self) -> str:
        side = "".join(f"{p}{v}" for p, v in self.side)
        prefix = "" if self.kind == "combinational" else f"{self.kind}-"
        return f"{prefix}{self.pin}-{self.out}-{side or 'x'}"

    @property
    def keys(self) -> tuple[str, ...]:
        """The table keys this arc has: an eval arc only its one output edge."""
        if self.kind == "eval":
            e = "rise" if self.positive else "fall"
            return (f"cell_{e}", f"{e}_transition", f"{e}_power")
        return KEYS


_CLOCKED: dict = {}


def _clocked(lab: Lab) -> tuple[dict, set]:
    """(clocked_truth, clocked_selection) of a clocked lab, from one run of its Verilog model."""
    from . import bench
    model = lab.folder / f"{lab.name}.v"
    key = (lab.name, model.read_text() if model.is_file() else "", repr(lab.data))
    if key not in _CLOCKED:
        with tempfile.TemporaryDirectory() as tmp:
            table = bench.clocked_table(lab, Path(tmp))
        bench.bench_vectors(lab, table)    # checks [bench] vectors
        sens = lab.data.get("bench", {}).get("vectors", "all") == "sensitizing"
        keep = bench.sensitizing(table, lab.outputs) if sens else set(table)
        out, sel = {}, set()
        for vec, phases in table.items():
            bits = bench.expand(lab, vec)
            for clk, phase in ((0, "precharge"), (1, "evaluate")):
                bits[lab.clock] = clk
                full = tuple(bits[p] for p in lab.inputs)
                out[full] = phases[phase]
                if vec in keep:
                    sel.add(full)
        _CLOCKED[key] = (out, sel)
    return _CLOCKED[key]


def clocked_truth(lab: Lab) -> dict[tuple[int, ...], dict[str, int]]:
    """Outputs of a clocked lab for every valid input vector over lab.inputs (clock included), from
    its Verilog model: clock low gives the precharge value, clock high the evaluated one."""
    return _clocked(lab)[0]


def clocked_selection(lab: Lab) -> set[tuple[int, ...]]:
    """The vectors of clocked_truth whose arcs and leakage are characterised, clock low and high:
    every valid one, or with lab.toml [bench] vectors = "sensitizing" (as the bench) only the
    sensitizing set (bench.sensitizing)."""
    return _clocked(lab)[1]


def clocked_arcs(lab: Lab) -> list[Arc]:
    """The clock arcs (per data vector), then the eval arcs (per data input and side vector) of a
    clocked lab, in lab order, over clocked_selection; see the module docstring. A dual-rail input
    (bench.complements) evaluates monotonically: its eval arcs start from both rails low (the
    precharged outputs) and raise one rail, the other held low."""
    from .bench import complements
    table = clocked_truth(lab)
    sel = clocked_selection(lab)
    partner = {**complements(lab), **{p: c for c, p in complements(lab).items()}}
    clk = lab.clock
    data = lab.data_inputs
    out = []
    for o in lab.outputs:
        for vec in itertools.product((0, 1), repeat=len(data)):
            env = dict(zip(data, vec))
            lo, hi = (tuple({**env, clk: c}[p] for p in lab.inputs) for c in (0, 1))
            if lo in sel and hi in sel and table[lo][o] != table[hi][o]:
                out.append(Arc(clk, o, tuple(zip(data, vec)), table[hi][o] == 1, "clock"))
        for pin in data:
            others = [p for p in lab.inputs if p != pin]
            for rest in itertools.product((0, 1), repeat=len(others) - 1):
                env = dict(zip([p for p in others if p != clk], rest), **{clk: 1})
                lo, hi = (tuple({**env, pin: v}[p] for p in lab.inputs) for v in (0, 1))
                if pin in partner:   # dual rail: from both rails low, the pin's rail rises
                    if env[partner[pin]]:
                        continue
                    lo = tuple({**env, pin: 1, clk: 0}[p] for p in lab.inputs)
                if lo in sel and hi in sel and table[lo][o] != table[hi][o]:
                    out.append(Arc(pin, o, tuple((p, env[p]) for p in others), table[hi][o] == 1, "eval"))
    if not out:
        raise EcdoraError(f"{lab.name}: no output depends on any input")
    return out


def arcs(lab: Lab) -> list[Arc]:
    """Every sensitised (pin, output, side-input condition), in lab order (clocked_arcs for a
    clocked lab)."""
    if lab.clock:
        return clocked_arcs(lab)
    table = truth_table(lab)
    out = []
    for o in lab.outputs:
        for i, pin in enumerate(lab.inputs):
            others = [p for p in lab.inputs if p != pin]
            for rest in itertools.product((0, 1), repeat=len(others)):
                lo = rest[:i] + (0,) + rest[i:]
                hi = rest[:i] + (1,) + rest[i:]
                if table[lo][o] != table[hi][o]:
                    out.append(Arc(pin, o, tuple(zip(others, rest)), positive=table[hi][o] == 1))
    if not out:
        raise EcdoraError(f"{lab.name}: no output depends on any input")
    return out


# ---------------------------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------------------------
@dataclass(frozen=True)
class SimSettings:
    settle_ns: float = 1.0            # settle time after each input ramp ends ...
    settle_ns_per_pf: float = 120.0   # ... plus this much per pF of load
    tmax_ps: float = 50.0             # cap of the largest time step, which grows with the load
    step_ps_per_pf: float = 20000.0
    steps_per_edge: float = 10.0
    reltol: float = 1e-4
    trtol: float = 1.0


SETTINGS = SimSettings()
# An independent, finer run for spot checks of the tables: 1 ps largest step everywhere.
FINE = SimSettings(tmax_ps=1.0)


def _ports(netlist: Path, subckt: str) -> list[str]:
    text = Path(netlist).read_text().replace("\n+", " ")
    for line in text.splitlines():
        w = line.split()
        if len(w) > 1 and w[0].lower() == ".subckt" and w[1] == subckt:
            return [x for x in w[2:] if "=" not in x]
    raise EcdoraError(f"no subcircuit {subckt} in {netlist}")


def _window(slew_ns: float, load_pf: float, s: SimSettings) -> float:
    """Length (ns) of one edge window: the input ramp, then a settle time that grows with the load."""
    return slew_ns / (SLEW_HIGH - SLEW_LOW) + s.settle_ns + s.settle_ns_per_pf * load_pf


T0_NS = 0.2  # first edge starts here
CLK_RISE_NS = (0.02, 0.07)   # an eval arc's clock edge (0-100 %), before T0_NS


def _edges(arc: Arc, slew_ns: float, load_pf: float, s: SimSettings) -> list[tuple[bool, float, float]]:
    """(input rises, start, end) of the two edge windows; an eval arc's second (the input falls, the
    output holds) lasts the ramp and the load-free settle time."""
    win = _window(slew_ns, load_pf, s)
    win2 = slew_ns / (SLEW_HIGH - SLEW_LOW) + s.settle_ns if arc.kind == "eval" else win
    return [(True, T0_NS, T0_NS + win), (False, T0_NS + win, T0_NS + win + win2)]


def _tmax_ps(load_pf: float, s: SimSettings) -> float:
    """Largest time step: a twentieth of a rough output transition time at this load."""
    return min(s.tmax_ps, max(1.0, (40.0 + s.step_ps_per_pf * load_pf) / s.steps_per_edge))


def arc_deck(lab: Lab, netlist: Path, arc: Arc, c: Corner, slews: tuple[float, ...],
             loads: tuple[float, ...], s: SimSettings = SETTINGS) -> str:
    """The ngspice deck of one arc: one DUT, one transient (input rise, then fall) per
    (slew, load) point, each written to s<j>_<k>.dat."""
    ports = _ports(netlist, lab.name)
    vdd = c.vdd_v
    conn = {p: "0" for p in GROUND_PINS}
    conn.update({p: "vdd" for p in SUPPLY_PINS})
    conn.update({p: ("vhi" if v else "0") for p, v in arc.side})
    if arc.kind == "eval":
        conn[lab.clock] = "clk"
    conn[arc.pin] = "in"
    conn.update({o: f"o_{o}" for o in lab.outputs})
    missing = [p for p in ports if p not in conn]
    if missing:
        raise EcdoraError(f"{lab.name}: cannot connect subcircuit ports {missing}")
    ramp = SLEW_HIGH - SLEW_LOW
    lines = [
        f"* ecdora characterisation: {lab.name} arc {arc.label} at {c.name}",
        spice_models(c.lib, netlist),
        f'.include "{Path(netlist).resolve()}"',
        f".temp {c.temp_c}",
        f".options klu reltol={s.reltol} trtol={s.trtol}",
        f".param tr={slews[0] / ramp}n tw={_window(slews[0], loads[0], s)}n cl={loads[0]}p",
        f"Vhi vhi 0 {vdd}",
        f"Vdd vdd 0 {vdd}",
        f"Vin in 0 PWL(0 0 {T0_NS}n 0 {{{T0_NS}n+tr}} {vdd} {{{T0_NS}n+tw}} {vdd} "
        f"{{{T0_NS}n+tw+tr}} 0)",
        "Xdut " + " ".join(conn[p] for p in ports) + f" {lab.name}",
    ]
    if arc.kind == "eval":
        lines.append(f"Vclk clk 0 PWL(0 0 {CLK_RISE_NS[0]}n 0 {CLK_RISE_NS[1]}n {vdd})")
    lines += [f"Cl o_{arc.out} 0 {{cl}}",
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
    probes = f"v(in) i(vin) v(o_{arc.out}) i(vdd)"
    for j, slew in enumerate(slews):
        for k, load in enumerate(loads):
            win = _window(slew, load, s)
            stop = _edges(arc, slew, load, s)[-1][2]
            tmax = _tmax_ps(load, s)
            lines += [
                f"alterparam tr={slew / ramp}n",
                f"alterparam tw={win}n",
                f"alterparam cl={load}p",
                "reset",
                f"tran {tmax / 10:.4g}p {stop:.10g}n 0 {tmax:.4g}p",
                f"wrdata s{j}_{k}.dat {probes}",
                "destroy all",
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _crossings(t, v, level, rising, t0, t1):
    a, b = (v[:-1], v[1:]) if rising else (-v[:-1], -v[1:])
    lv = level if rising else -level
    idx = np.nonzero((a < lv) & (b >= lv))[0]
    x = t[idx] + (lv - a[idx]) / (b[idx] - a[idx]) * (t[idx + 1] - t[idx])
    return x[(x >= t0) & (x <= t1)]


def _integ(t, y, t0, t1):
    m = (t >= t0) & (t <= t1)
    tt, yy = t[m], y[m]
    # add interpolated end points
    tt = np.concatenate(([t0], tt, [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], yy, [np.interp(t1, t, y)]))
    return float(np.sum((yy[1:] + yy[:-1]) / 2 * np.diff(tt)))


@dataclass
class ArcResult:
    arc: Arc
    corner: str
    slews: tuple[float, ...]
    loads: tuple[float, ...]
    # tables [slew][load], ns / pJ; keys cell_rise, cell_fall, rise_transition, fall_transition,
    # rise_power, fall_power (rise/fall of the OUTPUT)
    tables: dict[str, list[list[float]]] = field(default_factory=dict)
    pin_cap_pf: dict[str, float] = field(default_factory=dict)   # rise / fall (of the input)
    runtime_s: float = 0.0


KEYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


class NotSettled(EcdoraError):
    """An output was still moving at the end of its window."""


def _measure(lab: Lab, arc: Arc, c: Corner, data: Path, slew: float, load: float,
             s: SimSettings) -> tuple[dict, dict]:
    """Figures of one (slew, load) point: {table key: value}, {input edge: pin cap pF}."""
    names = data.read_text().split("\n", 1)[0].split()
    d = np.loadtxt(data, skiprows=1, ndmin=2)
    if not np.isfinite(d).all():
        raise EcdoraError(f"non-finite results in {data}")
    col = {n.lower(): d[:, i] for i, n in enumerate(names)}
    t = col["time"] * 1e9
    vdd = c.vdd_v
    high, low = lab.swing
    win = _window(slew, load, s)
    edges = _edges(arc, slew, load, s)
    if t[-1] < edges[-1][2] * (1 - 1e-6):
        raise EcdoraError(f"ngspice stopped early in {data}")
    i_sup = -col["i(vdd)"]
    out, caps = {}, {}
    for in_rise, t0, t1 in edges:
        out_rise = in_rise == arc.positive
        edge = "rise" if out_rise else "fall"
        t_in = _crossings(t, col["v(in)"], vdd / 2, in_rise, t0, t1)
        if len(t_in) != 1:
            raise EcdoraError(f"{arc.label}: input crossed {len(t_in)} times in {data}")
        q_in = _integ(t, -col["i(vin)"], t0, t1) * 1e-9               # C (t in ns)
        caps["rise" if in_rise else "fall"] = abs(q_in) / vdd * 1e12    # pF
        e_sup = _integ(t, i_sup, t0, t1) * 1e-9 * vdd                   # J
        e_static = float(np.interp(t1, t, i_sup)) * vdd * (t1 - t0) * 1e-9
        v = col[f"v(o_{arc.out.lower()})"]
        if arc.kind == "eval" and not in_rise:   # evaluated: the output must hold through the fall
            m = (t >= t0) & (t <= t1)
            worst = float(v[m].min() if arc.positive else v[m].max())
            if (arc.positive and worst < high * vdd) or (not arc.positive and worst > low * vdd):
                # the input may have fallen before the rest of the cell finished evaluating (a
                # carry chain's later nodes recharge the arc's node): a longer window decides
                raise NotSettled(f"{lab.name} {arc.label} at {c.name}: the output left its evaluated "
                                  f"level ({worst:.3f} V) when the input fell in evaluate; see {data}")
            continue
        final = float(np.interp(t1, t, v))
        before = float(np.interp(t1 - 0.1 * (t1 - t0), t, v))
        if (out_rise and final < high * vdd) or (not out_rise and final > low * vdd) \
                or abs(final - before) > 0.01 * vdd:
            raise NotSettled(f"{lab.name} {arc.label} at {c.name}: output not settled ({final:.3f} V) "
                             f"{win:.2f} ns after the edge at slew {slew} ns, load {load} pF; see {data}")
        t_out = _crossings(t, v, vdd / 2, out_rise, t_in[0], t1)
        lo_x = _crossings(t, v, SLEW_LOW * vdd, out_rise, t0, t1)
        hi_x = _crossings(t, v, SLEW_HIGH * vdd, out_rise, t0, t1)
        if not len(t_out) or not len(lo_x) or not len(hi_x):
            raise EcdoraError(f"{lab.name} {arc.label}: no full output transition in {data}")
        out[f"cell_{edge}"] = float(t_out[-1] - t_in[0])
        out[f"{edge}_transition"] = float((hi_x[-1] - lo_x[-1]) if out_rise else (lo_x[-1] - hi_x[-1]))
        out[f"{edge}_power"] = (e_sup - e_static) * 1e12 - 0.5 * load * vdd ** 2   # pJ
    return out, caps


def characterize_arc(lab: Lab, netlist: Path, arc: Arc, c: Corner, workdir: Path,
                     slews=SLEWS_NS, loads=LOADS_PF, s: SimSettings = SETTINGS) -> ArcResult:
    """One arc over the slew x load grid in one ngspice process; windows doubled (up to twice)
    if an output has not settled, or an eval arc's output did not hold when its input fell."""
    start = time.monotonic()
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    for attempt in range(3):
        for f in workdir.glob("s*.dat"):
            f.unlink()
        (workdir / "arc.sp").write_text(arc_deck(lab, netlist, arc, c, tuple(slews), tuple(loads), s))
        ngspice(workdir, "arc.sp", workdir / "ngspice.log", timeout=3600)
        res = ArcResult(arc, c.name, tuple(slews), tuple(loads))
        res.tables = {k: [[0.0] * len(loads) for _ in slews] for k in arc.keys}
        caps = {"rise": [], "fall": []}
        try:
            for j, slew in enumerate(slews):
                for k, load in enumerate(loads):
                    data = workdir / f"s{j}_{k}.dat"
                    if not data.is_file():
                        raise EcdoraError(f"ngspice wrote no {data.name}; see {workdir / 'ngspice.log'}")
                    point, cap = _measure(lab, arc, c, data, slew, load, s)
                    for key in arc.keys:
                        res.tables[key][j][k] = point[key]
                    if k == 0:   # input charge with the smallest load (least Miller feedback)
                        for e in caps:
                            caps[e].append(cap[e])
        except NotSettled:
            if attempt == 2:
                raise
            s = dataclasses.replace(s, settle_ns=s.settle_ns * 2, settle_ns_per_pf=s.settle_ns_per_pf * 2)
            continue
        break
    res.pin_cap_pf = {e: float(np.mean(v)) for e, v in caps.items()}
    res.runtime_s = time.monotonic() - start
    return res


# ---------------------------------------------------------------------------------------------
# Constraints of a clocked lab's data inputs against its clock
# ---------------------------------------------------------------------------------------------
# (Liberty timing_type, edge of the data input). Offsets are 50 % data to 50 % clock, positive when
# the data edge comes first (setup) or after the clock edge (hold).
CHECKS = (("setup_rising", "fall"), ("hold_rising", "fall"), ("setup_falling", "rise"))
CONSTRAINT_SLEW_NS = SLEWS_NS[3]       # data and clock slew of the constraint runs
CONSTRAINT_LOAD_PF = LOADS_PF[3]
OFFSET_RANGE_NS = (-1.6, 1.6)           # the search range: its low end must fail, its high end pass;
                                        # doubled while they do not, up to half the clock period
BISECTIONS = 10                         # 3.2 ns / 2**10: 3.1 ps resolution
CLK_RISE_AT_NS = 2.5                    # the clock rises (50 %) here, after a precharge


def constraint_deck(lab: Lab, netlist: Path, arc: Arc, c: Corner, s: SimSettings = SETTINGS,
                    span: tuple[float, float] = OFFSET_RANGE_NS) -> str:
    """One DUT with an eval arc's side inputs at DC, a clock (precharge, evaluate for half the lab's
    clock period, precharge), CONSTRAINT_LOAD_PF on the output and one edge on the data input; the
    control block bisects, for each check, the offset between span (both ends run
    first) and echoes "ECDORA <check> <failing> <passing> <low end passes> <high end passes>".
    Pass: setup_rising: the output stays at or below the low level through evaluate; hold_rising:
    it is at or above the high level when the clock starts to fall; setup_falling: it reaches the
    high level."""
    from .bench import clock_period_ns
    ports = _ports(netlist, lab.name)
    vdd = c.vdd_v
    high, low = lab.swing
    tr = CONSTRAINT_SLEW_NS / (SLEW_HIGH - SLEW_LOW)
    t_c = max(CLK_RISE_AT_NS, span[1] + 0.9)   # the earliest data edge comes after a precharge
    t_f = t_c + clock_period_ns(lab) / 2
    conn = {p: "0" for p in GROUND_PINS}
    conn.update({p: "vdd" for p in SUPPLY_PINS})
    conn.update({p: ("vhi" if v else "0") for p, v in arc.side})
    conn[lab.clock] = "clk"
    conn[arc.pin] = "d"
    conn.update({o: f"o_{o}" for o in lab.outputs})
    tmax = _tmax_ps(CONSTRAINT_LOAD_PF, s)
    lines = [f"* ecdora constraints: {lab.name} {arc.label} at {c.name}",
             spice_models(c.lib, netlist), f'.include "{Path(netlist).resolve()}"',
             f".temp {c.temp_c}", f".options klu reltol={s.reltol} trtol={s.trtol}",
             f".param tdat={t_c} v0=0 v1={vdd}",
             f"Vhi vhi 0 {vdd}", f"Vdd vdd 0 {vdd}",
             f"Vclk clk 0 PWL(0 0 {t_c - tr / 2:.6g}n 0 {t_c + tr / 2:.6g}n {vdd} "
             f"{t_f - tr / 2:.6g}n {vdd} {t_f + tr / 2:.6g}n 0)",
             f"Vd d 0 PWL(0 {{v0}} {{tdat*1n-{tr / 2:.6g}n}} {{v0}} {{tdat*1n+{tr / 2:.6g}n}} {{v1}})",
             "Xdut " + " ".join(conn[p] for p in ports) + f" {lab.name}",
             f"Cl o_{arc.out} 0 {CONSTRAINT_LOAD_PF}p", ".control"]
    lo, hi = span
    for check, edge in CHECKS:
        v0, v1 = (vdd, 0) if edge == "fall" else (0, vdd)
        t50 = {"setup_rising": f"{t_c} - mid", "hold_rising": f"{t_c} + mid",
               "setup_falling": f"{t_f} - mid"}[check]
        stop = t_f if check != "setup_falling" else t_f + hi + 1.0
        meas, ok = {
            "setup_rising": (f"MAX v(o_{arc.out}) from={t_c}n to={t_f}n", f"vx <= {low * vdd:.6g}"),
            "hold_rising": (f"FIND v(o_{arc.out}) AT={t_f - tr / 2:.6g}n", f"vx >= {high * vdd:.6g}"),
            "setup_falling": (f"MAX v(o_{arc.out}) from={t_c}n to={stop:.6g}n", f"vx >= {high * vdd:.6g}"),
        }[check]
        run_lines = [f"  let td = {t50}", "  alterparam tdat = $&td", "  reset",
                     f"  tran {tmax / 10:.4g}p {stop:.6g}n 0 {tmax:.4g}p", f"  meas tran vx {meas}"]
        lines += [f"alterparam v0 = {v0}", f"alterparam v1 = {v1}"]
        for end in ("lo", "hi"):
            lines += [f"let mid = {lo if end == 'lo' else hi}"] + run_lines                 + [f"  if {ok}", f"    set ok{end} = 1", "  else", f"    set ok{end} = 0", "  end", "  destroy all"]
        lines += [f"set lo = {lo}", f"set hi = {hi}", f"repeat {BISECTIONS}", "  let mid = ($lo + $hi) / 2"]             + run_lines + [f"  if {ok}", '    set hi = "$&mid"', "  else", '    set lo = "$&mid"', "  end",
                           "  destroy all", "end", f"echo ECDORA {check} $lo $hi $oklo $okhi"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def constraint_arc(lab: Lab, netlist: Path, arc: Arc, c: Corner,
                   workdir: Path) -> tuple[dict[tuple[str, str], float], float]:
    """The three constraints (ns) of an eval arc's data input under its side condition: the
    passing end of each bisection (constraint_deck); and the half-width (ns) of the range searched."""
    if not arc.positive:
        raise EcdoraError(f"{lab.name} {arc.label}: constraints are for outputs that rise in evaluate")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    from .bench import clock_period_ns
    span = OFFSET_RANGE_NS
    while True:
        (workdir / "constraints.sp").write_text(constraint_deck(lab, netlist, arc, c, span=span))
        text = ngspice(workdir, "constraints.sp", workdir / "ngspice.log", timeout=3600)
        out, unbracketed = {}, []
        for check, edge in CHECKS:
            m = re.search(rf"^ECDORA {check} (\S+) (\S+) (\S+) (\S+)\s*$", text, re.M)
            if not m:
                raise EcdoraError(f"{lab.name} {arc.label} at {c.name}: no {check} result; see {workdir}")
            if m.group(3) != "0" or m.group(4) != "1":
                unbracketed.append(check)
            out[(check, edge)] = float(m.group(2))
        if not unbracketed:
            return out, span[1]
        widest = clock_period_ns(lab) / 2
        if span[1] >= widest - 1e-9:
            raise EcdoraError(f"{lab.name} {arc.label} at {c.name}: {', '.join(unbracketed)} does not fail at "
                              f"{span[0]:g} ns and pass at {span[1]:g} ns; see {workdir}")
        span = (-min(2 * span[1], widest), min(2 * span[1], widest))


# Newton iterations of the operating point before ngspice falls back to gmin stepping (default 100):
# many copies in one deck need more, and gmin stepping drops the nodesets.
OP_ITERATIONS = 1000
HISTORY_NS = (1.0, 20.0)   # leakage history: the clock rises at 1 ns, the state is read at 20 ns


def _op_deck(lab: Lab, netlist: Path, c: Corner, vecs: list, nodesets: dict[str, float] | None) -> str:
    """One DUT copy per input vector (copy k: supply vdd<k>, outputs o<k>_<pin>) and one operating
    point, or (nodesets None, a clocked lab) the history transient: every copy starts in precharge
    (clock low: one state), the copies whose vector has the clock high see it rise; the node
    voltages at the end go to history.raw."""
    ports = _ports(netlist, lab.name)
    lines = [f"* ecdora leakage {lab.name} {c.name}", spice_models(c.lib, netlist),
             f'.include "{Path(netlist).resolve()}"', f".temp {c.temp_c}", f"Vhi vhi 0 {c.vdd_v}",
             f".options itl1={OP_ITERATIONS}"]
    t_c, t_end = HISTORY_NS
    if nodesets is None:
        lines.append(f"Vclk clk 0 PWL(0 0 {t_c}n 0 {t_c + 0.05}n {c.vdd_v})")
    for k, vec in enumerate(vecs):
        conn = {p: "0" for p in GROUND_PINS}
        conn.update({p: f"vdd{k}" for p in SUPPLY_PINS})
        conn.update({p: ("vhi" if v else "0") for p, v in zip(lab.inputs, vec)})
        if nodesets is None and conn[lab.clock] == "vhi":
            conn[lab.clock] = "clk"
        conn.update({o: f"o{k}_{o}" for o in lab.outputs})
        lines += [f"Vdd{k} vdd{k} 0 {c.vdd_v}", f"X{k} " + " ".join(conn[p] for p in ports) + f" {lab.name}"]
    if nodesets is None:
        lines += [".control", f"tran {t_end / 2:g}n {t_end:g}n 0 20p", "linearize", "set filetype=ascii",
                  "write history.raw all"]
    else:
        lines += [f".nodeset v({n})={v:.6g}" for n, v in nodesets.items()]
        lines += [".control", "op", "print " + " ".join(f"i(vdd{k})" for k in range(len(vecs))),
                  "print " + " ".join(f"v(o{k}_{o})" for k in range(len(vecs)) for o in lab.outputs)]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def _run_op(workdir: Path, name: str, deck: str) -> str:
    """Run a leakage deck; an operating point that needed gmin or source stepping is an error when
    it must hold a state (ngspice drops the nodesets in those steps)."""
    (workdir / f"{name}.sp").write_text(deck)
    out = ngspice(workdir, f"{name}.sp", workdir / f"{name}.log")
    if ".nodeset" in deck and re.search(r"(?i)(gmin|source) stepping", out):
        raise EcdoraError(f"leakage: the operating point of {workdir / name}.sp needed gmin or source "
                          "stepping, which drops the nodesets that set the dynamic nodes' state")
    return out


def _last_point(raw: Path) -> dict[str, float]:
    """{node: voltage} of the last point of an ASCII raw file's voltages."""
    text = raw.read_text()
    head, values = text.split("\nValues:\n", 1)
    names = [ln.split()[1] for ln in head.split("\nVariables:\n", 1)[1].splitlines()
             if len(ln.split()) >= 3]
    nums = values.split()
    per = len(names) + 1       # the point index, then one value per variable
    last = nums[len(nums) - per:]
    return {n.lower(): float(v) for n, v in zip(names, last[1:])
            if not n.lower().startswith(("i(", "time")) and "#branch" not in n.lower()}


def leakage(lab: Lab, netlist: Path, c: Corner, workdir: Path) -> dict[tuple[int, ...], float]:
    """Static supply power (nW) for every input combination: one operating point, one copy each.
    A clocked lab: its characterised vectors (clocked_selection). A dynamic node held by its keeper
    (or left floating) has more than one operating point, among them an unstable one with the
    output inverter at its trip point, so the state comes from the history: a transient from
    precharge (clock low: one state) through the clock edge (HISTORY_NS) gives every node of each
    copy, which, clamped to the rails, seeds (.nodeset) the operating point; each copy's outputs
    must then be at the model's levels."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    table = clocked_truth(lab) if lab.clock else None
    vecs = sorted(clocked_selection(lab)) if table else list(itertools.product((0, 1), repeat=len(lab.inputs)))
    nodesets: dict[str, float] = {}
    if table:
        _run_op(workdir, "history", _op_deck(lab, netlist, c, vecs, None))
        nodesets = {n: v for n, v in _last_point(workdir / "history.raw").items()
                    if re.match(r"(v\()?(x\d+\.|o\d+_)", n)}
        # a floating node the clock edge couples past a rail (ec_xor3_ddom_1 at ss: 1.666 V on a
        # 1.60 V supply) is a poor Newton start: both outputs settled high from it
        nodesets = {n[2:-1] if n.startswith("v(") else n: min(max(v, 0.0), c.vdd_v) for n, v in nodesets.items()}
    out = _run_op(workdir, "leak", _op_deck(lab, netlist, c, vecs, nodesets))
    vals = {}
    for m in re.finditer(r"i\(vdd(\d+)\)\s*=\s*(\S+)", out):
        vals[int(m.group(1))] = -float(m.group(2)) * c.vdd_v * 1e9
    if len(vals) != len(vecs):
        raise EcdoraError(f"leakage: ngspice printed {len(vals)} of {len(vecs)} currents; see {workdir}")
    if table:
        high, low = lab.swing
        for k, vec in enumerate(vecs):
            for o in lab.outputs:
                m = re.search(rf"v\(o{k}_{o.lower()}\)\s*=\s*(\S+)", out, re.I)
                want = table[vec][o]
                if not m or (want and float(m.group(1)) < high * c.vdd_v) or \
                        (not want and float(m.group(1)) > low * c.vdd_v):
                    raise EcdoraError(f"leakage: {lab.name} {o} at {vec} is not at the model's level {want} "
                                      f"in the operating point; see {workdir}")
    return {vec: vals[k] for k, vec in enumerate(vecs)}


def canonical_netlist(netlist: Path, out: Path) -> Path:
    """The extracted netlist with its element lines sorted and renumbered: Magic writes the same
    parasitics in a different order from run to run, which moves ngspice's results in the last
    digits; a canonical order makes the characterisation reproducible."""
    text = Path(netlist).read_text().replace("\n+", " ")
    head, body, tail, inside = [], [], [], False
    for line in text.splitlines():
        w = line.split()
        if w and w[0].lower() == ".subckt":
            inside = True
            head.append(line)
        elif w and w[0].lower() == ".ends":
            inside = False
            tail.append(line)
        elif inside and w and not line.startswith("*"):
            body.append(w)
        elif not inside and not tail:
            head.append(line)
        else:
            tail.append(line)
    body.sort(key=lambda w: (w[0][0].upper(), w[1:]))
    count: dict[str, int] = {}
    lines = []
    for w in body:
        k = w[0][0].upper()
        count[k] = count.get(k, -1) + 1
        lines.append(" ".join([f"{k}{count[k]}"] + w[1:]))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join([h for h in head if not h.startswith("* NGSPICE")] + lines + tail) + "\n")
    return out


def jobs() -> int:
    return int(os.environ.get("ECDORA_JOBS", cores()))


def setup_sha256(lab: Lab, c: Corner, slews=SLEWS_NS, loads=LOADS_PF) -> str:
    """Fingerprint of how a Liberty file is made, apart from the layout: the lab's pins and logic,
    the corner, the table indices and this characteriser's own source."""
    h = hashlib.sha256()
    for part in (repr(lab.pins), repr(sorted(lab.data.get("logic", {}).items())),
                 repr(c), repr(list(slews)), repr(list(loads)), Path(__file__).read_text()):
        h.update(part.encode())
    return h.hexdigest()


@dataclass(frozen=True)
class ExtractionSignature:
    """What a Liberty file was characterised from, comparable across extractions: Magic repeats a
    layout's parasitics only to about the fifth digit (0.36819f one run, 0.3682f the next), so the
    topology (every device line, and the node pair of every R and C) is hashed exactly and the
    values enter as sums weighted per node pair, compared within REL_TOL."""
    structure: str
    weighted_c_ff: float
    weighted_r_ohm: float

    REL_TOL = 1e-3

    def differences(self, fresh: "ExtractionSignature") -> list[str]:
        out = []
        if self.structure != fresh.structure:
            out.append("devices or parasitic topology differ")
        for name, a, b in (("weighted C", self.weighted_c_ff, fresh.weighted_c_ff),
                           ("weighted R", self.weighted_r_ohm, fresh.weighted_r_ohm)):
            if abs(a - b) > self.REL_TOL * max(abs(a), abs(b)):
                out.append(f"{name} {a:.6g} against {b:.6g}")
        return out


def extraction_signature(netlist: Path) -> ExtractionSignature:
    """The ExtractionSignature of an extracted netlist (raw or canonical)."""
    text = Path(netlist).read_text().replace("\n+", " ")
    shape, sums = [], {"C": 0.0, "R": 0.0}
    for line in text.splitlines():
        w = line.split()
        if not w or w[0].startswith(("*", ".")):
            continue
        kind = w[0][0].upper()
        if kind in sums:
            pair = sorted(w[1:3])
            weight = 1 + int(hashlib.sha256(" ".join(pair).encode()).hexdigest()[:8], 16) / 2**32
            sums[kind] += weight * spice_number(w[3])
            shape.append(" ".join([kind] + pair))
        else:
            shape.append(" ".join([kind] + w[1:]))
    structure = hashlib.sha256("\n".join(sorted(shape)).encode()).hexdigest()
    return ExtractionSignature(structure, sums["C"] * 1e15, sums["R"])


@dataclass
class CellChar:
    lab: Lab
    corner: Corner
    results: list[ArcResult]
    leakage_nw: dict
    runtime_s: float
    cpu_s: float = 0.0      # ngspice CPU time (all processes) of this corner
    setup: str = ""         # setup_sha256 of this characterisation
    extraction: ExtractionSignature | None = None   # of the netlist it was made from
    constraints: dict[str, dict[tuple[str, str], float]] = field(default_factory=dict)  # pin: {(type, edge): ns}
    widest_span_ns: float = OFFSET_RANGE_NS[1]   # the widest constraint search range's half-width


def _resolution_text(widest_ns: float) -> str:
    """The bisection's resolution, and the coarser one where a search range had to grow."""
    step = lambda half: 2 * half / 2 ** BISECTIONS * 1000
    text = f"{step(OFFSET_RANGE_NS[1]):.1f} ps"
    if widest_ns > OFFSET_RANGE_NS[1] + 1e-9:
        text += f", {step(widest_ns):.1f} ps where the range had to grow"
    return text


def characterize(lab: Lab, netlist: Path, c: Corner, workdir: Path,
                 slews=SLEWS_NS, loads=LOADS_PF) -> CellChar:
    """Every arc of the cell at one corner, arcs in parallel ngspice processes."""
    start = time.monotonic()
    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    workdir = Path(workdir)
    netlist = canonical_netlist(netlist, workdir / f"{lab.name}.canonical.spice")
    setup = setup_sha256(lab, c, slews, loads)
    signature = extraction_signature(netlist)
    all_arcs = arcs(lab)
    evals = [a for a in all_arcs if a.kind == "eval"]
    with ThreadPoolExecutor(min(jobs(), len(all_arcs) + 1)) as pool:
        leak_job = pool.submit(leakage, lab, netlist, c, workdir / "leakage")   # quick: fails early
        # then the longest jobs (clock arcs, then constraint bisections)
        futs = {a.label: pool.submit(characterize_arc, lab, netlist, a, c, workdir / a.label, slews, loads)
                for a in all_arcs if a.kind != "eval"}
        cons = [pool.submit(constraint_arc, lab, netlist, a, c, workdir / f"constraints-{a.label}") for a in evals]
        futs.update({a.label: pool.submit(characterize_arc, lab, netlist, a, c, workdir / a.label, slews, loads)
                     for a in evals})
        results = [futs[a.label].result() for a in all_arcs]
        constraints: dict[str, dict[tuple[str, str], float]] = {}
        widest = OFFSET_RANGE_NS[1]
        for a, f in zip(evals, cons):     # the worst over the pin's side conditions
            found, span = f.result()
            widest = max(widest, span)
            for key, v in found.items():
                pin = constraints.setdefault(a.pin, {})
                pin[key] = max(pin.get(key, v), v)
        leak = leak_job.result()
    cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (cpu1.ru_utime + cpu1.ru_stime) - (cpu0.ru_utime + cpu0.ru_stime)
    return CellChar(lab, c, results, leak, time.monotonic() - start, cpu, setup, signature, constraints, widest)


# ---------------------------------------------------------------------------------------------
# Liberty
# ---------------------------------------------------------------------------------------------
def _num(v: float) -> str:
    return f"{v:.6g}" if v != 0 else "0"


def _table(name: str, template_name: str, rows, slews, loads, indent: str) -> list[str]:
    vals = ", \\\n".join(f'{indent}    "' + ", ".join(_num(x) for x in r) + '"' for r in rows)
    return [f"{indent}{name} (\"{template_name}\") {{",
            f'{indent}  index_1 ("' + ", ".join(_num(x) for x in slews) + '");',
            f'{indent}  index_2 ("' + ", ".join(_num(x) for x in loads) + '");',
            f"{indent}  values ( \\\n{vals});",
            f"{indent}}}"]


def liberty_function(lab: Lab, out: str) -> str:
    """Sum of products of the output's on-set (Liberty syntax)."""
    terms = []
    for vec, row in sorted((clocked_truth(lab) if lab.clock else truth_table(lab)).items()):
        if row[out]:
            terms.append("(" + "&".join(("" if v else "!") + p for p, v in zip(lab.inputs, vec)) + ")")
    return " | ".join(terms) if terms else "0"


def lib_name(lab: Lab, c: Corner) -> str:
    return f"{lab.name}__{c.name}"


def lib_path(lab: Lab, c: Corner) -> Path:
    return lab.folder / f"{lib_name(lab, c)}.lib"


def write_liberty(ch: CellChar, path: Path, area_um2: float) -> Path:
    lab, c = ch.lab, ch.corner
    slews, loads = ch.results[0].slews, ch.results[0].loads
    n = len(slews)
    tmpl = f"ecdora_del_{n}_{len(loads)}"
    ptmpl = f"ecdora_pwr_{n}_{len(loads)}"
    today = datetime.date.today().isoformat()
    L = [
        f"/* {lib_name(lab, c)}: Liberty of the Ecdora lab cell {lab.name}, generated by ecdora.characterize",
        f"   on {today} from ngspice {c.lib} models at {c.temp_c:g} C, {c.vdd_v:g} V, on the Magic",
        "   RC-extracted netlist of our layout (build/<cell>/<cell>.gds). Ideal ramp inputs; slew 20-80 %,",
        "   delay 50-50 %. internal_power = supply energy per edge - static - 0.5 C V^2 of the load (pJ).",
    ]
    if lab.clock:
        L += [
            f"   Clocked (domino): {lab.clock} low precharges, high evaluates. {lab.clock} -> output: rising_edge",
            "   (evaluate) and falling_edge (precharge) arcs per data condition; data -> output: the evaluate",
            f"   edge only, with {lab.clock} high. Constraints against the clock, measured by bisection "
            f"({_resolution_text(ch.widest_span_ns)}) at",
            f"   {CONSTRAINT_SLEW_NS:g} ns data and clock slew, {CONSTRAINT_LOAD_PF:g} pF load, evaluate = half the",
            "   lab's clock period, worst over the pin's side conditions: setup_rising (a falling input; the",
            "   output must stay at or below the low level), hold_rising (a falling input that evaluates",
            "   the output; it must reach the high level before the clock falls), setup_falling (a rising",
            "   input; the output must reach the high level).",
        ]
    L += [
        f"   characteriser sha256 {ch.setup}",
        f"   extraction sha256 {ch.extraction.structure},",
        f"   weighted C {ch.extraction.weighted_c_ff:.6g} fF, weighted R {ch.extraction.weighted_r_ohm:.6g} ohm */",
        f"library (\"{lib_name(lab, c)}\") {{",
        '  technology ("cmos");',
        '  delay_model : "table_lookup";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1mA";',
        '  leakage_power_unit : "1nW";',
        '  pulling_resistance_unit : "1kohm";',
        '  capacitive_load_unit (1, "pf");',
        f"  nom_process : 1;",
        f"  nom_temperature : {c.temp_c:g};",
        f"  nom_voltage : {c.vdd_v:g};",
        f'  default_operating_conditions : "{c.name}";',
        f'  operating_conditions ("{c.name}") {{',
        f"    process : 1; temperature : {c.temp_c:g}; voltage : {c.vdd_v:g};",
        "  }",
        "  input_threshold_pct_rise : 50; input_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50; output_threshold_pct_fall : 50;",
        f"  slew_lower_threshold_pct_rise : {SLEW_LOW * 100:g}; slew_lower_threshold_pct_fall : {SLEW_LOW * 100:g};",
        f"  slew_upper_threshold_pct_rise : {SLEW_HIGH * 100:g}; slew_upper_threshold_pct_fall : {SLEW_HIGH * 100:g};",
        "  slew_derate_from_library : 1;",
        f"  default_max_transition : {MAX_TRANSITION_NS:g};",
        "  default_cell_leakage_power : 0;",
        "  default_input_pin_cap : 0; default_output_pin_cap : 0; default_inout_pin_cap : 0;",
        "  default_fanout_load : 1;",
        f'  voltage_map ("VPWR", {c.vdd_v:g});',
        f'  voltage_map ("VPB", {c.vdd_v:g});',
        '  voltage_map ("VGND", 0);',
        '  voltage_map ("VNB", 0);',
        f'  lu_table_template ("{tmpl}") {{',
        '    variable_1 : input_net_transition;',
        '    variable_2 : total_output_net_capacitance;',
        '    index_1 ("' + ", ".join(_num(x) for x in slews) + '");',
        '    index_2 ("' + ", ".join(_num(x) for x in loads) + '");',
        "  }",
        f'  power_lut_template ("{ptmpl}") {{',
        '    variable_1 : input_transition_time;',
        '    variable_2 : total_output_net_capacitance;',
        '    index_1 ("' + ", ".join(_num(x) for x in slews) + '");',
        '    index_2 ("' + ", ".join(_num(x) for x in loads) + '");',
        "  }",
    ]
    L += [
        f'  cell ("{lab.name}") {{',
        f"    area : {area_um2:.4f};",
    ]
    leak = ch.leakage_nw
    L.append(f"    cell_leakage_power : {_num(float(np.mean(list(leak.values()))))};")
    for vec, p in leak.items():
        when = "&".join(("" if v else "!") + q for q, v in zip(lab.inputs, vec))
        L += ["    leakage_power () {", f"      value : {_num(p)};", f'      when : "{when}";', "    }"]
    for pg, typ in (("VPWR", "primary_power"), ("VGND", "primary_ground"), ("VPB", "nwell"), ("VNB", "pwell")):
        L += [f'    pg_pin ("{pg}") {{', f'      voltage_name : "{pg}";', f'      pg_type : "{typ}";', "    }"]
    for pin in lab.inputs:
        rs = [r for r in ch.results if r.arc.pin == pin]
        rise = float(np.mean([r.pin_cap_pf["rise"] for r in rs]))
        fall = float(np.mean([r.pin_cap_pf["fall"] for r in rs]))
        L += [f'    pin ("{pin}") {{', '      direction : "input";',
              f"      capacitance : {_num((rise + fall) / 2)};",
              f"      rise_capacitance : {_num(rise)};", f"      fall_capacitance : {_num(fall)};",
              f"      max_transition : {MAX_TRANSITION_NS:g};",
              '      related_power_pin : "VPWR";', '      related_ground_pin : "VGND";']
        if pin == lab.clock:
            L.append("      clock : true;")
        for (typ, edge), v in sorted(ch.constraints.get(pin, {}).items()):
            L += ["      timing () {", f'        related_pin : "{lab.clock}";', f'        timing_type : "{typ}";',
                  f'        {edge}_constraint ("scalar") {{', f'          values ("{_num(v)}");', "        }", "      }"]
        L.append("    }")
    for out in lab.outputs:
        L += [f'    pin ("{out}") {{', '      direction : "output";',
              f'      function : "{liberty_function(lab, out)}";',
              f"      max_capacitance : {_num(loads[-1])};",
              f"      max_transition : {MAX_TRANSITION_NS:g};",
              '      related_power_pin : "VPWR";', '      related_ground_pin : "VGND";']
        for r in ch.results:
            if r.arc.out != out:
                continue
            a = r.arc
            for typ, keys in timing_groups(a):
                L += ["      timing () {", f'        related_pin : "{a.pin}";']
                if typ == "combinational":
                    L.append(f'        timing_sense : "{a.sense}";')
                L.append(f'        timing_type : "{typ}";')
                if a.side:
                    L += [f'        when : "{a.when}";', f'        sdf_cond : "{sdf_cond(a)}";']
                for k in keys:
                    L += _table(k, tmpl, r.tables[k], slews, loads, "        ")
                L.append("      }")
            L += ["      internal_power () {", f'        related_pin : "{a.pin}";']
            if a.side:
                L.append(f'        when : "{a.when}";')
            for k in ("rise_power", "fall_power"):
                if k in r.tables:
                    L += _table(k, ptmpl, r.tables[k], slews, loads, "        ")
            L.append("      }")
        L.append("    }")
    L += ["  }", "}"]
    path.write_text("\n".join(L) + "\n")
    return path


def timing_groups(a: Arc) -> list[tuple[str, tuple[str, ...]]]:
    """(Liberty timing_type, tables) of an arc's timing groups: a clock arc has an evaluate group
    (rising_edge) and a precharge group (falling_edge), an eval arc its one output edge."""
    rise, fall = ("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")
    if a.kind == "clock":
        return [("rising_edge", rise if a.positive else fall), ("falling_edge", fall if a.positive else rise)]
    if a.kind == "eval":
        return [("combinational", rise if a.positive else fall)]
    return [("combinational", rise + fall)]


def sdf_cond(a: Arc) -> str:
    """Verilog-syntax condition matching the specify block's `if`."""
    return "&".join(("" if v else "!") + p for p, v in a.side)


# ---------------------------------------------------------------------------------------------
# Liberty reading (for checks)
# ---------------------------------------------------------------------------------------------
_TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)


def parse_liberty(text: str) -> dict:
    """A small Liberty reader: groups become {"_type", "_args", "_attrs", "_groups"} dicts."""
    toks = []
    pos = 0
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m or m.end() == pos:
            if text[pos:].strip() == "":
                break
            raise EcdoraError(f"liberty: cannot read at {text[pos:pos + 40]!r}")
        pos = m.end()
        if m.group(1) or m.group(4):
            continue
        tok = m.group(2) or m.group(3) or m.group(5)
        if tok:
            toks.append(tok)
    i = 0

    def val(t):
        return t[1:-1] if t.startswith('"') else t

    def group(gtype, args):
        nonlocal i
        g = {"_type": gtype, "_args": args, "_attrs": {}, "_groups": []}
        while i < len(toks):
            t = toks[i]
            if t == "}":
                i += 1
                return g
            name = t
            i += 1
            if toks[i] == ":":
                g["_attrs"][name] = val(toks[i + 1])
                i += 2
                if i < len(toks) and toks[i] == ";":
                    i += 1
            elif toks[i] == "(":
                i += 1
                a = []
                while toks[i] != ")":
                    if toks[i] != ",":
                        a.append(val(toks[i]))
                    i += 1
                i += 1
                if i < len(toks) and toks[i] == "{":
                    i += 1
                    g["_groups"].append(group(name, a))
                else:
                    g["_attrs"].setdefault(name, a)
                    if name in ("values", "index_1", "index_2"):
                        g["_attrs"][name] = a
                    if i < len(toks) and toks[i] == ";":
                        i += 1
            else:
                raise EcdoraError(f"liberty: unexpected {toks[i]!r} after {name}")
        return g

    # top: library ( name ) {
    while toks[i] != "library":
        i += 1
    i += 1
    assert toks[i] == "("
    name = toks[i + 1]
    i += 3
    assert toks[i] == "{"
    i += 1
    return group("library", [val(name)])


def lib_tables(lib: dict, cell: str) -> dict:
    """{(out, pin, when): {table_name: (index_1, index_2, 2-D array)}} of a parsed Liberty cell's
    delay arcs (a clock arc's rising_edge and falling_edge groups merged; "timing_types" lists them)."""
    out = {}
    for c in lib["_groups"]:
        if c["_type"] != "cell" or c["_args"][0] != cell:
            continue
        for p in c["_groups"]:
            if p["_type"] != "pin":
                continue
            for t in p["_groups"]:
                typ = t["_attrs"].get("timing_type", "combinational")
                if t["_type"] != "timing" or typ not in ("combinational", "rising_edge", "falling_edge"):
                    continue
                key = (p["_args"][0], t["_attrs"]["related_pin"], t["_attrs"].get("when", ""))
                tabs = out.setdefault(key, {"timing_types": []})
                tabs["timing_types"].append(typ)
                for tb in t["_groups"]:
                    i1 = [float(x) for x in ",".join(tb["_attrs"]["index_1"]).split(",")]
                    i2 = [float(x) for x in ",".join(tb["_attrs"]["index_2"]).split(",")]
                    rows = [[float(x) for x in r.split(",")] for r in tb["_attrs"]["values"]]
                    tabs[tb["_type"]] = (i1, i2, np.array(rows))
                tabs["timing_sense"] = t["_attrs"].get("timing_sense", tabs.get("timing_sense"))
    return out


def lib_constraints(lib: dict, cell: str) -> dict[tuple[str, str, str, str], float]:
    """{(pin, related pin, timing_type, edge): value} of a parsed Liberty cell's scalar constraints."""
    out = {}
    for c in lib["_groups"]:
        if c["_type"] != "cell" or c["_args"][0] != cell:
            continue
        for p in c["_groups"]:
            for t in p["_groups"] if p["_type"] == "pin" else []:
                typ = t["_attrs"].get("timing_type", "")
                if t["_type"] != "timing" or not typ.startswith(("setup_", "hold_")):
                    continue
                for g in t["_groups"]:
                    edge = g["_type"].split("_")[0]
                    out[(p["_args"][0], t["_attrs"]["related_pin"], typ, edge)] = float(g["_attrs"]["values"][0])
    return out


def check_point(lab: Lab, netlist: Path, lib: Path, c: Corner, arc: Arc, i_slew: int, i_load: int,
                workdir: Path, tol: float = 0.10, settings: SimSettings = FINE) -> dict:
    """Re-simulate one arc at one table point (a fresh single-point deck, by default with a 1 ps
    largest step) and compare cell_rise, cell_fall and both transitions with the Liberty table;
    returns the figures and ok."""
    tabs = lib_tables(parse_liberty(Path(lib).read_text()), lab.name)
    netlist = canonical_netlist(netlist, Path(workdir) / f"{lab.name}.canonical.spice")
    key = (arc.out, arc.pin, arc.when)
    if key not in tabs:
        raise EcdoraError(f"{lib} has no timing arc {key}")
    t = tabs[key]
    first = next(k for k in ("cell_rise", "cell_fall") if k in t)
    slew, load = t[first][0][i_slew], t[first][1][i_load]
    r = characterize_arc(lab, netlist, arc, c, workdir, slews=(slew,), loads=(load,), s=settings)
    rows = {}
    ok = True
    for k in [k for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition") if k in arc.keys]:
        sim, table = r.tables[k][0][0], float(t[k][2][i_slew][i_load])
        rel = abs(table - sim) / sim
        rows[k] = {"sim_ns": sim, "lib_ns": table, "rel": rel}
        ok &= rel <= tol
    return {"ok": bool(ok), "slew_ns": slew, "load_pf": load, "figures": rows}


def measure_constraints(lab: Lab, netlist: Path, c: Corner, pin: str, workdir: Path) -> dict[str, float]:
    """A data input's constraints afresh ({"type/edge": ns}): constraint_arc over its eval arcs, the worst."""
    netlist = canonical_netlist(netlist, Path(workdir) / f"{lab.name}.canonical.spice")
    fresh: dict[str, float] = {}
    for a in [a for a in arcs(lab) if a.kind == "eval" and a.pin == pin]:
        for (typ, edge), v in constraint_arc(lab, netlist, a, c, Path(workdir) / a.label)[0].items():
            fresh[f"{typ}/{edge}"] = max(fresh.get(f"{typ}/{edge}", v), v)
    return fresh


def compare_constraints(lab: Lab, lib: Path, pin: str, fresh: dict[str, float], tol_ns: float = 0.02) -> dict:
    """Fresh constraints (measure_constraints) against the Liberty file's; ok if each is within tol_ns."""
    have = lib_constraints(parse_liberty(Path(lib).read_text()), lab.name)
    rows, ok = {}, bool(fresh)
    for key, v in fresh.items():
        typ, edge = key.split("/")
        lib_v = have.get((pin, lab.clock, typ, edge))
        rows[key] = {"sim_ns": v, "lib_ns": lib_v}
        ok &= lib_v is not None and abs(lib_v - v) <= tol_ns
    return {"ok": bool(ok), "figures": rows}


def check_constraints(lab: Lab, netlist: Path, lib: Path, c: Corner, pin: str, workdir: Path,
                      tol_ns: float = 0.02) -> dict:
    """Re-measure a data input's constraints and compare them with the Liberty file's."""
    return compare_constraints(lab, lib, pin, measure_constraints(lab, netlist, c, pin, workdir), tol_ns)
