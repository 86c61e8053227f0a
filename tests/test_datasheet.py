"""Every lab's datasheet.md fits one printed page, the measure of goals.toml [cell_rows]
datasheet_page: the sum over its lines of max(1, ceil(length / columns)), at most lines. Its long
tables are in datasheet_tables.md beside it, and its links land on a heading there."""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

from ecdora import status, views
from ecdora.config import LABS, EcdoraError, lab_names, read_lab

LINK = re.compile(r"\]\(([^)#]+)(?:#([^)]+))?\)")


def _page() -> dict:
    return views.datasheet_page()


def _sheet(name: str) -> Path:
    return LABS / name / "datasheet.md"


def _longest() -> str:
    """The lab whose committed datasheet prints longest."""
    return max(lab_names(), key=lambda n: views.printed_lines(_sheet(n).read_text(), _page()["columns"]))


def _filled(text: str, printed: int) -> str:
    """text with short lines added until it prints exactly printed lines."""
    lines = text.splitlines()
    while views.printed_lines("\n".join(lines), _page()["columns"]) < printed:
        lines.append("filler")
    assert views.printed_lines("\n".join(lines), _page()["columns"]) == printed
    return "\n".join(lines) + "\n"


def _anchor(heading: str) -> str:
    """GitHub's anchor of a Markdown heading."""
    return re.sub(r"[^\w\- ]", "", heading.lstrip("#").strip().lower()).replace(" ", "-")


def link_problems(folder: Path) -> list[str]:
    """Links of a lab's datasheet.md and datasheet_tables.md to a file missing from the folder or to
    a heading the file does not have."""
    out = []
    for name in ("datasheet.md", views.TABLES):
        if not (folder / name).is_file():
            continue                                    # named by the link to it
        for target, anchor in LINK.findall((folder / name).read_text()):
            path = folder / target
            if not path.is_file():
                out.append(f"{name}: {target} is missing")
            elif anchor and anchor not in {_anchor(line) for line in path.read_text().splitlines()
                                           if line.startswith("#")}:
                out.append(f"{name}: {target} has no heading #{anchor}")
    return out


@pytest.mark.parametrize("name", lab_names())
def test_datasheet_fits_one_page(name):
    assert views.datasheet_page_problem(_sheet(name)) == ""


@pytest.mark.parametrize("name", lab_names())
def test_datasheet_links_land(name):
    """The page links its tables, and every link lands on a file and heading of the lab folder."""
    assert f"]({views.TABLES})" in _sheet(name).read_text()
    assert link_problems(LABS / name) == []


def test_renamed_heading_breaks_a_link(tmp_path):
    name = _longest()
    folder = tmp_path / name
    shutil.copytree(LABS / name, folder)
    tables = folder / views.TABLES
    tables.write_text(tables.read_text().replace("## Truth table", "## Truth"))
    assert link_problems(folder) == [f"datasheet.md: {views.TABLES} has no heading #truth-table"] * (
        _sheet(name).read_text().count(f"{views.TABLES}#truth-table)"))
    tables.unlink()
    assert f"datasheet.md: {views.TABLES} is missing" in link_problems(folder)


def test_printed_length_counts_wrapped_lines():
    columns = _page()["columns"]
    assert views.printed_lines("a" * columns, columns) == 1
    assert views.printed_lines("a" * (columns + 1), columns) == 2
    assert views.printed_lines("a" * (2 * columns + 1), columns) == 3
    assert views.printed_lines("a\n\nb\n", columns) == 3          # a blank line takes a line


def test_one_line_past_the_page_is_refused(tmp_path):
    """A copy of the longest datasheet filled to exactly the page passes; one line more, or one
    line one character past the width, is refused."""
    page, text = _page(), _sheet(_longest()).read_text()
    copy = tmp_path / "datasheet.md"
    copy.write_text(_filled(text, page["lines"]))
    assert views.datasheet_page_problem(copy) == ""
    copy.write_text(_filled(text, page["lines"] + 1))
    assert views.datasheet_page_problem(copy) == (
        f"datasheet.md prints {page['lines'] + 1} lines of {page['columns']} characters, "
        f"more than one page ({page['lines']})")
    at_limit = _filled(text, page["lines"] - 1)
    copy.write_text(at_limit + "x" * page["columns"] + "\n")
    assert views.datasheet_page_problem(copy) == ""
    copy.write_text(at_limit + "x" * (page["columns"] + 1) + "\n")
    assert f"prints {page['lines'] + 1} lines" in views.datasheet_page_problem(copy)
    assert views.datasheet_page_problem(tmp_path / "none.md") == "none.md is missing"


@pytest.fixture
def lab_copy(tmp_path, monkeypatch):
    """A copy of the longest lab, and views.datasheet giving its committed page (with added lines)
    and tables: write_datasheet then needs no sign-off report."""
    name = _longest()
    shutil.copytree(LABS / name, tmp_path / name)
    lab = read_lab(tmp_path / name)
    committed = {f: (lab.folder / f).read_text() for f in ("datasheet.md", views.TABLES)}
    lines = {"printed": None}

    def fake(lab_, report, lef=None, libs=None):
        page = committed["datasheet.md"]
        return {"datasheet.md": _filled(page, lines["printed"]) if lines["printed"] else page,
                views.TABLES: committed[views.TABLES]}
    monkeypatch.setattr(views, "datasheet", fake)
    return lab, committed, lines


def test_write_datasheet_refuses_a_long_sheet(lab_copy):
    lab, committed, lines = lab_copy
    page = _page()
    (lab.folder / "datasheet.md").unlink()
    (lab.folder / views.TABLES).unlink()
    lines["printed"] = page["lines"]
    assert views.write_datasheet(lab, {}, png=False) == lab.folder / "datasheet.md"
    assert views.printed_lines((lab.folder / "datasheet.md").read_text(), page["columns"]) == page["lines"]
    assert (lab.folder / views.TABLES).read_text() == committed[views.TABLES]
    (lab.folder / "datasheet.md").unlink()
    (lab.folder / views.TABLES).unlink()
    lines["printed"] = page["lines"] + 1
    with pytest.raises(EcdoraError, match=rf"^{lab.name}: datasheet.md prints {page['lines'] + 1} lines"):
        views.write_datasheet(lab, {}, png=False)
    assert not (lab.folder / "datasheet.md").exists() and not (lab.folder / views.TABLES).exists()


def test_page_is_read_from_the_goals(lab_copy, tmp_path, monkeypatch):
    """With a copied goals table one line shorter than the committed sheet, the committed sheet is
    refused by both the check and the writer, and left as it was."""
    lab, committed, _ = lab_copy
    printed = views.printed_lines(committed["datasheet.md"], _page()["columns"])
    goals = tmp_path / "goals.toml"
    text, n = re.subn(r"(?m)^(datasheet_page = \{ lines = )\d+", rf"\g<1>{printed - 1}",
                      status.GOALS_FILE.read_text())
    assert n == 1
    goals.write_text(text)
    assert views.datasheet_page_problem(lab.folder / "datasheet.md") == ""
    views.write_datasheet(lab, {}, png=False)
    monkeypatch.setattr(status, "GOALS_FILE", goals)
    assert views.datasheet_page()["lines"] == printed - 1
    assert f"prints {printed} lines" in views.datasheet_page_problem(lab.folder / "datasheet.md")
    with pytest.raises(EcdoraError, match=rf"^{lab.name}: datasheet.md prints {printed} lines"):
        views.write_datasheet(lab, {}, png=False)
    assert (lab.folder / "datasheet.md").read_text() == committed["datasheet.md"]
