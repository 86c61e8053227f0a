* inv_lclayout for LibreCell lclayout, made from inv_lclayout.cdl by ecdora.schematic.lclayout_netlist
.subckt inv_lclayout A VGND VPWR Y
MN1 Y A VGND VGND NMOS W=0.52u L=0.15u
MP1 Y A VPWR VPWR PMOS W=0.84u L=0.15u
.ends
