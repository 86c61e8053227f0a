* ec_fa_mirror_4 for LibreCell lclayout, made from ec_fa_mirror_4.cdl by ecdora.schematic.lclayout_netlist
.subckt ec_fa_mirror_4 A B CIN VGND VPWR COUT SUM
MP1 COB A p1 VPWR PMOS W=0.58u L=0.15u
MP2 p1 B VPWR VPWR PMOS W=0.58u L=0.15u
MN1 COB A n1 VGND NMOS W=0.42u L=0.15u
MN2 n1 B VGND VGND NMOS W=0.42u L=0.15u
MP3 COB CIN p2 VPWR PMOS W=0.58u L=0.15u
MN3 COB CIN n2 VGND NMOS W=0.42u L=0.15u
MP4 p2 A VPWR VPWR PMOS W=0.58u L=0.15u
MN4 n2 A VGND VGND NMOS W=0.42u L=0.15u
MP5 p2 B VPWR VPWR PMOS W=0.58u L=0.15u
MN5 n2 B VGND VGND NMOS W=0.42u L=0.15u
MP6 SB A p3 VPWR PMOS W=0.58u L=0.15u
MP7 p3 B p4 VPWR PMOS W=0.58u L=0.15u
MP8 p4 CIN VPWR VPWR PMOS W=0.58u L=0.15u
MN6 SB A n3 VGND NMOS W=0.42u L=0.15u
MN7 n3 B n4 VGND NMOS W=0.42u L=0.15u
MN8 n4 CIN VGND VGND NMOS W=0.42u L=0.15u
MP9 SB COB p5 VPWR PMOS W=0.58u L=0.15u
MN9 SB COB n5 VGND NMOS W=0.42u L=0.15u
MP10 p5 A VPWR VPWR PMOS W=0.58u L=0.15u
MN10 n5 A VGND VGND NMOS W=0.42u L=0.15u
MP11 p5 B VPWR VPWR PMOS W=0.58u L=0.15u
MN11 n5 B VGND VGND NMOS W=0.42u L=0.15u
MP12 p5 CIN VPWR VPWR PMOS W=0.58u L=0.15u
MN12 n5 CIN VGND VGND NMOS W=0.42u L=0.15u
MP13 COUT COB VPWR VPWR PMOS W=0.58u L=0.15u
MN13 COUT COB VGND VGND NMOS W=0.42u L=0.15u
MP15 COUT COB VPWR VPWR PMOS W=0.58u L=0.15u
MN15 COUT COB VGND VGND NMOS W=0.42u L=0.15u
MP17 COUT COB VPWR VPWR PMOS W=0.58u L=0.15u
MN17 COUT COB VGND VGND NMOS W=0.42u L=0.15u
MP19 COUT COB VPWR VPWR PMOS W=0.58u L=0.15u
MN19 COUT COB VGND VGND NMOS W=0.42u L=0.15u
MP14 SUM SB VPWR VPWR PMOS W=1u L=0.15u
MN14 SUM SB VGND VGND NMOS W=0.73u L=0.15u
MP16 SUM SB VPWR VPWR PMOS W=1u L=0.15u
MN16 SUM SB VGND VGND NMOS W=0.73u L=0.15u
MP18 SUM SB VPWR VPWR PMOS W=1u L=0.15u
MN18 SUM SB VGND VGND NMOS W=0.73u L=0.15u
MP20 SUM SB VPWR VPWR PMOS W=1u L=0.15u
MN20 SUM SB VGND VGND NMOS W=0.73u L=0.15u
.ends
