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

    @property
    def family(self) -> Path | None:
        """The family folder whose generator draws this lab at its drive (lab.toml [family]), or
        None for a lab with its own layout.py."""
        fam = self.data.get("family")
        return family_folder(self.folder, fam["name"]) if fam else None

    @property
    def drive(self) -> int:
        return int(self.data.get("family", {}).get("drive", 1))

    @property
    def generator(self) -> Path:
        """The layout generator: the family's layout.py, else the lab's own."""
        return (self.family or self.folder) / "layout.py"

    @property
    def sources(self) -> list[Path]:
        """The files that describe the lab beside its views: lab.toml, its generator and, for a
        family lab, the family's family.toml."""
        own = [self.folder / "lab.toml", self.generator]
        return own + ([self.family / "family.toml"] if self.family else [])


def shown(path: Path) -> Path:
    """A path as the user should read it: relative to the repository when inside it."""
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def lab_names(labs_dir: Path = LABS) -> list[str]:
    return sorted(p.parent.name for p in Path(labs_dir).glob("*/lab.toml"))


def family_folder(lab_folder: Path, name: str) -> Path:
    """families/<name> beside the labs folder that holds lab_folder."""
    return Path(lab_folder).parent.parent / "families" / str(name)


def _merged(base: dict, over: dict) -> dict:
    """base with over's tables merged in, table by table; over's values win."""
    out = dict(base)
    for k, v in over.items():
        out[k] = _merged(out[k], v) if isinstance(v, dict) and isinstance(out.get(k), dict) else v
    return out


def lab_data(folder: Path) -> dict:
    """A lab's lab.toml; a family lab's ([family] name) on top of the family's family.toml, whose
    [family] table (drives, generator notes) stays the family's."""
    with open(Path(folder) / "lab.toml", "rb") as f:
        data = tomllib.load(f)
    fam = data.get("family")
    if fam is None:
        return data
    toml = family_folder(folder, fam.get("name")) / "family.toml"
    if not toml.is_file():
        raise EcdoraError(f"lab {Path(folder).name}: [family] name names no family ({shown(toml)} is missing)")
    with open(toml, "rb") as f:
        shared = tomllib.load(f)
    drives = shared.get("family", {}).get("drives", [])
    if fam.get("drive") not in drives:
        raise EcdoraError(f"lab {Path(folder).name}: [family] drive {fam.get('drive')} is not one of {drives}")
    shared.pop("family", None)
    return _merged(shared, data)


def read_lab(folder: Path) -> Lab:
    """A lab from its lab.toml alone (a missing schematic is then the finding, not an error)."""
    return Lab(Path(folder).name, Path(folder), lab_data(folder))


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
    lab = Lab(name, folder, lab_data(folder))
    if not lab.schematic.is_file():
        raise EcdoraError(f"lab {name} has no schematic: {shown(lab.schematic)} is missing")
    return lab
