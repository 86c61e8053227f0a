* ec_xor3_ddom_1 for LibreCell lclayout, made from ec_xor3_ddom_1.cdl by ecdora.schematic.lclayout_netlist
.subckt ec_xor3_ddom_1 CLK A AN B BN CIN CINN VGND VPWR X XN
MP1 DX CLK VPWR VPWR PMOS W=0.42u L=0.15u
MP2 DX X VPWR VPWR PMOS W=0.42u L=0.25u
MP3 X DX VPWR VPWR PMOS W=0.9u L=0.15u
MN13 X DX VGND VGND NMOS W=0.42u L=0.15u
MP4 DXN CLK VPWR VPWR PMOS W=0.42u L=0.15u
MP5 DXN XN VPWR VPWR PMOS W=0.42u L=0.25u
MP6 XN DXN VPWR VPWR PMOS W=0.9u L=0.15u
MN14 XN DXN VGND VGND NMOS W=0.42u L=0.15u
MP7 NS0 CLK VPWR VPWR PMOS W=0.42u L=0.15u
MP8 NS1 CLK VPWR VPWR PMOS W=0.42u L=0.15u
MN9 DX A NS0 VGND NMOS W=0.65u L=0.15u
MN10 DX AN NS1 VGND NMOS W=0.65u L=0.15u
MN11 DXN A NS1 VGND NMOS W=0.65u L=0.15u
MN12 DXN AN NS0 VGND NMOS W=0.65u L=0.15u
MN5 NS1 B NC0 VGND NMOS W=0.65u L=0.15u
MN6 NS1 BN NC1 VGND NMOS W=0.65u L=0.15u
MN7 NS0 B NC1 VGND NMOS W=0.65u L=0.15u
MN8 NS0 BN NC0 VGND NMOS W=0.65u L=0.15u
MN1 NC1 CIN F1 VGND NMOS W=0.65u L=0.15u
MN4 NC0 CINN F2 VGND NMOS W=0.65u L=0.15u
MN2 F1 CLK VGND VGND NMOS W=0.65u L=0.15u
MN3 F2 CLK VGND VGND NMOS W=0.65u L=0.15u
.ends
