"""Domino labs (lab.toml [clock] and [domino]): the Verilog model, the four keeper tests on the
extracted cell, and two faults made on copies of the layout (keeper deleted, footer contact removed)."""
from __future__ import annotations

import itertools

import pytest

from ecdora import domino, extract, layout, lvs
from ecdora.config import lab_names, load_lab
from ecdora.tools import run

DOMINO = [n for n in lab_names() if "domino" in load_lab(n).data]


@pytest.fixture(scope="module", params=DOMINO)
def built(request, tmp_path_factory):
    """The lab's layout and its RC-extracted netlist."""
    lab = load_lab(request.param)
    work = tmp_path_factory.mktemp(lab.name)
    gds = layout.build(lab, work / f"{lab.name}.gds")
    return lab, gds, extract.extract_rc(gds, lab.name, work / "rc"), work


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


def test_domino_tests_pass(built):
    lab, _, netlist, work = built
    r = domino.run_tests(lab, netlist, work / "domino")
    assert r["pass"], r["tests"]
    assert set(r["tests"]) == set(domino.TESTS)


def test_keeper_removed_fails_hold(built):
    """Without its keeper the dynamic node leaks away at the hold corner: test (a) must fail."""
    lab, gds, _, work = built
    damaged = domino.without_keeper(lab, gds, work / "nokeeper" / f"{lab.name}.gds")
    netlist = extract.extract_rc(damaged, lab.name, work / "nokeeper" / "rc")
    r = domino.run_tests(lab, netlist, work / "nokeeper" / "domino", tests=("keeper_hold",))
    hold = r["tests"]["keeper_hold"]
    assert not hold["pass"], hold


def test_footer_contact_removed_fails_lvs(built):
    lab, gds, _, work = built
    damaged = domino.without_footer_contact(lab, gds, work / "nofooter" / f"{lab.name}.gds")
    spice = extract.extract_lvs(damaged, lab.name, work / "nofooter" / "lvs")
    assert not lvs.lvs(spice, lab.name, lab.cdl, work / "nofooter" / "lvs")["match"]
