* ec_fa_gdimux_1 for LibreCell lclayout, made from ec_fa_gdimux_1.cdl by ecdora.schematic.lclayout_netlist
.subckt ec_fa_gdimux_1 A B CIN VGND VPWR COUT SUM
MPI AN A VPWR VPWR PMOS W=0.58u L=0.15u
MNI AN A VGND VGND NMOS W=0.42u L=0.15u
MP1 OR AN VPWR VPWR PMOS W=0.58u L=0.15u
MN1 OR AN B VGND NMOS W=0.42u L=0.15u
MP1C OR A B VPWR PMOS W=0.58u L=0.15u
MP2C AND AN B VPWR PMOS W=0.58u L=0.15u
MN2 AND A B VGND NMOS W=0.42u L=0.15u
MN2F AND AN VGND VGND NMOS W=0.42u L=0.15u
MPR1 NOR OR VPWR VPWR PMOS W=0.58u L=0.15u
MNR1 NOR OR VGND VGND NMOS W=0.42u L=0.15u
MPR2 NAND AND VPWR VPWR PMOS W=0.58u L=0.15u
MNR2 NAND AND VGND VGND NMOS W=0.42u L=0.15u
MP3 COB CIN NAND VPWR PMOS W=0.58u L=0.15u
MN3 COB CIN NOR VGND NMOS W=0.42u L=0.15u
MN3F COB AND VGND VGND NMOS W=0.42u L=0.15u
MPR3 COUT COB VPWR VPWR PMOS W=0.58u L=0.15u
MNR3 COUT COB VGND VGND NMOS W=0.42u L=0.15u
MP4 NOR3 CIN NOR VPWR PMOS W=0.58u L=0.15u
MN4 NOR3 CIN VGND VGND NMOS W=0.42u L=0.15u
MN4F NOR3 OR VGND VGND NMOS W=0.42u L=0.15u
MP5 NAND3 CIN VPWR VPWR PMOS W=0.58u L=0.15u
MN5 NAND3 CIN NAND VGND NMOS W=0.42u L=0.15u
MP5F NAND3 AND VPWR VPWR PMOS W=0.58u L=0.15u
MP6 SB COB NAND3 VPWR PMOS W=0.58u L=0.15u
MN6 SB COB NOR3 VGND NMOS W=0.42u L=0.15u
MP6C SB COUT NOR3 VPWR PMOS W=0.58u L=0.15u
MN6C SB COUT NAND3 VGND NMOS W=0.42u L=0.15u
MPR4 SUM SB VPWR VPWR PMOS W=0.58u L=0.15u
MNR4 SUM SB VGND VGND NMOS W=0.42u L=0.15u
.ends
