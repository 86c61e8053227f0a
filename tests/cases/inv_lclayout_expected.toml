# What `lclayout` 0.0.18 with tech/lclayout_sky130.py makes of tests/cases/inv_lclayout.sp, and of
# the two damaged copies of the technology file in tests/test_lclayout.py: the finding of each run
# (lclayout's log, then the DRC and LVS of its GDS) and whether that GDS signs off.

[committed]
finding = "placed 1 column, routed in 1 iteration, its own LVS passed; GDS written; DRC (Magic/KLayout) taps 0/0, array 0/0, licon.15 0; LVS match"
signed_off = true

[wide_li1_rails]   # li1 rails as wide as the met1 rails: li.3 against the taps' li1
finding = "placed 1 column, routed in 1 iteration, its own LVS passed; GDS written; DRC (Magic/KLayout) taps 12/4, array 0/0, licon.15 0; LVS match"
signed_off = false

[no_body_pins]     # no pin shapes on the body labels: VNB and VPB are not pins of the layout
finding = "placed 1 column, routed in 1 iteration, its own LVS passed; GDS written; DRC (Magic/KLayout) taps 0/0, array 0/0, licon.15 0; LVS pins: layout A VGND (no matching pin) (no matching pin) VPWR Y / reference A VGND VNB VPB VPWR Y"
signed_off = false
