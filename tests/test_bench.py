"""Extraction and cascaded bench, measured on the kit's sky130_fd_sc_hd__fa_1."""
import itertools
import tomllib

import pytest

from ecdora import bench, config
from ecdora.bench import gray_vectors, model_outputs, run_bench
from ecdora.schematic import subckt_ports
from ecdora.config import LABS, EcdoraError, kit_file, read_lab
from ecdora.extract import extract_lvs, extract_rc

KIT_FA = "sky130_fd_sc_hd__fa_1"


@pytest.fixture(scope="module")
def lab():
    # read_lab: load_lab also wants the lab's schematic, which the bench does not use
    return read_lab(LABS / "ec_fa_mirror_1")


@pytest.fixture(scope="module")
def kit_rc(tmp_path_factory):
    return extract_rc(kit_file("gds"), KIT_FA, tmp_path_factory.mktemp("kit_rc"))


def test_gray_vectors_cover_all_with_single_steps():
    vecs = gray_vectors(3)
    assert vecs[0] == vecs[-1] and len(set(vecs)) == 8
    assert all(sum(a != b for a, b in zip(p, q)) == 1 for p, q in zip(vecs, vecs[1:]))


def test_verilog_model_is_a_full_adder(lab, tmp_path):
    vecs = gray_vectors(3)
    for vec, out in zip(vecs, model_outputs(lab, vecs, tmp_path)):
        env = dict(zip(lab.inputs, vec))
        assert out == {o: eval(lab.data["logic"][o], {}, env) for o in lab.outputs}


def test_extract_ports_are_kit_pins(lab, kit_rc, tmp_path):
    lvs = extract_lvs(kit_file("gds"), KIT_FA, tmp_path)
    for spice in (lvs, kit_rc):
        head = next(l for l in spice.read_text().splitlines() if l.startswith(".subckt"))
        assert head.split()[1] == KIT_FA and sorted(head.split()[2:]) == sorted(lab.pins)
    text = kit_rc.read_text()
    assert any(l.startswith("R") for l in text.splitlines()) and any(l.startswith("C") for l in text.splitlines())


def test_extract_errors(tmp_path):
    with pytest.raises(EcdoraError, match="not in"):
        extract_lvs(kit_file("gds"), "no_such_cell", tmp_path)
    junk = tmp_path / "junk.gds"
    junk.write_text("not a layout")
    with pytest.raises(EcdoraError, match="not a GDS file"):
        extract_rc(junk, KIT_FA, tmp_path)


def test_wrong_magicrc_fails_loudly(monkeypatch, tmp_path):
    rc = tmp_path / "empty.magicrc"
    rc.write_text("# no technology here\n")
    data = {**config.template(), "kit": {**config.template()["kit"], "magicrc": str(rc)}}
    monkeypatch.setattr(config, "template", lambda: data)
    with pytest.raises(EcdoraError, match="sky130A technology"):
        extract_lvs(kit_file("gds"), KIT_FA, tmp_path / "x")


def test_kit_fa_1_passes_at_tt(lab, kit_rc, tmp_path):
    r = run_bench(lab, kit_rc, KIT_FA, "tt", tmp_path)
    assert r["pass"] is True
    assert all(v["got"] == v["expected"] for v in r["vectors"]) and len(r["vectors"]) == 9
    assert set(r["delays_ps"]) == {f"{i}->{o}" for i in lab.inputs for o in lab.outputs}
    assert all(100 < d < 2000 for d in r["delays_ps"].values())
    assert r["worst_delay_ps"] == max(r["delays_ps"].values())
    assert 5 < r["energy_fj"] < 300
    assert r["voh_min_v"] > 0.95 * 1.8 and r["vol_max_v"] < 0.05 * 1.8


def test_swapped_outputs_fail(lab, kit_rc, tmp_path):
    """The DUT instance wired with SUM and COUT swapped, in a good kit environment, must fail."""
    swap = {"SUM": "COUT", "COUT": "SUM"}
    inner = " ".join(swap.get(p, p) for p in subckt_ports(kit_rc, KIT_FA))
    netlist = tmp_path / "fault.spice"
    netlist.write_text(
        kit_rc.read_text()
        + f".subckt fa_swapped {' '.join(lab.pins)}\nX0 {inner} {KIT_FA}\n.ends\n"
    )
    r = run_bench(lab, netlist, KIT_FA, "tt", tmp_path / "bench", dut_subckt="fa_swapped")
    assert r["pass"] is False
    assert any(v["got"] != v["expected"] for v in r["vectors"])


def _copy_wiring(deck: str, ports: list[str], lab) -> dict[str, list[str]]:
    """{DUT signal: the copy pins on its node} from a bench deck: for a DUT input the copy outputs
    that drive it, for a DUT output the copy inputs it drives."""
    insts = {f[0]: dict(zip(ports, f[1:-1])) for line in deck.splitlines() for f in [line.split()]
             if f and f[0].startswith("X") and f[0] != "Xdut"}
    dut = next(dict(zip(ports, line.split()[1:-1])) for line in deck.splitlines() if line.startswith("Xdut "))
    wiring = {}
    for sig, side in [(p, lab.outputs) for p in lab.data_inputs] + [(o, lab.data_inputs) for o in lab.outputs]:
        wiring[sig] = [f"{name}.{pin}" for name, conn in insts.items() for pin in side if conn[pin] == dut[sig]]
    return wiring


def _check_wiring(wiring: dict[str, list[str]], lab) -> None:
    for p in lab.data_inputs:
        assert len(wiring[p]) == 1, f"DUT input {p} driven by {wiring[p]}"
    for o in lab.outputs:
        assert len(wiring[o]) == bench.LOADS, f"DUT output {o} loads {wiring[o]}"


def _not_following(lab, env, workdir) -> list:
    """The codes of the followed inputs (under env's static inputs) for which the lab's Verilog model
    (evaluate phase for a clocked lab, after a precharge) breaks one of env's follows."""
    vin = bench.vector_inputs(lab) if lab.clock else lab.inputs
    free = [f for f, _ in env.follows]
    codes = []
    for bits in itertools.product((0, 1), repeat=len(free)):
        code = {**dict(env.static), **dict(zip(free, bits))}
        full = bench.expand(lab, tuple(code[p] for p in vin)) if lab.clock else code
        codes += [tuple(clk if p == lab.clock else full[p] for p in lab.inputs) for clk in ((0, 1) if lab.clock else (0,))]
    outs = model_outputs(lab, codes, workdir)
    step = 2 if lab.clock else 1
    return [(code, out) for code, out in zip(codes[step - 1::step], outs[step - 1::step])
            if any(out[o] != dict(zip(lab.inputs, code))[f] ^ env.invert for f, o in env.follows)]


@pytest.mark.parametrize("name", config.lab_names())
def test_environment_outputs_follow_their_inputs(name, tmp_path):
    """Under the environment's static inputs, the lab's Verilog model gives each followed output
    equal to its input for every code of the followed inputs; only ec_manch4_1 (propagates low,
    C(k+1) following Gk) shares a copy among several pins, and there a copy with two follows'
    outputs swapped is caught."""
    lab = config.load_lab(name)
    vin = bench.vector_inputs(lab) if lab.clock else lab.inputs
    if lab.clock:
        table = {v: r["evaluate"] for v, r in bench.clocked_table(lab, tmp_path / "t").items()}
    else:
        vecs = gray_vectors(len(vin))
        table = dict(zip(vecs, model_outputs(lab, vecs, tmp_path / "t")))
    env = bench.environment(lab, table, vin)
    assert sorted(dict(env.static)) == sorted(set(vin) - {f for f, _ in env.follows})
    assert _not_following(lab, env, tmp_path / "m") == []
    assert len(env.follows) == (4 if name == "ec_manch4_1" else 1)
    if len(env.follows) > 1:
        (a, x), (b, y), *rest = env.follows
        swapped = bench.Environment(env.static, ((a, y), (b, x), *rest), env.invert)
        assert _not_following(lab, swapped, tmp_path / "swapped")


def test_shared_copies_drive_and_load_every_pin(tmp_path):
    """ec_manch4_1's clocked bench (on its schematic): each DUT input is driven by exactly one copy
    output, each DUT output loads exactly LOADS copy inputs, with 3 drivers and 2 loads in all; the
    same check fails on the deck with one driver copy removed."""
    lab = config.load_lab("ec_manch4_1")
    r = bench.run_clocked_bench(lab, lab.cdl, lab.name, "tt", tmp_path)
    assert r["pass"]
    deck = (tmp_path / "bench.sp").read_text()
    ports = subckt_ports(lab.cdl, lab.name)
    assert sum(line.startswith("X") for line in deck.splitlines()) == 1 + 3 + bench.LOADS
    _check_wiring(_copy_wiring(deck, ports, lab), lab)
    damaged = "\n".join(line for line in deck.splitlines() if not line.startswith("Xdrv_G3 "))
    with pytest.raises(AssertionError, match="DUT input G3"):
        _check_wiring(_copy_wiring(damaged, ports, lab), lab)
