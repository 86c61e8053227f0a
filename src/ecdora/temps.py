"""Temperature sweep of the signed-off labs (`ecdora temps`, `make temps`): each cell's datasheet
figures at -40, 27 and 125 C on its RC-extracted layout, tt models at the tt corner's VDD (1.80 V),
checked against bands stated per cell in labs/<cell>/datasheet.toml [temps].

One ngspice session per cell covers the three temperatures: the cascaded bench (ecdora.bench, the
sign-off deck: same vectors, driver and load copies) runs one transient per temperature, each after
'option temp=<T>'; a domino lab's extra circuit (below) is then sourced into the same session and
run at each temperature too.  Cells run in parallel, one process per cell.

Figures (per temperature):
  worst_delay_ps, energy_fj    the bench's worst delay and energy per input transition (per clock
                               cycle for a clocked lab), as in report.json
  voh_min_v, vol_max_v         the lowest high and highest low settled output level
  function                     the bench's outputs equal the Verilog model (must hold at every T)
  keeper_hold_v                (domino) lowest dynamic-node voltage through the [domino] keeper-hold
                               test (evaluate phase of hold_ns, data inputs at input_low)
  noise_margin_v               (domino) the noise pulse height (noise_width_ps wide, on every data
                               input at once, as in the [domino] noise test) the cell withstands:
                               one pulse per clock cycle, heights 0.05 .. 1.0 VDD in 0.05 VDD
                               steps; a cycle fails when the dynamic node leaves dyn_min x VDD or an
                               output rises above the lab's low level; the margin is interpolated
                               linearly between the last passing and the first failing height.

Bands ([temps] of labs/<cell>/datasheet.toml, written by `ecdora temps --set-bands` from a first
measurement; BAND_RULE): delay, energy and noise margin [0.8 x lowest, 1.2 x highest] of the three
temperatures, rounded outwards to 3 significant digits; levels from the lab's swing (lowest high >=
swing high x VDD, highest low <= swing low x VDD); keeper hold level >= [domino] dyn_min x VDD.
"""
from __future__ import annotations

import json
import math
import re
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from . import bench, domino, extract
from .tools import spice_models
from .config import BUILD, LABS, ROOT, EcdoraError, Lab, cores, lab_names, load_lab, shown, template

TEMPS = (-40.0, 27.0, 125.0)
CORNER = "tt"                       # models and VDD; the temperature is swept
MARGIN = 0.20                       # band: measured extremes widened by 20 % of the value
SIG_DIGITS = 3
NOISE_STEP = 0.05                   # noise staircase step, fraction of VDD (the margin is interpolated)
NOISE_TOP = 1.0
OUT = BUILD / "temps"
SUMMARY = ROOT / "reports" / "temps.md"
BAND_RULE = ("delay, energy, noise margin: [0.8 x lowest, 1.2 x highest] measured over -40, 27, 125 C "
             "(tt, 1.80 V), rounded outwards to 3 significant digits; lowest high level >= swing high "
             "x VDD, highest low level <= swing low x VDD (lab.toml [swing] or the template); keeper "
             "hold level >= [domino] dyn_min x VDD")
FIGURES = {   # key: (label, unit, format)
    "worst_delay_ps": ("worst delay", "ps", ".1f"),
    "energy_fj": ("energy / transition", "fJ", ".2f"),
    "voh_min_v": ("lowest high level", "V", ".3f"),
    "vol_max_v": ("highest low level", "V", ".4f"),
    "keeper_hold_v": ("keeper hold level", "V", ".3f"),
    "noise_margin_v": ("noise margin", "V", ".3f"),
}


def _tag(t: float) -> str:
    return f"{t:g} C"


# ---- the domino circuit sourced into the bench session ----------------------------------------

class DominoTemps:
    """The keeper-hold instance and the noise staircase instance of a domino lab, in one circuit
    (domino._Deck at the tt corner) that the bench session sources and runs at each temperature:
    a long coarse transient for the hold and a fine one for the noise staircase."""

    def __init__(self, lab: Lab, netlist: Path, workdir: Path):
        self.lab, self.workdir = lab, Path(workdir)
        s = domino.spec(lab)
        self.s = s
        table = bench.clocked_table(lab, self.workdir / "model")
        self.dyn = domino.dynamic_nodes(netlist, lab.name, lab)
        self.period = float(s.get("period_ns", bench.clock_period_ns(lab))) * 1e-9
        deck = domino._Deck(lab, netlist, lab.name, CORNER, table)
        self.vdd = deck.vdd
        tag, self.hold_judge = domino._keeper_hold(deck, s, self.period)
        self.hold_stop = deck.stop
        self.hold_probes = [f"{tag}_{o}" for o in lab.outputs] + [f"x{tag}_dut.{n}" for n in self.dyn]
        self.noise_tag = "tn"
        self.amps = [round(NOISE_STEP * k, 6) for k in range(1, round(NOISE_TOP / NOISE_STEP) + 1)]
        self._noise_staircase(deck)
        self.noise_probes = [f"{self.noise_tag}_{o}" for o in lab.outputs] + \
                            [f"x{self.noise_tag}_dut.{n}" for n in self.dyn]
        self.cir = self.workdir / "domino_temps.cir"
        self.cir.parent.mkdir(parents=True, exist_ok=True)
        self.cir.write_text("\n".join([
            f"* ecdora temps: {lab.name} keeper hold and noise staircase, {CORNER} models",
            spice_models(deck.cd["lib"], netlist),
            f'.include "{Path(netlist).resolve()}"',
            f".temp {deck.cd['temp_c']}",
            ".options klu reltol=1e-3",
            f"Vdd vdd 0 {deck.vdd}", *deck.lines, ".end"]) + "\n")

    def _noise_staircase(self, deck) -> None:
        """One cycle per noise height: precharge (period/2), then an evaluate phase of one period
        with the pulse a quarter period in (the window of domino's noise test)."""
        lab, vdd, s, period = self.lab, self.vdd, self.s, self.period
        e, ne, width = domino.EDGE_PS * 1e-12, s["noise_edge_ps"] * 1e-12, s["noise_width_ps"] * 1e-12
        cyc = 1.5 * period
        clock, pulse, self.windows = [(0.0, 0.0)], [(0.0, 0.0)], []
        for c, a in enumerate(self.amps):
            t0, tr = c * cyc, c * cyc + period / 2
            if c:
                clock += [(t0, vdd), (t0 + e, 0.0)]
            clock += [(tr, 0.0), (tr + e, vdd)]
            tp = tr + period / 4
            pulse += [(tp - ne / 2, 0.0), (tp + ne / 2, a * vdd), (tp + width - ne / 2, a * vdd),
                      (tp + width + ne / 2, 0.0)]
            self.windows.append((tr + e, (c + 1) * cyc))
        deck.dut(self.noise_tag, clock, {p: pulse for p in lab.data_inputs})
        self.noise_stop = len(self.amps) * cyc

    def control(self, temps: tuple[float, ...]) -> tuple[str, ...]:
        hold_tmax = max(domino.FAST_TMAX_PS, self.s["hold_ns"] * 1e3 / domino.HOLD_STEPS)
        fast = domino.FAST_TMAX_PS
        lines = [f"source {self.cir.resolve()}"]
        for k, t in enumerate(temps):
            lines += [f"option temp={t:g}",
                      f"tran {fast}p {self.noise_stop:.6g} 0 {fast}p",
                      f"wrdata dom_noise_t{k}.dat " + " ".join(f"v({p})" for p in self.noise_probes),
                      "destroy all",
                      f"tran {hold_tmax}p {self.hold_stop:.6g} 0 {hold_tmax}p",
                      f"wrdata dom_hold_t{k}.dat " + " ".join(f"v({p})" for p in self.hold_probes),
                      "destroy all"]
        return tuple(lines)

    def _waves(self, name: str, probes: list[str], stop: float) -> dict:
        path = self.workdir / name
        if not path.is_file():
            raise EcdoraError(f"ngspice wrote no {name}; see {self.workdir / 'ngspice.log'}")
        arr = np.loadtxt(path, skiprows=1, ndmin=2)
        if arr.shape[1] != len(probes) + 1 or not np.isfinite(arr).all() or arr[-1, 0] < stop * (1 - 1e-6):
            raise EcdoraError(f"unexpected or short ngspice results in {path}")
        return {"time": arr[:, 0], **{p: arr[:, k + 1] for k, p in enumerate(probes)}}

    def figures(self, k: int) -> dict:
        """keeper_hold_v and noise_margin_v of the k-th temperature's runs."""
        lab, vdd, s = self.lab, self.vdd, self.s
        hold = self.hold_judge(self._waves(f"dom_hold_t{k}.dat", self.hold_probes, self.hold_stop), self.dyn)
        w = self._waves(f"dom_noise_t{k}.dat", self.noise_probes, self.noise_stop)
        t, tag = w["time"], self.noise_tag
        heads = []   # per height: the smaller of the two distances to failure (V); < 0 fails
        for t0, t1 in self.windows:
            dmin = min(float(domino._window(t, w[f"x{tag}_dut.{n}"], t0, t1).min()) for n in self.dyn)
            omax = max(float(domino._window(t, w[f"{tag}_{o}"], t0, t1).max()) for o in lab.outputs)
            heads.append(min(dmin - s["dyn_min"] * vdd, lab.swing[1] * vdd - omax))
        fail = next((c for c, h in enumerate(heads) if h < 0), None)
        if fail is None:
            margin = self.amps[-1]
        elif fail == 0:
            margin = 0.0
        else:
            a0, a1, h0, h1 = self.amps[fail - 1], self.amps[fail], heads[fail - 1], heads[fail]
            margin = a0 + (a1 - a0) * h0 / (h0 - h1)
        return {"keeper_hold_v": hold["dyn_min_v"], "keeper_hold_out_max_v": hold["out_max_v"],
                "noise_margin_v": margin * vdd, "noise_margin_vdd": margin,
                "noise_margin_bounded": fail not in (None, 0)}


# ---- measuring one cell ------------------------------------------------------------------------

def signed_off(lab: Lab) -> tuple[bool, str]:
    """(signs off, why not) from build/<cell>/report.json made from the lab and code as they are
    now; runs the check when there is no such report."""
    from .check import check, current_report
    path = lab.build / "report.json"
    if not lab.generator.is_file():
        return False, f"no reference layout yet ({shown(lab.generator)})"
    report = current_report(lab)
    if report is None:
        print(f"[{lab.name}] no current report.json: running the check first", flush=True)
        report = check(lab)
    if not report.get("signed_off"):
        return False, f"not signed off ({shown(path)})"
    if not (lab.build / f"{lab.name}.gds").is_file():
        return False, f"no layout {shown(lab.build / (lab.name + '.gds'))}"
    return True, ""


def measure(name: str, out: Path = OUT) -> dict:
    """The figures of one cell at TEMPS in one ngspice session; writes out/<cell>/figures.json."""
    start = time.monotonic()
    lab = load_lab(name)
    work = Path(out) / name
    ok, why = signed_off(lab)
    if not ok:
        result = {"cell": name, "skipped": why}
    else:
        netlist = extract.extract_rc(lab.build / f"{name}.gds", name, work / "rc")
        dom = DominoTemps(lab, netlist, work / "bench") if "domino" in lab.data else None
        sims = bench.run_bench(lab, netlist, name, CORNER, work / "bench", temps=TEMPS,
                               extra_control=dom.control(TEMPS) if dom else ())
        per_temp = {}
        for k, t in enumerate(TEMPS):
            r = sims[t]
            f = {"function": r["pass"], "worst_delay_ps": r["worst_delay_ps"], "energy_fj": r["energy_fj"],
                 "voh_min_v": r["voh_min_v"], "vol_max_v": r["vol_max_v"], "delays_ps": r["delays_ps"]}
            if dom:
                f.update(dom.figures(k))
            per_temp[_tag(t)] = f
        result = {"cell": name, "corner": CORNER, "vdd_v": template()["corners"][CORNER]["vdd_v"],
                  "temps_c": list(TEMPS), "figures": per_temp}
    result["runtime_s"] = round(time.monotonic() - start, 1)
    work.mkdir(parents=True, exist_ok=True)
    (work / "figures.json").write_text(json.dumps(result, indent=2) + "\n")
    return result


# ---- bands -------------------------------------------------------------------------------------

def bands_file(name: str, bands_dir: Path = LABS) -> Path:
    return Path(bands_dir) / name / "datasheet.toml"


def load_bands(name: str, bands_dir: Path = LABS) -> dict | None:
    path = bands_file(name, bands_dir)
    if not path.is_file():
        return None
    with open(path, "rb") as f:
        return tomllib.load(f).get("temps")


def _round_out(x: float, up: bool) -> float:
    if x == 0 or not math.isfinite(x):
        return x
    q = 10 ** (math.floor(math.log10(abs(x))) - SIG_DIGITS + 1)
    return (math.ceil if up else math.floor)(x / q - 1e-9 * (1 if up else -1)) * q


def bands_from(lab: Lab, result: dict) -> dict:
    """Bands by BAND_RULE from a measurement of lab."""
    figs = list(result["figures"].values())
    vdd = result["vdd_v"]
    high, low = lab.swing
    out = {}
    for key in ("worst_delay_ps", "energy_fj", "noise_margin_v"):
        vals = [f[key] for f in figs if f.get(key) is not None]
        if len(vals) == len(figs):
            out[key] = [round(_round_out(min(vals) * (1 - MARGIN), False), 9),
                        round(_round_out(max(vals) * (1 + MARGIN), True), 9)]
    out["voh_min_v"] = [round(high * vdd, 6), math.inf]
    out["vol_max_v"] = [-math.inf, round(low * vdd, 6)]
    if "domino" in lab.data:
        out["keeper_hold_v"] = [round(lab.data["domino"]["dyn_min"] * vdd, 6), math.inf]
    return out


def _toml_num(x: float) -> str:
    return "inf" if x == math.inf else "-inf" if x == -math.inf else repr(float(x))


def write_bands(lab: Lab, result: dict, bands_dir: Path = LABS) -> Path:
    """Replace the [temps] section of <bands_dir>/<cell>/datasheet.toml (other sections are kept)."""
    bands = bands_from(lab, result)
    figs = result["figures"]
    measured = "; ".join(
        f"{key} " + " / ".join(format(figs[_tag(t)][key], FIGURES[key][2]) for t in TEMPS)
        for key in bands if all(figs[_tag(t)].get(key) is not None for t in TEMPS))
    lines = ["[temps]",
             f"# Generated by `ecdora temps --set-bands` on {time.strftime('%Y-%m-%d')}; checked by `ecdora temps`.",
             f"# Each figure must stay in [min, max] at every temperature ({CORNER} models, "
             f"{result['vdd_v']:.2f} V, RC-extracted layout, the sign-off cascaded bench).",
             "# Rule: " + BAND_RULE + ".",
             f"# Measured at {', '.join(_tag(t) for t in TEMPS)}: {measured}.",
             f"temps_c = [{', '.join(f'{t:g}' for t in TEMPS)}]",
             f'corner = "{CORNER}"',
             f"vdd_v = {result['vdd_v']}"]
    lines += [f"{k} = [{_toml_num(lo)}, {_toml_num(hi)}]" for k, (lo, hi) in bands.items()]
    path = bands_file(lab.name, bands_dir)
    path.parent.mkdir(parents=True, exist_ok=True)
    old = path.read_text() if path.is_file() else ""
    # drop an existing [temps] table (up to the next table header)
    kept = re.sub(r"(?ms)^\[temps\]\n.*?(?=^\[(?!temps[.\]])|\Z)", "", old).rstrip()
    path.write_text((kept + "\n\n" if kept else "") + "\n".join(lines) + "\n")
    with open(path, "rb") as f:      # the file must read back as TOML with the same bands
        back = tomllib.load(f)["temps"]
    assert all(back[k] == v for k, v in bands.items()), path
    return path


def judge(result: dict, bands: dict | None) -> list[str]:
    """Problems of one measured cell against its bands: empty when every figure is inside."""
    if bands is None:
        return ["no [temps] bands (run `ecdora temps --set-bands`)"]
    problems = []
    for t, f in result["figures"].items():
        if not f["function"]:
            problems.append(f"{t}: outputs differ from the Verilog model")
    for key, (lo, hi) in ((k, v) for k, v in bands.items() if k in FIGURES):
        label, unit, fmt = FIGURES[key]
        for t, f in result["figures"].items():
            v = f.get(key)
            if v is None:
                problems.append(f"{t}: {label} not measured (band {_band(lo, hi, fmt)} {unit})")
            elif not lo <= v <= hi:
                problems.append(f"{t}: {label} {format(v, fmt)} {unit} outside {_band(lo, hi, fmt)} {unit}")
    missing = [FIGURES[k][0] for k in FIGURES if k not in bands
               and all(f.get(k) is not None for f in result["figures"].values())]
    if missing:
        problems.append(f"no band for {', '.join(missing)}")
    return problems


def _band(lo: float, hi: float, fmt: str) -> str:
    if hi == math.inf:
        return f">= {format(lo, fmt)}"
    if lo == -math.inf:
        return f"<= {format(hi, fmt)}"
    return f"{format(lo, fmt)} .. {format(hi, fmt)}"


# ---- report ------------------------------------------------------------------------------------

def report(results: list[dict], verdicts: dict[str, list[str]], wall_s: float | None = None) -> str:
    temps = " / ".join(f"{t:g}" for t in TEMPS)
    lines = ["# Temperature sweep: SKY130 post-layout", "",
             f"Generated by `make temps` (`ecdora temps`, src/ecdora/temps.py). Each signed-off lab on its "
             f"RC-extracted layout in the sign-off cascaded bench, {CORNER} models at "
             f"{template()['corners'][CORNER]['vdd_v']:.2f} V, at {temps} C in one ngspice session per cell; "
             "bands from labs/<cell>/datasheet.toml [temps].", "",
             f"Band rule: {BAND_RULE}.", "",
             f"| cell | result | delay ps ({temps} C) | energy fJ | lowest high V | highest low V "
             "| keeper hold V | noise margin V |",
             "|---|---|---|---|---|---|---|---|"]
    flagged = []
    for r in results:
        name = r["cell"]
        if "skipped" in r:
            lines.append(f"| {name} | skipped: {r['skipped']} | | | | | | |")
            continue
        probs = verdicts[name]
        if probs:
            flagged.append(name)
        cells = []
        for key in FIGURES:
            vals = [r["figures"][_tag(t)].get(key) for t in TEMPS]
            cells.append("-" if all(v is None for v in vals) else
                         " / ".join("-" if v is None else format(v, FIGURES[key][2]) for v in vals))
        lines.append(f"| {name} | {'**OUT OF BAND**' if probs else 'in band'} | " + " | ".join(cells) + " |")
    lines += ["", "## Bands", "", "| cell | " + " | ".join(f"{FIGURES[k][0]} {FIGURES[k][1]}" for k in FIGURES)
              + " |", "|---|" + "---|" * len(FIGURES)]
    for r in results:
        if "skipped" in r:
            continue
        b = r.get("bands") or {}
        lines.append(f"| {r['cell']} | " + " | ".join(
            _band(*b[k], FIGURES[k][2]) if k in b else "-" for k in FIGURES) + " |")
    lines += ["", "## Out of band", ""]
    if flagged:
        for name in flagged:
            lines += [f"- **{name}**"] + [f"  - {p}" for p in verdicts[name]]
    else:
        lines.append("None: every measured figure of every signed-off cell is inside its band.")
    if wall_s is not None:
        lines += ["", f"Wall time of this run: {wall_s:.0f} s."]
    return "\n".join(lines) + "\n"


def datasheet_section(name: str, out: Path = OUT, bands_dir: Path = LABS) -> list[str]:
    """Markdown lines for a datasheet: the cell's [temps] bands and the last measured figures
    (out/<cell>/figures.json), one row per figure; empty when the cell has no bands."""
    bands = load_bands(name, bands_dir)
    if not bands:
        return []
    fig_path = Path(out) / name / "figures.json"
    figs = json.loads(fig_path.read_text()).get("figures") if fig_path.is_file() else None
    head = " | ".join(f"{t:g} C" for t in TEMPS)
    vdd = bands.get("vdd_v", template()["corners"][CORNER]["vdd_v"])
    lines = [f"## Temperature ({bands.get('corner', CORNER)} models, {vdd:.2f} V)", "",
             "Measured by `make temps` (src/ecdora/temps.py) on the RC-extracted layout in the sign-off "
             "bench; each figure must stay in its band at every temperature.", "",
             f"| figure | {head} | band (must stay in) |", "|---|" + "---|" * (len(TEMPS) + 1)]
    for key, (label, unit, fmt) in FIGURES.items():
        if key not in bands:
            continue
        vals = [(figs or {}).get(_tag(t), {}).get(key) for t in TEMPS]
        lines.append(f"| {label} ({unit}) | " + " | ".join("-" if v is None else format(v, fmt) for v in vals)
                     + f" | {_band(*bands[key], fmt)} |")
    lines += ["", "Band rule: " + BAND_RULE + "."]
    return lines


# ---- command line ------------------------------------------------------------------------------

def _workers(n: int) -> int:
    return max(1, min(cores(), n))


def main_temps(cells: list[str], set_bands: bool = False,
               bands_dir: str | None = None, out: str | None = None, jobs: int | None = None,
               reuse: bool = False) -> int:
    start = time.monotonic()
    names = cells or lab_names()
    labs = {n: load_lab(n) for n in names}
    bdir = Path(bands_dir) if bands_dir else LABS
    odir = Path(out) if out else OUT
    odir.mkdir(parents=True, exist_ok=True)
    results: dict[str, dict] = {}
    todo = []
    for n in names:
        fig = odir / n / "figures.json"
        if reuse and fig.is_file():
            results[n] = json.loads(fig.read_text())
            print(f"[{n}] reusing {shown(fig)}", flush=True)
        else:
            todo.append(n)
    if todo:
        workers = jobs or _workers(len(todo))
        print(f"temps: {len(todo)} cell(s) at {', '.join(_tag(t) for t in TEMPS)}, {workers} in parallel",
              flush=True)
        # longest first (domino labs run two more circuits; then more inputs, more vectors)
        todo.sort(key=lambda n: ("domino" not in labs[n].data, -len(labs[n].inputs), n))
        with ProcessPoolExecutor(workers) as pool:
            jobs_ = {pool.submit(measure, n, odir): n for n in todo}
            for k, job in enumerate(as_completed(jobs_), 1):
                n = jobs_[job]
                try:
                    results[n] = job.result()
                except EcdoraError as err:
                    results[n] = {"cell": n, "skipped": f"error: {err}"}
                r = results[n]
                state = r.get("skipped") or "measured"
                print(f"[{n}] {state} in {r.get('runtime_s', 0):.0f} s ({k}/{len(todo)}, "
                      f"{time.monotonic() - start:.0f} s elapsed)", flush=True)
    ordered = [results[n] for n in names]
    if set_bands:
        for r in ordered:
            if "skipped" not in r:
                print(f"[{r['cell']}] bands: {shown(write_bands(labs[r['cell']], r, bdir))}", flush=True)
    verdicts = {}
    for r in ordered:
        if "skipped" in r:
            continue
        r["bands"] = load_bands(r["cell"], bdir)
        verdicts[r["cell"]] = judge(r, r["bands"])
    wall = time.monotonic() - start
    text = report(ordered, verdicts, wall)
    (odir / "report.md").write_text(text)
    print(f"temps: report {shown(odir / 'report.md')}")
    if not cells and not bands_dir and not out:   # every lab, the labs' bands: the committed summary
        SUMMARY.parent.mkdir(exist_ok=True)
        SUMMARY.write_text(report(ordered, verdicts))
        print(f"temps: summary {shown(SUMMARY)}")
    bad = [n for n, p in verdicts.items() if p]
    for n in bad:
        for p in verdicts[n]:
            print(f"[{n}] OUT OF BAND {p}")
    skipped = [r for r in ordered if "skipped" in r]
    unjudged = [r["cell"] for r in ordered if "skipped" not in r and r["bands"] is None]
    for r in skipped:
        print(f"[{r['cell']}] SKIPPED: {r['skipped']}")
    print(f"temps: {len(verdicts)} cell(s) measured, {len(bad)} out of band, "
          f"{len(skipped)} skipped, {len(unjudged)} without bands; wall {wall:.0f} s")
    sys.stdout.flush()
    # a skipped cell or one without bands was not judged: never a pass
    return 1 if skipped or unjudged or bad else 0
