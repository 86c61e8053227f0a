# The cascaded bench and the domino tests

`src/ecdora/bench.py` writes and runs the bench on a lab's RC extraction; `src/ecdora/domino.py`
the clocked tests. Corners are in `tech/template.toml`: tt 27 C 1.80 V, ss 100 C 1.60 V.

## Combinational labs
Each input of the cell under test (DUT) is driven by a copy of the same cell, wired so that one
output follows one input (found from the Verilog model); each DUT output drives input A of two
more copies. The DUT has its own supply source: energy is what that source delivers over the run
divided by the number of input transitions. Eight Gray-order vectors cover every input
combination, one input toggling at a time, 4 ns each, and return to the start so that every input
both rises and falls. Each vector's settled outputs must equal the lab's Verilog model
(`labs/<cell>/<cell>.v`, run in Icarus): an output counts as 1 at or above 0.9 VDD and as 0 at or
below 0.1 VDD (a reduced-swing lab states its own levels in `lab.toml` [swing]). Delays are 50 %
to 50 % from the DUT input pin; the report keeps the worst per arc.

Where one static setting lets several outputs of a copy each follow an input (found from the
model, `bench.environment`), one copy drives several DUT inputs and each load copy takes several
outputs; every DUT input is still driven by a copy of the cell and every output still drives two
cell inputs.

## Clocked (domino) labs
A clocked lab runs each input code in two clock cycles (inputs settled before the clock, and
rising during evaluate), over every valid code by default. A lab with many inputs states
`[bench] vectors = "sensitizing"`: the valid codes with fewest and with most 1s, and for every
data input and output where some pair of valid codes differing in that input alone evaluates the
output both ways, such a pair (greedy: the pair deciding most pairs not yet covered per code it
adds), then, for an output still evaluating one way only, a code that evaluates it the other way.
Every code is still checked against the Verilog model, and the domino tests draw their evaluate and
charge-sharing patterns from the same set (`bench.bench_vectors`). `tests/test_domino.py` shows
that every one-term-dropped or stuck-input variant of the lab's `[logic]` that differs on any
valid code differs on the set too, and that a DUT missing one pull-down nfet fails the reduced
bench.

A lab with `[domino]` in `lab.toml` also runs five transient tests on its extraction, each with
the lab's own numbers:
- (a) keeper hold: the inputs at a stated low level through a long evaluate phase (ff, 125 C);
- (b) evaluate within a stated window (ss, -40 C);
- (c) a noise pulse on every data input (ff);
- (d) charge-sharing droop over pattern pairs;
- (e) release: each evaluating pattern applied in precharge and withdrawn a period/8 before the
  clock rises must not discharge the dynamic node (`tests/cases/release_faults.toml` keeps a
  fault that only this test catches, and `tests/test_domino.py` shows it failing).

Each test is its own ngspice run, as long as the test itself, two at a time, the one with most
time steps first.

## Step and tolerance
Maximum step 50 ps, reltol 1e-3, KLU. `bench.step_study()` runs the same bench at a fine fixed
step (1 ps, reltol 1e-4) to show what the step costs in delay and energy. tt and ss run in
parallel.
