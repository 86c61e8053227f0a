"""The lab's schematic: xschem netlisting, the committed CDL and the netlist LibreCell lclayout reads."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from .config import ROOT, EcdoraError, Lab, kit_file, template
from .tools import run

# xschem batch netlisting; lvs_netlist gives a top-level .subckt with the kit's lvs_format lines.
# undo in memory: several xschem runs started at once otherwise share its undo files on disk and
# some exit 1 with no netlist
XSCHEM_OPTS = ["-n", "-s", "-q", "-x", "--tcl", "set lvs_netlist 1; set undo_type memory"]


@dataclass(frozen=True)
class Device:
    name: str
    type: str      # model name, e.g. sky130_fd_pr__nfet_01v8
    w: float       # um
    l: float       # um
    d: str
    g: str
    s: str
    b: str

    @property
    def is_nfet(self) -> bool:
        """Any kit nfet flavour (nfet_01v8, nfet_01v8_lvt, ...)."""
        return self.type.split("__")[-1].startswith("nfet")


def _shown(path: Path) -> Path:
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def xschem_command(lab: Lab, outdir: Path) -> list[str]:
    """The xschem command line that writes <outdir>/<cell>.cdl from the lab schematic."""
    return ["xschem", *XSCHEM_OPTS, "--rcfile", str(kit_file("xschemrc")),
            "-o", str(outdir), "-N", lab.cdl.name, str(lab.schematic)]


def netlist(lab: Lab, workdir: Path) -> Path:
    """Netlist the schematic into workdir; the sch_path header is made repo-relative."""
    workdir.mkdir(parents=True, exist_ok=True)
    out = workdir / lab.cdl.name
    out.unlink(missing_ok=True)
    # xschem makes ~/.xschem on its first run; runs that start together in an empty HOME race to
    # make it and some exit 1 with no netlist
    (Path.home() / ".xschem").mkdir(parents=True, exist_ok=True)
    run(xschem_command(lab, workdir), workdir, workdir / "xschem.log")
    if not out.is_file():
        raise EcdoraError(f"xschem wrote no netlist {out}, see {workdir / 'xschem.log'}")
    header = f"** sch_path: {_shown(lab.schematic)}"
    out.write_text(re.sub(r"^\*\* sch_path: .*$", header, out.read_text(), flags=re.M))
    return out


def _body(text: str) -> list[str]:
    """Netlist lines without '**' header comments and blank lines."""
    return [ln.rstrip() for ln in text.splitlines() if ln.strip() and not ln.startswith("**")]


def device_problems(lab: Lab) -> list[str]:
    """Devices of the lab's CDL that the template does not give every lab: allowed only where the
    template lists the kit device in [devices] by_request and the lab's lab.toml names each such
    device with its reason, alone or in a group: [devices.<kit device>] "MN1 MN2" = "reason"."""
    kit = template()["devices"]
    everyone = {kit["nfet"], kit["pfet"]}
    on_request = {kit[k] for k in kit["by_request"]}
    stated = lab.data.get("devices", {})
    problems = [f"lab.toml [devices] names {d}, which the template does not offer (by_request: "
                f"{', '.join(sorted(on_request))})" for d in stated if d not in on_request]
    cdl = devices(lab.cdl)
    named: dict[str, set[str]] = {}
    for kind, reasons in stated.items():
        if not isinstance(reasons, dict):
            problems.append(f"lab.toml [devices] {kind}: name its devices, each with a reason "
                            f"([devices.{kind}] \"MN1 MN2\" = \"reason\")")
            continue
        ours = {d.name for d in cdl if d.type == kind}
        for group, reason in reasons.items():
            names = group.replace(",", " ").split()
            if not str(reason).strip():
                continue
            named.setdefault(kind, set()).update(names)
            stray = [n for n in names if n not in ours]
            if stray:
                problems.append(f"lab.toml [devices.{kind}] names {', '.join(stray)}, not a {kind} of the CDL")
    unstated: dict[str, list[str]] = {}
    for d in cdl:
        if d.type not in everyone and d.name not in named.get(d.type, set()):
            unstated.setdefault(d.type, []).append(d.name)
    for kind, names in unstated.items():
        problems.append(f"{', '.join(names)} {'is a' if len(names) == 1 else 'are'} {kind}: the template "
                        f"gives every lab only {' and '.join(sorted(everyone))}; name {'it' if len(names) == 1 else 'each'} "
                        f"in lab.toml [devices.{kind}] with the reason")
    return problems


def check_cdl(lab: Lab, workdir: Path) -> None:
    """Raise if the committed CDL is not what xschem makes of the schematic now, or uses a device
    the template does not give the lab (device_problems)."""
    problems = device_problems(lab)
    if problems:
        raise EcdoraError(f"{lab.name}: " + "; ".join(problems))
    fresh = netlist(lab, workdir)
    if not lab.cdl.is_file():
        raise EcdoraError(f"{_shown(lab.cdl)} is missing: copy it from {fresh}")
    if _body(lab.cdl.read_text()) != _body(fresh.read_text()):
        raise EcdoraError(f"{_shown(lab.cdl)} differs from the schematic's netlist {fresh}")


def subckt_ports(netlist: Path | str, subckt: str) -> list[str]:
    """Port names of a .subckt in a SPICE or CDL file, in order (continuation lines joined)."""
    text = Path(netlist).read_text().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == subckt:
            return [w for w in words[2:] if "=" not in w]
    raise EcdoraError(f"no subcircuit {subckt} in {netlist}")


def _si(value: str) -> float:
    """A SPICE number in um ('0.42', '0.42u')."""
    v = value.lower().rstrip("u")
    return float(v)


def devices(cdl: Path | str) -> list[Device]:
    """Each X/M device line of a CDL, in file order (names without the X prefix)."""
    text = Path(cdl).read_text() if isinstance(cdl, Path) else cdl
    found = []
    for line in text.splitlines():
        f = line.split()
        if not f or f[0][0].upper() not in "XM":
            continue
        params = dict(p.split("=", 1) for p in f[6:] if "=" in p)
        name = f[0][1:] if f[0][0] in "Xx" else f[0]
        found.append(Device(name, f[5], _si(params["W"]), _si(params["L"]), *f[1:5]))
    return found


def transistor_count(cdl: Path | str) -> int:
    return len(devices(cdl))


def device_table(cdl: Path | str) -> list[tuple[str, str, float, float]]:
    """(name, type, W, L) of each device, for READMEs."""
    return [(d.name, d.type, d.w, d.l) for d in devices(cdl)]


def lclayout_netlist(cdl: Path | str, cell: str) -> str:
    """The CDL as lclayout 0.0.18 reads it: M cards with NMOS/PMOS models and SI sizes.

    lclayout takes the channel type from the model's first letter, knows the supplies VPWR/VGND,
    and would treat VNB/VPB as signal pins to route, so bodies go to VGND/VPWR and the ports
    are the signals plus the two supplies.
    """
    text = Path(cdl).read_text() if isinstance(cdl, Path) else cdl
    ports = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, flags=re.M | re.I).group(1).split()
    ports = [p for p in ports if p not in ("VNB", "VPB")]
    lines = [f"* {cell} for LibreCell lclayout, made from {cell}.cdl by ecdora.schematic.lclayout_netlist",
             f".subckt {cell} {' '.join(ports)}"]
    for d in devices(text):
        model, bulk = ("NMOS", "VGND") if d.is_nfet else ("PMOS", "VPWR")
        lines.append(f"{d.name} {d.d} {d.g} {d.s} {bulk} {model} W={d.w:g}u L={d.l:g}u")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
