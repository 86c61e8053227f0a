* ec_xor2_gdi_1 for LibreCell lclayout, made from ec_xor2_gdi_1.cdl by ecdora.schematic.lclayout_netlist
.subckt ec_xor2_gdi_1 A B VGND VPWR X
MP1 AN A VPWR VPWR PMOS W=0.58u L=0.15u
MN1 AN A VGND VGND NMOS W=0.42u L=0.15u
MP2 XO B A VPWR PMOS W=0.58u L=0.15u
MN2 XO B AN VGND NMOS W=0.42u L=0.15u
MP3 XN B AN VPWR PMOS W=0.58u L=0.15u
MN3 XN B A VGND NMOS W=0.42u L=0.15u
MP4 XN XO VPWR VPWR PMOS W=0.58u L=0.15u
MN4 XN XO VGND VGND NMOS W=0.42u L=0.15u
MP5 X XN VPWR VPWR PMOS W=0.58u L=0.15u
MN5 X XN VGND VGND NMOS W=0.42u L=0.15u
.ends
