"""The run's cache (ecdora.cache): a result is reused only for the same inputs, a changed input
(one shape moved, one netlist value, another corner) computes it again."""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import gdstk
import pytest

from ecdora import bench, cache, extract, layout
from ecdora.config import load_lab


@pytest.fixture
def cache_dir(tmp_path, monkeypatch):
    monkeypatch.setenv(cache.ENV, str(tmp_path / "cache"))
    return tmp_path / "cache"


def _write(path, dx=0.0):
    cell = gdstk.Cell("C")
    cell.add(gdstk.rectangle((0, 0), (1 + dx, 1), layer=68, datatype=20))
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell)
    lib.write_gds(str(path), timestamp=None)
    return path


def test_gds_digest_ignores_dates_only(tmp_path):
    import datetime
    a = _write(tmp_path / "a.gds")
    b = tmp_path / "b.gds"
    lib = gdstk.read_gds(str(a))
    lib.write_gds(str(b), timestamp=datetime.datetime(2001, 1, 1))
    assert a.read_bytes() != b.read_bytes() and cache.gds_digest(a) == cache.gds_digest(b)
    assert cache.gds_digest(_write(tmp_path / "c.gds", dx=0.001)) != cache.gds_digest(a)


def test_gds_digest_without_labels_sees_geometry_only(tmp_path):
    """labels=False: a label renamed or moved gives the same digest (DRC's key), one shape moved
    another; with labels (extraction's key) the renamed label is another digest."""
    def write(path, text="A", dx=0.0, at=(0.5, 0.5)):
        cell = gdstk.Cell("C")
        cell.add(gdstk.rectangle((0, 0), (1 + dx, 1), layer=67, datatype=20))
        cell.add(gdstk.Label(text, at, layer=67, texttype=5))
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        lib.add(cell)
        lib.write_gds(str(path))
        return path
    a, b, c = write(tmp_path / "a.gds"), write(tmp_path / "b.gds", "B", at=(0.2, 0.2)), write(tmp_path / "c.gds", dx=0.005)
    assert cache.gds_digest(a, labels=False) == cache.gds_digest(b, labels=False)
    assert cache.gds_digest(a) != cache.gds_digest(b)
    assert cache.gds_digest(a, labels=False) != cache.gds_digest(c, labels=False)


def test_netlist_digest_sorts_each_subcircuit(tmp_path):
    """The same subcircuit with its lines in another order (and a continuation joined) is one
    digest; one value changed, or a line moved into another subcircuit, is another."""
    def write(name, text):
        (tmp_path / name).write_text(text)
        return tmp_path / name
    a = write("a.spice", "* a\n.subckt X A Y\nR1 A n1 10\nC1 n1 0 1f\n.ends\n.subckt Z B\nR2 B 0 5\n.ends\n")
    b = write("b.spice", ".subckt X A Y\nC1 n1\n+ 0 1f\nR1 A n1 10\n.ends\n.subckt Z B\nR2 B 0 5\n.ends\n")
    c = write("c.spice", ".subckt X A Y\nR1 A n1 11\nC1 n1 0 1f\n.ends\n.subckt Z B\nR2 B 0 5\n.ends\n")
    d = write("d.spice", ".subckt X A Y\nR1 A n1 10\n.ends\n.subckt Z B\nC1 n1 0 1f\nR2 B 0 5\n.ends\n")
    assert cache.netlist_digest(a) == cache.netlist_digest(b)
    assert len({cache.netlist_digest(p) for p in (a, c, d)}) == 3


def test_reuse_only_takes_a_kept_result_or_raises(cache_dir):
    """Inside reuse_only a kept result is returned and counted as a hit; a missing one raises
    NotKept without computing; without a cache folder nothing is kept, so it always raises."""
    calls = []
    cache.json_result("k", ("a",), lambda: calls.append(1) or 1)
    with cache.tracked() as counts, cache.reuse_only():
        assert cache.json_result("k", ("a",), lambda: calls.append(2) or 2) == 1
        with pytest.raises(cache.NotKept):
            cache.json_result("k", ("b",), lambda: calls.append(3) or 3)
    assert calls == [1] and counts == {"hits": 1, "misses": 1}
    assert cache.json_result("k", ("b",), lambda: calls.append(4) or 4) == 4      # outside: computed


def test_reuse_only_without_a_cache_raises(monkeypatch):
    monkeypatch.delenv(cache.ENV, raising=False)
    with cache.reuse_only(), pytest.raises(cache.NotKept):
        cache.json_result("k", ("a",), lambda: 1)


def test_json_result_once_per_key(cache_dir):
    calls = []

    def compute(v):
        calls.append(v)
        return {"v": v, "t": (1, 2)}
    assert cache.json_result("k", ("a",), lambda: compute(1)) == {"v": 1, "t": [1, 2]}
    assert cache.json_result("k", ("a",), lambda: compute(2)) == {"v": 1, "t": [1, 2]}   # kept
    assert cache.json_result("k", ("b",), lambda: compute(3))["v"] == 3                 # another key
    assert calls == [1, 3]

    def fail():
        calls.append("fail")
        raise ValueError("no")
    for _ in range(2):
        with pytest.raises(ValueError):
            cache.json_result("k", ("c",), fail)
    assert calls[-2:] == ["fail", "fail"]                                                 # not kept


def test_without_the_folder_nothing_is_kept(monkeypatch):
    monkeypatch.delenv(cache.ENV, raising=False)
    calls = []
    for _ in range(2):
        cache.json_result("k", ("a",), lambda: calls.append(1))
    assert calls == [1, 1]


def test_extraction_reused_for_the_same_geometry_only(cache_dir, tmp_path, monkeypatch):
    """The lab's layout written twice (two time stamps) is extracted once; the same layout with one
    shape moved is extracted again; a hit gives the same netlist file."""
    lab = load_lab("ec_xor2_gdi_1")
    runs = []
    real = extract._extract_rc
    # counted for this test's own layouts only: a sign-off running beside it extracts others
    monkeypatch.setattr(extract, "_extract_rc",
                        lambda *a: (runs.append(a[0]) if tmp_path in Path(a[0]).parents else None) or real(*a))
    first = extract.extract_rc(layout.build(lab, tmp_path / "a" / f"{lab.name}.gds"), lab.name, tmp_path / "a")
    second = extract.extract_rc(layout.build(lab, tmp_path / "b" / f"{lab.name}.gds"), lab.name, tmp_path / "b")
    assert len(runs) == 1 and second.read_text() == first.read_text()
    lib = gdstk.read_gds(str(tmp_path / "a" / f"{lab.name}.gds"))
    top = lib.top_level()[0]
    li1 = next(p for p in top.polygons if (p.layer, p.datatype) == (67, 20))
    li1.translate(0.005, 0)
    moved = tmp_path / "c" / f"{lab.name}.gds"
    moved.parent.mkdir()
    lib.write_gds(str(moved))
    extract.extract_rc(moved, lab.name, tmp_path / "c")
    assert len(runs) == 2


def test_bench_reused_for_the_same_netlist_and_corner_only(cache_dir, tmp_path, monkeypatch):
    lab = load_lab("ec_xor2_gdi_1")
    runs = []
    real = bench._run_bench
    monkeypatch.setattr(bench, "_run_bench",
                        lambda *a: (runs.append(a[3]) if tmp_path in Path(a[4]).parents else None) or real(*a))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(lab.cdl.read_text())
    a = bench.run_bench(lab, netlist, lab.name, "tt", tmp_path / "tt1")
    b = bench.run_bench(lab, netlist, lab.name, "tt", tmp_path / "tt2")
    assert runs == ["tt"] and a == b
    bench.run_bench(lab, netlist, lab.name, "ss", tmp_path / "ss")
    netlist.write_text(lab.cdl.read_text().replace("W=0.42", "W=0.43", 1))
    bench.run_bench(lab, netlist, lab.name, "tt", tmp_path / "tt3")
    assert runs == ["tt", "ss", "tt"]


def test_key_holds_every_input(cache_dir, tmp_path, monkeypatch):
    """A module of the package edited (tools.py, which every Magic and ngspice step runs through)
    recomputes every cached step and makes the sign-off report stale; so does a width edited in the
    schematic alone (the CDL unchanged), and another lab's generator (the abutment places it)."""
    from ecdora import check
    from ecdora.config import LABS, read_lab
    package = tmp_path / "package"
    shutil.copytree(cache.PACKAGE, package, ignore=shutil.ignore_patterns("__pycache__"))
    monkeypatch.setattr(cache, "PACKAGE", package)
    calls = []
    assert cache.json_result("k", ("a",), lambda: calls.append(1) or 1) == 1
    assert cache.json_result("k", ("a",), lambda: calls.append(2) or 2) == 1
    labs = tmp_path / "labs"
    for n in ("ec_xor2_gdi_1", "ec_mux2_gdi_1"):
        shutil.copytree(LABS / n, labs / n)
    lab = read_lab(labs / "ec_xor2_gdi_1")
    gds = layout.build(lab, tmp_path / "xor2.gds")
    before = check.signoff_inputs(lab, gds)
    assert check.signoff_inputs(lab, gds) == before
    tools = package / "tools.py"
    tools.write_text(tools.read_text() + "\n# edited\n")
    assert cache.json_result("k", ("a",), lambda: calls.append(3) or 3) == 3
    assert calls == [1, 3]
    after_code = check.signoff_inputs(lab, gds)
    assert after_code != before
    sch = lab.schematic
    text = sch.read_text()
    edited = re.sub(r"W=0\.42\b", "W=0.43", text, count=1)
    assert edited != text
    sch.write_text(edited)
    after_sch = check.signoff_inputs(lab, gds)
    assert after_sch != after_code
    other = labs / "ec_mux2_gdi_1" / "layout.py"
    other.write_text(other.read_text() + "\n# edited\n")
    assert check.signoff_inputs(lab, gds) != after_sch
