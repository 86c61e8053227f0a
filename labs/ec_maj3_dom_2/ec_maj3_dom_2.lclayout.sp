* ec_maj3_dom_2 for LibreCell lclayout, made from ec_maj3_dom_2.cdl by ecdora.schematic.lclayout_netlist
.subckt ec_maj3_dom_2 CLK A B CIN VGND VPWR X
MP1 DYN CLK VPWR VPWR PMOS W=0.58u L=0.15u
MP2 DYN X VPWR VPWR PMOS W=0.42u L=0.15u
MN1 DYN A NAB VGND NMOS W=0.42u L=0.15u
MN2 NAB B FOOT VGND NMOS W=0.42u L=0.15u
MN3 DYN CIN NC VGND NMOS W=0.42u L=0.15u
MN4 NC A FOOT VGND NMOS W=0.42u L=0.15u
MN5 NC B FOOT VGND NMOS W=0.42u L=0.15u
MN6 FOOT CLK VGND VGND NMOS W=0.42u L=0.15u
MP3 X DYN VPWR VPWR PMOS W=1u L=0.15u
MP4 X DYN VPWR VPWR PMOS W=1u L=0.15u
MN7 X DYN VGND VGND NMOS W=0.73u L=0.15u
MN8 X DYN VGND VGND NMOS W=0.73u L=0.15u
.ends
