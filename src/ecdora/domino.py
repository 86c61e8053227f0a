"""The domino tests of a clocked lab with a keeper, on its extracted netlist with parasitics.

A domino lab declares itself in lab.toml with [clock] pin = "CLK" and states its numbers in
[domino] (fractions are of the corner's VDD; every number is the lab's own, chosen from measurement):

    [domino]
    input_low = 0.1          # (a) the data inputs' "low" during the hold: the bench's highest 0
    hold_ns = 1000.0         # (a) length of the evaluate phase with all inputs low
    hold_corner = "ff"
    dyn_min = 0.9            # (a), (c): the dynamic node stays at or above this
    eval_window_ps = 400.0   # (b) CLK->out and input->out must both be within this
    eval_corner = "ss_cold"
    noise_amplitude = 0.3    # (c) pulse height on every data input at once
    noise_width_ps = 200.0   # (c) pulse width at half height (edges noise_edge_ps, default 50)
    noise_corner = "ff"
    share_droop_max = 0.15   # (d) largest allowed droop VDD - min(dynamic node)
    share_corner = "ff"
    share_previous = "all"   # optional (d): "all" pairs, or "ones": every pattern after all-ones
    period_ns = 2.5          # optional: the tests' clock period (default: [clock] period_ns)

(a) keeper_hold: precharge, then one evaluate phase of hold_ns with every data input at input_low:
    the dynamic node stays >= dyn_min and the outputs stay at or below the lab's low level.
(b) evaluate: every input pattern that evaluates to 1 (of the lab's bench vectors,
    bench.bench_vectors), once with the inputs settled before the clock rises (CLK->out) and once
    with the inputs rising a period/8 after it (input->out, from the last input to rise): every
    output rises through VDD/2 within eval_window_ps.
(c) noise: in an evaluate phase with all data inputs at 0, a pulse of noise_amplitude and
    noise_width_ps on every data input at once: the outputs stay low, the dynamic node >= dyn_min.
(d) charge_share: a sequence of cycles in which every (previous pattern, pattern) pair of bench
    vectors with a pattern that evaluates an output to 0 occurs (share_previous = "all"), or every
    such pattern after the all-ones pattern, which leaves every internal node of a footed pull-down
    discharged (share_previous = "ones": for cells with many inputs); the inputs are 0 while the
    clock is low and take their pattern as it rises (domino inputs), so internal nodes discharged by
    the previous pattern are at their worst; the droop of each dynamic node whose outputs stay 0 in the pattern
    stays <= share_droop_max, and those outputs stay low.
(e) release, at the noise corner: each evaluating pattern is applied during precharge and
    withdrawn (every data input back to 0) a period/8 before the clock rises; through the evaluate
    phase that follows the dynamic node stays >= dyn_min and the outputs stay low. Charge that a
    pattern left on internal nodes in precharge must not discharge the dynamic node (a diode footer
    whose node keeps its charge did, with its current mirror).
The dynamic nodes are found in the netlist: drains of the pfets gated by the clock pin whose other
terminal is VPWR and which gate an output's driver (internal nodes precharged against charge
sharing are left out; if no precharged node drives an output, all are taken); each node's outputs are the outputs driven by devices it gates (its output
inverter; every output if none is found).  Tests (a), (c), (d) apply to every dynamic node and
report each node's figure as well as the worst.  Each DUT output drives LOADS copies of the cell, as in the bench.  Each test is one ngspice
run as long as the test itself (a short test sharing a run with the charge-sharing sequence
would be simulated for the whole sequence); PARALLEL_RUNS run at a time, the longest first.
"""
from __future__ import annotations

import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import bench, cache
from .config import EcdoraError, Lab, template
from .schematic import subckt_ports
from .tools import ngspice, spice_models

TESTS = ("keeper_hold", "evaluate", "noise", "charge_share", "release")
CORNER_KEY = {"keeper_hold": "hold_corner", "evaluate": "eval_corner", "noise": "noise_corner",
              "charge_share": "share_corner", "release": "noise_corner"}
REQUIRED = ("input_low", "hold_ns", "hold_corner", "dyn_min", "eval_window_ps", "eval_corner",
            "noise_amplitude", "noise_width_ps", "noise_corner", "share_droop_max", "share_corner")
EDGE_PS = 100.0
FAST_TMAX_PS = 20.0     # maximum step of the evaluate, noise and charge-sharing runs
HOLD_STEPS = 2000       # the hold run's maximum step is hold_ns / HOLD_STEPS (0.5 ns for 1 us)
PARALLEL_RUNS = 2       # ngspice runs of one lab's tests at a time


def spec(lab: Lab) -> dict:
    """The lab's [domino] numbers; every one is required."""
    d = lab.data.get("domino")
    if d is None or not lab.clock:
        raise EcdoraError(f"lab {lab.name} is not a domino lab: it needs [clock] and [domino] in lab.toml")
    missing = [k for k in REQUIRED if k not in d]
    if missing:
        raise EcdoraError(f"lab {lab.name}: [domino] lacks {', '.join(missing)}")
    for k in REQUIRED:
        if k.endswith("_corner") and d[k] not in template()["corners"]:
            raise EcdoraError(f"lab {lab.name}: [domino] {k} = '{d[k]}' is not a template corner")
    return {"noise_edge_ps": 50.0, **d}


def _base(node: str) -> str:
    """A net name without Magic's extresist suffix: 'CLK.t3' -> 'CLK'."""
    return re.sub(r"\.t\d+$", "", node)


def dynamic_nodes(netlist: Path, subckt: str, lab: Lab) -> list[str]:
    """Nodes of subckt (as named inside it) that a clock-gated pfet ties to VPWR: the dynamic nodes."""
    text = Path(netlist).read_text().replace("\n+", " ")
    body = re.search(rf"^\.subckt\s+{re.escape(subckt)}\s.*?^\.ends", text, flags=re.M | re.S | re.I)
    if not body:
        raise EcdoraError(f"no subcircuit {subckt} in {netlist}")
    pfet = template()["devices"]["pfet"]
    nodes = []
    for line in body.group(0).splitlines():
        f = line.split()
        if len(f) > 5 and f[0][0] in "Xx" and f[5] == pfet and _base(f[2]) == lab.clock:
            d, s = f[1], f[3]
            if _base(s) == "VPWR" and _base(d) != "VPWR":
                nodes.append(d)
            elif _base(d) == "VPWR" and _base(s) != "VPWR":
                nodes.append(s)
    if not nodes:
        raise EcdoraError(f"{subckt}: no pfet gated by {lab.clock} with one terminal on VPWR (precharge device)")
    # a precharged node that drives no output (an internal node precharged against charge sharing)
    # is not a dynamic output node: it has no keeper and is not held
    drives = {_base(n) for n in nodes for line in body.group(0).splitlines() for f in [line.split()]
              if len(f) > 5 and f[0][0] in "Xx" and _base(f[2]) == _base(n)
              and (_base(f[1]) in lab.outputs or _base(f[3]) in lab.outputs)}
    return sorted({n for n in nodes if _base(n) in drives} or set(nodes))


def dynamic_outputs(netlist: Path, subckt: str, lab: Lab, dyn: list[str]) -> dict[str, list[str]]:
    """For each dynamic node, the outputs whose driving device (drain or source) it gates."""
    text = Path(netlist).read_text().replace("\n+", " ")
    body = re.search(rf"^\.subckt\s+{re.escape(subckt)}\s.*?^\.ends", text, flags=re.M | re.S | re.I)
    lines = [ln.split() for ln in body.group(0).splitlines()] if body else []
    found = {}
    for n in dyn:
        outs = {_base(t) for f in lines if len(f) > 5 and f[0][0] in "Xx" and _base(f[2]) == _base(n)
                for t in (f[1], f[3]) if _base(t) in lab.outputs}
        found[n] = sorted(outs) or list(lab.outputs)
    return found


def _pwl(points: list[tuple[float, float]]) -> str:
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def _pattern_order(lab: Lab, table: dict, previous: str = "all") -> list[tuple[int, ...]]:
    """Vectors (of bench.bench_vectors) so that every (previous, v) pair with v evaluating an output
    to 0 occurs once at least; with previous = "ones", the all-ones vector before each such v instead."""
    vecs = sorted(bench.bench_vectors(lab, table))
    zeros = [v for v in vecs if not all(table[v]["evaluate"].values())]
    if previous == "ones":
        ones = tuple(1 for _ in bench.vector_inputs(lab))
        if ones not in table:                   # outside [cell] valid: the valid vector with most 1s
            ones = max(vecs, key=sum)
        return [x for v in zeros for x in (ones, v)]
    if previous != "all":
        raise EcdoraError(f"lab {lab.name}: [domino] share_previous must be 'all' or 'ones'")
    todo = {(p, v) for p in vecs for v in zeros}
    seq = [vecs[0]]
    while todo:
        u = seq[-1]
        nxt = next((v for v in zeros if (u, v) in todo), None)
        if nxt is None:
            nxt = next(p for p in vecs if any((p, v) in todo for v in zeros))
        todo.discard((u, nxt))
        seq.append(nxt)
    return seq


class _Deck:
    """One ngspice run at one corner holding several independent test instances."""

    def __init__(self, lab: Lab, netlist: Path, subckt: str, corner: str, table: dict):
        self.lab, self.netlist, self.subckt, self.corner = lab, Path(netlist), subckt, corner
        self.cd = template()["corners"][corner]
        self.vdd = self.cd["vdd_v"]
        self.ports = subckt_ports(netlist, subckt)
        if sorted(self.ports) != sorted(lab.pins):
            raise EcdoraError(f"subcircuit {subckt} has ports {self.ports}, lab {lab.name} expects {lab.pins}")
        self.table = table
        self.env = bench.environment(lab, {v: r["evaluate"] for v, r in table.items()}, bench.vector_inputs(lab))
        self.lines: list[str] = []
        self.probes: list[str] = []
        self.stop = 0.0
        self.dynmap: dict[str, list[str]] = {}

    def inst(self, name: str, conn: dict[str, str]) -> None:
        conn = {**{p: "0" for p in bench.GROUND_PINS}, **{p: "vdd" for p in bench.SUPPLY_PINS}, **conn}
        self.lines.append(f"X{name} " + " ".join(conn[p] for p in self.ports) + f" {self.subckt}")

    def dut(self, tag: str, clock: list, inputs: dict[str, list]) -> None:
        """A DUT instance tag_dut with PWL clock and data inputs, its outputs loaded by copies."""
        lab = self.lab
        self.lines.append(f"V{tag}_clk {tag}_clk 0 {_pwl(clock)}")
        for p in lab.data_inputs:
            self.lines.append(f"V{tag}_{p} {tag}_{p} 0 {_pwl(inputs[p])}")
        conn = {p: f"{tag}_{p}" for p in lab.data_inputs + lab.outputs}
        conn[lab.clock] = f"{tag}_clk"
        self.inst(f"{tag}_dut", conn)
        for group in self.env.groups(lab.outputs):
            o = group[0][0]
            for n in range(bench.LOADS):
                c = self.env.copy_pins(lab, f"{tag}_load{o}{n}", "vdd", {f_in: f"{tag}_{q}" for q, (f_in, _) in group})
                self.inst(f"{tag}_load_{o}_{n}", {**c, lab.clock: f"{tag}_clk"})
        self.probes += [f"{tag}_{p}" for p in lab.data_inputs + lab.outputs] + [f"{tag}_clk"]

    def simulate(self, workdir: Path, dyn: list[str], tags: list[str], tmax_ps: float = 20.0) -> dict:
        workdir.mkdir(parents=True, exist_ok=True)
        probes = self.probes + [f"x{t}_dut.{n}" for t in tags for n in dyn]
        lines = [f"* ecdora domino tests, corner {self.corner}",
                 spice_models(self.cd["lib"], self.netlist),
                 f'.include "{self.netlist.resolve()}"',
                 f".temp {self.cd['temp_c']}",
                 ".options klu reltol=1e-3",
                 f"Vdd vdd 0 {self.vdd}", *self.lines,
                 ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
                 f"tran {tmax_ps}p {self.stop:.6g} 0 {tmax_ps}p",
                 "wrdata domino.dat " + " ".join(f"v({p})" for p in probes), ".endc", ".end"]
        (workdir / "domino.sp").write_text("\n".join(lines) + "\n")
        out = workdir / "domino.dat"
        out.unlink(missing_ok=True)
        ngspice(workdir, "domino.sp", workdir / "ngspice.log")
        if not out.is_file():
            raise EcdoraError(f"ngspice wrote no results; see {workdir / 'ngspice.log'}")
        arr = np.loadtxt(out, skiprows=1, ndmin=2)
        if arr.shape[1] != len(probes) + 1 or not np.isfinite(arr).all() or arr[-1, 0] < self.stop * (1 - 1e-6):
            raise EcdoraError(f"unexpected or short ngspice results in {out}; see {workdir / 'ngspice.log'}")
        return {"time": arr[:, 0], **{p: arr[:, k + 1] for k, p in enumerate(probes)}}


def _window(t: np.ndarray, v: np.ndarray, t0: float, t1: float) -> np.ndarray:
    """Samples of v in [t0, t1] plus the interpolated end points."""
    inside = v[(t >= t0) & (t <= t1)]
    return np.concatenate([inside, np.interp([t0, t1], t, v)])


def _clock(cycles: int, period: float, vdd: float, e: float) -> list[tuple[float, float]]:
    """A PWL clock of cycles cycles: low (precharge) for the first half of each, high after."""
    clock = [(0.0, 0.0)]
    for c in range(cycles):
        t0, tr = c * period, c * period + period / 2
        if c:
            clock += [(t0, vdd), (t0 + e, 0.0)]
        clock += [(tr, 0.0), (tr + e, vdd)]
    return clock


# ---- the tests: each adds its instance to a deck and returns how to judge the waves ----------

def _keeper_hold(deck: _Deck, s: dict, period: float):
    lab, vdd, e = deck.lab, deck.vdd, EDGE_PS * 1e-12
    tr, stop = period / 2, period / 2 + s["hold_ns"] * 1e-9
    low_in = s["input_low"] * vdd
    deck.dut("a", [(0, 0), (tr, 0), (tr + e, vdd)], {p: [(0, low_in)] for p in lab.data_inputs})
    deck.stop = max(deck.stop, stop)

    def judge(w, dyn):
        t = w["time"]
        each = {n: float(_window(t, w[f"xa_dut.{n}"], tr + e, stop).min()) for n in dyn}
        dmin = min(each.values())
        xmax = max(float(_window(t, w[f"a_{o}"], tr + e, stop).max()) for o in lab.outputs)
        ok = dmin >= s["dyn_min"] * vdd and xmax <= lab.swing[1] * vdd
        return {"pass": ok, "corner": deck.corner, "hold_ns": s["hold_ns"], "input_v": low_in,
                "dyn_min_v": dmin, "dyn_min_by_node_v": each, "dyn_limit_v": s["dyn_min"] * vdd, "out_max_v": xmax,
                "out_limit_v": lab.swing[1] * vdd}
    return "a", judge


def _evaluate(deck: _Deck, s: dict, period: float):
    lab, vdd, e = deck.lab, deck.vdd, EDGE_PS * 1e-12
    ones = [v for v in sorted(bench.bench_vectors(lab, deck.table)) if any(deck.table[v]["evaluate"].values())]
    cycles = [(v, kind) for v in ones for kind in ("setup", "late")]
    clock, inputs = _clock(len(cycles), period, vdd, e), {p: [(0.0, 0.0)] for p in lab.data_inputs}
    for c, (v, kind) in enumerate(cycles):
        t0, tr = c * period, c * period + period / 2
        t_in = t0 + period / 8 if kind == "setup" else tr + period / 8
        for p, b in bench.expand(lab, v).items():
            if c:
                inputs[p] += [(t0, inputs[p][-1][1]), (t0 + e, 0.0)]
            inputs[p] += [(t_in, 0.0), (t_in + e, vdd * b)]
    deck.dut("b", clock, inputs)
    deck.stop = max(deck.stop, len(cycles) * period)

    def judge(w, dyn):
        t = w["time"]
        rows, worst, ok = [], 0.0, True
        for c, (v, kind) in enumerate(cycles):
            t0, tr, t1 = c * period, c * period + period / 2, (c + 1) * period
            t_clk = bench._crossings(t, w["b_clk"], vdd / 2, True, tr, t1)[0]
            if kind == "setup":
                t_from, arc_from = t_clk, lab.clock
            else:
                arrivals = [(bench._crossings(t, w[f"b_{p}"], vdd / 2, True, tr, t1)[0], p)
                            for p, b in bench.expand(lab, v).items() if b]
                t_from, arc_from = max(arrivals)
            for o in lab.outputs:
                if not deck.table[v]["evaluate"][o]:
                    continue
                t_out = bench._crossings(t, w[f"b_{o}"], vdd / 2, True, tr, t1)
                d = (t_out[0] - t_from) * 1e12 if t_out else None
                good = d is not None and d <= s["eval_window_ps"]
                ok &= good
                worst = max(worst, d if d is not None else float("inf"))
                rows.append({"inputs": bench.expand(lab, v), "arc": f"{arc_from}->{o}",
                             "delay_ps": d, "pass": good})
        return {"pass": bool(ok), "corner": deck.corner, "window_ps": s["eval_window_ps"],
                "worst_ps": worst, "cases": rows}
    return "b", judge


def _noise(deck: _Deck, s: dict, period: float):
    lab, vdd, e = deck.lab, deck.vdd, EDGE_PS * 1e-12
    amp, width, ne = s["noise_amplitude"] * vdd, s["noise_width_ps"] * 1e-12, s["noise_edge_ps"] * 1e-12
    tr = period / 2
    tp = tr + period / 4                                  # pulse half-height rise, mid-evaluate
    stop = tr + period                                    # evaluate long enough to see it recover
    pulse = [(0, 0), (tp - ne / 2, 0), (tp + ne / 2, amp), (tp + width - ne / 2, amp), (tp + width + ne / 2, 0)]
    deck.dut("c", [(0, 0), (tr, 0), (tr + e, vdd)], {p: pulse for p in lab.data_inputs})
    deck.stop = max(deck.stop, stop)

    def judge(w, dyn):
        t = w["time"]
        each = {n: float(_window(t, w[f"xc_dut.{n}"], tr + e, stop).min()) for n in dyn}
        dmin = min(each.values())
        xmax = max(float(_window(t, w[f"c_{o}"], tr + e, stop).max()) for o in lab.outputs)
        ok = dmin >= s["dyn_min"] * vdd and xmax <= lab.swing[1] * vdd
        return {"pass": ok, "corner": deck.corner, "amplitude_v": amp, "width_ps": s["noise_width_ps"],
                "edge_ps": s["noise_edge_ps"], "dyn_min_v": dmin, "dyn_min_by_node_v": each, "dyn_limit_v": s["dyn_min"] * vdd,
                "out_max_v": xmax, "out_limit_v": lab.swing[1] * vdd}
    return "c", judge


def _charge_share(deck: _Deck, s: dict, period: float):
    lab, vdd, e = deck.lab, deck.vdd, EDGE_PS * 1e-12
    seq = _pattern_order(lab, deck.table, s.get("share_previous", "all"))
    clock, inputs = _clock(len(seq), period, vdd, e), {p: [(0.0, 0.0)] for p in lab.data_inputs}
    for c, v in enumerate(seq):
        t0, tr = c * period, c * period + period / 2
        for p, b in bench.expand(lab, v).items():
            if c:
                inputs[p] += [(t0, inputs[p][-1][1]), (t0 + e, 0.0)]
            inputs[p] += [(tr, 0.0), (tr + e, vdd * b)]
    deck.dut("d", clock, inputs)
    deck.stop = max(deck.stop, len(seq) * period)

    def judge(w, dyn):
        t = w["time"]
        worst, where, xmax = 0.0, None, 0.0
        each = {n: 0.0 for n in dyn}
        for c, v in enumerate(seq):
            low = [o for o in lab.outputs if not deck.table[v]["evaluate"][o]]
            nodes = [n for n in dyn if all(o in low for o in deck.dynmap[n])]
            if c == 0 or not low:
                continue
            tr, t1 = c * period + period / 2, (c + 1) * period
            droops = {n: vdd - float(_window(t, w[f"xd_dut.{n}"], tr, t1).min()) for n in nodes}
            for n, d in droops.items():
                each[n] = max(each[n], d)
            droop = max(droops.values(), default=0.0)
            xmax = max(xmax, max(float(_window(t, w[f"d_{o}"], tr, t1).max()) for o in low))
            if droop > worst:
                worst, where = droop, {"previous": bench.expand(lab, seq[c - 1]),
                                       "pattern": bench.expand(lab, v)}
        ok = worst <= s["share_droop_max"] * vdd and xmax <= lab.swing[1] * vdd
        return {"pass": ok, "corner": deck.corner, "cycles": len(seq), "droop_max_v": worst,
                "droop_by_node_v": each, "previous": s.get("share_previous", "all"),
                "droop_limit_v": s["share_droop_max"] * vdd, "worst_case": where, "out_max_v": xmax,
                "out_limit_v": lab.swing[1] * vdd}
    return "d", judge


def _release(deck: _Deck, s: dict, period: float):
    lab, vdd, e = deck.lab, deck.vdd, EDGE_PS * 1e-12
    ones = [v for v in sorted(bench.bench_vectors(lab, deck.table)) if any(deck.table[v]["evaluate"].values())]
    clock, inputs = _clock(len(ones), period, vdd, e), {p: [(0.0, 0.0)] for p in lab.data_inputs}
    for c, v in enumerate(ones):
        t0, tr = c * period, c * period + period / 2
        for p, b in bench.expand(lab, v).items():
            on, off = t0 + period / 8, tr - period / 8
            inputs[p] += [(on, 0.0), (on + e, vdd * b), (off, vdd * b), (off + e, 0.0)]
    deck.dut("e", clock, inputs)
    deck.stop = max(deck.stop, len(ones) * period)

    def judge(w, dyn):
        t = w["time"]
        each = {n: vdd for n in dyn}
        xmax, worst = 0.0, None
        for c, v in enumerate(ones):
            tr, t1 = c * period + period / 2 + e, (c + 1) * period
            for n in dyn:
                each[n] = min(each[n], float(_window(t, w[f"xe_dut.{n}"], tr, t1).min()))
            out = max(float(_window(t, w[f"e_{o}"], tr, t1).max()) for o in lab.outputs)
            if worst is None or out > xmax:
                xmax, worst = out, bench.expand(lab, v)
        dmin = min(each.values())
        ok = dmin >= s["dyn_min"] * vdd and xmax <= lab.swing[1] * vdd
        return {"pass": ok, "corner": deck.corner, "patterns": len(ones), "dyn_min_v": dmin,
                "dyn_min_by_node_v": each, "dyn_limit_v": s["dyn_min"] * vdd, "out_max_v": xmax,
                "out_limit_v": lab.swing[1] * vdd, "worst_pattern": worst}
    return "e", judge


BUILDERS = {"keeper_hold": _keeper_hold, "evaluate": _evaluate, "noise": _noise, "charge_share": _charge_share,
            "release": _release}


def run_tests(lab: Lab, netlist: Path, workdir: Path, subckt: str | None = None,
              tests: tuple[str, ...] = TESTS, overrides: dict | None = None) -> dict:
    """Run the domino tests on subckt (default: the lab's cell) from an extracted netlist.

    overrides replace [domino] numbers (measurement sweeps; sign-off uses none). Kept once per run
    under its inputs (ecdora.cache)."""
    parts = (*bench.lab_parts(lab, netlist), subckt, tests, repr(overrides))
    return cache.json_result("domino", parts, lambda: _run_tests(lab, netlist, workdir, subckt, tests, overrides))


def _run_tests(lab: Lab, netlist: Path, workdir: Path, subckt: str | None, tests: tuple[str, ...],
               overrides: dict | None) -> dict:
    start = time.monotonic()
    s = {**spec(lab), **(overrides or {})}
    subckt = subckt or lab.name
    workdir = Path(workdir)
    table = bench.clocked_table(lab, workdir / "model")
    dyn = dynamic_nodes(netlist, subckt, lab)
    dynmap = dynamic_outputs(netlist, subckt, lab, dyn)
    period = float(s.get("period_ns", bench.clock_period_ns(lab))) * 1e-9

    def build(name: str) -> tuple[_Deck, str, object, float]:
        deck = _Deck(lab, netlist, subckt, s[CORNER_KEY[name]], table)
        deck.dynmap = dynmap
        tag, judge = BUILDERS[name](deck, s, period)
        # the long hold takes a coarser maximum step
        tmax = max(FAST_TMAX_PS, s["hold_ns"] * 1e3 / HOLD_STEPS) if name == "keeper_hold" else FAST_TMAX_PS
        return deck, tag, judge, tmax

    runs = {name: build(name) for name in tests}

    def one(name: str) -> tuple[str, dict]:
        deck, tag, judge, tmax = runs[name]
        return name, judge(deck.simulate(workdir / name, dyn, [tag], tmax), dyn)

    # one ngspice run per test, each as long as that test, the longest (most time steps) first
    longest_first = sorted(tests, key=lambda n: -runs[n][0].stop / runs[n][3])
    with ThreadPoolExecutor(min(PARALLEL_RUNS, len(tests))) as pool:
        results = dict(pool.map(one, longest_first))
    results = {name: results[name] for name in tests}
    return {"pass": all(r["pass"] for r in results.values()), "dynamic_nodes": dyn, "node_outputs": dynmap,
            "tests": results, "runtime_s": round(time.monotonic() - start, 2)}
