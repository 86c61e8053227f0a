# Sign-off of one lab (`make check CELL=<cell>`)

`src/ecdora/` holds one module per step; a lab is data (`labs/<cell>/lab.toml`, on top of its
family's `families/<family>/family.toml` for a drive of a family) plus its sources.
`make check` writes everything into `build/<cell>/` and ends with `report.json` and a short table.

| step | module | what it checks |
|---|---|---|
| schematic | `schematic.py` | the committed CDL equals what `xschem -n -s -q -x` makes of the `.sch` now; only the template's devices, or those the lab's `[devices]` names with a reason |
| layout | `layout.py`, `hashes.py` | runs the lab's generator (its own `layout.py`, or its family's at the lab's drive) into `build/<cell>/<cell>.gds`; the report keeps the geometry's digest, the one `make hashes WRITE=1` commits as `labs/<cell>/layout.sha256` and `make test` compares with every lab's drawing before any sign-off |
| drc | `arrange.py`, `drc.py` | Magic `drc(full)` and the kit's KLayout deck (`feol`, `beol`, `offgrid` on) on the cell between two kit taps and in the abutment array; both must report 0; and licon.15 (npc around every poly licon), which neither tool checks (`drc.npc_licon`) ([abutment.md](abutment.md)) |
| abutment | `edges.py`, `arrange.py`, `drc.py` | the cell's edges against `tech/template.toml` [edges], whose setbacks cover the kit's own overhangs, then both tools on a floor of rows with the platform's taps: the cell beside one kit cell of every edge group and every other lab, upright and mirrored, and under and over them across both rails ([abutment.md](abutment.md)) |
| lvs | `extract.py`, `lvs.py` | the CDL's `.subckt` line must list the lab's pins in `lab.toml`'s order (netgen pairs pins by name, so two swapped ports would match); Magic extraction against the lab CDL in netgen with the kit's setup, each transistor then compared alone (the kit's setup adds the widths of parallel transistors, so one of two twins could be off by twice its 1 % tolerance): unique match, equal pins, no property errors; the summary counts the transistors whose W or L differ beyond the tolerance and names one |
| extract, bench | `extract.py`, `bench.py` | Magic extraction with R and C (extresist), then the cascaded ngspice bench at every sign-off corner ([bench.md](bench.md)) |
| report | `check.py` | `build/<cell>/report.json`; the lab's kit reference cell is extracted from `$PDK_ROOT` and benched the same way beside ours |

## Magic and KLayout
Magic runs with `$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc`. Every Magic script prints the
loaded technology name and the run fails unless it is `sky130A`: a wrong rc loads no technology
and would report 0 errors. Magic DRC runs on a flattened copy of each arrangement, because Magic
checks subcells out of context and does not list their errors at the top. Magic reads every
layout as a copy named `layout.gds` in its own working folder (`tools.magic_gds_read`): its RC
extraction of one GDS depends on the length of the file's path, so every run reads the same short
name.

The KLayout deck is the kit's own (`$PDK_ROOT/sky130A/libs.tech/klayout/drc/`), run with
`-rd feol=1 -rd beol=1 -rd offgrid=1`. No rule of either tool is switched off.

## Template
All numbers live in `tech/template.toml`: row 2.72 um, site 0.46 um (`unithd`), met1 rails 0.48 um
centred on y = 0 and y = 2.72, nwell from 1.305 um, `areaid.standardc` over the cell, signal pins
on li1 at site-centre x positions. The [layout] section is the vertical plan every generator
shares: nfet strip, pfet strip, three poly-contact rows (L, M, H) with met1 tracks on them, and a
met1 track over each strip.

A lab uses `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8_hvt`. A device of the template's
[devices] by_request (`nfet_01v8_lvt`) is allowed only where the lab's `lab.toml` names each such
device with its reason, alone or in a group (`[devices.sky130_fd_pr__nfet_01v8_lvt]`
`"MN1 MN2" = "reason"`); the schematic step refuses any other (`schematic.device_problems`).

## Models: only the devices used
Every ngspice deck loads a copy of the corner's section of `libs.tech/combined/sky130.lib.spice`
from `build/models/` (`tools.spice_models`) whose include files keep only the device subcircuits
the netlist names (with those they instantiate); every other line, parameter and nested include
of the kit stays as it is. `tests/test_models.py` compares an inverter chain at tt and ss against
the full library and shows that a device the netlist does not name is an ngspice error, not a
silent default.
