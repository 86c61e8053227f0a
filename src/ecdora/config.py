"""Template numbers, kit paths and lab descriptions, read from tech/template.toml and lab.toml."""
from __future__ import annotations

import os
import shutil
import tomllib
from dataclasses import dataclass
from functools import cache
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LABS = ROOT / "labs"
BUILD = ROOT / "build"
TEMPLATE_FILE = ROOT / "tech" / "template.toml"


class EcdoraError(Exception):
    """A user-facing error: printed as one line, exit status non-zero."""


@cache
def template() -> dict:
    """The template and technology numbers (tech/template.toml)."""
    with open(TEMPLATE_FILE, "rb") as f:
        return tomllib.load(f)


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise EcdoraError("PDK_ROOT is not set: point it at the folder that holds sky130A")
    path = Path(root)
    if not (path / "sky130A").is_dir():
        raise EcdoraError(f"PDK_ROOT={root} has no sky130A folder")
    return path


def flow_home() -> Path:
    """OpenROAD-flow-scripts' flow folder ($FLOW_HOME, with its Makefile)."""
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise EcdoraError("FLOW_HOME is not set: point it at OpenROAD-flow-scripts' flow folder")
    if not (Path(home) / "Makefile").is_file():
        raise EcdoraError(f"FLOW_HOME={home} has no Makefile")
    return Path(home)


def kit_file(key: str) -> Path:
    """A kit file named in [kit] of the template, resolved under $PDK_ROOT; it must exist."""
    path = pdk_root() / template()["kit"][key]
    if not path.exists():
        raise EcdoraError(f"kit file missing: {path}")
    return path


def cores() -> int:
    """CPUs this process may run on (its affinity, which a container or taskset may narrow;
    os.cpu_count() counts the whole machine)."""
    return len(os.sched_getaffinity(0))


def require_tool(name: str) -> str:
    exe = shutil.which(name)
    if exe is None:
        raise EcdoraError(f"tool '{name}' is not on PATH")
    return exe


@dataclass(frozen=True)
class Lab:
    """One lab folder, described by its lab.toml."""

    name: str
    folder: Path
    data: dict

    @property
    def pins(self) -> list[str]:
        """Subcircuit port order, as the kit orders its cells."""
        return self.data["cell"]["pins"]

    @property
    def inputs(self) -> list[str]:
        return self.data["cell"]["inputs"]

    @property
    def outputs(self) -> list[str]:
        return self.data["cell"]["outputs"]

    @property
    def clock(self) -> str | None:
        """The clock pin of a clocked lab ([clock] pin = "CLK" in lab.toml), else None."""
        clock = self.data.get("clock")
        if clock is None:
            return None
        if clock.get("pin") not in self.inputs:
            raise EcdoraError(f"lab {self.name}: [clock] pin must be one of the inputs {self.inputs}")
        return clock["pin"]

    @property
    def data_inputs(self) -> list[str]:
        """The inputs without the clock pin (all inputs for a combinational lab)."""
        return [p for p in self.inputs if p != self.clock]

    @property
    def swing(self) -> tuple[float, float]:
        """(lowest high, highest low) output level as fractions of VDD that the bench accepts:
        the lab's [swing] if it states one (reduced-swing cells), else the template's."""
        s = {**template()["bench"]["swing"], **self.data.get("swing", {})}
        return s["high"], s["low"]

    @property
    def schematic(self) -> Path:
        return self.folder / f"{self.name}.sch"

    @property
    def cdl(self) -> Path:
        return self.folder / f"{self.name}.cdl"

    @property
    def build(self) -> Path:
        return BUILD / self.name


def shown(path: Path) -> Path:
    """A path as the user should read it: relative to the repository when inside it."""
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def lab_names(labs_dir: Path = LABS) -> list[str]:
    return sorted(p.parent.name for p in Path(labs_dir).glob("*/lab.toml"))


def read_lab(folder: Path) -> Lab:
    """A lab from its lab.toml alone (a missing schematic is then the finding, not an error)."""
    with open(Path(folder) / "lab.toml", "rb") as f:
        return Lab(Path(folder).name, Path(folder), tomllib.load(f))


def layer(key: str) -> tuple[int, int]:
    """(layer, datatype) of a template layer."""
    lay, datatype = template()["layers"][key]
    return lay, datatype


def load_lab(name: str) -> Lab:
    folder = LABS / name
    toml = folder / "lab.toml"
    if not toml.is_file():
        known = ", ".join(lab_names()) or "none"
        raise EcdoraError(f"unknown cell '{name}': no labs/{name}/lab.toml (labs: {known})")
    with open(toml, "rb") as f:
        data = tomllib.load(f)
    lab = Lab(name, folder, data)
    if not lab.schematic.is_file():
        raise EcdoraError(f"lab {name} has no schematic: {shown(lab.schematic)} is missing")
    return lab
