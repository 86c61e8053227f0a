"""Domino labs (lab.toml [clock] and [domino]): the Verilog model, the domino tests on the
extracted cell, the sensitizing vectors and the release test's schematic fault. The keeper and
footer-contact faults on copies of the layout are in the fault list (goals.toml [[fault]]), graded
in tests/test_grade.py."""
from __future__ import annotations

import itertools
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from ecdora import bench, domino
from ecdora.config import lab_names, load_lab
from ecdora.tools import run

DOMINO = [n for n in lab_names() if "domino" in load_lab(n).data]
SENSITIZING = [n for n in DOMINO if load_lab(n).data.get("bench", {}).get("vectors") == "sensitizing"]


def _model_run(lab, steps: list[dict[str, int]], workdir) -> list[dict[str, int]]:
    """Outputs of the lab's Verilog model after each step (a dict of input values) in Icarus."""
    ports = ", ".join(f".{p}({p})" for p in lab.inputs + lab.outputs)
    body = "\n".join("  " + " ".join(f"{p} = {v};" for p, v in s.items())
                     + f' #5 $display("ECDORA {" ".join("%b" for _ in lab.outputs)}", {", ".join(lab.outputs)});'
                     for s in steps)
    tb = (f"`timescale 1ns / 1ps\nmodule tb;\nreg {', '.join(lab.inputs)};\nwire {', '.join(lab.outputs)};\n"
          f"{lab.name} dut ({ports});\ninitial begin\n{body}\n  $finish;\nend\nendmodule\n")
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "tb.v").write_text(tb)
    run(["iverilog", "-g2012", "-o", "tb.vvp", "tb.v", str(lab.folder / f"{lab.name}.v")], workdir, workdir / "iv.log")
    out = run(["vvp", "-n", "tb.vvp"], workdir, workdir / "vvp.log")
    return [dict(zip(lab.outputs, map(int, line.split()[1:]))) for line in out.splitlines() if line.startswith("ECDORA")]


@pytest.mark.parametrize("name", DOMINO)
def test_model_precharges_and_evaluates(name, tmp_path):
    """Every input combination: output low while CLK is low, [logic] while CLK is high; an output
    that evaluated to 1 holds it until CLK falls whatever the inputs do (a domino node cannot
    recharge during evaluate)."""
    lab = load_lab(name)
    data = lab.data_inputs
    steps, want = [], []
    for vec in itertools.product((0, 1), repeat=len(data)):
        env = dict(zip(data, vec))
        logic = {o: int(bool(eval(lab.data["logic"][o], {}, dict(env)))) for o in lab.outputs}
        steps += [{lab.clock: 0, **env}, {lab.clock: 1, **env}, {lab.clock: 1, **{p: 0 for p in data}}]
        want += [{o: 0 for o in lab.outputs}, logic, logic]
    assert _model_run(lab, steps, tmp_path) == want


@pytest.mark.parametrize("name", DOMINO)
def test_domino_tests_pass(name, checked):
    """The domino tests as the lab's sign-off ran them on its RC-extracted layout."""
    _, report = checked(name)
    r = report["domino"]
    assert r["pass"], r["tests"]
    assert set(r["tests"]) == set(domino.TESTS)


def _terms(expr: str) -> list[str]:
    """The top-level OR terms of a [logic] expression."""
    terms, depth, cur = [], 0, ""
    for ch in expr:
        depth += (ch == "(") - (ch == ")")
        if ch == "|" and depth == 0:
            terms.append(cur)
            cur = ""
        else:
            cur += ch
    return [t.strip() for t in terms + [cur]]


def _value(expr: str, env: dict[str, int]) -> int:
    return int(eval(expr, {"__builtins__": {}}, env)) & 1


@pytest.mark.parametrize("name", DOMINO)
def test_bench_vectors(name, tmp_path):
    """Without [bench] vectors every valid code is benched; the sensitizing set holds the codes with
    fewest and most 1s, every output both ways, and for every (input, output) that any pair of valid
    codes differing in that input alone sensitizes, such a pair."""
    lab = load_lab(name)
    table = bench.clocked_table(lab, tmp_path)
    chosen = bench.bench_vectors(lab, table)
    assert len(set(chosen)) == len(chosen) and set(chosen) <= set(table)
    if name not in SENSITIZING:
        assert set(chosen) == set(table)
        return
    assert len(chosen) < len(table)
    ev = {v: table[v]["evaluate"] for v in table}
    assert min(table, key=sum) in chosen and max(table, key=sum) in chosen
    for o in lab.outputs:
        assert {ev[v][o] for v in chosen} == {ev[v][o] for v in table}
    for i, o in itertools.product(range(len(bench.vector_inputs(lab))), lab.outputs):
        flip = [(v, v[:i] + (1,) + v[i + 1:]) for v in table if not v[i]]
        sens = [(a, b) for a, b in flip if b in table and ev[a][o] != ev[b][o]]
        assert not sens or any(a in chosen and b in chosen for a, b in sens), (i, o)


@pytest.mark.parametrize("name", SENSITIZING)
def test_sensitizing_set_catches_model_faults(name, tmp_path):
    """Every wrong function made from the lab's [logic] by dropping one OR term of an output or by
    holding one data input at 0 or 1 inside the cell, which differs from the Verilog model on any
    valid code, differs on one of the sensitizing vectors too."""
    lab = load_lab(name)
    table = bench.clocked_table(lab, tmp_path)
    chosen = bench.bench_vectors(lab, table)
    logic = lab.data["logic"]
    envs = {v: bench.expand(lab, v) for v in table}
    assert all(_value(logic[o], envs[v]) == table[v]["evaluate"][o] for v in table for o in lab.outputs)
    # a fault: the cell's [logic] with one output's expression replaced, and inputs held inside it
    faults = [({**logic, o: " | ".join(t for k, t in enumerate(_terms(logic[o])) if k != j)}, {})
              for o in lab.outputs for j in range(len(_terms(logic[o])))]
    faults += [(logic, {p: b}) for p in lab.data_inputs for b in (0, 1)]
    caught = 0
    for exprs, stuck in faults:
        wrong = {v for v in table for o in lab.outputs
                 if _value(exprs[o], {**envs[v], **stuck}) != table[v]["evaluate"][o]}
        if wrong:
            assert wrong & set(chosen), (exprs, stuck)
            caught += 1
    assert caught >= len(lab.outputs)


@pytest.mark.parametrize("name", SENSITIZING)
def test_sensitizing_bench_fails_a_cell_without_one_pulldown(name, tmp_path):
    """The clocked bench on the schematic (CDL) with the nfet of the last data input removed from
    the DUT copy: the sensitizing vectors find the wrong output; the intact DUT passes."""
    lab = load_lab(name)
    text = lab.cdl.read_text()
    body = re.search(rf"^\.subckt {lab.name}\b.*?^\.ends", text, flags=re.M | re.S).group(0)
    last = bench.vector_inputs(lab)[-1]
    nfet = next(ln for ln in body.splitlines() for f in [ln.split()]
                if len(f) > 5 and f[5].startswith("sky130_fd_pr__nfet") and f[2] == last)
    damaged = body.replace(nfet + "\n", "").replace(f".subckt {lab.name} ", ".subckt damaged ", 1)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text + "\n" + damaged + "\n")
    with ThreadPoolExecutor(2) as pool:
        good, bad = pool.map(lambda dut: bench.run_clocked_bench(lab, netlist, lab.name, "tt", tmp_path / dut,
                                                                 dut_subckt=dut), [lab.name, "damaged"])
    assert good["pass"], [r for r in good["vectors"] if r["got"] != r["expected"]]
    assert not bad["pass"]
    assert any(r["got"] != r["expected"] for r in bad["vectors"])


RELEASE_FAULTS = tomllib.loads((Path(__file__).parent / "cases" / "release_faults.toml").read_text())


@pytest.mark.parametrize("name", sorted(RELEASE_FAULTS))
def test_release_catches_a_charged_foot(name, tmp_path):
    """Test (e) passes on the lab's schematic and fails on the schematic fault of tests/cases/
    release_faults.toml (a node that keeps the charge an input left on it in precharge)."""
    lab = load_lab(name)
    fault = RELEASE_FAULTS[name]
    text = lab.cdl.read_text()
    assert text.count(fault["line"]) == 1, f"{lab.cdl} no longer holds the line the fault edits"
    damaged = tmp_path / f"{name}_fault.cdl"
    damaged.write_text(text.replace(fault["line"], fault["replacement"]))
    good = domino.run_tests(lab, lab.cdl, tmp_path / "good", tests=("release",))["tests"]["release"]
    bad = domino.run_tests(lab, damaged, tmp_path / "bad", tests=("release",))["tests"]["release"]
    assert good["pass"], good
    assert not bad["pass"], bad
