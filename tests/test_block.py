"""The routed block (issue 9): the netlist made from lab data, router access to our cells' pins,
and the whole flow end to end (ORFS place and route, router DRC, Magic DRC, LVS, STA at tt and ss).

The end-to-end test takes minutes (see README / the block report for measured times); it runs
on whatever labs are ready (LEF, both Liberty files, a passing check) and is skipped, naming the
reasons, while none is.
"""
from __future__ import annotations

import shutil
from pathlib import Path

import pytest

from ecdora import block, views
from ecdora.config import Lab, flow_home, lab_names, load_lab


def _lab(name: str, inputs: list[str], outputs: list[str], function: str, clock: str | None = None) -> Lab:
    pins = inputs + ["VGND", "VNB", "VPB", "VPWR"] + outputs
    data = {"cell": {"name": name, "function": function, "pins": pins, "inputs": inputs, "outputs": outputs}}
    if clock:
        data["clock"] = {"pin": clock, "period_ns": 12.5}
    return Lab(name, Path("/nonexistent") / name, data)


# -- the netlist -------------------------------------------------------------------------------
def test_plan_ripple_domino_and_singles():
    fa = _lab("ec_fa_x_1", ["A", "B", "CIN"], ["COUT", "SUM"], "full adder")
    dom = _lab("ec_maj3_x_1", ["CLK", "A", "B", "CIN"], ["X"], "majority", clock="CLK")
    xor = _lab("ec_xor2_x_1", ["A", "B"], ["X"], "xor2")
    d = block.plan([fa, dom, xor])
    by = {i.name: i for i in d.insts}
    # ripple: each COUT feeds the next CIN, cin in, co out
    assert [by[f"fa{i}_ec_fa_x_1"].pins["CIN"] for i in range(4)] == \
        ["cin", "c1_ec_fa_x_1", "c2_ec_fa_x_1", "c3_ec_fa_x_1"]
    assert by["fa3_ec_fa_x_1"].pins["COUT"] == "co_ec_fa_x_1"
    # domino chain: X feeds the next CIN, every stage on the block clock
    assert [by[f"dom{i}_ec_maj3_x_1"].pins["CIN"] for i in range(4)] == \
        ["cin", "c1_ec_maj3_x_1", "c2_ec_maj3_x_1", "c3_ec_maj3_x_1"]
    assert {by[f"dom{i}_ec_maj3_x_1"].pins["CLK"] for i in range(4)} == {"clk"}
    assert d.clock == "clk" and d.period_ns == 12.5 and "clk" in d.inputs
    # other cells once, inputs from block inputs, outputs to block outputs
    assert set(by["u_ec_xor2_x_1"].pins.values()) <= set(d.inputs) | set(d.outputs)
    assert by["u_ec_xor2_x_1"].pins["X"] in d.outputs
    # every net is driven once and read, every output is a block output
    assert len(set(d.outputs)) == len(d.outputs) == 4 + 1 + 1 + 1
    text = block.verilog(d)
    assert text.count("ec_fa_x_1 fa") == 4 and text.count("ec_maj3_x_1 dom") == 4
    assert "create_clock -name clk -period 12.5 [get_ports clk]" in block.sdc(d)
    assert block.plan([fa, xor]).period_ns == block.PERIOD_NS


def test_plan_needs_a_lab():
    with pytest.raises(block.EcdoraError, match="no lab is ready"):
        block.plan([])


def test_verilog_to_spice_orders_pins_and_opens():
    v = """module top (VDD, VSS, a, y);
 inout VDD; inout VSS; input a; output y;
 wire n1;
 cellA \\u1[0]  (.VGND(VSS), .VPWR(VDD), .A(a), .X(n1));
 cellB u2 (.Y(y), .A(n1), .VPWR(VDD), .VGND(VSS), .Z());
endmodule
"""
    pins = {"cellA": ["A", "VGND", "VPWR", "X"], "cellB": ["A", "VGND", "VPWR", "Y", "Z"]}
    sp = block.verilog_to_spice(v, "top", pins).splitlines()
    assert sp[0] == ".subckt top VDD VSS a y"
    assert sp[1] == "Xu1[0] a VSS VDD n1 cellA"
    assert sp[2] == "Xu2 n1 VSS VDD y ecdora_open_1 cellB"
    # a pin left out of the instance is open too (CTS leaves a dummy clock load's output out)
    sp = block.verilog_to_spice(v, "top", {**pins, "cellA": ["A", "B", "VGND", "VPWR", "X"]}).splitlines()
    assert sp[1] == "Xu1[0] a ecdora_open_1 VSS VDD n1 cellA"
    assert sp[2] == "Xu2 n1 VSS VDD y ecdora_open_2 cellB"


# -- pin access --------------------------------------------------------------------------------
_LEF = """VERSION 5.8 ;
MACRO ec_probe_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.840 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.600 0.300 0.770 2.200 ;
    END
  END Y
  OBS
      LAYER met1 ;
{obs}
  END
END ec_probe_1
END LIBRARY
"""


def _probe_access(tmp_path, obs: str) -> dict[str, bool]:
    lef = tmp_path / "ec_probe_1.lef"
    lef.write_text(_LEF.format(obs=obs))
    return block.router_access(lef, "ec_probe_1", ["Y"], tmp_path / "pa")


def test_router_access_free_and_blocked(tmp_path):
    """OpenROAD's pin_access finds the li1 pin beside one met1 band, and none when met1 bands
    every 0.45 um cover the pin's whole height (no room for an mcon and its met1)."""
    assert _probe_access(tmp_path, "        RECT 0.000 0.440 1.840 0.580 ;") == {"Y": True}
    bands = "\n".join(f"        RECT 0.000 {y:.3f} 1.840 {y + 0.14:.3f} ;" for y in
                      [0.2 + 0.45 * k for k in range(6)])
    assert _probe_access(tmp_path, bands) == {"Y": False}


@pytest.mark.parametrize("cell", lab_names())
def test_lab_pins_reachable_by_router(cell, tmp_path):
    """OpenROAD's detailed router finds an access point on every signal pin of the lab's LEF, the
    cell placed as on both row orientations."""
    lab = load_lab(cell)
    access = block.router_access(views.lef_path(lab), lab.name, lab.inputs + lab.outputs, tmp_path)
    assert all(access.values()), f"{cell}: router cannot reach {[p for p, ok in access.items() if not ok]}"


# -- end to end --------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def flow(checked):
    for tool in ("openroad", "yosys", "sta", "magic", "netgen", "klayout", "make"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not on PATH")
    flow_home()
    for name in lab_names():       # the session's sign-off of each lab, which the block then reuses
        checked.submit(name)
    for name in lab_names():
        checked(name)
    labs, skipped = block.ready_labs()
    if skipped:
        pytest.fail("labs left out of the block: " + "; ".join(f"{k}: {v}" for k, v in skipped.items()))
    return block.run_block("all")


def test_block_every_lab_placed_and_routed(flow):
    s = flow["survival"]
    assert s["ok"], s
    assert s["ours"] == flow["instances"] > 0
    assert flow["skipped"] == {} and set(flow["cells"]) == set(lab_names()), flow["skipped"]


def test_block_router_drc_clean(flow):
    assert flow["router_drc"]["violations"] == 0, flow["router_drc"]


def test_block_magic_drc_clean(flow):
    assert flow["magic_drc"]["errors"] == 0, flow["magic_drc"]["items"][:10]


def test_block_lvs_unique_match(flow):
    assert flow["lvs"]["match"], flow["lvs"]["summary"]


def test_block_sta_reads_our_libs(flow):
    sta = flow["sta"]
    assert set(sta["corners"]) == {"tt", "ss"}
    for corner, r in sta["corners"].items():
        assert r["our_libs_ok"], (corner, r["our_libs"])
        assert r["setup_ns"] is not None and r["hold_ns"] is not None
        assert r["spef"]


def test_block_meets_timing(flow):
    """Setup and hold slack >= 0 at tt and ss, data ports on the precharge (falling) edge."""
    for corner, r in flow["sta"]["corners"].items():
        assert r["setup_ns"] >= 0 and r["hold_ns"] >= 0, (corner, r)
    assert "-clock_fall" in (block.BLOCK / f"{block.TOP}.sdc").read_text()


def test_block_picture_and_times(flow):
    assert (block.BLOCK / f"{block.TOP}.png").stat().st_size > 10_000
    assert flow["passed"]
    assert flow["times_s"]["total"] > 0


def test_negative_slack_fails_the_block():
    """meets_timing / passed refuse a block report with a negative hold slack at one corner."""
    corners = {"tt": {"setup_ns": 3.0, "hold_ns": 0.1}, "ss": {"setup_ns": 1.2, "hold_ns": -0.7}}
    report = {"router_drc": {"violations": 0}, "survival": {"ok": True}, "magic_drc": {"errors": 0},
              "lvs": {"match": True}, "sta": {"our_libs_ok": True, "corners": corners}, "skipped": {}}
    assert not block.meets_timing(report) and not block.passed(report)
    corners["ss"]["hold_ns"] = 0.2
    assert block.meets_timing(report) and block.passed(report)


def test_a_lab_left_out_fails_the_block():
    """passed refuses a clean block report that left a lab out (every lab must be placed)."""
    corners = {"tt": {"setup_ns": 3.0, "hold_ns": 0.1}, "ss": {"setup_ns": 1.2, "hold_ns": 0.2}}
    report = {"router_drc": {"violations": 0}, "survival": {"ok": True}, "magic_drc": {"errors": 0},
              "lvs": {"match": True}, "sta": {"our_libs_ok": True, "corners": corners}, "skipped": {}}
    assert block.passed(report)
    report["skipped"] = {"ec_mux2_gdi_1": "no labs/ec_mux2_gdi_1/ec_mux2_gdi_1.lef"}
    assert not block.passed(report)
