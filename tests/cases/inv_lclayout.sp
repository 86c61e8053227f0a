* Inverter in the form lclayout reads: proves tech/lclayout_sky130.py.
.subckt inv_lclayout A Y VGND VPWR
MN1 Y A VGND VGND NMOS W=0.52u L=0.15u
MP1 Y A VPWR VPWR PMOS W=0.84u L=0.15u
.ends
