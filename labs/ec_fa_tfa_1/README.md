# ec_fa_tfa_1 — transmission-function full adder (TFA) with output inverters

**Function.** One-bit full adder: SUM = A ⊕ B ⊕ CIN, COUT = AB + CIN(A + B). The truth table is the
usual one (Table 1 of *High speed and low power GDI based full adder*); `lab.toml [logic]` and
`ec_fa_tfa_1.v` state the same function, and the bench checks all eight input vectors against the
Verilog model.

**Schematic source.** Section II of the low-power GDI XOR/XNOR full adder paper (Proceedings of the
2006 IJME-INTERTECH Conference; its text carries no title line) describes the TFA of Zhuang and Wu:
the 20-transistor transmission-gate adder cut down to 16 transistors by transmission-function
theory. It also says that TGA and TFA cells cannot be cascaded unless the outputs are buffered.
Section 1 of *Design of two Low-Power full adder cells using GDI structure and hybrid CMOS logic
style* and the "Previous work" section of *High speed and low power GDI based full adder* ("CMOS
full adder using 16 transistors": "16 transistors … XOR and XNOR circuits as well as transmission
gate") describe the same family. The figures did not survive in the text, so the circuit here was
worked out from the description and the truth table:

| stage | devices | function |
|---|---|---|
| A inverter | MP1 MN1 | AN = ¬A |
| XOR (4T) | MP2/MN2 transmission gate passes B while A = 0; MP3 (gate B, source A) and MN3 (gate B, source AN) give ¬B while A = 1 | H = A ⊕ B |
| H inverter | MP4 MN4 | HN = ¬H |
| SB network (4T) | MP5/MN5 TG passes CIN while H = 1; MP6 (gate CIN, source HN) and MN6 (gate CIN, source H) give ¬CIN while H = 0 | SB = ¬(H ⊕ CIN) = ¬SUM |
| carry mux (2 TGs) | MP7/MN7 pass SUM while H = 1; MP8/MN8 pass AN while H = 0 | CB = H ? ¬CIN : ¬A = ¬COUT |
| output inverters | MP9 MN9, MP10 MN10 | SUM = ¬SB, COUT = ¬CB |

Because the output inverters invert, the two networks must produce SB and CB. For SB that only
swaps the roles of H and HN. In the carry mux, the H = 1 branch needs ¬CIN, and the 16 devices
have no CIN inverter. When H = 1, SUM equals ¬CIN, so the mux takes SUM instead. That keeps the
count at 16, but COUT then waits for SUM: B → H → SB → SUM → CB → COUT is the slowest arc.
Every pass device carries a level that a transmission gate drives at the same time, so no node
stays at a threshold-degraded level. The bench measures full-swing outputs (below).

**What SKY130 changes.** Every nfet body goes to VNB/VGND and every pfet body to VPB/VPWR (bulk
CMOS). That includes the pass devices and the pair in the XOR whose sources are A and AN, where
the paper's process leaves the body choice open. The pfets are `pfet_01v8_hvt`, as in the hd
library. There are no depletion or special devices.

**Transistor count: 20** = 16 (TFA) + 4 (the two output inverters). SKY130 forces no extra
devices.

| devices | type | W (µm) | L (µm) |
|---|---|---|---|
| MN1 … MN10 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| MP1 … MP10 | sky130_fd_pr__pfet_01v8_hvt | 0.58 | 0.15 |

Every device has the template's strip width (nfet 0.42, pfet 0.58).

**Template numbers used** (tech/template.toml): row height 2.72 µm, site 0.46 µm; nfet strip
y 0.235–0.655; pfet strip y 1.905–2.485; poly-contact rows L/M/H at 0.93/1.255/1.58; met1 tracks
N1 0.51, T1 0.93, T2 1.255, T3 1.58, P1 2.085. Column spacings (layout.py):

- contact to gate: 0.215, or 0.34 where an li1 column passes a pad;
- gate to rail contact: 0.23 (pad on row L or H) or 0.24 (pad on row M);
- diffusion break: 0.52, contact to contact (the strip ends 0.125 beyond a contact, licon 0.085 +
  diff enclosure 0.04);
- a T2 landing is 0.43 from the nearest T1 or T3 landing;
- the gate where H and HN swap rows is 0.82 from the next gate.

**Layout path.**
- *lclayout first.* Its run on `ec_fa_tfa_1.lclayout.sp` (`make lclayout CELL=ec_fa_tfa_1`) is
  recorded in [lclayout.json](lclayout.json), with what it placed, where it stopped and whether
  its GDS signs off.
- *Layout.* `layout.py` places three diffusion chains, every coordinate written out:
  - K1: XOR, A inverter and H inverter. The nfet strip is continuous; the pfet strip breaks
    between A and AN.
  - K2: the SB network.
  - K3: carry mux, SUM inverter and COUT inverter.

  Every contact that joins an nfet to a pfet is an li1 column, kept 0.34 from its neighbours'
  pads, so columns and pads can reach any track. Track use:
  - T1 carries H, T3 carries HN, and T2 carries SB.
  - T3 also carries A in K1.
  - N1 carries AN and CB.
  - P1 carries B, CIN and CB.

  Where the gates take H and HN on opposite rows, the first mux gate swaps them: its nfet pad
  stays on the gate with li1 up to T3, and its pfet pad sits 0.34 to the right with li1 down to
  T1. T1 and T3 therefore run straight through. The module docstring lists each chain and track.

  Shapes not in the shared primitives were drawn in layout.py: pads stretched to N1/P1, the
  row-swap pads, a poly fill that removes the notch between a gate and its offset pad (poly.2),
  and the N1–P1 met1 riser.

  *Pin access.* The pins are li1, so a router must drop an mcon and a met1 pad on each. SUM
  was unreachable at first (OpenROAD DRT-0073, "No access point"): N1 and P1 (CB), T2 (SB) and
  the T1/T3 landings at the last mux gate cover the SUM column, and the largest met1 gap over it
  was 0.28 µm. Between N1 and T2, met1 is free once it is 0.14 clear of the T1 landing. So a
  short li1 stub now runs right from the SUM column at y 0.75–0.92, under the SUM inverter gate
  and 0.17 below that gate's row-M pad. It carries an mcon and a 0.37 × 0.23 µm met1 pad
  (0.085 µm², m1.6), and the LEF lists that pad as a SUM port on met1. The width is unchanged.
  `block.pin_access` reports every signal pin (A, B, CIN, COUT, SUM) reachable.

**What limits the width.** The cell is 19 sites (8.74 µm); fa_1 is 16 sites (kit LEF). The
lab's `max_sites = 24` is not the binding limit. The first hand layout was 20 sites. It had
4 Magic LU.2/LU.3 errors in the checker's array arrangement (tap, inv, three cells, inv, tap):
the middle cell's diffusion was more than 15 µm from a tap. So 19 sites is the real ceiling,
and the layout was tightened to fit. What fills the 19 sites:
- ten gate columns;
- three diffusion breaks (0.52 each);
- the 0.34 spacing around the nine li1 columns;
- the 0.82 row-swap gate.

**Results** (`build/ec_fa_tfa_1/report.json`, cascaded bench, extracted RC, fa_1 measured on the
same bench):

| | ec_fa_tfa_1 | sky130_fd_sc_hd__fa_1 |
|---|---|---|
| DRC Magic / KLayout (both arrangements) | 0 / 0 | – |
| LVS | unique match | – |
| area | 23.77 µm² (19 sites) | 20.02 µm² (16 sites, LEF) |
| worst delay tt (1.80 V, 27 °C) | 699 ps (B→COUT) | 672 ps (CIN→SUM) |
| worst delay ss (1.60 V, 100 °C) | 1255 ps (B→COUT) | 1101 ps (CIN→SUM) |
| energy per vector tt / ss | 70.7 / 57.0 fJ | 62.0 / 48.4 fJ |
| VOH min tt / ss | 1.7999 / 1.5864 V | 1.8000 / 1.6000 V |
| VOL max tt / ss | 0.013 / 0.093 mV | 0.029 / 0.044 mV |

Every device is at minimum size. The COUT path through SUM makes B→COUT the worst arc. It is
faster than fa_1 on CIN→SUM: 307 ps against 672 ps at tt.
