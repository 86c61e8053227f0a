# LibreCell lclayout

LibreCell `lclayout` 0.0.18 is tried first on every lab: `make lclayout CELL=<cell>` (`ecdora
lclayout <cell>...`, `src/ecdora/lclayout_run.py`) runs it on `labs/<cell>/<cell>.lclayout.sp` with our
technology file `tech/lclayout_sky130.py`, into `build/<cell>/lclayout/` (its log `lclayout.log` and
the GDS it writes), signs off that GDS and records the run in `labs/<cell>/lclayout.json`.

## Install

lclayout runs from its own venv, `build/lcvenv`, with the packages of `pyproject.toml`'s optional
group `lclayout` (`lclayout==0.0.18`, `klayout<0.29`: it crashes in its notch filling with KLayout
0.30, and 0.28.17 is the release below 0.29 that installs here) and their dependencies from PyPI.
`make test` and `make lclayout` make it first (the rule for `build/lcvenv/.installed`, which runs
`ecdora lclayout --install`), so a fresh clone gets it; without it `ecdora lclayout` says so in one
line and exits 2.

## The run and its record

The GDS lclayout writes is signed off as far as a cell alone goes: DRC with Magic and the kit's
KLayout deck between taps and in the abutment array, licon.15, and LVS against the lab's CDL (the
steps of `make check` in [signoff.md](signoff.md), without the abutment beside other cells and the
bench). `labs/<cell>/lclayout.json` holds:

| key | what |
|---|---|
| `cell`, `lclayout`, `klayout` | the cell and the versions installed in `build/lcvenv` |
| `inputs`, `inputs_sha256` | sha256 of the netlist, the technology file and `lclayout_run.py`, and of the three together |
| `command` | the command as run from the repository's folder |
| `exit_code` | lclayout's exit status; `null` when the time cap stopped it |
| `seconds`, `time_cap_s` | how long it ran, and the cap of `tech/template.toml` `[lclayout]` |
| `gds` | whether it wrote `<cell>.gds` |
| `finding` | one line read from lclayout's log: what it placed, how routing ended, its own LVS, where it stopped, then the sign-off |
| `signoff` | DRC per arrangement (Magic and KLayout counts, rules), licon.15, the LVS result; `null` without a GDS |
| `signed_off` | a GDS that passes all of that |
| `date`, `commit` | the day and the commit of the run (`+changes` when an input differed from that commit) |

`ecdora lclayout` exits 0 when every GDS signs off, 1 when lclayout ran but gave no GDS that signs
off (the finding is printed), and 2 when lclayout is not installed or the time cap stopped it. The
cap (1800 s) only makes that run an error: the record says where lclayout was when it was stopped,
never that it failed.

`lclayout_run.record_problem(lab)` is `''` while the record's `inputs_sha256` is
`lclayout_run.inputs_digest(lab)` now, and otherwise names what changed ("no lclayout run recorded",
or "recorded at <commit> for other inputs (netlist changed): run make lclayout CELL=<cell>").
`lab.toml` `[lclayout]` keeps only `shipped`, the layout the lab ships: `layout.py` wherever lclayout
gave no GDS that signs off.

## The technology file

`tech/lclayout_sky130.py` reads the template numbers and layers from `tech/template.toml`. It maps
lclayout's metal1 / via1 / metal2 to li1 / mcon / met1 with a gate pitch of 0.69 um. Its writer adds
what lclayout does not draw: met1 rails and mcons, nsdm/psdm, hvtp, npc, `areaid.standardc`, the
body pins VPB/VNB (label and pin shape, as `src/ecdora/layout.py` draws them), and it rounds the
width up to whole sites. lclayout routes with li1 rails as wide as the met1 rails (they hold the
supplies' routing nodes); the writer cuts them to the 0.17 um strip of the hd cells, keeping each
wire that runs into a rail, since a wider li1 rail comes within li.3 of the tap cell's li1.

Two workarounds are in the file: KLayout 0.28 drops labels in boolean operations, so the diffusion
nets are labelled again before lclayout's own LVS; and lclayout's min-area step does not solve, so
the writer grows li1 and met1 pads for li.5, li.6 and met1.6 itself, checking spacing first.

`tests/test_lclayout.py::test_tech_file_on_inverter` runs lclayout with the file on
`tests/cases/inv_lclayout.sp` (made from `inv_lclayout.cdl` by `schematic.lclayout_netlist`) in every
test run: its GDS signs off (DRC 0 between taps and in the array, LVS match), and two damaged copies
of the file (li1 rails as wide as met1, body labels without pin shapes) fail at li.3 and at LVS. The
finding of each run is stated in `tests/cases/inv_lclayout_expected.toml`; a change fails the test.
