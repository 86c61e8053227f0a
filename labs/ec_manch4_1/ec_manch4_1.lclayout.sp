* ec_manch4_1 for LibreCell lclayout, made from ec_manch4_1.cdl by ecdora.schematic.lclayout_netlist
.subckt ec_manch4_1 CLK CIN P0 G0 P1 G1 P2 G2 P3 G3 VGND VPWR C1 C2 C3 C4
MN0 F0 CLK VGND VGND NMOS W=0.64u L=0.15u
MN1 X0 CIN F0 VGND NMOS W=0.64u L=0.15u
MP0 X0 CLK VPWR VPWR PMOS W=0.42u L=0.15u
MN11 X0 P0 NC1 VGND NMOS W=0.64u L=0.15u
MN12 NC1 G0 F1 VGND NMOS W=0.42u L=0.15u
MN13 F1 CLK VGND VGND NMOS W=0.42u L=0.15u
MP11 NC1 CLK VPWR VPWR PMOS W=0.42u L=0.15u
MP12 NC1 C1 VPWR VPWR PMOS W=0.42u L=0.35u
MP13 C1 NC1 VPWR VPWR PMOS W=0.58u L=0.15u
MN14 C1 NC1 VGND VGND NMOS W=0.42u L=0.15u
MN21 NC1 P1 NC2 VGND NMOS W=0.64u L=0.15u
MN22 NC2 G1 F2 VGND NMOS W=0.42u L=0.15u
MN23 F2 CLK VGND VGND NMOS W=0.42u L=0.15u
MP21 NC2 CLK VPWR VPWR PMOS W=0.42u L=0.15u
MP22 NC2 C2 VPWR VPWR PMOS W=0.42u L=0.35u
MP23 C2 NC2 VPWR VPWR PMOS W=0.58u L=0.15u
MN24 C2 NC2 VGND VGND NMOS W=0.42u L=0.15u
MN31 NC2 P2 NC3 VGND NMOS W=0.64u L=0.15u
MN32 NC3 G2 F3 VGND NMOS W=0.42u L=0.15u
MN33 F3 CLK VGND VGND NMOS W=0.42u L=0.15u
MP31 NC3 CLK VPWR VPWR PMOS W=0.42u L=0.15u
MP32 NC3 C3 VPWR VPWR PMOS W=0.42u L=0.35u
MP33 C3 NC3 VPWR VPWR PMOS W=0.58u L=0.15u
MN34 C3 NC3 VGND VGND NMOS W=0.42u L=0.15u
MN41 NC3 P3 NC4 VGND NMOS W=0.64u L=0.15u
MN42 NC4 G3 F4 VGND NMOS W=0.42u L=0.15u
MN43 F4 CLK VGND VGND NMOS W=0.42u L=0.15u
MP41 NC4 CLK VPWR VPWR PMOS W=0.42u L=0.15u
MP42 NC4 C4 VPWR VPWR PMOS W=0.42u L=0.35u
MP43 C4 NC4 VPWR VPWR PMOS W=0.58u L=0.15u
MN44 C4 NC4 VGND VGND NMOS W=0.42u L=0.15u
.ends
