"""LibreCell lclayout with tech/lclayout_sky130.py: the technology file on a small inverter, the run
record labs/<cell>/lclayout.json and the exit codes of `ecdora lclayout`."""
from __future__ import annotations

import json
import shutil
import tomllib
from pathlib import Path

import pytest

import ecdora.config as config
from ecdora import lclayout_run, schematic
from ecdora.cli import main
from ecdora.config import ROOT, read_lab, template

CASES = ROOT / "tests" / "cases"
INV = "inv_lclayout"
EXPECTED = CASES / "inv_lclayout_expected.toml"

# damaged copies of the technology file: each fault must show in the sign-off of its GDS
DAMAGE = {
    "committed": None,
    "wide_li1_rails": ('LI_RAIL = nm(T["layout"]["li_rail"])', "LI_RAIL = RAIL"),
    "no_body_pins": ('            _box(out, cell, f"{well}_pin", width // 2 - 85, y - 85, width // 2 + 85, y + 85)\n', ""),
}


def _tech_copy(tmp_path: Path, damage: tuple[str, str]) -> Path:
    """tech/lclayout_sky130.py with one fault planted, beside a copy of the template it reads."""
    folder = tmp_path / "tech"
    folder.mkdir()
    shutil.copy(config.TEMPLATE_FILE, folder / "template.toml")
    text = lclayout_run.TECH.read_text()
    assert text.count(damage[0]) == 1
    (folder / lclayout_run.TECH.name).write_text(text.replace(damage[0], damage[1]))
    return folder / lclayout_run.TECH.name


@pytest.mark.parametrize("case", DAMAGE)
def test_tech_file_on_inverter(case, tmp_path, monkeypatch):
    """lclayout 0.0.18 with our technology file places and routes the inverter, and its GDS signs
    off: Magic and the kit's KLayout deck find nothing between taps and in the array, and LVS
    matches the inverter's CDL. Each damaged copy of the file fails that sign-off where planted.
    The finding of each run is the one stated in tests/cases/inv_lclayout_expected.toml."""
    cdl, netlist = CASES / f"{INV}.cdl", CASES / f"{INV}.sp"
    assert netlist.read_text() == schematic.lclayout_netlist(cdl, INV)
    if DAMAGE[case]:
        monkeypatch.setattr(lclayout_run, "TECH", _tech_copy(tmp_path, DAMAGE[case]))
    rec = lclayout_run.run(netlist, INV, cdl, tmp_path / "out", template()["lclayout"]["time_cap_s"])
    with open(EXPECTED, "rb") as f:
        expected = tomllib.load(f)[case]
    assert (rec["lclayout"], rec["exit_code"], rec["gds"]) == ("0.0.18", 0, True)
    assert rec["finding"] == expected["finding"]
    assert rec["signed_off"] is expected["signed_off"]
    drc, lvs = rec["signoff"]["drc"], rec["signoff"]["lvs"]
    if case == "committed":
        assert all(a["magic"] == 0 and a["klayout"] == 0 for a in drc.values()) and len(drc) == 2
        assert rec["signoff"]["npc_licon"] == 0 and lvs["match"] and rec["signed_off"]
    elif case == "wide_li1_rails":
        assert "li.3" in drc["taps"]["klayout_rules"] and lvs["match"] and not rec["signed_off"]
    else:
        assert not lvs["match"] and "VNB" in lvs["summary"] and not rec["signed_off"]


@pytest.fixture
def lab_copy(tmp_path, monkeypatch):
    """ec_xor2_gdi_1 copied to tmp_path/labs (without its run record), with labs/ and build/ there."""
    folder = tmp_path / "labs" / "ec_xor2_gdi_1"
    shutil.copytree(config.LABS / "ec_xor2_gdi_1", folder)
    (folder / "lclayout.json").unlink(missing_ok=True)
    monkeypatch.setattr(config, "LABS", tmp_path / "labs")
    monkeypatch.setattr(config, "BUILD", tmp_path / "build")
    return read_lab(folder)


def test_lclayout_missing(lab_copy, tmp_path, monkeypatch, capsys):
    """Without build/lcvenv, `ecdora lclayout` exits 2 with one line that says how to install it,
    and writes no record."""
    monkeypatch.setattr(lclayout_run, "LCLAYOUT", tmp_path / "lcvenv" / "bin" / "lclayout")
    assert main(["lclayout", lab_copy.name]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "lclayout is not installed" in err[0] and lclayout_run.INSTALL in err[0]
    assert not lclayout_run.record_path(lab_copy).exists()


def test_no_gds_exits_1_with_its_finding(lab_copy, capsys):
    """A netlist lclayout cannot make (the inverter with a 2 um pfet, wider than the template's
    nwell holds): exit 1, the finding printed, and the run recorded for the inputs as they are."""
    wide = (CASES / f"{INV}.sp").read_text().replace(INV, lab_copy.name).replace("W=0.84u", "W=2u")
    lclayout_run.netlist_path(lab_copy).write_text(wide)
    assert main(["lclayout", lab_copy.name]) == 1
    rec = json.loads(lclayout_run.record_path(lab_copy).read_text())
    assert (rec["exit_code"], rec["gds"], rec["signoff"], rec["signed_off"]) == (1, False, None, False)
    assert rec["finding"].endswith("; no GDS") and rec["finding"] in capsys.readouterr().out
    assert rec["inputs_sha256"] == lclayout_run.inputs_digest(lab_copy)
    assert lclayout_run.record_problem(lab_copy) == ""


def test_time_cap_is_an_error(lab_copy, monkeypatch, capsys):
    """A run the time cap stops exits 2 and is recorded as stopped (no exit code), not as a result."""
    monkeypatch.setattr(lclayout_run, "template", lambda: {"lclayout": {"time_cap_s": 0.3}})
    assert main(["lclayout", lab_copy.name]) == 2
    rec = json.loads(lclayout_run.record_path(lab_copy).read_text())
    assert rec["exit_code"] is None and not rec["gds"]
    assert rec["finding"] == "still placing when the 0.3 s time cap stopped it; no GDS"
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "did not finish in the 0.3 s time cap" in err[0]


def test_record_problem_names_changed_inputs(lab_copy, tmp_path, monkeypatch):
    """No record, a record of the inputs as they are, and one made before the netlist or the
    technology file changed."""
    assert lclayout_run.record_problem(lab_copy) == "no lclayout run recorded"
    netlist = lclayout_run.netlist_path(lab_copy)
    rec = {"inputs": lclayout_run._inputs(netlist), "inputs_sha256": lclayout_run.inputs_digest(lab_copy),
           "commit": "abc1234"}
    lclayout_run.record_path(lab_copy).write_text(json.dumps(rec))
    assert lclayout_run.record_problem(lab_copy) == ""
    stale = "recorded at abc1234 for other inputs ({} changed): run make lclayout CELL=ec_xor2_gdi_1"
    netlist.write_text(netlist.read_text() + "* one more line\n")
    assert lclayout_run.record_problem(lab_copy) == stale.format("netlist")
    monkeypatch.setattr(lclayout_run, "TECH", _tech_copy(tmp_path, DAMAGE["wide_li1_rails"]))
    assert lclayout_run.record_problem(lab_copy) == stale.format("netlist, tech file")
