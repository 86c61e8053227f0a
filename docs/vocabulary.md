# The drawing vocabulary and the layout regression

`src/ecdora/layout.py` draws template cells. Its numbers are `tech/template.toml`: the row plan
([layout]: strips, poly-contact rows L/M/H, met1 tracks N1, T1–T3, P1) and [rules], the sky130 rules
under the kit's own names (`poly.2`, `licon.11`, `li.3`, `met1.6`, ...). A generator names no
distance of its own: each one it places by is a rule or one of these, derived in `layout.Rules`:

| distance | from the rules | value |
|---|---|---|
| `contact`: gate centre to a diffusion contact's centre | poly.1a / 2 + licon.11 + licon.1 / 2 | 0.215 |
| `diff_end`: contact centre to the end of its strip | licon.1 / 2 + licon.5c | 0.145 |
| `series`: two gates with no contact between | poly.1a + poly.2 | 0.36 |
| `pad`: a poly pad around a poly licon | licon.1 + 2 licon.8, licon.1 + 2 licon.8a | 0.27 x 0.33 |
| `pad_pitch`: pads side by side on rows nearer than a pad plus poly.2 | pad width + poly.2 | 0.48 |
| `pad_gate`: a pad to the next gate line | pad / 2 + poly.2 + poly.1a / 2 | 0.42 |
| `li_pass`: a gate's li1 pad to an li1 column passing it | li.1 + li.3 | 0.34 |
| `strip_gap`: last contact of a strip to the first of the next | 2 diff_end + difftap.3 | 0.56 |
| `licon_pitch`: licons stacked across a wide device | licon.1 + licon.2 | 0.34 |

`tests/test_vocabulary.py` checks the values, and that `contact`, `series` and `pad_pitch` move with
licon.11 and poly.2.

## Words of the vocabulary

- `parse_chain("VGND [A] n1 [B] X")`: a diffusion chain as the labs' docstrings write it: contacts
  at both ends, a gate in brackets between, two gates side by side for a series stack.
- `fingers(k, "A", "VGND", "Y")`: k parallel devices of one gate, their contacts alternating
  (`VGND [A] Y [A] VGND ...`); `output_stage(k, "A", "Y", "VGND")`: an inverter of k fingers
  ending with its output contact (`VGND [A] Y`, `Y [A] VGND [A] Y`, ...): a drive strength is an
  argument.
- `Cell.chain(kind, spec, x0, w, pads, tracks)`: one strip's chain (`chain("n", "VGND [A] n1 [B] X",
  x0)`), its gates split gates reaching the strip's own poly-contact row; it returns the x of
  every gate and contact it placed.
- `Cell.pair(nspec, pspec, x0, pads, tracks, w, hop=...)`: an nfet chain and a pfet chain on one
  set of gate columns, each distance the least the rules allow given which gates carry a poly pad
  on which row, which contacts are columns (the same net on both strips, joined on li1), which
  nets ride a met1 track, and which nfet net hops over the VGND contacts between its contacts.
  It returns the x of every gate and contact it placed (`Chain`), from which the generator places
  the rest.
- `Cell.fit(right)`: the fewest whole sites for a drawing ending at `right` (a generator whose
  width follows its drive draws first, then fits, then draws what reaches the right edge).
- A strip grown out of the plan's implant band (the SUM inverter's nfets, W 0.73) gets the nsdm
  Magic would draw around it from a `.mag` (nsd.5a, 0.125 um), and `fit` keeps that bump the
  [edges] window (0.38 um) from the right edge: beside a kit tap, whose n-tap implant starts above
  the band at the shared edge, a bump closer than that breaks the spacing rule (found grading
  `ec_fa_mirror_1` handed in as `.mag`, which cost the SUM inverter's strip one site).
- `Cell.pad_pin(net, xs, row)`: a pin made of the li1 pad of one of the net's poly contacts,
  widened along its row to the nearest site centre li.3 from every other li1 shape allows.
- `Cell.mark(name, box)`: names a box of the drawing (a keeper's channel, a footer contact) for the
  tests that damage a copy; nothing is drawn.

The labs drawn before the vocabulary keep their own `layout.py` over the older primitives
(`strip`, `gate`, `sd`, `poly_contact`, ...); they name the rules and the distances above where
they place by them, and write out the coordinates that are their own choices. `make status`
counts them (`vocabulary.labs`) until each is drawn by a family generator. The mirror adder is the first
family (`families/ec_fa_mirror/`: drives 1, 2 and 4).

## The layout regression

`make test` first runs `ecdora hashes`: every lab's generator draws its layout and the geometry's
digest (`layout.geometry_digest`: every shape and label, in nm, in no particular order) is compared
with `labs/<cell>/layout.sha256`. A change to the vocabulary or the template names at once each lab
it moved, before any sign-off runs. The digest is written only by `make hashes WRITE=1 CELL=<cell>`,
and only from a current signed-off report of the same geometry (`build/<cell>/report.json`, which
keeps `geometry_sha256`): a lab that moved is signed off again before its digest changes.
