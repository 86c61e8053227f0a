"""Bad requests get one clear line and a non-zero exit, before any work is done."""
from __future__ import annotations

import shutil
import subprocess

import pytest

import ecdora.config as config
from ecdora.cli import main


def _run(capsys, *args):
    code = main(list(args))
    err = capsys.readouterr().err.strip().splitlines()
    return code, err


def test_unknown_cell(capsys):
    code, err = _run(capsys, "check", "ec_no_such_cell")
    assert code == 2 and len(err) == 1 and "unknown cell 'ec_no_such_cell'" in err[0]


def test_lab_without_schematic(capsys, tmp_path, monkeypatch):
    lab = tmp_path / "ec_fa_tfa_1"
    shutil.copytree(config.LABS / "ec_fa_tfa_1", lab)
    (lab / "ec_fa_tfa_1.sch").unlink()
    monkeypatch.setattr(config, "LABS", tmp_path)
    code, err = _run(capsys, "check", "ec_fa_tfa_1")
    assert code == 2 and len(err) == 1 and "has no schematic" in err[0]


def test_tool_missing_from_path(capsys, monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    code, err = _run(capsys, "check", "ec_fa_mirror_1")
    assert code == 2 and len(err) == 1 and "is not on PATH" in err[0]


def test_pdk_root_unset(capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    code, err = _run(capsys, "check", "ec_fa_mirror_1")
    assert code == 2 and len(err) == 1 and "PDK_ROOT is not set" in err[0]


def test_flow_home_unset(capsys, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    code, err = _run(capsys, "block")
    assert code == 2 and len(err) == 1 and "FLOW_HOME is not set" in err[0]


def test_make_check_needs_cell():
    proc = subprocess.run(["make", "-s", "check"], cwd=config.ROOT, capture_output=True, text=True)
    assert proc.returncode != 0 and "CELL=" in proc.stdout + proc.stderr


@pytest.mark.parametrize("command", ["views", "datasheets", "stub", "originality", "all"])
def test_target_fails_when_a_lab_fails(command, capsys, tmp_path, monkeypatch):
    """Each make target run over every lab (no CELL) exits non-zero when one lab has no reference
    layout, and names it. (`make temps` and `make lclayout` have their own tests of this.)"""
    from ecdora import cli, originality
    lab = tmp_path / "ec_xor2_gdi_1"
    shutil.copytree(config.LABS / "ec_xor2_gdi_1", lab)
    (lab / "layout.py").unlink()
    monkeypatch.setattr(config, "LABS", tmp_path)
    for module in (config, cli, originality):
        monkeypatch.setattr(module, "lab_names", lambda labs_dir=None: ["ec_xor2_gdi_1"])
    code = main([command])
    out = capsys.readouterr()
    assert code != 0, out.out
    assert "ec_xor2_gdi_1" in out.out + out.err
