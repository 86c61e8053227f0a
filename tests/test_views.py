"""Views of the labs (issue 4): Verilog models, LEF, Liberty, and the checks that catch damaged copies.

Every lab with a Verilog model is checked against its lab.toml [logic]; every lab with a committed
LEF / Liberty is checked against a regeneration from its layout (the Liberty regeneration runs once
per test session: minutes per cell) and read by OpenROAD / OpenSTA.
"""
from __future__ import annotations

import itertools
import re
import shutil
import subprocess
import threading
from pathlib import Path

import gdstk
import pytest

from ecdora import bench, characterize as ch, extract, views
from conftest import prefetch
from ecdora.config import LABS, Lab, flow_home, lab_names, load_lab, read_lab, template



# every lab, whatever files it has: a missing view fails its tests here and is named by
# tests/test_status.py, never left out of the run
MODEL_LABS = LEF_LABS = LIB_LABS = lab_names()
CLOCKED_LIB_LABS = [n for n in LIB_LABS if "clock" in read_lab(LABS / n).data]


# -- Verilog ------------------------------------------------------------------------------------
def _clocked_outputs(lab: Lab, workdir: Path) -> dict[tuple[int, ...], dict[str, int]]:
    """Outputs of a clocked (domino) model in evaluate: for each combination of the data inputs,
    clock low (precharge), inputs set, clock high, outputs read."""
    clk = lab.data["clock"]["pin"]
    data = [p for p in lab.inputs if p != clk]
    steps = []
    vectors = list(itertools.product((0, 1), repeat=len(data)))
    for vec in vectors:
        sets = " ".join(f"{p} = {v};" for p, v in zip(data, vec))
        steps.append(f"  {clk} = 0; #10 {sets} #10 {clk} = 1; #10 "
                     f'$display("ECDORA {" ".join("%b" for _ in lab.outputs)}", {", ".join(lab.outputs)});')
    ports = ", ".join(f".{p}({p})" for p in lab.inputs + lab.outputs)
    tb = ("`timescale 1ns / 1ps\nmodule tb;\n" f"reg {', '.join(lab.inputs)};\nwire {', '.join(lab.outputs)};\n"
          f"{lab.name} dut ({ports});\ninitial begin\n" + "\n".join(steps) + "\n  $finish;\nend\nendmodule\n")
    (workdir / "tb.v").write_text(tb)
    subprocess.run(["iverilog", "-g2012", "-o", "tb.vvp", "tb.v", str(lab.folder / f"{lab.name}.v")],
                   cwd=workdir, check=True, capture_output=True, text=True)
    out = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=workdir, check=True, capture_output=True, text=True).stdout
    rows = [line.split()[1:] for line in out.splitlines() if line.startswith("ECDORA ")]
    assert len(rows) == len(vectors), out
    return {vec: {o: int(v) for o, v in zip(lab.outputs, row)} for vec, row in zip(vectors, rows)}


@pytest.mark.parametrize("name", MODEL_LABS)
def test_model_matches_logic_exhaustively(name, tmp_path):
    """Icarus compiles the model; its outputs equal lab.toml [logic] for every input combination
    (a clocked lab's in evaluate, after a precharge)."""
    lab = read_lab(LABS / name)
    if "clock" in lab.data:
        clk = lab.data["clock"]["pin"]
        got = _clocked_outputs(lab, tmp_path)
        for vec, outs in got.items():
            env = dict(zip([p for p in lab.inputs if p != clk], vec))
            want = {o: int(eval(lab.data["logic"][o], {"__builtins__": {}}, dict(env))) & 1 for o in lab.outputs}
            assert outs == want, (vec, outs, want)
        return
    vectors = list(itertools.product((0, 1), repeat=len(lab.inputs)))
    got = bench.model_outputs(lab, vectors, tmp_path)
    want = ch.truth_table(lab)
    assert [want[v] for v in vectors] == got


@pytest.mark.parametrize("name", LIB_LABS)
def test_specify_arcs_match_liberty_arcs(name):
    lab = read_lab(LABS / name)
    arcs = views.verilog_arcs((lab.folder / f"{name}.v").read_text())
    assert arcs, f"{name}.v has no specify block (run: ecdora specify {name})"
    for path in views.lib_paths(lab).values():
        assert views.liberty_arcs(path.read_text(), name) == arcs, path.name


@pytest.mark.parametrize("name", CLOCKED_LIB_LABS)
def test_specify_of_clocked_lab_has_edges_and_checks(name):
    """A clocked lab's specify block holds both clock edges per data condition and the three timing
    checks per data input; a copy without one $hold or one negedge path no longer matches the Liberty."""
    lab = read_lab(LABS / name)
    text = (lab.folder / f"{name}.v").read_text()
    arcs = views.verilog_arcs(text)
    kinds = [k for *_, k in arcs]
    assert kinds.count("rising_edge:rise") == kinds.count("falling_edge:fall") > 0
    for check in ("setup_rising:fall", "hold_rising:fall", "setup_falling:rise"):
        assert kinds.count(check) == len(lab.data["cell"]["inputs"]) - 1, check
    lib = views.lib_paths(lab)["tt_025C_1v80"].read_text()
    for pattern in (r"^\s*\$hold\(.*\n", r"^\s*if \(\([^)]*\)\) \(negedge .*\n"):
        damaged = re.sub(pattern, "", text, count=1, flags=re.M)
        assert damaged != text
        assert views.verilog_arcs(damaged) != views.liberty_arcs(lib, name), pattern


def test_specify_block_follows_logic():
    """The generator gives the kit's full-adder convention: 18 conditional arcs, SUM arcs of both senses."""
    lab = load_lab("ec_fa_mirror_1")
    block = views.specify_block(lab)
    assert block.count("=>") == 18
    assert "if ((!B&CIN)) (A -=> SUM)" in block and "if ((B&CIN)) (A +=> SUM)" in block
    assert "if ((A&!B)) (CIN +=> COUT)" in block


# -- LEF ----------------------------------------------------------------------------------------
@pytest.fixture(scope="module", params=LEF_LABS)
def lef_lab(request):
    lab = load_lab(request.param)
    prep = views.prepare(lab)
    return lab, prep


def test_committed_lef_is_regenerated_lef(lef_lab):
    lab, prep = lef_lab
    fresh = views.lef_text(lab, prep["gds"], prep["lvs"])
    assert views.normalise(views.lef_path(lab).read_text()) == views.normalise(fresh), \
        f"labs/{lab.name}/{lab.name}.lef is stale: run make views"


def test_lef_pins_on_gds_pin_shapes(lef_lab):
    lab, prep = lef_lab
    assert views.check_lef(lab, prep["gds"], views.lef_path(lab)) == []
    pins = views.parse_lef_pins(views.lef_path(lab).read_text())
    for pin in lab.inputs + lab.outputs:
        assert pins[pin]["li1"], pin
    for pin, layer in (("VPWR", "met1"), ("VGND", "met1"), ("VPB", "nwell"), ("VNB", "pwell")):
        assert pins[pin][layer], pin
    assert pins["OBS"]["li1"] and pins["OBS"]["met1"]


def test_moved_lef_pin_is_caught(lef_lab, tmp_path):
    """A copy with one pin's li1 RECT moved 0.5 um to the right fails the checker."""
    lab, prep = lef_lab
    text = views.lef_path(lab).read_text()
    pin = lab.inputs[0]
    block = re.search(rf"  PIN {pin}\n.*?  END {pin}\n", text, re.S).group(0)
    m = re.search(r"LAYER li1 ;\n\s+RECT (\S+) (\S+) (\S+) (\S+) ;", block)
    x0, y0, x1, y1 = (float(v) for v in m.groups())
    moved = block.replace(m.group(0), m.group(0).replace(
        " ".join(m.groups()), f"{x0 + 0.5:.3f} {y0:.3f} {x1 + 0.5:.3f} {y1:.3f}"))
    damaged = tmp_path / f"{lab.name}.lef"
    damaged.write_text(text.replace(block, moved))
    problems = views.check_lef(lab, prep["gds"], damaged)
    assert any(p.startswith(pin) for p in problems), problems


def test_openroad_reads_lefs_cleanly(tmp_path):
    if not LEF_LABS:
        pytest.fail("no committed LEF yet")
    tech_lef = flow_home() / "platforms" / "sky130hd" / "lef" / "sky130_fd_sc_hd.tlef"
    assert tech_lef.is_file(), tech_lef
    lines = [f"read_lef {tech_lef}"] + [f"read_lef {views.lef_path(read_lab(LABS / n))}" for n in LEF_LABS]
    for n in LEF_LABS:
        lines.append(f'set m [[ord::get_db] findMaster {n}]; '
                     f'puts "ECDORA {n} [$m getWidth] [$m getHeight] [[$m getSite] getName] [llength [$m getMTerms]]"')
    script = tmp_path / "read.tcl"
    script.write_text("\n".join(lines) + "\nexit\n")
    out = subprocess.run(["openroad", "-no_init", "-exit", str(script)], capture_output=True, text=True,
                         timeout=300)
    text = out.stdout + out.stderr
    assert out.returncode == 0, text
    assert not re.search(r"\[(WARNING|ERROR)", text), text
    for n in LEF_LABS:
        lab = read_lab(LABS / n)
        m = re.search(rf"ECDORA {n} (\d+) (\d+) (\S+) (\d+)", text)
        assert m, text
        assert int(m.group(2)) == 2720 and m.group(3) == "unithd" and int(m.group(4)) == len(lab.pins)


# -- Liberty ------------------------------------------------------------------------------------
def test_liberty_naming_and_corners():
    names = [c.name for c in ch.corners()]
    assert names == ["tt_025C_1v80", "ss_100C_1v60"]
    assert ch.corner("tt").temp_c == 25


def _fewest_arcs(names: list[str]) -> list[str]:
    """The lab with the fewest inputs (then by name): its regeneration costs the least ngspice."""
    return sorted(names, key=lambda n: (len(read_lab(LABS / n).inputs), n))[:1]


REGENERATED = _fewest_arcs([n for n in LIB_LABS if n not in CLOCKED_LIB_LABS]) + _fewest_arcs(CLOCKED_LIB_LABS)


@pytest.fixture(scope="session", params=REGENERATED)
def regenerated(request, tmp_path_factory):
    """Liberty of one combinational and one clocked lab (the cheapest of each with committed Liberty),
    regenerated in full from its layout; a full regeneration costs minutes of ngspice per lab, so CI
    regenerates these two."""
    n = request.param
    lab = load_lab(n)
    folder = tmp_path_factory.mktemp(n)
    prep = views.prepare(lab, folder / "work")
    libs = views.write_libs(lab, folder, prep)
    return n, {c: r["path"] for c, r in libs.items()}


def test_committed_liberty_is_regenerated_liberty(regenerated):
    name, fresh = regenerated
    for corner, path in views.lib_paths(load_lab(name)).items():
        assert views.normalise(path.read_text()) == views.normalise(fresh[corner].read_text()), \
            f"{path.name} is stale: run make views"


@pytest.fixture(scope="module")
def prepared(tmp_path_factory):
    """prepared(name) -> views.prepare of the lab (layout, LVS and RC extraction), made once per lab
    (the tests' worker threads may ask at once)."""
    cache, locks, lock = {}, {}, threading.Lock()

    def get(name: str) -> dict:
        with lock:
            mine = locks.setdefault(name, threading.Lock())
        with mine:
            if name not in cache:
                cache[name] = views.prepare(load_lab(name), tmp_path_factory.mktemp(f"prep_{name}"))
        return cache[name]
    return get


@pytest.mark.parametrize("name", LIB_LABS)
def test_committed_liberty_is_current(name, prepared):
    """Every committed Liberty file was made by this characteriser, for the lab's present pins,
    logic, corners and indices, from our layout as extracted now: what `make views` would
    characterise. (The ngspice runs are repeated in full for REGENERATED, and at one table point of
    every lab in test_resimulated_point_within_10_percent.)"""
    stale = views.liberty_staleness(load_lab(name), prepared(name)["rc"])
    assert not any(stale.values()), f"{stale}: run make views CELL={name}"


def _widen_a_wire(gds: Path, cell: str, out: Path) -> Path:
    """A copy of the layout whose widest signal met1 wire (not a rail) is 0.03 um wider each side,
    as a layout edited after `make views` would be."""
    lib = gdstk.read_gds(str(gds), unit=1e-6)
    top = next(c for c in lib.cells if c.name == cell)
    met1 = tuple(template()["layers"]["met1"])
    width = max(x1 for (_, _), (x1, _) in (p.bounding_box() for p in top.polygons))
    wires = [p for p in top.polygons if (p.layer, p.datatype) == met1 and
             p.bounding_box()[1][0] - p.bounding_box()[0][0] < width - 0.1]
    wire = max(wires, key=lambda p: p.bounding_box()[1][0] - p.bounding_box()[0][0])
    (x0, y0), (x1, y1) = wire.bounding_box()
    top.add(gdstk.rectangle((x0, y0 - 0.03), (x1, y1 + 0.03), *met1))
    lib.write_gds(str(out))
    return out


def test_stale_liberty_is_caught(prepared, tmp_path):
    """The committed Liberty of a lab is reported stale against a layout with one wire widened, and
    against the lab with one output's logic changed."""
    name = REGENERATED[0]
    lab = load_lab(name)
    edited = _widen_a_wire(prepared(name)["gds"], name, tmp_path / f"{name}.gds")
    stale = views.liberty_staleness(lab, extract.extract_rc(edited, name, tmp_path / "rc"))
    assert all(any("layout extraction changed" in r for r in reasons) for reasons in stale.values()), stale
    out = lab.outputs[0]
    logic = {**lab.data["logic"], out: f"not ({lab.data['logic'][out]})"}
    changed = Lab(lab.name, lab.folder, {**lab.data, "logic": logic})
    stale = views.liberty_staleness(changed, prepared(name)["rc"])
    assert all(any("another characteriser or lab setup" in r for r in reasons) for reasons in stale.values()), stale


@pytest.mark.parametrize("name", LIB_LABS)
def test_liberty_tables_complete(name):
    """Every arc's delay tables (a clocked lab's eval arcs: their one output edge) are full and
    positive, delay grows with load; a clocked lab's clock pin is marked and every data input that
    evaluates the output has its three constraints."""
    lab = read_lab(LABS / name)
    arcs = {(a.out, a.pin, a.when): a for a in ch.arcs(lab)}
    for path in views.lib_paths(lab).values():
        parsed = ch.parse_liberty(path.read_text())
        tabs = ch.lib_tables(parsed, name)
        assert set(tabs) == set(arcs)
        for key, t in tabs.items():
            for k in [k for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
                      if k in arcs[key].keys]:
                i1, i2, v = t[k]
                assert len(i1) >= 5 and len(i2) >= 5 and v.shape == (len(i1), len(i2)), (key, k)
                assert (v > 0).all(), (key, k)
                if k.startswith("cell_"):   # delay grows with load along every row
                    assert (v[:, 1:] > v[:, :-1]).all(), (key, k)
        text = path.read_text()
        assert "cell_leakage_power" in text and "internal_power" in text
        for pin in lab.inputs:
            assert re.search(rf'pin \("{pin}"\) {{\s*direction : "input";\s*capacitance : [0-9.e-]+;', text)
        if "clock" in lab.data:
            clk = lab.data["clock"]["pin"]
            assert re.search(rf'pin \("{clk}"\) {{[^}}]*clock : true;', text)
            cons = ch.lib_constraints(parsed, name)
            pins = {a.pin for a in arcs.values() if a.kind == "eval"}
            assert set(cons) == {(p, clk, typ, edge) for p in pins for typ, edge in ch.CHECKS}
            for p in pins:   # a falling input may not come between the setup and hold edges
                assert -cons[(p, clk, "setup_rising", "fall")] < cons[(p, clk, "hold_rising", "fall")], p


@pytest.mark.parametrize("name", CLOCKED_LIB_LABS)
def test_clocked_arcs_follow_selection_and_rails(name):
    """A clocked lab's arcs lie in its characterised vectors (all valid ones, or the bench's
    sensitizing set); an eval arc of a dual-rail input holds the other rail low and raises the output."""
    lab = read_lab(LABS / name)
    sel = ch.clocked_selection(lab)
    table = ch.clocked_truth(lab)
    mode = lab.data.get("bench", {}).get("vectors", "all")
    assert sel == set(table) if mode == "all" else sel < set(table)
    partner = {**bench.complements(lab), **{p: c for c, p in bench.complements(lab).items()}}
    for a in ch.arcs(lab):
        env = dict(a.side)
        hi = tuple(1 if p == a.pin else env.get(p, 1) for p in lab.inputs)
        assert hi in sel, a.label
        if a.kind == "eval" and a.pin in partner:
            assert env[partner[a.pin]] == 0 and a.positive, a.label


@pytest.fixture(scope="module", autouse=True)
def _simulations(request):
    """The one-core simulations of this file's later tests (leakage, the re-simulated points, the
    constraints), started with its first test so that they run beside the tests before them."""
    for name in ("leakage", "resimulated", "constraints"):
        request.getfixturevalue(name)


@pytest.fixture
def settled(leakage, resimulated, constraints):
    """The file's background simulations all done: a test that patches the characteriser waits for
    them, so that none of them runs with its patch."""
    for get in (leakage, resimulated, constraints):
        get.wait()


@pytest.fixture(scope="module")
def leakage(request, prepared, tmp_path_factory):
    """leakage(name) -> ch.leakage of the lab's every characterised vector at tt, two labs at a time
    (started with the file's first test: _simulations)."""
    def compute(name):
        return ch.leakage(load_lab(name), prepared(name)["rc"], ch.corner("tt"), tmp_path_factory.mktemp(f"leak_{name}"))
    return prefetch(request, ("test_leakage_keeps_the_model_state",), "name", compute)


@pytest.mark.parametrize("name", CLOCKED_LIB_LABS)
def test_leakage_keeps_the_model_state(name, leakage):
    """Leakage of every characterised vector, each copy's outputs at the model's levels (a dynamic
    node held by its keeper has more than one operating point)."""
    leak = leakage(name)
    assert set(leak) == ch.clocked_selection(load_lab(name)) and all(v > 0 for v in leak.values())


@pytest.mark.parametrize("name, iterations, error", [
    ("ec_xor3_ddom_1", ch.OP_ITERATIONS, "not at the model's level"),
    ("ec_and4_ttn_1", 100, "gmin or source stepping")])
def test_leakage_without_history_is_caught(name, iterations, error, tmp_path, monkeypatch, settled):
    """Seeded from precharge alone (the history's clock edge moved past its end), the operating
    point of ec_xor3_ddom_1 settles with a dynamic node near its output inverter's trip point (X
    about 1.4 V where the model says 0), and with ngspice's default 100 iterations that of
    ec_and4_ttn_1 falls back to gmin stepping, which drops the nodesets: errors, not wrong tables."""
    lab = load_lab(name)
    prep = views.prepare(lab, tmp_path / "prep")
    monkeypatch.setattr(ch, "HISTORY_NS", (30.0, 20.0))
    monkeypatch.setattr(ch, "OP_ITERATIONS", iterations)
    with pytest.raises(ch.EcdoraError, match=error):
        ch.leakage(lab, prep["rc"], ch.corner("tt"), tmp_path / "leak")


def _point_arc(lab):
    """The arc and table point the re-simulation test uses: the middle data arc (not a clock arc:
    those time from an edge), mid table."""
    arcs = [a for a in ch.arcs(lab) if a.kind != "clock"]
    return arcs[len(arcs) // 2], 3, 3


@pytest.fixture(scope="module")
def resimulated(request, prepared, tmp_path_factory):
    """resimulated(name) -> {arc label: ch.check_point of the committed tt Liberty} for the middle
    data arc and, of a clocked lab, its first clock arc, at the mid-table point: simulated once per
    lab, two labs at a time (started with the file's first test: _simulations), for the
    re-simulation test and the halved-delay fault."""
    def compute(name: str) -> dict:
        lab = load_lab(name)
        arc, i, j = _point_arc(lab)
        lib = views.lib_paths(lab)["tt_025C_1v80"]
        work = tmp_path_factory.mktemp(f"point_{name}")
        return {a.label: ch.check_point(lab, prepared(name)["rc"], lib, ch.corner("tt"), a, i, j, work / a.label)
                for a in [arc] + [a for a in ch.arcs(lab) if a.kind == "clock"][:1]}
    return prefetch(request, ("test_resimulated_point_within_10_percent", "test_halved_delay_is_caught"), "name", compute)


@pytest.mark.parametrize("name", LIB_LABS)
def test_resimulated_point_within_10_percent(name, resimulated):
    """The mid-table point of one arc (of a clocked lab also its first clock arc) re-simulated with
    a 1 ps step."""
    for label, res in resimulated(name).items():
        assert res["ok"], (label, res)


@pytest.fixture(scope="module")
def constraints(request, prepared, tmp_path_factory):
    """constraints(name) -> (lab, its tt Liberty, its first data input, that input's re-measured
    constraints against the Liberty), two labs at a time (started with the file's first test:
    _simulations)."""
    def compute(name):
        lab = load_lab(name)
        lib = views.lib_paths(lab)["tt_025C_1v80"]
        pin = lab.data_inputs[0]
        tmp = tmp_path_factory.mktemp(f"cons_{name}")
        return lab, lib, pin, ch.check_constraints(lab, prepared(name)["rc"], lib, ch.corner("tt"), pin, tmp / "cons")
    return prefetch(request, ("test_resimulated_constraints_match", "test_shifted_constraint_is_caught"), "name", compute)


@pytest.mark.parametrize("name", CLOCKED_LIB_LABS)
def test_resimulated_constraints_match(name, constraints):
    lab, lib, pin, res = constraints(name)
    assert res["ok"] and len(res["figures"]) == len(ch.CHECKS), res


@pytest.mark.parametrize("name", CLOCKED_LIB_LABS)
def test_shifted_constraint_is_caught(name, constraints, tmp_path):
    """A Liberty copy with one setup value 0.1 ns earlier fails the constraint check."""
    lab, lib, pin, res = constraints(name)
    text = lib.read_text()
    start = text.index(f'pin ("{pin}")')
    m = re.compile(r'timing_type : "setup_rising";\s*fall_constraint \("scalar"\) \{\s*values \("([^"]+)"\)').search(text, start)
    damaged = tmp_path / lib.name
    damaged.write_text(text[:m.start(1)] + f"{float(m.group(1)) - 0.1:.6g}" + text[m.end(1):])
    have = ch.lib_constraints(ch.parse_liberty(damaged.read_text()), lab.name)
    fresh = res["figures"]["setup_rising/fall"]["sim_ns"]
    assert abs(have[(pin, lab.clock, "setup_rising", "fall")] - fresh) > 0.02
    assert not ch.compare_constraints(lab, damaged, pin, {k: v["sim_ns"] for k, v in res["figures"].items()})["ok"]


@pytest.mark.parametrize("name", LIB_LABS)
def test_halved_delay_is_caught(name, prepared, resimulated, tmp_path, monkeypatch, settled):
    """A Liberty copy with one cell_rise table halved fails the re-simulation check: its value at
    the point re-simulated for test_resimulated_point_within_10_percent (that simulation, handed to
    ch.check_point in place of running it again) is off by more than the check's 10 %."""
    lab = load_lab(name)
    arc, i, j = _point_arc(lab)
    lib = views.lib_paths(lab)["tt_025C_1v80"]
    text = lib.read_text()
    # the timing group of that arc, then its cell_rise values
    head = (f'related_pin : "{arc.pin}";\n        timing_sense : "{arc.sense}";\n'
            f'        timing_type : "combinational";\n')
    pin_start = text.index(f'pin ("{arc.out}")')       # the arc's timing group inside its output pin
    start = text.index(head + (f'        when : "{arc.when}";' if arc.side else ""), pin_start)
    cr = text.index("cell_rise", start)
    vs = text.index("values (", cr)
    ve = text.index(");", vs)
    halved = re.sub(r"[0-9.eE+-]+(?=[,\"])", lambda m: f"{float(m.group(0)) / 2:.6g}", text[vs:ve])
    damaged = tmp_path / lib.name
    damaged.write_text(text[:vs] + halved + text[ve:])
    point = resimulated(name)[arc.label]

    def simulated(lab_, netlist, arc_, c, workdir, slews, loads, s):     # the point already simulated
        assert (arc_.label, slews, loads) == (arc.label, (point["slew_ns"],), (point["load_pf"],))
        return ch.ArcResult(arc_, c.key, slews, loads, tables={k: [[f["sim_ns"]]] for k, f in point["figures"].items()})
    monkeypatch.setattr(ch, "characterize_arc", simulated)
    res = ch.check_point(lab, prepared(name)["rc"], damaged, ch.corner("tt"), arc, i, j, tmp_path / "point")
    assert not res["ok"]
    assert abs(res["figures"]["cell_rise"]["lib_ns"] - point["figures"]["cell_rise"]["lib_ns"] / 2) < 1e-5
    assert res["figures"]["cell_rise"]["rel"] > 0.4, res


# -- OpenSTA ------------------------------------------------------------------------------------
@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_100C_1v60"])
def test_opensta_reports_a_path_through_each_cell(corner, tmp_path):
    """OpenSTA reads every Liberty and times a path from each input to each output of each cell,
    unconstrained for a combinational cell. A clocked cell u<k> gets a clock of its lab's period on
    its CLK port, a second copy u<k>n fed by its output (a domino chain), and must show: the
    evaluate (rise) and precharge (fall) paths from CLK, a path from each data input, and at the
    second copy's data pin a setup check (the setup_falling evaluate deadline) and a hold check."""
    if not LIB_LABS:
        pytest.fail("no committed Liberty yet")
    assert shutil.which("sta")
    labs = [read_lab(LABS / n) for n in LIB_LABS]
    ports, body, checks = [], [], []
    lines = [f"read_liberty {views.lib_paths(lab)[corner]}" for lab in labs]
    for k, lab in enumerate(labs):
        conn = []
        for p in lab.inputs + lab.outputs:
            ports.append((f"u{k}_{p}", "input" if p in lab.inputs else "output"))
            conn.append(f".{p}(u{k}_{p})")
        body.append(f"  {lab.name} u{k} ({', '.join(conn)});")
        if "clock" not in lab.data:
            for p in lab.inputs:
                for o in lab.outputs:
                    checks.append((f"{lab.name} {p} {o} path",
                                   f"report_checks -unconstrained -from [get_ports u{k}_{p}] -to [get_ports u{k}_{o}]"))
            continue
        clk, out = lab.data["clock"]["pin"], lab.outputs[0]
        data = [p for p in lab.inputs if p != clk]
        # the chain's second copy: first data input from u<k>'s output, the others from ports
        conn = [f".{clk}(u{k}_{clk})", f".{data[0]}(u{k}_{out})"]
        for p in data[1:] + lab.outputs:
            ports.append((f"u{k}n_{p}", "input" if p in lab.inputs else "output"))
            conn.append(f".{p}(u{k}n_{p})")
        body.append(f"  {lab.name} u{k}n ({', '.join(conn)});")
        period = float(lab.data["clock"].get("period_ns", 2.0))
        data_ports = " ".join([f"u{k}_{p}" for p in data] + [f"u{k}n_{p}" for p in data[1:]])
        outs = " ".join(f"u{k}{s}_{o}" for s in ("", "n") for o in lab.outputs)
        lines += [f"create_clock -name c{k} -period {period} [get_ports u{k}_{clk}]",
                  f"set_input_delay 0.1 -clock c{k} [get_ports {{{data_ports}}}]",
                  f"set_output_delay 0 -clock c{k} [get_ports {{{outs}}}]"]
        timed = {(a.pin, a.out) for a in ch.arcs(lab) if a.kind == "eval"}
        for o in lab.outputs:
            for edge in ("rise", "fall"):
                checks.append((f"{lab.name} {clk} {o} {edge}",
                               f"report_checks -from [get_pins u{k}/{clk}] -{edge}_to [get_ports u{k}_{o}]"))
            for p in data:
                if (p, o) not in timed:     # no valid pair of codes makes p decide o: no arc
                    continue
                checks.append((f"{lab.name} {p} {o} path",
                               f"report_checks -from [get_ports u{k}_{p}] -to [get_ports u{k}_{o}]"))
        for delay, what in (("max", "setup"), ("min", "hold")):
            checks.append((f"{lab.name} {clk} {data[0]} {what}",
                           f"report_checks -path_delay {delay} -through [get_pins u{k}/{out}] "
                           f"-to [get_pins u{k}n/{data[0]}]"))
    netlist = tmp_path / "top.v"
    netlist.write_text("module top (" + ", ".join(p for p, _ in ports) + ");\n"
                       + "".join(f"  {d} {p};\n" for p, d in ports) + "\n".join(body) + "\nendmodule\n")
    lines[len(labs):len(labs)] = [f"read_verilog {netlist}", "link_design top"]
    lines += ["set_input_transition 0.05 [all_inputs]", "set_load 0.005 [all_outputs]"]
    for tag, cmd in checks:
        lines += [f'puts "ECDORA {tag}"', cmd]
    script = tmp_path / "sta.tcl"
    script.write_text("\n".join(lines) + "\nexit\n")
    out = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=300)
    text = out.stdout + out.stderr
    assert out.returncode == 0, text
    assert not re.search(r"(?i)\b(warning|error)\b", text), text
    chunks = text.split("ECDORA ")[1:]
    assert len(chunks) == len(checks)
    for chunk in chunks:
        cell, p, o, what = chunk.split()[:4]
        assert f"({cell})" in chunk and "data arrival time" in chunk, chunk
        arrival = float(re.search(r"([0-9.]+)\s+data arrival time", chunk).group(1))
        assert 0.01 < arrival < 10, chunk
        if what in ("rise", "fall"):   # the evaluate / precharge edge of the clock, to that output edge
            mark = re.escape("^" if what == "rise" else "v")
            assert re.search(rf"{mark} u\d+/{o} \({cell}\)", chunk), chunk
            assert f"({what} edge)" in chunk, chunk
        if what in ("setup", "hold"):   # the checks are made (a two-stage chain at ss may miss setup)
            assert f"library {what} time" in chunk and re.search(r"slack \((MET|VIOLATED)\)", chunk), chunk
            assert f"edge-triggered flip-flop clocked by c" in chunk, chunk
