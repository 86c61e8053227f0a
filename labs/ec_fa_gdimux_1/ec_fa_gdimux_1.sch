v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input inverter AN = A'} -40 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -300 0 0 {name=MPI
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N -40 -300 -20 -300 {lab=A}
C {lab_pin.sym} -40 -300 0 0 {name=l1 sig_type=std_logic lab=A}
N 20 -300 40 -300 {lab=VPB}
C {lab_pin.sym} 40 -300 2 0 {name=l2 sig_type=std_logic lab=VPB}
N 20 -350 20 -330 {lab=VPWR}
C {lab_pin.sym} 20 -350 2 0 {name=l3 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=MNI
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N -40 -150 -20 -150 {lab=A}
C {lab_pin.sym} -40 -150 0 0 {name=l4 sig_type=std_logic lab=A}
N 20 -150 40 -150 {lab=VNB}
C {lab_pin.sym} 40 -150 2 0 {name=l5 sig_type=std_logic lab=VNB}
N 20 -120 20 -100 {lab=VGND}
C {lab_pin.sym} 20 -100 2 0 {name=l6 sig_type=std_logic lab=VGND}
N 20 -270 20 -180 {lab=AN}
N 20 -225 60 -225 {lab=AN}
C {lab_pin.sym} 60 -225 2 0 {name=l7 sig_type=std_logic lab=AN}
T {M1 GDI OR = A+B} 220 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 260 -300 0 0 {name=MP1
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 220 -300 240 -300 {lab=AN}
C {lab_pin.sym} 220 -300 0 0 {name=l8 sig_type=std_logic lab=AN}
N 280 -300 300 -300 {lab=VPB}
C {lab_pin.sym} 300 -300 2 0 {name=l9 sig_type=std_logic lab=VPB}
N 280 -350 280 -330 {lab=VPWR}
C {lab_pin.sym} 280 -350 2 0 {name=l10 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 260 -150 0 0 {name=MN1
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 220 -150 240 -150 {lab=AN}
C {lab_pin.sym} 220 -150 0 0 {name=l11 sig_type=std_logic lab=AN}
N 280 -150 300 -150 {lab=VNB}
C {lab_pin.sym} 300 -150 2 0 {name=l12 sig_type=std_logic lab=VNB}
N 280 -120 280 -100 {lab=B}
C {lab_pin.sym} 280 -100 2 0 {name=l13 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 380 -300 0 0 {name=MP1C
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 340 -300 360 -300 {lab=A}
C {lab_pin.sym} 340 -300 0 0 {name=l14 sig_type=std_logic lab=A}
N 400 -300 420 -300 {lab=VPB}
C {lab_pin.sym} 420 -300 2 0 {name=l15 sig_type=std_logic lab=VPB}
N 400 -350 400 -330 {lab=B}
C {lab_pin.sym} 400 -350 2 0 {name=l16 sig_type=std_logic lab=B}
N 400 -270 400 -250 {lab=OR}
C {lab_pin.sym} 400 -250 2 0 {name=l17 sig_type=std_logic lab=OR}
N 280 -270 280 -180 {lab=OR}
N 280 -225 320 -225 {lab=OR}
C {lab_pin.sym} 320 -225 2 0 {name=l18 sig_type=std_logic lab=OR}
T {M2 GDI AND = AB} 480 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 520 -300 0 0 {name=MP2C
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 480 -300 500 -300 {lab=AN}
C {lab_pin.sym} 480 -300 0 0 {name=l19 sig_type=std_logic lab=AN}
N 540 -300 560 -300 {lab=VPB}
C {lab_pin.sym} 560 -300 2 0 {name=l20 sig_type=std_logic lab=VPB}
N 540 -350 540 -330 {lab=B}
C {lab_pin.sym} 540 -350 2 0 {name=l21 sig_type=std_logic lab=B}
C {sky130_fd_pr/nfet_01v8.sym} 520 -150 0 0 {name=MN2
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 480 -150 500 -150 {lab=A}
C {lab_pin.sym} 480 -150 0 0 {name=l22 sig_type=std_logic lab=A}
N 540 -150 560 -150 {lab=VNB}
C {lab_pin.sym} 560 -150 2 0 {name=l23 sig_type=std_logic lab=VNB}
N 540 -120 540 -100 {lab=B}
C {lab_pin.sym} 540 -100 2 0 {name=l24 sig_type=std_logic lab=B}
C {sky130_fd_pr/nfet_01v8.sym} 640 -150 0 0 {name=MN2F
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 600 -150 620 -150 {lab=AN}
C {lab_pin.sym} 600 -150 0 0 {name=l25 sig_type=std_logic lab=AN}
N 660 -150 680 -150 {lab=VNB}
C {lab_pin.sym} 680 -150 2 0 {name=l26 sig_type=std_logic lab=VNB}
N 660 -200 660 -180 {lab=AND}
C {lab_pin.sym} 660 -200 2 0 {name=l27 sig_type=std_logic lab=AND}
N 660 -120 660 -100 {lab=VGND}
C {lab_pin.sym} 660 -100 2 0 {name=l28 sig_type=std_logic lab=VGND}
N 540 -270 540 -180 {lab=AND}
N 540 -225 580 -225 {lab=AND}
C {lab_pin.sym} 580 -225 2 0 {name=l29 sig_type=std_logic lab=AND}
T {R1 NOR = (A+B)'} 740 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 780 -300 0 0 {name=MPR1
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 740 -300 760 -300 {lab=OR}
C {lab_pin.sym} 740 -300 0 0 {name=l30 sig_type=std_logic lab=OR}
N 800 -300 820 -300 {lab=VPB}
C {lab_pin.sym} 820 -300 2 0 {name=l31 sig_type=std_logic lab=VPB}
N 800 -350 800 -330 {lab=VPWR}
C {lab_pin.sym} 800 -350 2 0 {name=l32 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 780 -150 0 0 {name=MNR1
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 740 -150 760 -150 {lab=OR}
C {lab_pin.sym} 740 -150 0 0 {name=l33 sig_type=std_logic lab=OR}
N 800 -150 820 -150 {lab=VNB}
C {lab_pin.sym} 820 -150 2 0 {name=l34 sig_type=std_logic lab=VNB}
N 800 -120 800 -100 {lab=VGND}
C {lab_pin.sym} 800 -100 2 0 {name=l35 sig_type=std_logic lab=VGND}
N 800 -270 800 -180 {lab=NOR}
N 800 -225 840 -225 {lab=NOR}
C {lab_pin.sym} 840 -225 2 0 {name=l36 sig_type=std_logic lab=NOR}
T {R2 NAND = (AB)'} 1000 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1040 -300 0 0 {name=MPR2
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 1000 -300 1020 -300 {lab=AND}
C {lab_pin.sym} 1000 -300 0 0 {name=l37 sig_type=std_logic lab=AND}
N 1060 -300 1080 -300 {lab=VPB}
C {lab_pin.sym} 1080 -300 2 0 {name=l38 sig_type=std_logic lab=VPB}
N 1060 -350 1060 -330 {lab=VPWR}
C {lab_pin.sym} 1060 -350 2 0 {name=l39 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -150 0 0 {name=MNR2
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 1000 -150 1020 -150 {lab=AND}
C {lab_pin.sym} 1000 -150 0 0 {name=l40 sig_type=std_logic lab=AND}
N 1060 -150 1080 -150 {lab=VNB}
C {lab_pin.sym} 1080 -150 2 0 {name=l41 sig_type=std_logic lab=VNB}
N 1060 -120 1060 -100 {lab=VGND}
C {lab_pin.sym} 1060 -100 2 0 {name=l42 sig_type=std_logic lab=VGND}
N 1060 -270 1060 -180 {lab=NAND}
N 1060 -225 1100 -225 {lab=NAND}
C {lab_pin.sym} 1100 -225 2 0 {name=l43 sig_type=std_logic lab=NAND}
T {M3 GDI mux COB = CIN ? NOR : NAND} 1260 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 -300 0 0 {name=MP3
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 1260 -300 1280 -300 {lab=CIN}
C {lab_pin.sym} 1260 -300 0 0 {name=l44 sig_type=std_logic lab=CIN}
N 1320 -300 1340 -300 {lab=VPB}
C {lab_pin.sym} 1340 -300 2 0 {name=l45 sig_type=std_logic lab=VPB}
N 1320 -350 1320 -330 {lab=NAND}
C {lab_pin.sym} 1320 -350 2 0 {name=l46 sig_type=std_logic lab=NAND}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -150 0 0 {name=MN3
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 1260 -150 1280 -150 {lab=CIN}
C {lab_pin.sym} 1260 -150 0 0 {name=l47 sig_type=std_logic lab=CIN}
N 1320 -150 1340 -150 {lab=VNB}
C {lab_pin.sym} 1340 -150 2 0 {name=l48 sig_type=std_logic lab=VNB}
N 1320 -120 1320 -100 {lab=NOR}
C {lab_pin.sym} 1320 -100 2 0 {name=l49 sig_type=std_logic lab=NOR}
C {sky130_fd_pr/nfet_01v8.sym} 1420 -150 0 0 {name=MN3F
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 1380 -150 1400 -150 {lab=AND}
C {lab_pin.sym} 1380 -150 0 0 {name=l50 sig_type=std_logic lab=AND}
N 1440 -150 1460 -150 {lab=VNB}
C {lab_pin.sym} 1460 -150 2 0 {name=l51 sig_type=std_logic lab=VNB}
N 1440 -200 1440 -180 {lab=COB}
C {lab_pin.sym} 1440 -200 2 0 {name=l52 sig_type=std_logic lab=COB}
N 1440 -120 1440 -100 {lab=VGND}
C {lab_pin.sym} 1440 -100 2 0 {name=l53 sig_type=std_logic lab=VGND}
N 1320 -270 1320 -180 {lab=COB}
N 1320 -225 1360 -225 {lab=COB}
C {lab_pin.sym} 1360 -225 2 0 {name=l54 sig_type=std_logic lab=COB}
T {R3 COUT = COB'} 1520 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1560 -300 0 0 {name=MPR3
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 1520 -300 1540 -300 {lab=COB}
C {lab_pin.sym} 1520 -300 0 0 {name=l55 sig_type=std_logic lab=COB}
N 1580 -300 1600 -300 {lab=VPB}
C {lab_pin.sym} 1600 -300 2 0 {name=l56 sig_type=std_logic lab=VPB}
N 1580 -350 1580 -330 {lab=VPWR}
C {lab_pin.sym} 1580 -350 2 0 {name=l57 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -150 0 0 {name=MNR3
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 1520 -150 1540 -150 {lab=COB}
C {lab_pin.sym} 1520 -150 0 0 {name=l58 sig_type=std_logic lab=COB}
N 1580 -150 1600 -150 {lab=VNB}
C {lab_pin.sym} 1600 -150 2 0 {name=l59 sig_type=std_logic lab=VNB}
N 1580 -120 1580 -100 {lab=VGND}
C {lab_pin.sym} 1580 -100 2 0 {name=l60 sig_type=std_logic lab=VGND}
N 1580 -270 1580 -180 {lab=COUT}
N 1580 -225 1620 -225 {lab=COUT}
C {lab_pin.sym} 1620 -225 2 0 {name=l61 sig_type=std_logic lab=COUT}
T {M4 GDI NOR3 = CIN ? 0 : NOR} 1780 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1820 -300 0 0 {name=MP4
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 1780 -300 1800 -300 {lab=CIN}
C {lab_pin.sym} 1780 -300 0 0 {name=l62 sig_type=std_logic lab=CIN}
N 1840 -300 1860 -300 {lab=VPB}
C {lab_pin.sym} 1860 -300 2 0 {name=l63 sig_type=std_logic lab=VPB}
N 1840 -350 1840 -330 {lab=NOR}
C {lab_pin.sym} 1840 -350 2 0 {name=l64 sig_type=std_logic lab=NOR}
C {sky130_fd_pr/nfet_01v8.sym} 1820 -150 0 0 {name=MN4
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 1780 -150 1800 -150 {lab=CIN}
C {lab_pin.sym} 1780 -150 0 0 {name=l65 sig_type=std_logic lab=CIN}
N 1840 -150 1860 -150 {lab=VNB}
C {lab_pin.sym} 1860 -150 2 0 {name=l66 sig_type=std_logic lab=VNB}
N 1840 -120 1840 -100 {lab=VGND}
C {lab_pin.sym} 1840 -100 2 0 {name=l67 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 1940 -150 0 0 {name=MN4F
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 1900 -150 1920 -150 {lab=OR}
C {lab_pin.sym} 1900 -150 0 0 {name=l68 sig_type=std_logic lab=OR}
N 1960 -150 1980 -150 {lab=VNB}
C {lab_pin.sym} 1980 -150 2 0 {name=l69 sig_type=std_logic lab=VNB}
N 1960 -200 1960 -180 {lab=NOR3}
C {lab_pin.sym} 1960 -200 2 0 {name=l70 sig_type=std_logic lab=NOR3}
N 1960 -120 1960 -100 {lab=VGND}
C {lab_pin.sym} 1960 -100 2 0 {name=l71 sig_type=std_logic lab=VGND}
N 1840 -270 1840 -180 {lab=NOR3}
N 1840 -225 1880 -225 {lab=NOR3}
C {lab_pin.sym} 1880 -225 2 0 {name=l72 sig_type=std_logic lab=NOR3}
T {M5 GDI NAND3 = CIN ? NAND : 1} 2040 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2080 -300 0 0 {name=MP5
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 2040 -300 2060 -300 {lab=CIN}
C {lab_pin.sym} 2040 -300 0 0 {name=l73 sig_type=std_logic lab=CIN}
N 2100 -300 2120 -300 {lab=VPB}
C {lab_pin.sym} 2120 -300 2 0 {name=l74 sig_type=std_logic lab=VPB}
N 2100 -350 2100 -330 {lab=VPWR}
C {lab_pin.sym} 2100 -350 2 0 {name=l75 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -150 0 0 {name=MN5
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 2040 -150 2060 -150 {lab=CIN}
C {lab_pin.sym} 2040 -150 0 0 {name=l76 sig_type=std_logic lab=CIN}
N 2100 -150 2120 -150 {lab=VNB}
C {lab_pin.sym} 2120 -150 2 0 {name=l77 sig_type=std_logic lab=VNB}
N 2100 -120 2100 -100 {lab=NAND}
C {lab_pin.sym} 2100 -100 2 0 {name=l78 sig_type=std_logic lab=NAND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2200 -300 0 0 {name=MP5F
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 2160 -300 2180 -300 {lab=AND}
C {lab_pin.sym} 2160 -300 0 0 {name=l79 sig_type=std_logic lab=AND}
N 2220 -300 2240 -300 {lab=VPB}
C {lab_pin.sym} 2240 -300 2 0 {name=l80 sig_type=std_logic lab=VPB}
N 2220 -350 2220 -330 {lab=VPWR}
C {lab_pin.sym} 2220 -350 2 0 {name=l81 sig_type=std_logic lab=VPWR}
N 2220 -270 2220 -250 {lab=NAND3}
C {lab_pin.sym} 2220 -250 2 0 {name=l82 sig_type=std_logic lab=NAND3}
N 2100 -270 2100 -180 {lab=NAND3}
N 2100 -225 2140 -225 {lab=NAND3}
C {lab_pin.sym} 2140 -225 2 0 {name=l83 sig_type=std_logic lab=NAND3}
T {M6 GDI mux SB = COB ? NOR3 : NAND3} 2300 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2340 -300 0 0 {name=MP6
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 2300 -300 2320 -300 {lab=COB}
C {lab_pin.sym} 2300 -300 0 0 {name=l84 sig_type=std_logic lab=COB}
N 2360 -300 2380 -300 {lab=VPB}
C {lab_pin.sym} 2380 -300 2 0 {name=l85 sig_type=std_logic lab=VPB}
N 2360 -350 2360 -330 {lab=NAND3}
C {lab_pin.sym} 2360 -350 2 0 {name=l86 sig_type=std_logic lab=NAND3}
C {sky130_fd_pr/nfet_01v8.sym} 2340 -150 0 0 {name=MN6
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 2300 -150 2320 -150 {lab=COB}
C {lab_pin.sym} 2300 -150 0 0 {name=l87 sig_type=std_logic lab=COB}
N 2360 -150 2380 -150 {lab=VNB}
C {lab_pin.sym} 2380 -150 2 0 {name=l88 sig_type=std_logic lab=VNB}
N 2360 -120 2360 -100 {lab=NOR3}
C {lab_pin.sym} 2360 -100 2 0 {name=l89 sig_type=std_logic lab=NOR3}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2460 -300 0 0 {name=MP6C
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 2420 -300 2440 -300 {lab=COUT}
C {lab_pin.sym} 2420 -300 0 0 {name=l90 sig_type=std_logic lab=COUT}
N 2480 -300 2500 -300 {lab=VPB}
C {lab_pin.sym} 2500 -300 2 0 {name=l91 sig_type=std_logic lab=VPB}
N 2480 -350 2480 -330 {lab=NOR3}
C {lab_pin.sym} 2480 -350 2 0 {name=l92 sig_type=std_logic lab=NOR3}
N 2480 -270 2480 -250 {lab=SB}
C {lab_pin.sym} 2480 -250 2 0 {name=l93 sig_type=std_logic lab=SB}
C {sky130_fd_pr/nfet_01v8.sym} 2460 -150 0 0 {name=MN6C
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 2420 -150 2440 -150 {lab=COUT}
C {lab_pin.sym} 2420 -150 0 0 {name=l94 sig_type=std_logic lab=COUT}
N 2480 -150 2500 -150 {lab=VNB}
C {lab_pin.sym} 2500 -150 2 0 {name=l95 sig_type=std_logic lab=VNB}
N 2480 -200 2480 -180 {lab=SB}
C {lab_pin.sym} 2480 -200 2 0 {name=l96 sig_type=std_logic lab=SB}
N 2480 -120 2480 -100 {lab=NAND3}
C {lab_pin.sym} 2480 -100 2 0 {name=l97 sig_type=std_logic lab=NAND3}
N 2360 -270 2360 -180 {lab=SB}
N 2360 -225 2400 -225 {lab=SB}
C {lab_pin.sym} 2400 -225 2 0 {name=l98 sig_type=std_logic lab=SB}
T {R4 SUM = SB'} 2560 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2600 -300 0 0 {name=MPR4
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 2560 -300 2580 -300 {lab=SB}
C {lab_pin.sym} 2560 -300 0 0 {name=l99 sig_type=std_logic lab=SB}
N 2620 -300 2640 -300 {lab=VPB}
C {lab_pin.sym} 2640 -300 2 0 {name=l100 sig_type=std_logic lab=VPB}
N 2620 -350 2620 -330 {lab=VPWR}
C {lab_pin.sym} 2620 -350 2 0 {name=l101 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -150 0 0 {name=MNR4
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 2560 -150 2580 -150 {lab=SB}
C {lab_pin.sym} 2560 -150 0 0 {name=l102 sig_type=std_logic lab=SB}
N 2620 -150 2640 -150 {lab=VNB}
C {lab_pin.sym} 2640 -150 2 0 {name=l103 sig_type=std_logic lab=VNB}
N 2620 -120 2620 -100 {lab=VGND}
C {lab_pin.sym} 2620 -100 2 0 {name=l104 sig_type=std_logic lab=VGND}
N 2620 -270 2620 -180 {lab=SUM}
N 2620 -225 2660 -225 {lab=SUM}
C {lab_pin.sym} 2660 -225 2 0 {name=l105 sig_type=std_logic lab=SUM}
C {ipin.sym} -200 -400 0 0 {name=pA lab=A sim_pinnumber=1}
C {ipin.sym} -200 -360 0 0 {name=pB lab=B sim_pinnumber=2}
C {ipin.sym} -200 -320 0 0 {name=pCIN lab=CIN sim_pinnumber=3}
C {iopin.sym} -200 -280 2 0 {name=pVGND lab=VGND sim_pinnumber=4}
C {iopin.sym} -200 -240 2 0 {name=pVNB lab=VNB sim_pinnumber=5}
C {iopin.sym} -200 -200 2 0 {name=pVPB lab=VPB sim_pinnumber=6}
C {iopin.sym} -200 -160 2 0 {name=pVPWR lab=VPWR sim_pinnumber=7}
C {opin.sym} -200 -120 0 0 {name=pCOUT lab=COUT sim_pinnumber=8}
C {opin.sym} -200 -80 0 0 {name=pSUM lab=SUM sim_pinnumber=9}
