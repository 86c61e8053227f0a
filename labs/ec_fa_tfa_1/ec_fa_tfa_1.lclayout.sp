* ec_fa_tfa_1 for LibreCell lclayout, made from ec_fa_tfa_1.cdl by ecdora.schematic.lclayout_netlist
.subckt ec_fa_tfa_1 A B CIN VGND VPWR COUT SUM
MP1 AN A VPWR VPWR PMOS W=0.58u L=0.15u
MN1 AN A VGND VGND NMOS W=0.42u L=0.15u
MP2 H A B VPWR PMOS W=0.58u L=0.15u
MN2 H AN B VGND NMOS W=0.42u L=0.15u
MP3 H B A VPWR PMOS W=0.58u L=0.15u
MN3 H B AN VGND NMOS W=0.42u L=0.15u
MP4 HN H VPWR VPWR PMOS W=0.58u L=0.15u
MN4 HN H VGND VGND NMOS W=0.42u L=0.15u
MP5 SB HN CIN VPWR PMOS W=0.58u L=0.15u
MN5 SB H CIN VGND NMOS W=0.42u L=0.15u
MP6 SB CIN HN VPWR PMOS W=0.58u L=0.15u
MN6 SB CIN H VGND NMOS W=0.42u L=0.15u
MP7 CB HN SUM VPWR PMOS W=0.58u L=0.15u
MN7 CB H SUM VGND NMOS W=0.42u L=0.15u
MP8 CB H AN VPWR PMOS W=0.58u L=0.15u
MN8 CB HN AN VGND NMOS W=0.42u L=0.15u
MP9 SUM SB VPWR VPWR PMOS W=0.58u L=0.15u
MN9 SUM SB VGND VGND NMOS W=0.42u L=0.15u
MP10 COUT CB VPWR VPWR PMOS W=0.58u L=0.15u
MN10 COUT CB VGND VGND NMOS W=0.42u L=0.15u
.ends
