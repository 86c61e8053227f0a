* ec_or8_dfd_1 for LibreCell lclayout, made from ec_or8_dfd_1.cdl by ecdora.schematic.lclayout_netlist
.subckt ec_or8_dfd_1 CLK A B C D E F G H VGND VPWR X
MP1 DYN CLK VPWR VPWR PMOS W=0.58u L=0.15u
MP2 DYN X KM VPWR PMOS W=0.42u L=0.15u
MP4 KM FOOT VPWR VPWR PMOS W=0.42u L=0.15u
MN1 DYN A FOOT VGND NMOS W=0.42u L=0.15u
MN2 DYN B FOOT VGND NMOS W=0.42u L=0.15u
MN3 DYN C FOOT VGND NMOS W=0.42u L=0.15u
MN4 DYN D FOOT VGND NMOS W=0.42u L=0.15u
MN5 DYN E FOOT VGND NMOS W=0.42u L=0.15u
MN6 DYN F FOOT VGND NMOS W=0.42u L=0.15u
MN7 DYN G FOOT VGND NMOS W=0.42u L=0.15u
MN8 DYN H FOOT VGND NMOS W=0.42u L=0.15u
MN9 FOOT FOOT VGND VGND NMOS W=0.42u L=0.5u
MN10a DYN FOOT NF VGND NMOS W=0.73u L=0.15u
MN10b DYN FOOT NF VGND NMOS W=0.73u L=0.15u
MN10c DYN FOOT NF VGND NMOS W=0.73u L=0.15u
MN10d DYN FOOT NF VGND NMOS W=0.73u L=0.15u
MN11 NF CLK VGND VGND NMOS W=0.42u L=0.15u
MP3a X DYN VPWR VPWR PMOS W=0.58u L=0.15u
MP3b X DYN VPWR VPWR PMOS W=0.955u L=0.15u
MP3c X DYN VPWR VPWR PMOS W=0.955u L=0.15u
MP3d X DYN VPWR VPWR PMOS W=0.955u L=0.15u
MN12 X DYN VGND VGND NMOS W=0.42u L=0.15u
MN13 FOOT X NF VGND NMOS W=0.42u L=0.15u
.ends
