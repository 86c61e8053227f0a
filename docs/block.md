# The routed block (`make block`)

`src/ecdora/block.py` places and routes the signed-off labs with OpenROAD-flow-scripts
(`$FLOW_HOME`, platform `sky130hd`) beside the kit's cells: a 4-bit ripple adder per full-adder
style and every other lab cell that has views. The netlist is made from lab data; the flow reads
our LEF and Liberty.

Sign-off of the block, into `build/block/` and `build/block/report.json`:
- the router's DRC, then Magic DRC on the merged GDS (our cells' GDS with the kit's);
- netgen LVS of the Magic extraction against the powered netlist, with the kit's setup as it is
  (parallel transistors merged: the kit's CDL writes a cell's fingers as one device with `m=`);
  our cells' transistors are compared one by one in their own sign-off;
- OpenSTA at tt and ss; the block passes only with setup and hold slack of at least 0 at both
  corners;
- a picture of the block.

The block clock is 10 ns (`block.PERIOD_NS`, long enough for a 4-bit GDI-MUX ripple at ss). The
data ports change and are sampled on the clock's falling (precharge) edge, so domino inputs settle
during precharge. The block fails unless every lab is placed in it. ORFS's own `make lvs` does not
run as installed; LVS runs with Magic and netgen.
