"""Extraction and cascaded bench, measured on the kit's sky130_fd_sc_hd__fa_1."""
import tomllib

import pytest

from ecdora import config
from ecdora.bench import gray_vectors, model_outputs, run_bench, subckt_ports
from ecdora.config import LABS, EcdoraError, Lab, kit_file
from ecdora.extract import extract_lvs, extract_rc

KIT_FA = "sky130_fd_sc_hd__fa_1"


@pytest.fixture(scope="module")
def lab():
    # Built directly: load_lab also wants the lab's schematic, which the bench does not use.
    folder = LABS / "ec_fa_mirror_1"
    with open(folder / "lab.toml", "rb") as f:
        return Lab("ec_fa_mirror_1", folder, tomllib.load(f))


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
    assert r["runtime_s"] < 30   # issue 2: the bench under 30 s (about 7-9 s on an idle 2-core machine)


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
