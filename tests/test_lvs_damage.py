"""LVS alone fails a copy of every lab's CDL with one transistor's W, or its L, just past the
tolerance of the kit's netgen setup (1 + tolerance + one step), parallel twins included, and
matches one just inside it (1 + tolerance - one step); and fails two ports swapped in the .subckt
line (two inputs, an input with an output, an input with VPWR), naming them. A damage LVS lets
by stays in: the lab's case is an expected failure naming the lab and transistor (the unmet list
prints it)."""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

from ecdora import extract, layout, lvs, schematic
from ecdora.config import EcdoraError, lab_names, load_lab
from ecdora.tools import run


# Damages LVS is known to let by, {lab: {case: why}}: each stays in as a listed miss (an expected
# failure, which the unmet list prints with the lab and transistor); any other miss fails, and a
# listed one that LVS now catches fails until it leaves the list. None is known.
KNOWN_MISSES: dict[str, dict[str, str]] = {}


def _scaled(text: str, device: str, key: str, factor: float) -> str:
    """The CDL with device's W or L (key) multiplied by factor."""
    out, hits = [], 0
    for line in text.splitlines():
        if line.split()[:1] in ([device], ["X" + device]):
            line, n = re.subn(rf"(?i)\b({key}=)([0-9.eE+-]+)", lambda m: f"{m.group(1)}{float(m.group(2)) * factor:.9g}", line)
            hits += n
        out.append(line)
    assert hits == 1, f"{device}: {hits} {key}= to scale"
    return "\n".join(out) + "\n"


def _swapped(text: str, cell: str, a: str, b: str) -> str:
    """The CDL with ports a and b exchanged in cell's .subckt line."""
    def swap(m):
        ports = m.group(1).split()
        i, j = ports.index(a), ports.index(b)
        ports[i], ports[j] = b, a
        return f".subckt {cell} {' '.join(ports)}"
    return re.sub(rf"(?im)^\.subckt {cell} (.*)$", swap, text, count=1)


def _batch(extracted: Path, cell: str, refs: dict[str, Path], work: Path) -> dict[str, dict]:
    """lvs.verdict of every reference against one extracted netlist, in one netgen process."""
    setup = lvs.setup_file(work)
    out = {name: work / f"case{k}.out" for k, name in enumerate(refs)}
    lines = [f'lvs "{extracted} {cell}" "{ref} {cell}" {setup} {out[name]} -json' for name, ref in refs.items()]
    (work / "batch.tcl").write_text("\n".join(lines + ["quit"]) + "\n")
    run(["netgen", "-batch", "source", "batch.tcl"], work, work / "batch.log")
    return {name: lvs.verdict(out[name], cell, extracted, ref) for name, ref in refs.items()}


def _extracted(name: str, work: Path) -> Path:
    lab = load_lab(name)
    return extract.extract_lvs(layout.build(lab, work / f"{name}.gds"), name, work / "extract")


@pytest.mark.parametrize("name", lab_names())
def test_lvs_catches_a_size_just_past_tolerance(name, tmp_path):
    lab = load_lab(name)
    tol = lvs.kit_tolerance()
    extracted = _extracted(name, tmp_path)
    text = lab.cdl.read_text()
    refs, expect, device = {}, {}, {}
    for dev in schematic.devices(lab.cdl):
        for key in ("w", "l"):
            step = tol[key] / 10
            for sign, factor in (("past", 1 + tol[key] + step), ("inside", 1 + tol[key] - step)):
                case = f"{dev.name} {key.upper()} x {factor:g}"
                refs[case] = tmp_path / f"case{len(refs)}.spice"
                refs[case].write_text(_scaled(text, dev.name, key, factor))
                expect[case], device[case] = sign == "inside", dev.name
    got = _batch(extracted, name, refs, tmp_path / "netgen")
    missed = [c for c in refs if got[c]["match"] != expect[c]]
    unnamed = [c for c in refs if not expect[c] and not got[c]["match"]
               and not re.search(rf"\b1 device with W or L beyond the kit's tolerance, e\.g\. {device[c]}\b",
                                 got[c]["summary"])]
    assert len(refs) == 4 * schematic.transistor_count(lab.cdl)
    assert not unnamed, {c: got[c]["summary"] for c in unnamed[:3]}
    known = KNOWN_MISSES.get(name, {})
    assert not [c for c in missed if c not in known], f"LVS lets by in {name}: " + ", ".join(missed)
    assert not [c for c in known if c not in missed], f"listed misses LVS now catches in {name}: {sorted(known)}"
    if missed:     # only listed misses are left: the unmet list prints them
        pytest.xfail(f"listed misses LVS lets by in {name}: " + "; ".join(f"{c} ({known[c]})" for c in missed))


@pytest.mark.parametrize("name", lab_names())
def test_lvs_catches_swapped_ports(name, tmp_path):
    lab = load_lab(name)
    extracted = _extracted(name, tmp_path)
    text = lab.cdl.read_text()
    pairs = ([tuple(lab.inputs[:2])] if len(lab.inputs) > 1 else []) + [(lab.inputs[0], lab.outputs[0]),
                                                                        (lab.inputs[0], "VPWR")]
    for a, b in pairs:
        ref = tmp_path / f"swap_{a}_{b}.spice"
        ref.write_text(_swapped(text, name, a, b))
        result = lvs.lvs(extracted, name, ref, tmp_path / f"lvs_{a}_{b}", lab.pins)
        assert not result["match"] and f"{a} and {b} swapped" in result["summary"], result
    assert lvs.lvs(extracted, name, lab.cdl, tmp_path / "lvs_ok", lab.pins)["match"]


def test_summary_counts_the_transistors_that_differ(tmp_path):
    """One, then three transistors past the tolerance: the summary counts them and names one."""
    name = "ec_maj3_dom_2"
    lab = load_lab(name)
    extracted = _extracted(name, tmp_path)
    text = lab.cdl.read_text()
    one = tmp_path / "one.spice"
    one.write_text(_scaled(text, "MP3", "w", 1.05))
    three = tmp_path / "three.spice"
    three.write_text(_scaled(_scaled(_scaled(text, "MP3", "w", 1.05), "MN7", "w", 1.05), "MN1", "l", 1.05))
    got = _batch(extracted, name, {"one": one, "three": three}, tmp_path / "netgen")
    assert "1 device with W or L" in got["one"]["summary"] and "MP3" in got["one"]["summary"]
    assert "3 devices with W or L" in got["three"]["summary"]


def test_tolerance_is_read_from_the_kit_setup(tmp_path, monkeypatch):
    """The kit's setup gives W and L 1 %; a setup without the transistors' tolerance, or with two
    different ones, is an error, not a default."""
    import ecdora.lvs as mod
    assert lvs.kit_tolerance() == {"w": 0.01, "l": 0.01}
    kit = mod.kit_file("netgen_setup")
    text = kit.read_text()
    mos = text.index("(MOS) transistors")
    for bad in (text[:mos] + re.sub(r"(?m)^.*\btolerance\b.*$", "", text[mos:]),
                text[:mos] + text[mos:].replace("tolerance {w 0.01} {l 0.01}", "tolerance {w 0.02} {l 0.01}", 1)):
        copy = tmp_path / "setup.tcl"
        copy.write_text(bad)
        monkeypatch.setattr(mod, "kit_file", lambda key, c=copy: c if key == "netgen_setup" else kit)
        with pytest.raises(EcdoraError, match="tolerance"):
            lvs.kit_tolerance()


def test_a_batch_that_does_not_run_fails(tmp_path):
    """A reference netgen cannot read leaves no report: an error, never a match."""
    extracted = _extracted("ec_xor2_gdi_1", tmp_path)
    bad = tmp_path / "bad.spice"
    bad.write_text("* no subcircuit here\n")
    with pytest.raises(EcdoraError, match="no netgen report"):
        _batch(extracted, "ec_xor2_gdi_1", {"bad": bad}, tmp_path / "netgen")


@pytest.mark.parametrize("name", lab_names())
def test_views_follow_the_pin_order(name, tmp_path):
    """The lab's pins (lab.toml) are one order: the CDL's .subckt line, the extracted netlist as
    LVS reads it, and the signal pins of the LEF and of every Liberty file follow it."""
    from ecdora import views
    lab = load_lab(name)
    signals = [p for p in lab.pins if p not in ("VGND", "VNB", "VPB", "VPWR")]
    assert schematic.subckt_ports(lab.cdl, name) == lab.pins
    read = lvs._ordered(_extracted(name, tmp_path), name, lab.pins, tmp_path / "ordered.spice")
    assert schematic.subckt_ports(read, name) == lab.pins
    lef = re.findall(r"^\s*PIN (\S+)", views.lef_path(lab).read_text(), re.M)
    assert [p for p in lef if p in signals] == signals
    for lib in views.lib_paths(lab).values():
        pins = re.findall(r'^\s*pin \("(\S+)"\)', lib.read_text(), re.M)
        assert [p for p in pins if p in signals] == signals, lib.name


def test_port_problem_names_what_differs(tmp_path):
    """The reference's ports against the lab's: in order passes; a port missing, one extra, three
    moved, or no .subckt of the cell at all is named, never a match."""
    pins = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"]
    def ref(ports, cell="c"):
        path = tmp_path / "r.spice"
        path.write_text(f".subckt {cell} {' '.join(ports)}\nX1 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends\n")
        return path
    assert lvs.port_problem(ref(pins), "c", pins) == ""
    assert "not the lab's pins" in lvs.port_problem(ref(pins[1:]), "c", pins)
    assert "not the lab's pins" in lvs.port_problem(ref(pins + ["Y"]), "c", pins)
    assert "3 ports moved" in lvs.port_problem(ref(["B", "X", "VGND", "VNB", "VPB", "VPWR", "A"]), "c", pins)
    with pytest.raises(EcdoraError, match="no subcircuit c in"):
        lvs.port_problem(ref(pins, cell="d"), "c", pins)


def test_size_pairing_takes_the_nearest_in_either_order(tmp_path):
    """Reference W 1.009 and 1.02 against layout W 1.0 and 1.019: the nearest pairing leaves no
    difference (1.009 with 1.0, 1.02 with 1.019), whichever order either netlist lists them in;
    pairing 1.009 with the farther 1.019 would leave 1.02 against 1.0, 2 % off. Layout 1.0 and 1.0
    leave the reference's 1.02 named, in either order."""
    def net(path, sizes):
        cards = "".join(f"X{k} Y A VGND VNB sky130_fd_pr__nfet_01v8 w={w} l=0.15\n" for k, w in sizes)
        path.write_text(f".subckt c A Y VGND VNB\n{cards}.ends\n")
        return path
    for ref_order in ([("M1", 1.009), ("M2", 1.02)], [("M2", 1.02), ("M1", 1.009)]):
        for lay_order in ([("0", 1.0), ("1", 1.019)], [("1", 1.019), ("0", 1.0)]):
            ref, lay = net(tmp_path / "r.spice", ref_order), net(tmp_path / "l.spice", lay_order)
            assert lvs.size_differences(lay, ref, "c") == []
        lay = net(tmp_path / "l.spice", [("0", 1.0), ("1", 1.0)])
        diff = lvs.size_differences(lay, net(tmp_path / "r.spice", ref_order), "c")
        assert len(diff) == 1 and diff[0].startswith("M2 (W 1.02"), diff
