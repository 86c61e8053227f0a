# LibreCell lclayout

LibreCell `lclayout` 0.0.18 is tried first on every lab (`make lclayout CELL=<cell>`,
`src/ecdora/lclayout_run.py`, output in `build/<cell>/lclayout/`). It runs from its own venv
(`build/lcvenv`, `pip install 'lclayout==0.0.18' 'klayout<0.29'`: it crashes in its notch filling
with KLayout 0.30, and 0.28.17 is the release below 0.29 that installs here) with our technology
file `tech/lclayout_sky130.py`, which reads the template numbers and layers from
`tech/template.toml`.

The technology file maps lclayout's metal1 / via1 / metal2 to li1 / mcon / met1 with a gate pitch of
0.69 um. Its writer adds what lclayout does not draw (met1 rails and mcons, nsdm/psdm, hvtp, npc,
`areaid.standardc`, well labels) and rounds the width up to whole sites. Two workarounds are in the
file: KLayout 0.28 drops labels in boolean operations, so the diffusion nets are labelled again
before lclayout's own LVS; and lclayout's min-area step does not solve, so the writer grows li1 and
met1 pads for li.5, li.6 and met1.6 itself, checking spacing first.

Each `lab.toml` keeps the result in `[lclayout]` (tried, result, shipped), and each lab README says
which path made its layout. Where lclayout gives no clean cell, the lab ships our own generator
(`labs/<cell>/layout.py`).
