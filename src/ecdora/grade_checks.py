"""The grade sheet as pytest tests: one test per sheet line (see ecdora.grade.CHECKS).

Run by ecdora.grade.grade() as `pytest -p ecdora.grade --pyargs ecdora.grade_checks` with the
submission in environment variables: ECDORA_GRADE_CELL, ECDORA_GRADE_SUBMISSION (empty: the lab's
reference layout), ECDORA_GRADE_OUT (sheet folder), ECDORA_GRADE_NAME (sheet name),
ECDORA_GRADE_KNOWN_DAMAGE (a damaged copy's lines its damage may change, comma-separated; empty for
a submission, which is graded in full).
"""
from __future__ import annotations

import os
import shutil
from pathlib import Path

import pytest

from ecdora import grade as G
from ecdora.config import load_lab, shown, template

LIST_MAX = 300   # DRC boxes listed per tool and arrangement; the count is always complete


@pytest.fixture(scope="session")
def ev():
    lab = load_lab(os.environ["ECDORA_GRADE_CELL"])
    sub = os.environ.get("ECDORA_GRADE_SUBMISSION") or None
    out = Path(os.environ["ECDORA_GRADE_OUT"])
    name = os.environ["ECDORA_GRADE_NAME"]
    work = out / f"{name}.work"
    damage = frozenset(k for k in os.environ.get("ECDORA_GRADE_KNOWN_DAMAGE", "").split(",") if k)
    G.STATE.update(lab=lab, source=sub or f"reference layout ({shown(lab.generator)})",
                   out_md=out / f"{name}.md", out_json=out / f"{name}.json", pngs=[], known_damage=damage)
    G.STATE["evaluation"] = {"intake": G.Outcome(False, error="grading did not start")}
    evaluation = G.evaluate(lab, Path(sub) if sub else None, work, damage, pictures=not damage)
    G.STATE["evaluation"] = evaluation
    pictures = evaluation.get("pictures")
    for key, png in (pictures.value if pictures is not None and pictures.ok else {}).items():
        dest = out / f"{name}_{key}.png"
        shutil.copyfile(png, dest)
        G.STATE["pngs"].append(dest)
    return {"lab": lab, **evaluation}


def _need(ev, key, record_property):
    """The value of a job, or fail this line with the job's reason."""
    if not ev["intake"].ok:
        pytest.fail("not graded: the submission was refused", pytrace=False)
    res = ev[key]
    if not res.ok:
        if res.how == "not run":
            record_property("not_run", 1)
        if res.internal:
            record_property("internal", 1)
        pytest.fail(res.error, pytrace=False)
    return res.value


def _template(ev, key, record_property):
    passed, detail = _need(ev, "template", record_property)[key]
    if not passed:
        pytest.fail(detail, pytrace=False)
    record_property("detail", detail)


# ---- template -----------------------------------------------------------------------------------

@pytest.mark.check("top_cell")
def test_top_cell(ev, record_property):
    if not ev["intake"].ok:
        pytest.fail(ev["intake"].error, pytrace=False)
    _template(ev, "top_cell", record_property)


@pytest.mark.check("areaid")
def test_areaid(ev, record_property):
    _template(ev, "areaid", record_property)


@pytest.mark.check("height")
def test_height(ev, record_property):
    _template(ev, "height", record_property)


@pytest.mark.check("width")
def test_width(ev, record_property):
    _template(ev, "width", record_property)


@pytest.mark.check("rails")
def test_rails(ev, record_property):
    _template(ev, "rails", record_property)


@pytest.mark.check("pins")
def test_pins(ev, record_property):
    _template(ev, "pins", record_property)


# ---- DRC ----------------------------------------------------------------------------------------

def _box(b):
    return f"({b[0]:.3f}, {b[1]:.3f}) - ({b[2]:.3f}, {b[3]:.3f})"


def _drc(ev, tool, arrangement, record_property):
    result = _need(ev, f"{tool}_{arrangement}", record_property)
    lab = ev["lab"]
    lines = []
    if tool == "magic":
        shift = (0.0, 0.0)
        frame = f"{lab.name}_{arrangement} (flattened)"
        if arrangement == "taps":
            shift = G._dut_origin(Path(ev["arrange"].value["taps"]), lab.name)
            frame = f"{lab.name} (cell coordinates)"
        for rule, (x0, y0, x1, y1) in result["items"][:LIST_MAX]:
            lines.append(f"- `{rule}` at {_box((x0 - shift[0], y0 - shift[1], x1 - shift[0], y1 - shift[1]))}")
        head = f"Magic drc(full): {result['errors']} error(s); coordinates in um, in {frame}."
    else:
        for item in result["items"][:LIST_MAX]:
            lines.append(f"- `{item['rule']}` in {item['cell']} at {_box(item['box'])}")
        rules = ", ".join(f"{r}: {n}" for r, n in sorted(result["rules"].items()))
        head = f"KLayout deck: {result['errors']} error(s){' (' + rules + ')' if rules else ''}; coordinates in um, in the cell named."
    more = result["errors"] - len(lines)
    if more > 0:
        lines.append(f"- ... and {more} more")
    record_property("detail", "\n".join([head, ""] + lines) if lines else head)
    if result["errors"]:
        first = lines[0][2:]
        pytest.fail(f"{result['errors']} error(s), first {first}", pytrace=False)


@pytest.mark.check("drc_magic_taps")
def test_drc_magic_taps(ev, record_property):
    _drc(ev, "magic", "taps", record_property)


@pytest.mark.check("drc_klayout_taps")
def test_drc_klayout_taps(ev, record_property):
    _drc(ev, "klayout", "taps", record_property)


@pytest.mark.check("drc_magic_array")
def test_drc_magic_array(ev, record_property):
    _drc(ev, "magic", "array", record_property)


@pytest.mark.check("drc_klayout_array")
def test_drc_klayout_array(ev, record_property):
    _drc(ev, "klayout", "array", record_property)


# ---- LVS ----------------------------------------------------------------------------------------

@pytest.mark.check("lvs")
def test_lvs(ev, record_property):
    result = _need(ev, "lvs", record_property)
    lab = ev["lab"]
    record_property("detail", f"netgen: {result['summary']}\n\nreport: `{lab.name}.work/lvs/lvs_{lab.name}.out`"
                    f" beside this sheet")
    if not result["match"]:
        pytest.fail(f"no match: {result['summary']}", pytrace=False)


# ---- function -----------------------------------------------------------------------------------

def _vectors(ev, corner, record_property):
    result = _need(ev, f"bench_{corner}", record_property)
    lab = ev["lab"]
    head = "| " + " | ".join(lab.inputs) + " | " + " | ".join(f"{o} want/got (V)" for o in lab.outputs) + " |"
    rows = [head, "|" + "---|" * (len(lab.inputs) + len(lab.outputs))]
    bad = []
    for k, r in enumerate(result["vectors"]):
        cells = [str(r["inputs"][p]) for p in lab.inputs]
        for o in lab.outputs:
            mark = "" if r["got"][o] == r["expected"][o] else " **wrong**"
            cells.append(f"{r['expected'][o]}/{r['got'][o]} ({r['levels_v'][o]:.3f}){mark}")
        if r["got"] != r["expected"]:
            bad.append(k)
        rows.append("| " + " | ".join(cells) + " |")
    delays = ", ".join(f"{a} {d:.0f} ps" if d is not None else f"{a} -" for a, d in result["delays_ps"].items())
    record_property("detail", "\n".join([f"corner {corner}: worst delay {G._f(result['worst_delay_ps'])} ps, "
                                         f"energy {result['energy_fj']:.1f} fJ per vector; delays: {delays}", ""] + rows))
    if not result["pass"]:
        pytest.fail(f"{len(bad)} of {len(result['vectors'])} vectors wrong (first: vector {bad[0]})", pytrace=False)


@pytest.mark.check("vectors_tt")
def test_vectors_tt(ev, record_property):
    _vectors(ev, "tt", record_property)


@pytest.mark.check("vectors_ss")
def test_vectors_ss(ev, record_property):
    _vectors(ev, "ss", record_property)


@pytest.mark.check("domino")
def test_domino(ev, record_property):
    lab = ev["lab"]
    if not ev["intake"].ok:
        pytest.fail("not graded: the submission was refused", pytrace=False)
    if not G.BY_KEY["domino"].applies(lab):
        # n/a, with no points: a lab without [domino] has no keeper or clock to test
        pytest.skip("does not apply: not a domino lab (no [domino] in lab.toml)")
    result = _need(ev, "domino", record_property)
    rows = ["| test | corner | pass | figure |", "|---|---|---|---|"]
    figure = {"keeper_hold": lambda t: f"dynamic node min {t['dyn_min_v']:.3f} V (limit {t['dyn_limit_v']:.3f})",
              "evaluate": lambda t: f"worst {G._f(t['worst_ps'])} ps (window {t['window_ps']:g})",
              "noise": lambda t: f"dynamic node min {t['dyn_min_v']:.3f} V (limit {t['dyn_limit_v']:.3f})",
              "charge_share": lambda t: f"droop {t['droop_max_v'] * 1e3:.1f} mV (limit {t['droop_limit_v'] * 1e3:.1f})",
              "release": lambda t: f"dynamic node min {t['dyn_min_v']:.3f} V, output max {t['out_max_v']:.3f} V"}
    for name, t in result["tests"].items():
        rows.append(f"| {name} | {t['corner']} | {'yes' if t['pass'] else '**no**'} | {figure[name](t)} |")
    record_property("detail", "\n".join(rows))
    failed = [name for name, t in result["tests"].items() if not t["pass"]]
    if failed:
        pytest.fail(f"failed: {', '.join(failed)}", pytrace=False)


@pytest.mark.check("swing")
def test_swing(ev, record_property):
    lab = ev["lab"]
    if not G.BY_KEY["swing"].applies(lab):
        pytest.skip("does not apply: full-swing lab, levels are judged in the vector lines")
    high, low = lab.swing
    lines, ok = [], True
    for corner in ("tt", "ss"):
        r = _need(ev, f"bench_{corner}", record_property)
        vdd = template()["corners"][corner]["vdd_v"]
        good = r["voh_min_v"] >= high * vdd and r["vol_max_v"] <= low * vdd
        ok &= good
        lines.append(f"{corner}: VOH min {r['voh_min_v']:.3f} V (>= {high * vdd:.3f}), "
                     f"VOL max {r['vol_max_v']:.3f} V (<= {low * vdd:.3f}){'' if good else ' FAIL'}")
    record_property("detail", "\n".join(lines))
    if not ok:
        pytest.fail("; ".join(l for l in lines if l.endswith("FAIL")), pytrace=False)


# ---- performance --------------------------------------------------------------------------------

def _bench_passed(ev, record_property):
    if ev["intake"].ok and not ev["bench_tt"].ok and ev["bench_tt"].how != "not run":
        pytest.fail("not graded: the tt vector line failed", pytrace=False)
    r = _need(ev, "bench_tt", record_property)
    if not r["pass"]:
        pytest.fail("not graded: the tt vector line failed", pytrace=False)
    return r


def _band(ev, what, mine, ref, unit, record_property):
    limit = G.PERF_BAND * ref
    detail = f"{what}: {mine:.2f} {unit}, lab reference {ref:.2f} {unit}, band <= {limit:.2f} {unit} ({G.PERF_BAND:g} x)"
    record_property("detail", detail)
    if mine > limit:
        pytest.fail(f"{what} {mine:.1f} {unit} is over {limit:.1f} ({G.PERF_BAND:g} x the lab reference)", pytrace=False)


def _perf_table(ev, record_property) -> None:
    refs = ev["reference"].value
    rows = ["| figure | submission | lab reference | kit " + refs["kit"]["cell"] + " |", "|---|---|---|---|"]
    for corner in ("tt", "ss"):
        sub = ev[f"bench_{corner}"].value if ev[f"bench_{corner}"].ok else {}
        lab_r, kit_r = refs["lab"]["sim"].get(corner, {}), refs["kit"]["sim"].get(corner, {})
        rows.append(f"| worst delay {corner} (ps) | {G._f(sub.get('worst_delay_ps'))} | "
                    f"{G._f(lab_r.get('worst_delay_ps'))} | {G._f(kit_r.get('worst_delay_ps'))} |")
        rows.append(f"| energy/vector {corner} (fJ) | {G._f(sub.get('energy_fj'), '.1f')} | "
                    f"{G._f(lab_r.get('energy_fj'), '.1f')} | {G._f(kit_r.get('energy_fj'), '.1f')} |")
    area = _area(ev)
    rows.append(f"| area (um2) | {G._f(area, '.2f')} | {refs['lab']['area_um2']:.2f} | {refs['kit']['area_um2']:.2f} |")
    rows.append("")
    rows.append(f"lab reference figures from {refs['lab']['report']}; kit figures from its reference bench.")
    record_property("detail", "\n".join(rows))


def _area(ev):
    from ecdora import layout
    try:
        return layout.cell_width(Path(ev["gds"]), ev["lab"].name) * template()["row"]["height_um"]
    except Exception:
        return None


@pytest.mark.check("delay")
def test_delay(ev, record_property):
    refs = _need(ev, "reference", record_property)
    _perf_table(ev, record_property)
    r = _bench_passed(ev, record_property)
    _band(ev, "worst tt delay", r["worst_delay_ps"], refs["lab"]["sim"]["tt"]["worst_delay_ps"], "ps", record_property)


@pytest.mark.check("energy")
def test_energy(ev, record_property):
    refs = _need(ev, "reference", record_property)
    r = _bench_passed(ev, record_property)
    _band(ev, "tt energy per vector", r["energy_fj"], refs["lab"]["sim"]["tt"]["energy_fj"], "fJ", record_property)


@pytest.mark.check("area")
def test_area(ev, record_property):
    refs = _need(ev, "reference", record_property)
    area = _area(ev)
    if area is None:
        pytest.fail("no areaid.standardc: area not measurable", pytrace=False)
    _band(ev, "area", area, refs["lab"]["area_um2"], "um2", record_property)
