"""The template's edge rules ([edges]): each setback covers the farthest any kit cell draws past (or
short of) its cell edge, measured from the kit GDS; a kit shape planted 1 nm past what a setback
covers fails that rule alone, one planted at the limit passes. edges.check finds our shape one grid
step inside a setback and passes it at the setback."""
from __future__ import annotations

from pathlib import Path

import gdstk
import pytest

from ecdora import edges
from ecdora.config import kit_file, template

RULES = [(edge, name) for edge in edges.EDGES for name in edges.rules(edge)]
GRID = 0.005
HEIGHT = template()["row"]["height_um"]


def test_every_setback_covers_the_kit():
    """No rule is short of what the kit asks, and the npc setback is set by the kit's farthest
    npc (sky130_fd_sc_hd__o32ai_2 reaches past its right edge), not by npc.2 alone."""
    assert edges.margin_problems() == []
    npc = next(m for m in edges.margins() if m["rule"] == "npc.2")
    assert "o32ai_2" in npc["because"] and npc["required"] > template()["edges"]["side"]["npc.2"]["spacing"]


def _plant(edge: str, past: float, x0: float, y0: float, x1: float, y1: float):
    """A rectangle reaching past the edge (side, top, bottom) of the frame x0, y0, x1, y1 by past
    (negative: short of it), away from the rails and the other edges."""
    if edge == "side":
        return (x1 - 0.3, y0 + 1.0), (x1 + past, y0 + 1.3)
    if edge == "top":
        return (x0 + 0.2, y1 - 0.5), (x0 + 0.7, y1 + past)
    return (x0 + 0.2, y0 - past), (x0 + 0.7, y0 + 0.6)


def _kit_with(tmp_path: Path, edge: str, name: str, past: float) -> Path:
    """The kit GDS with sky130_fd_sc_hd__inv_1 drawing one more shape for rule name of edge."""
    rule = edges.rules(edge)[name]
    lib = gdstk.read_gds(str(kit_file("gds")), unit=1e-6)
    cell = next(c for c in lib.cells if c.name == "sky130_fd_sc_hd__inv_1")
    x0, y0, width, rows = edges.frame(cell)
    lay, dt = template()["layers"][rule["against"][0]]
    a, b = _plant(edge, past, x0, y0, x0 + width, y0 + rows * HEIGHT)
    cell.add(gdstk.rectangle(a, b, layer=lay, datatype=dt))
    out = tmp_path / f"{edge}_{name}_{past:+.4f}.gds"
    lib.write_gds(str(out))
    return out


@pytest.mark.parametrize("edge,name", RULES)
def test_kit_overhang_past_the_margin_fails_that_rule_alone(edge, name, tmp_path):
    """A kit shape reaching 1 nm past what the setback covers (setback - spacing past the edge)
    makes that rule, and no other, short of the kit; at the setback's limit none is."""
    rule = edges.rules(edge)[name]
    limit = rule["setback"] - rule["spacing"]
    assert edges.margin_problems(_kit_with(tmp_path, edge, name, limit)) == []
    problems = edges.margin_problems(_kit_with(tmp_path, edge, name, limit + 0.001))
    assert len(problems) == 1 and problems[0].startswith(f"{edge} {name}:"), problems


def _cell_with(tmp_path: Path, layer: str, a, b) -> Path:
    """A one-row frame (areaid.standardc, 6 sites) drawing one rectangle of layer."""
    width = 6 * template()["row"]["site_um"]
    cell = gdstk.Cell("ec_edge_case")
    cell.add(gdstk.rectangle((0, 0), (width, HEIGHT), *template()["layers"]["areaid_sc"]))
    cell.add(gdstk.rectangle(a, b, *template()["layers"][layer]))
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell)
    out = tmp_path / f"{layer}_{a[0]:.3f}_{a[1]:.3f}_{b[0]:.3f}_{b[1]:.3f}.gds"
    lib.write_gds(str(out))
    return out


@pytest.mark.parametrize("edge,name", RULES)
def test_our_shape_one_step_inside_a_setback_is_found(edge, name, tmp_path):
    """Our shape at the setback passes edges.check; one grid step nearer the edge it is named, with
    its rule, on its own."""
    rule = edges.rules(edge)[name]
    width = 6 * template()["row"]["site_um"]
    for past, found in ((-rule["setback"], False), (-rule["setback"] + GRID, True)):
        a, b = _plant(edge, past, 0.0, 0.0, width, HEIGHT)
        problems = edges.check(_cell_with(tmp_path, rule["layer"], a, b), "ec_edge_case")
        assert (len(problems) == 1 and name in problems[0]) if found else problems == [], (past, problems)


@pytest.mark.parametrize("edge", ["top", "bottom"])
def test_a_band_across_the_width_may_reach_the_rail_a_piece_may_not(edge, tmp_path):
    """A vt implant reaching the top or bottom edge across the whole width is a band, which that
    edge's rule passes (a side rule may still name it: lvtn keeps its side setback); the same
    reaching the edge over part of the width is named."""
    width = 6 * template()["row"]["site_um"]
    for name, rule in edges.rules(edge).items():
        y = HEIGHT if edge == "top" else 0.0
        band = ((0.0, min(y, HEIGHT - 0.5)), (width, max(y, 0.5)))
        problems = edges.check(_cell_with(tmp_path, rule["layer"], *band), "ec_edge_case")
        assert not any(name in p and f"the {edge} edge" in p for p in problems), problems
        piece = ((0.5, band[0][1]), (width - 0.5, band[1][1]))
        problems = edges.check(_cell_with(tmp_path, rule["layer"], *piece), "ec_edge_case")
        assert len(problems) == 1 and name in problems[0], problems
