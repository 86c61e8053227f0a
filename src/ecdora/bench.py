"""Cascaded transient bench: the cell driven by and loading copies of itself, checked against its Verilog model.

Environment (`environment`): each DUT input is the output of a driver copy of the subcircuit, wired
so that one of its outputs follows one of its inputs (for a full adder: SUM follows A with
B = CIN = 0), that input fed by a PWL source with 100 ps edges.  Each DUT output drives that same
input of LOADS load copies, whose other inputs sit at the driver's static values.  Where a static
setting lets several outputs each follow an input of their own (ec_manch4_1 with every propagate
low: C(k+1) follows Gk), one copy drives that many DUT inputs, and each load copy takes that many
DUT outputs: ec_manch4_1 has 3 drivers and 2 loads for its 9 inputs and 4 outputs, not 9 and 8.
Every DUT input is still the output of a copy and every DUT output still drives LOADS copy inputs.
The DUT has its own supply (Vdut); drivers and loads share another (Vaux).  Bodies: VNB = VGND = 0,
VPB = VPWR.
"""
from __future__ import annotations

import itertools
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import cache
from .config import TEMPLATE_FILE, EcdoraError, Lab, template
from .schematic import subckt_ports
from .tools import ngspice, run, spice_models

LOADS = 2
GROUND_PINS = ("VGND", "VNB")
SUPPLY_PINS = ("VPWR", "VPB")


@dataclass(frozen=True)
class Sim:
    """Transient settings: vector period, source edge, maximum step, relative tolerance."""

    period_ns: float = 4.0
    edge_ps: float = 100.0
    tmax_ps: float = 50.0
    reltol: float = 1e-3


DEFAULT_SIM = Sim()
FINE_SIM = Sim(tmax_ps=1.0, reltol=1e-4)


def gray_vectors(n: int) -> list[tuple[int, ...]]:
    """All 2**n input combinations in Gray order (first input is the MSB), back to the start."""
    codes = [k ^ (k >> 1) for k in range(2**n)] + [0]
    return [tuple((c >> (n - 1 - i)) & 1 for i in range(n)) for c in codes]


def model_outputs(lab: Lab, vectors: list[tuple[int, ...]], workdir: Path) -> list[dict[str, int]]:
    """Outputs of the lab's Verilog model (labs/<cell>/<cell>.v) for each input vector, from Icarus."""
    model = lab.folder / f"{lab.name}.v"
    if not model.is_file():
        raise EcdoraError(f"lab {lab.name} has no Verilog model: {model} is missing")
    ports = ", ".join(f".{p}({p})" for p in lab.inputs + lab.outputs)
    fmt = " ".join("%b" for _ in lab.outputs)
    steps = "\n".join(
        "  " + " ".join(f"{p} = {v};" for p, v in zip(lab.inputs, vec))
        + f' #10 $display("ECDORA {fmt}", {", ".join(lab.outputs)});'
        for vec in vectors
    )
    tb = (
        "`timescale 1ns / 1ps\nmodule ecdora_tb;\n"
        f"reg {', '.join(lab.inputs)};\nwire {', '.join(lab.outputs)};\n"
        f"{lab.name} dut ({ports});\ninitial begin\n{steps}\n  $finish;\nend\nendmodule\n"
    )
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "model_tb.v").write_text(tb)
    run(["iverilog", "-g2012", "-o", "model_tb.vvp", "model_tb.v", str(model)], workdir, workdir / "iverilog.log")
    out = run(["vvp", "-n", "model_tb.vvp"], workdir, workdir / "vvp.log")
    rows = [line.split()[1:] for line in out.splitlines() if line.startswith("ECDORA ")]
    if len(rows) != len(vectors) or any(v not in ("0", "1") for row in rows for v in row):
        raise EcdoraError(f"Verilog model {model.name} gave no clean 0/1 outputs; see {workdir / 'vvp.log'}")
    return [{o: int(v) for o, v in zip(lab.outputs, row)} for row in rows]


@dataclass(frozen=True)
class Environment:
    """How driver and load copies are wired.  Every input not in follows sits at its static value;
    each (input, output) pair of follows has that output equal to the input (its inverse if invert)
    whatever the followed inputs are, so one copy drives as many DUT inputs, and loads as many DUT
    outputs, as it has follows."""

    static: tuple[tuple[str, int], ...]
    follows: tuple[tuple[str, str], ...]
    invert: bool

    def groups(self, pins: list[str]) -> list[list[tuple[str, tuple[str, str]]]]:
        """pins split into the copies that carry them: [(pin, (followed input, its output)), ...]."""
        k = len(self.follows)
        return [list(zip(pins[g:g + k], self.follows)) for g in range(0, len(pins), k)]

    def copy_pins(self, lab: Lab, name: str, high: str, ins: dict[str, str],
                  ins_b: dict[str, str] | None = None, outs: dict[str, str] | None = None) -> dict[str, str]:
        """Signal pins of a copy: static inputs at high or "0" (a complement pin opposite its true
        pin), each followed input on its node in ins (or "0"), its complement pin on ins_b (or "0"),
        outputs on outs or on nodes <name>_<output>."""
        comp, static = complements(lab), dict(self.static)
        conn = {p: (high if v else "0") for p, v in static.items()}
        conn.update({c: ("0" if static[p] else high) for c, p in comp.items() if p in static})
        for f_in, _ in self.follows:
            conn[f_in] = ins.get(f_in, "0")
            conn.update({c: (ins_b or {}).get(f_in, "0") for c, p in comp.items() if p == f_in})
        conn.update({o: (outs or {}).get(o, f"{name}_{o}") for o in lab.outputs})
        return conn


def _shared_follows(table: dict[tuple[int, ...], dict[str, int]], inputs: list[str],
                    outputs: list[str]) -> Environment | None:
    """The static setting under which most inputs (two or more) each have an output of their own
    that follows them, all in the same sense; None if no setting gives two."""
    best = None
    for invert in (False, True):
        for assign in itertools.product((0, 1, None), repeat=len(inputs)):
            free = [i for i, a in enumerate(assign) if a is None]
            if len(free) < 2 or best and len(free) <= len(best.follows):
                continue
            codes = []
            for bits in itertools.product((0, 1), repeat=len(free)):
                code = list(assign)
                for i, b in zip(free, bits):
                    code[i] = b
                codes.append(tuple(code))
            if any(c not in table for c in codes):
                continue
            follows: list[tuple[str, str]] = []
            for i in free:
                o = next((o for o in outputs if o not in (f[1] for f in follows)
                          and all(table[c][o] == c[i] ^ invert for c in codes)), None)
                if o is None:
                    break
                follows.append((inputs[i], o))
            if len(follows) == len(free):
                static = tuple((inputs[i], a) for i, a in enumerate(assign) if a is not None)
                best = Environment(static, tuple(follows), invert)
    return best


def environment(lab: Lab, table: dict[tuple[int, ...], dict[str, int]],
                inputs: list[str] | None = None) -> Environment:
    """The driver and load wiring of lab's copies; inputs (default: all of the lab's) are the ones
    table's keys are ordered by.  Where a static setting lets several outputs each follow an input
    (ec_manch4_1 with every propagate low: each carry follows its generate), one copy carries several
    DUT pins; otherwise one output follows one input (a full adder: SUM follows A, B = CIN = 0)."""
    inputs = lab.inputs if inputs is None else inputs
    shared = _shared_follows(table, inputs, lab.outputs)
    if shared:
        return shared
    n = len(inputs)
    for invert, i in itertools.product((False, True), range(n)):
        for rest in itertools.product((0, 1), repeat=n - 1):
            lo, hi = (rest[:i] + (b,) + rest[i:] for b in (0, 1))
            for out in lab.outputs:
                if lo not in table or hi not in table:       # outside a clocked lab's valid inputs
                    continue
                if table[lo][out] == int(invert) and table[hi][out] == int(not invert):
                    static = tuple((p, v) for j, (p, v) in enumerate(zip(inputs, lo)) if j != i)
                    return Environment(static, ((inputs[i], out),), invert)
    raise EcdoraError(f"{lab.name}: no output follows an input, cannot build the cascaded bench")


def _crossings(t: np.ndarray, v: np.ndarray, level: float, rising: bool, t0: float, t1: float) -> list[float]:
    """Times in [t0, t1] where v crosses level in the given direction (linear interpolation)."""
    a, b = (v[:-1], v[1:]) if rising else (-v[:-1], -v[1:])
    lv = level if rising else -level
    idx = np.nonzero((a < lv) & (b >= lv))[0]
    times = t[idx] + (lv - a[idx]) / (b[idx] - a[idx]) * (t[idx + 1] - t[idx])
    return [float(x) for x in times if t0 <= x <= t1]


NGSPICE_TIMEOUT_S = 600    # per transient run of a deck


def data_files(temps: tuple[float, ...] | None) -> list[tuple[float | None, str]]:
    """(temperature, data file) of each transient run in a bench session: one run at the corner's
    own temperature (None: bench.dat), or one run per temperature in temps (bench_t<k>.dat)."""
    if temps is None:
        return [(None, "bench.dat")]
    return [(float(t), f"bench_t{k}.dat") for k, t in enumerate(temps)]


def control(sim: Sim, stop: float, probes: str, runs: list[tuple[float | None, str]],
            extra: tuple[str, ...] = ()) -> list[str]:
    """The deck's .control section: a transient per run, each at its temperature if one is given
    ('option temp' before each 'tran', in the same session, overriding the deck's .temp), then the
    extra commands (more analyses in the same ngspice session)."""
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    for temp, name in runs:
        if temp is not None:
            lines.append(f"option temp={temp:g}")
        lines += [f"tran {sim.tmax_ps}p {stop:.6g} 0 {sim.tmax_ps}p", f"wrdata {name} {probes}"]
        if temp is not None:
            lines.append("destroy all")
    return lines + list(extra) + [".endc", ".end"]


def _deck(lab: Lab, netlist: Path, subckt: str, dut_subckt: str, corner: dict, sim: Sim,
          vectors: list[tuple[int, ...]], env: Environment,
          runs: list[tuple[float | None, str]] | None = None, extra: tuple[str, ...] = ()) -> tuple[str, float]:
    """The ngspice deck and its stop time (s)."""
    vdd = corner["vdd_v"]
    ports = {s: subckt_ports(netlist, s) for s in {subckt, dut_subckt}}
    for s, p in ports.items():
        if sorted(p) != sorted(lab.pins):
            raise EcdoraError(f"subcircuit {s} has ports {p}, lab {lab.name} expects {lab.pins}")
    extra = set(lab.pins) - set(lab.inputs) - set(lab.outputs) - set(GROUND_PINS) - set(SUPPLY_PINS)
    if extra:
        raise EcdoraError(f"lab {lab.name}: pins {sorted(extra)} are neither signals nor supplies")

    def inst(name: str, sub: str, supply: str, conn: dict[str, str]) -> str:
        conn = {**{p: "0" for p in GROUND_PINS}, **{p: supply for p in SUPPLY_PINS}, **conn}
        return f"X{name} " + " ".join(conn[p] for p in ports[sub]) + f" {sub}"

    def copy(name: str, ins: dict[str, str], outs: dict[str, str] | None = None) -> str:
        return inst(name, subckt, "vaux", env.copy_pins(lab, name, "vaux", ins, outs=outs))

    period, edge = sim.period_ns * 1e-9, sim.edge_ps * 1e-12
    stop = len(vectors) * period
    lines = [
        f"* ecdora bench: {dut_subckt} in {subckt} environment",
        spice_models(corner["lib"], netlist),
        f'.include "{Path(netlist).resolve()}"',
        f".temp {corner['temp_c']}",
        f".options klu reltol={sim.reltol}",
        f"Vdut vdut 0 {vdd}",
        f"Vaux vaux 0 {vdd}",
    ]
    for group in env.groups(lab.inputs):
        for pin, _ in group:
            j = lab.inputs.index(pin)
            level = [vdd * (bit ^ env.invert) for bit in (v[j] for v in vectors)]
            pwl = [(0.0, level[0])]
            for k in range(1, len(vectors)):
                pwl += [(k * period, level[k - 1]), (k * period + edge, level[k])]
            lines.append(f"Vin_{pin} drv_{pin}_in 0 PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in pwl) + ")")
        lines.append(copy(f"drv_{group[0][0]}", {f_in: f"drv_{pin}_in" for pin, (f_in, _) in group},
                          {f_out: pin for pin, (_, f_out) in group}))
    lines.append(inst("dut", dut_subckt, "vdut", {p: p for p in lab.inputs + lab.outputs}))
    for group in env.groups(lab.outputs):
        lines += [copy(f"load_{group[0][0]}_{n}", {f_in: o for o, (f_in, _) in group}) for n in range(LOADS)]
    probes = " ".join(f"v({p})" for p in lab.inputs + lab.outputs) + " i(vdut)"
    lines += control(sim, stop, probes, runs or data_files(None), extra)
    return "\n".join(lines) + "\n", stop


def run_bench(lab: Lab, netlist: Path, subckt: str, corner: str, workdir: Path,
              sim: Sim = DEFAULT_SIM, dut_subckt: str | None = None,
              temps: tuple[float, ...] | None = None, extra_control: tuple[str, ...] = ()) -> dict:
    """Simulate subckt (from netlist) in the cascaded bench at a template corner; figures and pass/fail.

    dut_subckt, if given, replaces only the DUT instance (the environment stays subckt).
    A clocked lab ([clock] in lab.toml) runs the clocked bench instead (run_clocked_bench).
    temps, if given, runs the bench once per temperature (C) at the corner's models and VDD in one
    ngspice session and returns {temperature: figures}; extra_control are more ngspice commands run
    after the bench in that same session (e.g. 'source' of another circuit and its analyses).
    A plain run (no temps, no extra_control) is kept once per run under its inputs (ecdora.cache).
    """
    def compute() -> dict:
        if lab.clock:
            return run_clocked_bench(lab, netlist, subckt, corner, workdir, sim, dut_subckt, temps, extra_control)
        return _run_bench(lab, netlist, subckt, corner, workdir, sim, dut_subckt, temps, extra_control)
    if temps is not None or extra_control:
        return compute()      # figures keyed by temperature, or more analyses: not kept
    return cache.json_result("bench", (*lab_parts(lab, netlist), subckt, dut_subckt, corner, repr(sim)), compute)


def lab_parts(lab: Lab, netlist: Path) -> tuple:
    """What a simulation of lab's netlist is computed from, apart from its settings and the code
    (in every key): the lab's data and Verilog model, the netlist (its lines, each subcircuit's
    sorted: cache.netlist_digest) and the template."""
    return (lab.name, repr(lab.data), cache.source(lab.folder / f"{lab.name}.v"), cache.netlist_digest(netlist),
            cache.source(TEMPLATE_FILE))


def _run_bench(lab: Lab, netlist: Path, subckt: str, corner: str, workdir: Path, sim: Sim,
               dut_subckt: str | None, temps: tuple[float, ...] | None, extra_control: tuple[str, ...]) -> dict:
    start = time.monotonic()
    dut_subckt = dut_subckt or subckt
    if corner not in template()["corners"]:
        raise EcdoraError(f"unknown corner '{corner}' (template has {', '.join(template()['corners'])})")
    corner_data = template()["corners"][corner]
    vdd = corner_data["vdd_v"]
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    vectors = gray_vectors(len(lab.inputs))
    table = dict(zip(vectors, model_outputs(lab, vectors, workdir)))
    env = environment(lab, table)

    def _figures(data_file: Path) -> dict:
        """The figures of one transient run, from its data file."""
        if not data_file.is_file():
            raise EcdoraError(f"ngspice wrote no results; see {workdir / 'ngspice.log'}")
        names = data_file.read_text().split("\n", 1)[0].split()
        data = np.loadtxt(data_file, skiprows=1, ndmin=2)
        signals = lab.inputs + lab.outputs
        want = ["time"] + [f"v({p.lower()})" for p in signals] + ["i(vdut)"]
        if [n.lower() for n in names] != want or data.shape[1] != len(want) or not np.isfinite(data).all():
            raise EcdoraError(f"unexpected ngspice results in {data_file}: columns {names}")
        t = data[:, 0]
        if t[-1] < stop * (1 - 1e-6):
            raise EcdoraError(f"ngspice stopped at {t[-1]:.3g} s of {stop:.3g} s; see {workdir / 'ngspice.log'}")
        wave = dict(zip(signals, data[:, 1:-1].T))
        power = -data[:, -1] * vdd
        energy = float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(t)))

        period = sim.period_ns * 1e-9
        high, low = lab.swing
        rows, arcs, ok = [], {}, True
        highs, lows = [], []
        for k, vec in enumerate(vectors):
            t_end = (k + 1) * period
            expected = table[vec]
            levels = {o: float(np.interp(t_end, t, wave[o])) for o in lab.outputs}
            got = {o: 1 if v >= high * vdd else 0 if v <= low * vdd else "x" for o, v in levels.items()}
            highs += [v for o, v in levels.items() if got[o] == 1]
            lows += [v for o, v in levels.items() if got[o] == 0]
            row = {"inputs": dict(zip(lab.inputs, vec)), "expected": expected, "got": got,
                   "levels_v": levels, "delays_ps": {}}
            ok &= got == expected
            if k:
                prev = vectors[k - 1]
                pin = lab.inputs[[a != b for a, b in zip(prev, vec)].index(True)]
                rising = vec[lab.inputs.index(pin)] == 1
                t_in = _crossings(t, wave[pin], vdd / 2, rising, k * period, t_end)
                if not t_in:
                    raise EcdoraError(f"DUT input {pin} did not switch in vector {k}; see {workdir}")
                for o in lab.outputs:
                    if table[prev][o] == expected[o]:
                        continue
                    t_out = _crossings(t, wave[o], vdd / 2, expected[o] == 1, t_in[-1], t_end)
                    delay = (t_out[-1] - t_in[-1]) * 1e12 if t_out else None
                    row["delays_ps"][f"{pin}->{o}"] = delay
                    arc = arcs.setdefault(f"{pin}->{o}", [])
                    arc.append(delay)
            rows.append(row)
        delays = {a: max(d) if None not in d else None for a, d in arcs.items()}
        if ok and None in delays.values():
            raise EcdoraError(f"outputs match the model but a delay was not measured: {delays}")
        if not delays or not highs or not lows:
            raise EcdoraError(f"bench exercised no output transition or level; see {workdir}")
        measured = [d for d in delays.values() if d is not None]
        return {
            "cell": dut_subckt,
            "corner": corner,
            "pass": bool(ok),
            "worst_delay_ps": max(measured) if measured else None,
            "delays_ps": delays,
            "energy_fj": energy / (len(vectors) - 1) * 1e15,
            "voh_min_v": min(highs),
            "vol_max_v": max(lows),
            "vectors": rows,
            "runtime_s": time.monotonic() - start,
        }

    runs = data_files(temps)
    deck, stop = _deck(lab, netlist, subckt, dut_subckt, corner_data, sim, vectors, env, runs, extra_control)
    (workdir / "bench.sp").write_text(deck)
    for _, name in runs:
        (workdir / name).unlink(missing_ok=True)
    ngspice(workdir, "bench.sp", workdir / "ngspice.log", timeout=NGSPICE_TIMEOUT_S * len(runs))
    results = {temp: _figures(workdir / name) for temp, name in runs}
    return results[None] if temps is None else {t: {**r, "temp_c": t} for t, r in results.items()}


def run_corners(lab: Lab, netlist: Path, subckt: str, workdir: Path,
                corners: tuple[str, ...] = ("tt", "ss"), **kw) -> dict[str, dict]:
    """run_bench at several corners in parallel ngspice processes; workdir/<corner> each."""
    with ThreadPoolExecutor(len(corners)) as pool:
        jobs = {c: pool.submit(run_bench, lab, netlist, subckt, c, Path(workdir) / c, **kw) for c in corners}
        return {c: j.result() for c, j in jobs.items()}


def step_study(lab: Lab, netlist: Path, subckt: str, corner: str, workdir: Path) -> dict:
    """Delays with DEFAULT_SIM against a fine fixed-step run (FINE_SIM); max relative difference."""
    base = run_bench(lab, netlist, subckt, corner, Path(workdir) / "default", DEFAULT_SIM)
    fine = run_bench(lab, netlist, subckt, corner, Path(workdir) / "fine", FINE_SIM)
    rel = {a: abs(base["delays_ps"][a] - d) / d for a, d in fine["delays_ps"].items()}
    return {
        "default": DEFAULT_SIM, "fine": FINE_SIM, "max_rel_diff": max(rel.values()), "rel_diff": rel,
        "energy_rel_diff": abs(base["energy_fj"] - fine["energy_fj"]) / fine["energy_fj"],
        "runtime_s": {"default": base["runtime_s"], "fine": fine["runtime_s"]},
    }


# ---- clocked labs -------------------------------------------------------------------------------
# A clocked lab (lab.toml [clock] pin = "CLK", optional period_ns) precharges while its clock is low
# and evaluates while it is high.  Its bench runs every valid data-input combination, or the
# sensitizing set (bench_vectors), in Gray order, each in two clock cycles of period_ns (precharge
# half, evaluate half):
#   "setup": the driver copies are clocked a quarter period early, so the DUT inputs have settled
#            before the DUT clock rises: the CLK->output delay;
#   "race":  the driver copies share the DUT clock, so the inputs rise during the DUT's evaluate
#            phase, as in a domino chain: the input->output delay (from the last input to rise).
# Drivers and loads are copies of the cell as in the combinational bench (`environment`; a domino
# output never inverts).  The DUT clock comes from its own ideal source.
# Each cycle's outputs must equal the Verilog model at the end of the precharge half (clock low)
# and at the end of the evaluate half (clock high).  Energy: what Vdut delivers, per cycle.

CLOCK_PERIOD_NS = 2.0


def clock_period_ns(lab: Lab) -> float:
    return float(lab.data.get("clock", {}).get("period_ns", CLOCK_PERIOD_NS))


def complements(lab: Lab) -> dict[str, str]:
    """Dual-rail data inputs, lab.toml [cell] complements = {AN = "A", ...}: each complement pin
    carries the inverse of its true pin while the clock is high and is low with it while the clock
    is low (domino inputs); vectors then range over the true pins only (vector_inputs)."""
    comp = dict(lab.data["cell"].get("complements", {}))
    for c, p in comp.items():
        if c not in lab.data_inputs or p not in lab.data_inputs or p in comp:
            raise EcdoraError(f"lab {lab.name}: [cell] complements {c} = '{p}' must pair a data input "
                              "with another (true) data input")
    return comp


def vector_inputs(lab: Lab) -> list[str]:
    """The data inputs a vector sets: all of them, less the complement pins of dual-rail inputs."""
    comp = complements(lab)
    return [p for p in lab.data_inputs if p not in comp]


def expand(lab: Lab, vec: tuple[int, ...]) -> dict[str, int]:
    """Every data input's bit for a vector over vector_inputs (complement pins inverted)."""
    bits = dict(zip(vector_inputs(lab), vec))
    bits.update({c: 1 - bits[p] for c, p in complements(lab).items()})
    return {p: bits[p] for p in lab.data_inputs}


def valid_vector(lab: Lab, vec: tuple[int, ...]) -> bool:
    """lab.toml [cell] valid = "<expression>" (& | ^ ~ ( ) and pin names) limits a clocked lab's
    vectors to the input codes its environment can produce (e.g. propagate and generate of one bit
    never both 1); without it every vector is valid."""
    expr = lab.data["cell"].get("valid")
    if expr is None:
        return True
    if not re.fullmatch(r"[A-Za-z0-9_&|^~() ]+", expr):
        raise EcdoraError(f"lab {lab.name}: [cell] valid uses more than & | ^ ~ ( ) and pin names")
    return bool(eval(expr, {"__builtins__": {}}, expand(lab, vec)) & 1)


def clocked_table(lab: Lab, workdir: Path) -> dict[tuple[int, ...], dict[str, dict[str, int]]]:
    """Model outputs per valid data-input vector (over vector_inputs): {"precharge": {out: bit},
    "evaluate": {out: bit}}."""
    vecs = [v for v in itertools.product((0, 1), repeat=len(vector_inputs(lab))) if valid_vector(lab, v)]
    full = [tuple(clk if p == lab.clock else expand(lab, v)[p] for p in lab.inputs)
            for v in vecs for clk in (0, 1)]
    outs = model_outputs(lab, full, workdir)
    return {v: {"precharge": outs[2 * i], "evaluate": outs[2 * i + 1]} for i, v in enumerate(vecs)}


def sensitizing(table: dict[tuple[int, ...], dict[str, dict[str, int]]], outputs: list[str]) -> set[tuple[int, ...]]:
    """A reduced set of the vectors in table (clocked_table): the valid codes with fewest and most
    1s, and for every (input, output) that some pair of codes differing in that input alone
    evaluates both ways, such a pair (greedy cover: the pair deciding most (input, output) not yet
    covered per code it adds); then, for an output still evaluating one way only, a code that
    evaluates it the other way."""
    vecs = sorted(table)
    ev = {v: table[v]["evaluate"] for v in vecs}
    pairs = {}
    for i, lo in itertools.product(range(len(vecs[0])), vecs):
        hi = lo[:i] + (1,) + lo[i + 1:]
        if not lo[i] and hi in ev and any(ev[lo][o] != ev[hi][o] for o in outputs):
            pairs[lo, hi] = {(i, o) for o in outputs if ev[lo][o] != ev[hi][o]}
    chosen = {min(vecs, key=sum), max(vecs, key=sum)}
    covered = set().union(*(c for pr, c in pairs.items() if set(pr) <= chosen))
    while any(c - covered for c in pairs.values()):
        pr = max(pairs, key=lambda q: len(pairs[q] - covered) / max(1, len(set(q) - chosen)))
        chosen.update(pr)
        covered = set().union(*(c for q, c in pairs.items() if set(q) <= chosen))
    for o, b in itertools.product(outputs, (0, 1)):
        if all(ev[v][o] != b for v in chosen):
            chosen.update(next(([v] for v in vecs if ev[v][o] == b), []))
    return chosen


def bench_vectors(lab: Lab, table: dict[tuple[int, ...], dict[str, dict[str, int]]]) -> list[tuple[int, ...]]:
    """The vectors of table a clocked lab's bench and domino tests apply, in Gray order: all of them,
    or with lab.toml [bench] vectors = "sensitizing" (for cells with many inputs) only those of
    sensitizing()."""
    mode = lab.data.get("bench", {}).get("vectors", "all")
    if mode not in ("all", "sensitizing"):
        raise EcdoraError(f"lab {lab.name}: [bench] vectors must be 'all' or 'sensitizing', not '{mode}'")
    keep = set(table) if mode == "all" else sensitizing(table, lab.outputs)
    return [v for v in gray_vectors(len(vector_inputs(lab)))[:-1] if v in keep]


def clock_pwl(rises: list[float], period: float, edge: float, vdd: float) -> str:
    """PWL text of a clock that is low from the start of each cycle and rises at rises[c]."""
    pts = [(0.0, 0.0)]
    for c, tr in enumerate(rises):
        if c:
            pts += [(c * period, vdd), (c * period + edge, 0.0)]
        pts += [(tr, 0.0), (tr + edge, vdd)]
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in pts) + ")"


def run_clocked_bench(lab: Lab, netlist: Path, subckt: str, corner: str, workdir: Path,
                      sim: Sim = DEFAULT_SIM, dut_subckt: str | None = None,
                      temps: tuple[float, ...] | None = None, extra_control: tuple[str, ...] = ()) -> dict:
    """The clocked bench (see above); the same result keys as run_bench, delays per evaluate arc;
    temps and extra_control as in run_bench."""
    start = time.monotonic()
    dut_subckt = dut_subckt or subckt
    if corner not in template()["corners"]:
        raise EcdoraError(f"unknown corner '{corner}' (template has {', '.join(template()['corners'])})")
    cd = template()["corners"][corner]
    vdd = cd["vdd_v"]
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    clk, data = lab.clock, lab.data_inputs
    vin, comp = vector_inputs(lab), complements(lab)
    table = clocked_table(lab, workdir)
    env = environment(lab, {v: r["evaluate"] for v, r in table.items()}, vin)
    if env.invert:
        raise EcdoraError(f"{lab.name}: no output follows an input without inverting; a clocked "
                          "bench needs non-inverting driver copies")
    ports = {s: subckt_ports(netlist, s) for s in {subckt, dut_subckt}}
    for s, p in ports.items():
        if sorted(p) != sorted(lab.pins):
            raise EcdoraError(f"subcircuit {s} has ports {p}, lab {lab.name} expects {lab.pins}")

    vectors = bench_vectors(lab, table)
    cycles = [(v, kind) for v in vectors for kind in ("setup", "race")]
    period, edge = clock_period_ns(lab) * 1e-9, sim.edge_ps * 1e-12
    stop = len(cycles) * period

    def inst(name, sub, supply, conn):
        conn = {**{p: "0" for p in GROUND_PINS}, **{p: supply for p in SUPPLY_PINS}, **conn}
        return f"X{name} " + " ".join(conn[p] for p in ports[sub]) + f" {sub}"

    def copy(name, clock, ins, ins_b=None, outs=None):
        """A driver or load copy; ins_b feeds the complements of the followed inputs that have one."""
        return inst(name, subckt, "vaux", {**env.copy_pins(lab, name, "vaux", ins, ins_b, outs), clk: clock})

    rises = [c * period + period / 2 for c in range(len(cycles))]
    early = [c * period + (period / 4 if kind == "setup" else period / 2) for c, (_, kind) in enumerate(cycles)]
    lines = [
        f"* ecdora clocked bench: {dut_subckt} in {subckt} environment",
        spice_models(cd["lib"], netlist),
        f'.include "{Path(netlist).resolve()}"',
        f".temp {cd['temp_c']}",
        f".options klu reltol={sim.reltol}",
        f"Vdut vdut 0 {vdd}",
        f"Vaux vaux 0 {vdd}",
        f"Vclkdut clkdut 0 {clock_pwl(rises, period, edge, vdd)}",
        f"Vclk clk 0 {clock_pwl(rises, period, edge, vdd)}",
        f"Vclkd clkd 0 {clock_pwl(early, period, edge, vdd)}",
    ]
    bits = [expand(lab, v) for v, _ in cycles]
    for group in env.groups(data):
        for pin, (f_in, _) in group:
            for inv, node in ((0, f"drv_{pin}_in"), (1, f"drv_{pin}_inb")):
                if inv and f_in not in comp.values():
                    continue
                pwl = [(0.0, vdd * (bits[0][pin] ^ inv))]
                for c in range(1, len(cycles)):
                    t = c * period + edge
                    pwl += [(t, vdd * (bits[c - 1][pin] ^ inv)), (t + edge, vdd * (bits[c][pin] ^ inv))]
                lines.append(f"Vin{'b' * inv}_{pin} {node} 0 PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in pwl) + ")")
        lines.append(copy(f"drv_{group[0][0]}", "clkd", {f_in: f"drv_{pin}_in" for pin, (f_in, _) in group},
                          {f_in: f"drv_{pin}_inb" for pin, (f_in, _) in group},
                          {f_out: pin for pin, (_, f_out) in group}))
    lines.append(inst("dut", dut_subckt, "vdut", {**{p: p for p in data + lab.outputs}, clk: "clkdut"}))
    for group in env.groups(lab.outputs):
        lines += [copy(f"load_{group[0][0]}_{n}", "clk", {f_in: o for o, (f_in, _) in group}) for n in range(LOADS)]
    probes = " ".join(f"v({p})" for p in data + lab.outputs) + " v(clkdut) i(vdut) i(vclkdut)"
    runs = data_files(temps)
    lines += control(sim, stop, probes, runs, extra_control)
    (workdir / "bench.sp").write_text("\n".join(lines) + "\n")
    for _, name in runs:
        (workdir / name).unlink(missing_ok=True)
    ngspice(workdir, "bench.sp", workdir / "ngspice.log", timeout=NGSPICE_TIMEOUT_S * len(runs))

    def _figures(data_file: Path) -> dict:
        """The figures of one transient run, from its data file."""
        if not data_file.is_file():
            raise EcdoraError(f"ngspice wrote no results; see {workdir / 'ngspice.log'}")
        names = data_file.read_text().split("\n", 1)[0].split()
        arr = np.loadtxt(data_file, skiprows=1, ndmin=2)
        signals = data + lab.outputs + ["clkdut"]
        want = ["time"] + [f"v({p.lower()})" for p in signals] + ["i(vdut)", "i(vclkdut)"]
        if [n.lower() for n in names] != want or arr.shape[1] != len(want) or not np.isfinite(arr).all():
            raise EcdoraError(f"unexpected ngspice results in {data_file}: columns {names}")
        t = arr[:, 0]
        if t[-1] < stop * (1 - 1e-6):
            raise EcdoraError(f"ngspice stopped at {t[-1]:.3g} s of {stop:.3g} s; see {workdir / 'ngspice.log'}")
        wave = dict(zip(signals, arr[:, 1:-2].T))

        def integral(p):
            return float(np.sum((p[1:] + p[:-1]) / 2 * np.diff(t)))

        energy = integral(-arr[:, -2] * vdd)
        clock_energy = integral(-arr[:, -1] * wave["clkdut"])

        high, low = lab.swing

        def level(v):
            return 1 if v >= high * vdd else 0 if v <= low * vdd else "x"

        rows, arcs, pre_delays, ok, highs, lows = [], {}, [], True, [], []
        for c, (vec, kind) in enumerate(cycles):
            t0, tr, t_end = c * period, rises[c], (c + 1) * period
            exp = table[vec]
            pre = {o: float(np.interp(tr, t, wave[o])) for o in lab.outputs}
            ev = {o: float(np.interp(t_end, t, wave[o])) for o in lab.outputs}
            got_pre, got_ev = {o: level(v) for o, v in pre.items()}, {o: level(v) for o, v in ev.items()}
            ok &= got_pre == exp["precharge"] and got_ev == exp["evaluate"]
            for lv, got in ((pre, got_pre), (ev, got_ev)):
                highs += [v for o, v in lv.items() if got[o] == 1]
                lows += [v for o, v in lv.items() if got[o] == 0]
            row = {"inputs": {**expand(lab, vec), clk: 1}, "kind": kind, "expected": exp["evaluate"],
                   "got": got_ev, "levels_v": ev, "precharge_expected": exp["precharge"],
                   "precharge_got": got_pre, "precharge_levels_v": pre, "delays_ps": {}}
            t_clk = _crossings(t, wave["clkdut"], vdd / 2, True, tr, t_end)
            if not t_clk:
                raise EcdoraError(f"DUT clock did not rise in cycle {c}; see {workdir}")
            for o in lab.outputs:
                if c and table[cycles[c - 1][0]]["evaluate"][o] == 1 and exp["precharge"][o] == 0:
                    t_fall = _crossings(t, wave["clkdut"], vdd / 2, False, t0, tr)
                    t_out = _crossings(t, wave[o], vdd / 2, False, t0, tr)
                    pre_delays.append((t_out[0] - t_fall[0]) * 1e12 if t_fall and t_out else None)
                if exp["evaluate"][o] != 1 or exp["precharge"][o] != 0:
                    continue
                t_out = _crossings(t, wave[o], vdd / 2, True, t_clk[0], t_end)
                if kind == "setup":
                    arc, t_from = f"{clk}->{o}", t_clk[0]
                else:
                    arrivals = [(x[-1], p) for p, b in expand(lab, vec).items() if b
                                for x in [_crossings(t, wave[p], vdd / 2, True, t0, t_out[0] if t_out else t_end)] if x]
                    # no input rose before the output did: a wrong cell, counted as a failed arc
                    t_from, pin = max(arrivals) if arrivals else (None, "input")
                    arc = f"{pin}->{o}"
                    ok &= bool(arrivals)
                delay = (t_out[0] - t_from) * 1e12 if t_out and t_from is not None else None
                row["delays_ps"][arc] = delay
                arcs.setdefault(arc, []).append(delay)
            rows.append(row)
        delays = {a: max(d) if None not in d else None for a, d in arcs.items()}
        if ok and (None in delays.values() or None in pre_delays):
            raise EcdoraError(f"outputs match the model but a delay was not measured: {delays}")
        if not delays or not highs or not lows:
            raise EcdoraError(f"bench exercised no output transition or level; see {workdir}")
        measured = [d for d in delays.values() if d is not None]
        return {
            "cell": dut_subckt,
            "corner": corner,
            "pass": bool(ok),
            "worst_delay_ps": max(measured) if measured else None,
            "delays_ps": delays,
            "precharge_delay_ps": max((d for d in pre_delays if d is not None), default=None),
            "energy_fj": energy / len(cycles) * 1e15,
            "clock_energy_fj": clock_energy / len(cycles) * 1e15,
            "voh_min_v": min(highs),
            "vol_max_v": max(lows),
            "cycles": len(cycles),
            "period_ns": period * 1e9,
            "vectors": rows,
            "runtime_s": time.monotonic() - start,
        }

    results = {temp: _figures(workdir / name) for temp, name in runs}
    return results[None] if temps is None else {t: {**r, "temp_c": t} for t, r in results.items()}
