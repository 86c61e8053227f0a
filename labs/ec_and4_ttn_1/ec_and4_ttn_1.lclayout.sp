* ec_and4_ttn_1 for LibreCell lclayout, made from ec_and4_ttn_1.cdl by ecdora.schematic.lclayout_netlist
.subckt ec_and4_ttn_1 CLK A B C D VGND VPWR X
MP1 DYN CLK VPWR VPWR PMOS W=0.42u L=0.15u
MP2 DYN X VPWR VPWR PMOS W=0.42u L=0.25u
MP3 X DYN VPWR VPWR PMOS W=0.58u L=0.15u
MN7 X DYN VGND VGND NMOS W=0.42u L=0.15u
MN1 DYN A N1 VGND NMOS W=0.64u L=0.15u
MN2 N1 B N2 VGND NMOS W=0.64u L=0.15u
MN3 N2 C N3 VGND NMOS W=0.64u L=0.15u
MN4 N3 D F VGND NMOS W=0.64u L=0.15u
MN5 F CLK VGND VGND NMOS W=0.64u L=0.15u
MN6 VPWR DYN N1 VGND NMOS W=0.42u L=0.15u
.ends
