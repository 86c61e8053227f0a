* ec_fa_hyb_1 for LibreCell lclayout, made from ec_fa_hyb_1.cdl by ecdora.schematic.lclayout_netlist
.subckt ec_fa_hyb_1 A B CIN VGND VPWR COUT SUM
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
MP6 COUT COB VPWR VPWR PMOS W=0.58u L=0.15u
MN6 COUT COB VGND VGND NMOS W=0.42u L=0.15u
MP7 CB CIN VPWR VPWR PMOS W=0.58u L=0.15u
MN7 CB CIN VGND VGND NMOS W=0.42u L=0.15u
MP8 X A B VPWR PMOS W=0.58u L=0.15u
MP9 X B A VPWR PMOS W=0.58u L=0.15u
MN8 XN A B VGND NMOS W=0.42u L=0.15u
MN9 XN B A VGND NMOS W=0.42u L=0.15u
MP10 SB CB X VPWR PMOS W=0.58u L=0.15u
MN10 SB CB XN VGND NMOS W=0.42u L=0.15u
MP11 SB X CB VPWR PMOS W=0.58u L=0.15u
MN11 SB XN CB VGND NMOS W=0.53u L=0.15u
MP12 r1 CIN VPWR VPWR PMOS W=0.58u L=0.15u
MP13 SB COB r1 VPWR PMOS W=0.58u L=0.15u
MN12 SB COB r2 VGND NMOS W=0.42u L=0.15u
MN13 r2 CIN VGND VGND NMOS W=0.42u L=0.15u
MP15 r3 A CB VPWR PMOS W=0.58u L=0.15u
MP16 SB B r3 VPWR PMOS W=0.58u L=0.15u
MP14 SUM SB VPWR VPWR PMOS W=1u L=0.15u
MN14 SUM SB VGND VGND NMOS W=0.42u L=0.15u
.ends
