* ec_or8_dom_1 for LibreCell lclayout, made from ec_or8_dom_1.cdl by ecdora.schematic.lclayout_netlist
.subckt ec_or8_dom_1 CLK A B C D E F G H VGND VPWR X
MP1 DYN CLK VPWR VPWR PMOS W=0.58u L=0.15u
MP2 DYN X VPWR VPWR PMOS W=0.58u L=0.15u
MN1 DYN A FOOT VGND NMOS W=0.42u L=0.15u
MN2 DYN B FOOT VGND NMOS W=0.42u L=0.15u
MN3 DYN C FOOT VGND NMOS W=0.42u L=0.15u
MN4 DYN D FOOT VGND NMOS W=0.42u L=0.15u
MN5 DYN E FOOT VGND NMOS W=0.42u L=0.15u
MN6 DYN F FOOT VGND NMOS W=0.42u L=0.15u
MN7 DYN G FOOT VGND NMOS W=0.42u L=0.15u
MN8 DYN H FOOT VGND NMOS W=0.42u L=0.15u
MN9 FOOT CLK VGND VGND NMOS W=0.42u L=0.15u
MP3 X DYN VPWR VPWR PMOS W=0.58u L=0.15u
MN10 X DYN VGND VGND NMOS W=0.42u L=0.15u
.ends
