"""The project's own words: every tracked text file cites a paper by its title and section, speaks
of the specification, names no process or kit but SKY130, and holds no path of this machine.

The patterns are written with character classes and the planted lines are joined from pieces, so
that this file passes its own scan without being left out of it.
"""
from __future__ import annotations

import re
import subprocess

import pytest

from ecdora.config import ROOT

_I = re.IGNORECASE
KINDS = {
    "paper cited by file name or number": [
        re.compile(r"\b[0-9]{3}_[0-9a-f]{16}\b"),                          # a paper's old file name
        re.compile(r"\b00[0-9]_"),                                          # its prefix alone
        re.compile(r"\b(reference|ref\.|paper|seed)s?\s+\(?00[0-9]\b", _I),  # the word, then a number
        re.compile(r"[(\[]00[0-9][:\]]"),                                   # a number in brackets
        re.compile(r"\bits\s+\[[0-9]+\]"),                                  # a paper's own reference number
        re.compile(r"shared/r[e]ferences|\b[a-z0-9]+(-[a-z0-9]+){2,}\.txt\b"),  # a paper's path or file
    ],
    "words of the specification": [
        re.compile(r"\b(b[r]ief|l[e]ads?|h[e]lpers?|r[e]view(s|ed|ers?)?)\b", _I),
    ],
    "process or kit other than SKY130": [
        re.compile(r"\b(sky130[B]|g[f]180\w*|global[f]oundries|t[s]mc|u[m]c|s[m]ic|a[s]ap7|i[h]p|sg13[g]2"
                   r"|free[p]dk\w*|nan[g]ate|g[p]dk\w*|b?p[t]m)\b", _I),
        re.compile(r"\b(350|250|180|90|65|45|40|32|28|22|16|14)\s?nm\b", _I),   # a node (SKY130 is 130)
        re.compile(r"\b\d+(\.\d+)?\s?(nm|um|µm|microns?)[ -](cmos|technolog(y|ies)|process|node)\b", _I),
        re.compile(r"\b(cmos|technolog(y|ies)|process|node)\s+(of\s+)?\d+(\.\d+)?\s?(nm|um|µm)\b", _I),
        re.compile(r"\b0\.\d+\s?(um|µm),\s*\d+(\.\d+)?\s?V\b", _I),            # "<node>, <supply> V"
    ],
    "path of this machine": [
        re.compile(r"(?<![$\w{}.~/])/(w[o]rk|t[m]p|o[p]t|r[o]ot|h[o]me|f[a]rm|m[n]t|s[c]ratch|s[r]v)/"),
    ],
}

# one planted line per pattern, each of which the scan must catch
PLANTED = [
    ("paper cited by file name or number", "Table 4 of " + "0" + "00_b58e40885b9a0854.txt"),
    ("paper cited by file name or number", "as " + "0" + "00_… cites"),
    ("paper cited by file name or number", "Refer" + "ence 0" + "04, section II"),
    ("paper cited by file name or number", "the hybrid adder (" + "0" + "00: Fig. 1)"),
    ("paper cited by file name or number", "a domino paper, its " + "[30]"),
    ("paper cited by file name or number", "see ../shared/" + "references/gdi-full-" + "adder.txt"),
    ("paper cited by file name or number", "the text of " + "gdi-xor-" + "xnor-full" + "-adder.txt"),
    ("words of the specification", "the " + "bri" + "ef's 8T"),
    ("words of the specification", "a decision for the " + "le" + "ad"),
    ("words of the specification", "as the " + "re" + "view found"),
    ("process or kit other than SKY130", "beside " + "ts" + "mc's library"),
    ("process or kit other than SKY130", "Table 5 (" + "9" + "0 nm)"),
    ("process or kit other than SKY130", "a 0.18 um" + " CMOS process"),
    ("process or kit other than SKY130", "in a tech" + "nology of 4" + "5 nm"),
    ("process or kit other than SKY130", "Table 4: 0." + "13 um, 1.2 V, 100 MHz"),
    ("path of this machine", 'PDK_ROOT="${PDK_ROOT:-' + "/o" + 'pt/pdk}"'),
]


def findings(text: str) -> list[tuple[int, str, str]]:
    """(line number, kind, line) of every line of text that one of KINDS matches."""
    return [(no, kind, line.strip()) for no, line in enumerate(text.splitlines(), 1)
            for kind, patterns in KINDS.items() if any(p.search(line) for p in patterns)]


def tracked_text_files() -> list[str]:
    out = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    names = [n for n in out.decode().split("\0") if n]
    assert names, "git ls-files lists no file"
    return [n for n in names if b"\0" not in (ROOT / n).read_bytes()[:8192]]


def test_tracked_files_are_clean():
    """No tracked text file cites a paper by file name or number, uses the words the specification
    replaces, names another process or kit, or holds a path of this machine."""
    bad = [f"{name}:{no}: {kind}: {line[:120]}" for name in tracked_text_files()
           for no, kind, line in findings((ROOT / name).read_text(errors="replace"))]
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("kind,line", PLANTED)
def test_planted_line_is_caught(kind, line):
    """Each kind of finding is caught on a planted line, and as that kind."""
    clean = "A clean line: section 3.1 of the GDI paper, 0.18 um inside the nwell, $PDK_ROOT/sky130A."
    assert findings(clean) == []
    assert [k for _, k, _ in findings(f"{clean}\n{line}\n")] == [kind]


def test_every_pattern_has_a_planted_line():
    """No pattern goes untested: each catches at least one planted line."""
    for kind, patterns in KINDS.items():
        for pattern in patterns:
            assert any(pattern.search(line) for k, line in PLANTED if k == kind), (kind, pattern.pattern)


def test_readme_is_a_guide():
    """The README is a user's guide of at most 150 lines with the sections course staff look for;
    each method has its page under docs/."""
    text = (ROOT / "README.md").read_text()
    assert len(text.splitlines()) <= 150
    for section in ("## Set-up: two commands", "## Grade a submission", "## Hand out a stub", "## Add a lab",
                    "## Labs", "## How each method works"):
        assert section in text, section
    for page in re.findall(r"\]\((docs/[\w.]+)\)", text):
        assert (ROOT / page).is_file(), page
