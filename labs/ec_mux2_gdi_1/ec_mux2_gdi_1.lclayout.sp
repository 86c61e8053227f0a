* ec_mux2_gdi_1 for LibreCell lclayout, made from ec_mux2_gdi_1.cdl by ecdora.schematic.lclayout_netlist
.subckt ec_mux2_gdi_1 A0 A1 S VGND VPWR X
MP1 A0B A0 VPWR VPWR PMOS W=0.58u L=0.15u
MN1 A0B A0 VGND VGND NMOS W=0.42u L=0.15u
MP2 A1B A1 VPWR VPWR PMOS W=0.58u L=0.15u
MN2 A1B A1 VGND VGND NMOS W=0.42u L=0.15u
MP3 M S A0 VPWR PMOS W=0.58u L=0.15u
MN3 M S A1 VGND NMOS W=0.42u L=0.15u
MP4 MB S A0B VPWR PMOS W=0.58u L=0.15u
MN4 MB S A1B VGND NMOS W=0.42u L=0.15u
MP5 MB M VPWR VPWR PMOS W=0.58u L=0.15u
MN5 MB M VGND VGND NMOS W=0.42u L=0.15u
MP6 X MB VPWR VPWR PMOS W=0.58u L=0.15u
MN6 X MB VGND VGND NMOS W=0.42u L=0.15u
.ends
