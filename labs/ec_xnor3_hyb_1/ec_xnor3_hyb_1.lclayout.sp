* ec_xnor3_hyb_1 for LibreCell lclayout, made from ec_xnor3_hyb_1.cdl by ecdora.schematic.lclayout_netlist
.subckt ec_xnor3_hyb_1 A B C VGND VPWR X
MP1 AN A VPWR VPWR PMOS W=0.58u L=0.15u
MN1 AN A VGND VGND NMOS W=0.42u L=0.15u
MP2 XO B A VPWR PMOS W=0.58u L=0.15u
MN2 XO B AN VGND NMOS W=0.42u L=0.15u
MP3 XN B AN VPWR PMOS W=0.58u L=0.15u
MN3 XN B A VGND NMOS W=0.42u L=0.15u
MP4 XN XO VPWR VPWR PMOS W=0.58u L=0.15u
MN4 XN XO VGND VGND NMOS W=0.42u L=0.15u
MP5 P XN VPWR VPWR PMOS W=0.58u L=0.15u
MN5 P XN VGND VGND NMOS W=0.42u L=0.15u
MP6 CN C VPWR VPWR PMOS W=0.58u L=0.15u
MN6 CN C VGND VGND NMOS W=0.42u L=0.15u
MP7 Y C P VPWR PMOS W=0.58u L=0.15u
MN7 Y CN P VGND NMOS W=0.42u L=0.15u
MP8 Y CN XN VPWR PMOS W=0.58u L=0.15u
MN8 Y C XN VGND NMOS W=0.42u L=0.15u
MP9 X Y VPWR VPWR PMOS W=0.58u L=0.15u
MN9 X Y VGND VGND NMOS W=0.42u L=0.15u
.ends
