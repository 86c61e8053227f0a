"""`ecdora temps`: every lab measured at -40/27/125 C against its [temps] bands in this run, each in
band; the same figures against a narrowed copy of one cell's bands are flagged (exit 1, marked in the
report)."""
from __future__ import annotations

import json
import math
import re
import shutil
import tomllib

import pytest

from ecdora import temps
from ecdora.cli import main
from ecdora.config import LABS, lab_names, load_lab


def _with_bands() -> list[str]:
    return [n for n in lab_names() if temps.load_bands(n) is not None]


# the quickest lab with bands: combinational, fewest inputs
CELL = min((n for n in _with_bands() if not load_lab(n).clock),
           key=lambda n: (len(load_lab(n).inputs), n), default=None)
if CELL is None:
    raise RuntimeError("no lab has [temps] bands (ecdora temps --set-bands): the temps tests cannot run")


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    """One real `ecdora temps` of every lab (one ngspice session per cell, three temperatures),
    as `make temps` runs it, with a copy of the labs' bands."""
    root = tmp_path_factory.mktemp("temps")
    bands = root / "bands"
    for n in lab_names():
        (bands / n).mkdir(parents=True)
        if temps.bands_file(n).is_file():
            shutil.copy(temps.bands_file(n), bands / n / "datasheet.toml")
    out = root / "out"
    rc = main(["temps", "--bands", str(bands), "--out", str(out)])
    return rc, out, bands


@pytest.mark.parametrize("name", lab_names())
def test_cell_in_its_bands(name, clean):
    """Each lab measured in this run lies in its datasheet's bands at every temperature."""
    _, out, bands = clean
    result = json.loads((out / name / "figures.json").read_text())
    assert "skipped" not in result, result.get("skipped")
    assert list(result["figures"]) == ["-40 C", "27 C", "125 C"]
    b = temps.load_bands(name, bands)
    assert b is not None, f"{name}: no [temps] bands in labs/{name}/datasheet.toml"
    assert temps.judge(result, b) == []
    assert f"| {name} | in band |" in (out / "report.md").read_text()


def test_clean_run_passes(clean):
    rc, out, _ = clean
    result = json.loads((out / CELL / "figures.json").read_text())
    assert "skipped" not in result, result.get("skipped")
    assert list(result["figures"]) == ["-40 C", "27 C", "125 C"]
    # the temperature changes the cell: its delay is not the same at the three temperatures
    delays = [f["worst_delay_ps"] for f in result["figures"].values()]
    assert len({round(d, 3) for d in delays}) == 3, delays
    text = (out / "report.md").read_text()
    assert rc == 0, text
    assert f"| {CELL} | in band |" in text
    assert "None: every measured figure" in text


def test_narrowed_band_is_flagged(clean, tmp_path):
    _, out, bands = clean
    result = json.loads((out / CELL / "figures.json").read_text())
    worst = max(f["worst_delay_ps"] for f in result["figures"].values())
    narrow = tmp_path / "bands" / CELL
    narrow.mkdir(parents=True)
    text = (bands / CELL / "datasheet.toml").read_text()
    text, n = re.subn(r"(?m)^worst_delay_ps = \[.*\]$", f"worst_delay_ps = [0.0, {0.95 * worst!r}]", text)
    assert n == 1
    (narrow / "datasheet.toml").write_text(text)
    args = ["temps", CELL, "--bands", str(tmp_path / "bands"), "--out", str(out), "--reuse"]
    assert main(args) == 1
    report = (out / "report.md").read_text()
    assert f"| {CELL} | **OUT OF BAND** |" in report
    assert re.search(rf"worst delay {worst:.1f} ps outside 0\.0 \.\. {0.95 * worst:.1f} ps", report), report


def test_bands_rule_and_file(tmp_path):
    """The band rule on made-up figures, and write_bands keeping other sections of the file."""
    lab = load_lab(CELL)
    figs = {"-40 C": {"worst_delay_ps": 100.0, "energy_fj": 10.0},
            "27 C": {"worst_delay_ps": 123.4, "energy_fj": 11.0},
            "125 C": {"worst_delay_ps": 150.0, "energy_fj": 12.34}}
    for f in figs.values():
        f.update(function=True, voh_min_v=1.8, vol_max_v=0.0)
    result = {"cell": CELL, "vdd_v": 1.8, "figures": figs}
    b = temps.bands_from(lab, result)
    assert b["worst_delay_ps"] == [80.0, 180.0]
    assert b["energy_fj"] == [8.0, 14.9]                 # 14.808 rounded up to 3 digits
    assert b["voh_min_v"] == [round(lab.swing[0] * 1.8, 6), math.inf]
    assert b["vol_max_v"] == [-math.inf, round(lab.swing[1] * 1.8, 6)]
    (tmp_path / CELL).mkdir()
    (tmp_path / CELL / "datasheet.toml").write_text('[other]\nx = 1\n\n[temps]\nworst_delay_ps = [1.0, 2.0]\n')
    path = temps.write_bands(lab, result, tmp_path)
    data = tomllib.loads(path.read_text())
    assert data["other"] == {"x": 1}
    assert data["temps"]["worst_delay_ps"] == [80.0, 180.0]
    assert temps.judge(result, data["temps"]) == []
    figs["125 C"]["worst_delay_ps"] = 181.0
    assert temps.judge(result, data["temps"]) == ["125 C: worst delay 181.0 ps outside 80.0 .. 180.0 ps"]


def test_committed_bands_follow_the_rule():
    """Every committed [temps] section states a band for each figure its cell has."""
    for n in _with_bands():
        b = temps.load_bands(n)
        lab = load_lab(n)
        want = {"worst_delay_ps", "energy_fj", "voh_min_v", "vol_max_v"}
        if "domino" in lab.data:
            want |= {"keeper_hold_v", "noise_margin_v"}
        assert want <= set(b), (n, sorted(b))
        assert b["voh_min_v"][0] == pytest.approx(lab.swing[0] * b["vdd_v"])
        assert b["vol_max_v"][1] == pytest.approx(lab.swing[1] * b["vdd_v"])
        assert all(b[k][0] < b[k][1] for k in b if k in temps.FIGURES)
        assert (LABS / n / "datasheet.toml").is_file()


def test_skipped_or_unjudged_cell_fails_the_run(clean, tmp_path):
    """A cell that was skipped (here: its figures.json says it was not signed off) or has no bands
    to be judged against makes `ecdora temps` exit 1."""
    _, out, bands = clean
    skipped = tmp_path / "skipped"
    (skipped / CELL).mkdir(parents=True)
    (skipped / CELL / "figures.json").write_text(json.dumps({"cell": CELL, "skipped": "not signed off"}))
    assert main(["temps", CELL, "--bands", str(bands), "--out", str(skipped), "--reuse"]) == 1
    nobands = tmp_path / "nobands"
    nobands.mkdir()
    assert main(["temps", CELL, "--bands", str(nobands), "--out", str(out), "--reuse"]) == 1
    assert main(["temps", CELL, "--bands", str(bands), "--out", str(out), "--reuse"]) == 0
