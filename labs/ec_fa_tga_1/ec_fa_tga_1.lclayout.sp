* ec_fa_tga_1 for LibreCell lclayout, made from ec_fa_tga_1.cdl by ecdora.schematic.lclayout_netlist
.subckt ec_fa_tga_1 A B CIN VGND VPWR COUT SUM
MP1 AN A VPWR VPWR PMOS W=0.58u L=0.15u
MN1 AN A VGND VGND NMOS W=0.42u L=0.15u
MP2 BN B VPWR VPWR PMOS W=0.58u L=0.15u
MN2 BN B VGND VGND NMOS W=0.42u L=0.15u
MP3 CN CIN VPWR VPWR PMOS W=0.58u L=0.15u
MN3 CN CIN VGND VGND NMOS W=0.42u L=0.15u
MP4 H B A VPWR PMOS W=0.58u L=0.15u
MN4 H BN A VGND NMOS W=0.42u L=0.15u
MP5 H BN AN VPWR PMOS W=0.58u L=0.15u
MN5 H B AN VGND NMOS W=0.42u L=0.15u
MP6 HN H VPWR VPWR PMOS W=0.58u L=0.15u
MN6 HN H VGND VGND NMOS W=0.42u L=0.15u
MP7 SB HN CIN VPWR PMOS W=0.58u L=0.15u
MN7 SB H CIN VGND NMOS W=0.42u L=0.15u
MP8 SB H CN VPWR PMOS W=0.58u L=0.15u
MN8 SB HN CN VGND NMOS W=0.42u L=0.15u
MP9 COB HN CN VPWR PMOS W=0.58u L=0.15u
MN9 COB H CN VGND NMOS W=0.42u L=0.15u
MP10 COB H AN VPWR PMOS W=0.58u L=0.15u
MN10 COB HN AN VGND NMOS W=0.42u L=0.15u
MP11 COUT COB VPWR VPWR PMOS W=0.58u L=0.15u
MN11 COUT COB VGND VGND NMOS W=0.42u L=0.15u
MP12 SUM SB VPWR VPWR PMOS W=0.58u L=0.15u
MN12 SUM SB VGND VGND NMOS W=0.42u L=0.15u
.ends
