"""The kit's models loaded with only the devices a netlist uses (tools.spice_models): the same
waveforms to the last digit as the full combined library, and a device left out is an error."""
from __future__ import annotations

import subprocess
from pathlib import Path

import pytest

from ecdora.config import kit_file
from ecdora.tools import SPICEINIT, spice_models

INVERTER = """.subckt inv A Y VPWR VGND
X1 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
"""


def _run(folder: Path, lib_line: str, netlist: Path, extra: str = "") -> tuple[int, str, bytes]:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text("\n".join([
        "* inverter chain", lib_line, f'.include "{netlist}"', extra,
        "Vdd vdd 0 1.8", "Vin a 0 PULSE(0 1.8 0.1n 50p 50p 0.5n 1n)",
        "X1 a b vdd 0 inv", "X2 b c vdd 0 inv", "C1 c 0 2f",
        ".control", "set wr_singlescale", "option numdgt=9", "tran 5p 2n",
        "wrdata out.dat v(b) v(c) i(vdd)", ".endc", ".end"]) + "\n")
    proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    out = folder / "out.dat"
    return proc.returncode, proc.stdout + proc.stderr, out.read_bytes() if out.is_file() else b""


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_subset_simulates_like_the_full_library(corner, tmp_path):
    netlist = tmp_path / "inv.spice"
    netlist.write_text(INVERTER)
    full = _run(tmp_path / "full", f'.lib "{kit_file("spice_lib")}" {corner}', netlist)
    line = spice_models(corner, netlist)
    subset = _run(tmp_path / "subset", line, netlist)
    assert full[0] == 0 and subset[0] == 0, subset[1][-2000:]
    assert full[2] and full[2] == subset[2]
    models = Path(line.split('"')[1]).read_text()
    assert "sky130_fd_pr__pfet_01v8_hvt" in models and "sky130_fd_pr__nfet_g5v0d10v5" not in models


def test_device_left_out_is_an_error(tmp_path):
    """A device the netlists passed to spice_models do not name is not loaded: ngspice stops."""
    netlist = tmp_path / "inv.spice"
    netlist.write_text(INVERTER)
    extra = "X3 c d vdd 0 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35"
    code, log, data = _run(tmp_path / "lvt", spice_models("tt", netlist), netlist, extra)
    assert code != 0 and not data and "sky130_fd_pr__pfet_01v8_lvt" in log
