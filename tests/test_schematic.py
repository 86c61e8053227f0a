import shutil

import pytest

from ecdora import schematic
from ecdora.config import BUILD, Lab, lab_names, load_lab, template

LAB = load_lab("ec_fa_mirror_1")
LCLAYOUT_SP = LAB.folder / f"{LAB.name}.lclayout.sp"


def test_committed_cdl_matches_schematic():
    schematic.check_cdl(LAB, BUILD / LAB.name / "schematic")


def test_transistor_count():
    assert schematic.transistor_count(LAB.cdl) == 28


def test_device_types_and_sizes():
    dev = template()["devices"]
    table = schematic.device_table(LAB.cdl)
    assert {t for _, t, _, _ in table} == {dev["nfet"], dev["pfet"]}
    assert sum(t == dev["nfet"] for _, t, _, _ in table) == 14
    assert all(length == dev["gate_length_um"] for _, _, _, length in table)
    assert all(d.b == ("VNB" if d.is_nfet else "VPB") for d in schematic.devices(LAB.cdl))


def test_port_order():
    line = next(ln for ln in LAB.cdl.read_text().splitlines() if ln.lower().startswith(".subckt"))
    assert line.split()[2:] == LAB.pins


def test_lclayout_netlist_is_generated():
    assert LCLAYOUT_SP.read_text() == schematic.lclayout_netlist(LAB.cdl, LAB.name)
    cards = schematic.devices(LCLAYOUT_SP)
    assert len(cards) == 28 and {d.type for d in cards} == {"NMOS", "PMOS"}


def test_check_cdl_catches_a_stale_cdl(tmp_path):
    shutil.copy(LAB.schematic, tmp_path)
    (tmp_path / LAB.cdl.name).write_text(LAB.cdl.read_text().replace("W=0.42", "W=0.5", 1))
    stale = type(LAB)(LAB.name, tmp_path, LAB.data)
    with pytest.raises(schematic.EcdoraError, match="differs"):
        schematic.check_cdl(stale, tmp_path / "build")


def test_device_beyond_the_template_needs_its_reason():
    """ec_or8_dfd_1 uses nfet_01v8_lvt, each such device named with its reason in lab.toml
    [devices.<device>]; without them, with one device's reason missing, or naming a device the
    template does not offer, it does not pass."""
    lab = load_lab("ec_or8_dfd_1")
    lvt = "sky130_fd_pr__nfet_01v8_lvt"
    assert schematic.device_problems(lab) == []
    bare = Lab(lab.name, lab.folder, {k: v for k, v in lab.data.items() if k != "devices"})
    problems = schematic.device_problems(bare)
    assert len(problems) == 1 and "nfet_01v8_lvt" in problems[0], problems
    reasons = lab.data["devices"][lvt]
    one = next(k for k in reasons if len(k.split()) == 1)
    short = Lab(lab.name, lab.folder, {**lab.data, "devices": {lvt: {k: v for k, v in reasons.items() if k != one}}})
    assert [p for p in schematic.device_problems(short) if one in p], schematic.device_problems(short)
    odd = Lab(lab.name, lab.folder, {**lab.data, "devices": {**lab.data["devices"], "sky130_fd_pr__nfet_nokit": {"MN1": "x"}}})
    assert any("nfet_nokit" in p for p in schematic.device_problems(odd))
    assert all(schematic.device_problems(load_lab(n)) == [] for n in lab_names())
