* Inverter: the input of tests/test_lclayout.py (tech/lclayout_sky130.py); inv_lclayout.sp is made from it
.subckt inv_lclayout A VGND VNB VPB VPWR Y
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.52 nf=1 m=1
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.84 nf=1 m=1
.ends
