v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {static carry (replaces the paper's C_out mux + ULPD)} -40 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -400 0 0 {name=MP1
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N -40 -400 -20 -400 {lab=A}
C {lab_pin.sym} -40 -400 0 0 {name=l1 sig_type=std_logic lab=A}
N 20 -400 40 -400 {lab=VPB}
C {lab_pin.sym} 40 -400 2 0 {name=l2 sig_type=std_logic lab=VPB}
N 20 -430 20 -450 {lab=p1}
C {lab_pin.sym} 20 -450 2 0 {name=l3 sig_type=std_logic lab=p1}
N 20 -370 20 -350 {lab=COB}
C {lab_pin.sym} 20 -350 2 0 {name=l4 sig_type=std_logic lab=COB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -500 0 0 {name=MP2
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N -40 -500 -20 -500 {lab=B}
C {lab_pin.sym} -40 -500 0 0 {name=l5 sig_type=std_logic lab=B}
N 20 -500 40 -500 {lab=VPB}
C {lab_pin.sym} 40 -500 2 0 {name=l6 sig_type=std_logic lab=VPB}
N 20 -530 20 -550 {lab=VPWR}
C {lab_pin.sym} 20 -550 2 0 {name=l7 sig_type=std_logic lab=VPWR}
N 20 -470 20 -450 {lab=p1}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MN1
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N -40 -200 -20 -200 {lab=A}
C {lab_pin.sym} -40 -200 0 0 {name=l8 sig_type=std_logic lab=A}
N 20 -200 40 -200 {lab=VNB}
C {lab_pin.sym} 40 -200 2 0 {name=l9 sig_type=std_logic lab=VNB}
N 20 -230 20 -250 {lab=COB}
C {lab_pin.sym} 20 -250 2 0 {name=l10 sig_type=std_logic lab=COB}
N 20 -170 20 -150 {lab=n1}
C {lab_pin.sym} 20 -150 2 0 {name=l11 sig_type=std_logic lab=n1}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MN2
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N -40 -100 -20 -100 {lab=B}
C {lab_pin.sym} -40 -100 0 0 {name=l12 sig_type=std_logic lab=B}
N 20 -100 40 -100 {lab=VNB}
C {lab_pin.sym} 40 -100 2 0 {name=l13 sig_type=std_logic lab=VNB}
N 20 -130 20 -150 {lab=n1}
N 20 -70 20 -50 {lab=VGND}
C {lab_pin.sym} 20 -50 2 0 {name=l14 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 160 -400 0 0 {name=MP3
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 120 -400 140 -400 {lab=CIN}
C {lab_pin.sym} 120 -400 0 0 {name=l15 sig_type=std_logic lab=CIN}
N 180 -400 200 -400 {lab=VPB}
C {lab_pin.sym} 200 -400 2 0 {name=l16 sig_type=std_logic lab=VPB}
N 180 -430 180 -450 {lab=p2}
C {lab_pin.sym} 180 -450 2 0 {name=l17 sig_type=std_logic lab=p2}
N 180 -370 180 -350 {lab=COB}
C {lab_pin.sym} 180 -350 2 0 {name=l18 sig_type=std_logic lab=COB}
C {sky130_fd_pr/nfet_01v8.sym} 160 -200 0 0 {name=MN3
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 120 -200 140 -200 {lab=CIN}
C {lab_pin.sym} 120 -200 0 0 {name=l19 sig_type=std_logic lab=CIN}
N 180 -200 200 -200 {lab=VNB}
C {lab_pin.sym} 200 -200 2 0 {name=l20 sig_type=std_logic lab=VNB}
N 180 -230 180 -250 {lab=COB}
C {lab_pin.sym} 180 -250 2 0 {name=l21 sig_type=std_logic lab=COB}
N 180 -170 180 -150 {lab=n2}
C {lab_pin.sym} 180 -150 2 0 {name=l22 sig_type=std_logic lab=n2}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 160 -500 0 0 {name=MP4
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 120 -500 140 -500 {lab=A}
C {lab_pin.sym} 120 -500 0 0 {name=l23 sig_type=std_logic lab=A}
N 180 -500 200 -500 {lab=VPB}
C {lab_pin.sym} 200 -500 2 0 {name=l24 sig_type=std_logic lab=VPB}
N 180 -530 180 -550 {lab=VPWR}
C {lab_pin.sym} 180 -550 2 0 {name=l25 sig_type=std_logic lab=VPWR}
N 180 -470 180 -450 {lab=p2}
C {sky130_fd_pr/nfet_01v8.sym} 160 -100 0 0 {name=MN4
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 120 -100 140 -100 {lab=A}
C {lab_pin.sym} 120 -100 0 0 {name=l26 sig_type=std_logic lab=A}
N 180 -100 200 -100 {lab=VNB}
C {lab_pin.sym} 200 -100 2 0 {name=l27 sig_type=std_logic lab=VNB}
N 180 -130 180 -150 {lab=n2}
N 180 -70 180 -50 {lab=VGND}
C {lab_pin.sym} 180 -50 2 0 {name=l28 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 320 -500 0 0 {name=MP5
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 280 -500 300 -500 {lab=B}
C {lab_pin.sym} 280 -500 0 0 {name=l29 sig_type=std_logic lab=B}
N 340 -500 360 -500 {lab=VPB}
C {lab_pin.sym} 360 -500 2 0 {name=l30 sig_type=std_logic lab=VPB}
N 340 -530 340 -550 {lab=VPWR}
C {lab_pin.sym} 340 -550 2 0 {name=l31 sig_type=std_logic lab=VPWR}
N 340 -470 340 -450 {lab=p2}
C {lab_pin.sym} 340 -450 2 0 {name=l32 sig_type=std_logic lab=p2}
C {sky130_fd_pr/nfet_01v8.sym} 320 -100 0 0 {name=MN5
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 280 -100 300 -100 {lab=B}
C {lab_pin.sym} 280 -100 0 0 {name=l33 sig_type=std_logic lab=B}
N 340 -100 360 -100 {lab=VNB}
C {lab_pin.sym} 360 -100 2 0 {name=l34 sig_type=std_logic lab=VNB}
N 340 -130 340 -150 {lab=n2}
C {lab_pin.sym} 340 -150 2 0 {name=l35 sig_type=std_logic lab=n2}
N 340 -70 340 -50 {lab=VGND}
C {lab_pin.sym} 340 -50 2 0 {name=l36 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 480 -400 0 0 {name=MP6
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 440 -400 460 -400 {lab=COB}
C {lab_pin.sym} 440 -400 0 0 {name=l37 sig_type=std_logic lab=COB}
N 500 -400 520 -400 {lab=VPB}
C {lab_pin.sym} 520 -400 2 0 {name=l38 sig_type=std_logic lab=VPB}
N 500 -430 500 -450 {lab=VPWR}
C {lab_pin.sym} 500 -450 2 0 {name=l39 sig_type=std_logic lab=VPWR}
N 500 -370 500 -350 {lab=COUT}
C {lab_pin.sym} 500 -350 2 0 {name=l40 sig_type=std_logic lab=COUT}
C {sky130_fd_pr/nfet_01v8.sym} 480 -200 0 0 {name=MN6
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 440 -200 460 -200 {lab=COB}
C {lab_pin.sym} 440 -200 0 0 {name=l41 sig_type=std_logic lab=COB}
N 500 -200 520 -200 {lab=VNB}
C {lab_pin.sym} 520 -200 2 0 {name=l42 sig_type=std_logic lab=VNB}
N 500 -230 500 -250 {lab=COUT}
C {lab_pin.sym} 500 -250 2 0 {name=l43 sig_type=std_logic lab=COUT}
N 500 -170 500 -150 {lab=VGND}
C {lab_pin.sym} 500 -150 2 0 {name=l44 sig_type=std_logic lab=VGND}
T {CIN inverter} 640 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 -400 0 0 {name=MP7
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 660 -400 680 -400 {lab=CIN}
C {lab_pin.sym} 660 -400 0 0 {name=l45 sig_type=std_logic lab=CIN}
N 720 -400 740 -400 {lab=VPB}
C {lab_pin.sym} 740 -400 2 0 {name=l46 sig_type=std_logic lab=VPB}
N 720 -430 720 -450 {lab=VPWR}
C {lab_pin.sym} 720 -450 2 0 {name=l47 sig_type=std_logic lab=VPWR}
N 720 -370 720 -350 {lab=CB}
C {lab_pin.sym} 720 -350 2 0 {name=l48 sig_type=std_logic lab=CB}
C {sky130_fd_pr/nfet_01v8.sym} 700 -200 0 0 {name=MN7
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 660 -200 680 -200 {lab=CIN}
C {lab_pin.sym} 660 -200 0 0 {name=l49 sig_type=std_logic lab=CIN}
N 720 -200 740 -200 {lab=VNB}
C {lab_pin.sym} 740 -200 2 0 {name=l50 sig_type=std_logic lab=VNB}
N 720 -230 720 -250 {lab=CB}
C {lab_pin.sym} 720 -250 2 0 {name=l51 sig_type=std_logic lab=CB}
N 720 -170 720 -150 {lab=VGND}
C {lab_pin.sym} 720 -150 2 0 {name=l52 sig_type=std_logic lab=VGND}
T {SEMI XOR: X} 880 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 940 -400 0 0 {name=MP8
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 900 -400 920 -400 {lab=A}
C {lab_pin.sym} 900 -400 0 0 {name=l53 sig_type=std_logic lab=A}
N 960 -400 980 -400 {lab=VPB}
C {lab_pin.sym} 980 -400 2 0 {name=l54 sig_type=std_logic lab=VPB}
N 960 -430 960 -450 {lab=B}
C {lab_pin.sym} 960 -450 2 0 {name=l55 sig_type=std_logic lab=B}
N 960 -370 960 -350 {lab=X}
C {lab_pin.sym} 960 -350 2 0 {name=l56 sig_type=std_logic lab=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 -400 0 0 {name=MP9
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 1060 -400 1080 -400 {lab=B}
C {lab_pin.sym} 1060 -400 0 0 {name=l57 sig_type=std_logic lab=B}
N 1120 -400 1140 -400 {lab=VPB}
C {lab_pin.sym} 1140 -400 2 0 {name=l58 sig_type=std_logic lab=VPB}
N 1120 -430 1120 -450 {lab=A}
C {lab_pin.sym} 1120 -450 2 0 {name=l59 sig_type=std_logic lab=A}
N 1120 -370 1120 -350 {lab=X}
C {lab_pin.sym} 1120 -350 2 0 {name=l60 sig_type=std_logic lab=X}
T {SEMI XNOR: XN} 880 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 -200 0 0 {name=MN8
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 900 -200 920 -200 {lab=A}
C {lab_pin.sym} 900 -200 0 0 {name=l61 sig_type=std_logic lab=A}
N 960 -200 980 -200 {lab=VNB}
C {lab_pin.sym} 980 -200 2 0 {name=l62 sig_type=std_logic lab=VNB}
N 960 -230 960 -250 {lab=XN}
C {lab_pin.sym} 960 -250 2 0 {name=l63 sig_type=std_logic lab=XN}
N 960 -170 960 -150 {lab=B}
C {lab_pin.sym} 960 -150 2 0 {name=l64 sig_type=std_logic lab=B}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -200 0 0 {name=MN9
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 1060 -200 1080 -200 {lab=B}
C {lab_pin.sym} 1060 -200 0 0 {name=l65 sig_type=std_logic lab=B}
N 1120 -200 1140 -200 {lab=VNB}
C {lab_pin.sym} 1140 -200 2 0 {name=l66 sig_type=std_logic lab=VNB}
N 1120 -230 1120 -250 {lab=XN}
C {lab_pin.sym} 1120 -250 2 0 {name=l67 sig_type=std_logic lab=XN}
N 1120 -170 1120 -150 {lab=A}
C {lab_pin.sym} 1120 -150 2 0 {name=l68 sig_type=std_logic lab=A}
T {SUM' generator (Fig. 7 with CIN')} 1260 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1320 -400 0 0 {name=MP10
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 1280 -400 1300 -400 {lab=CB}
C {lab_pin.sym} 1280 -400 0 0 {name=l69 sig_type=std_logic lab=CB}
N 1340 -400 1360 -400 {lab=VPB}
C {lab_pin.sym} 1360 -400 2 0 {name=l70 sig_type=std_logic lab=VPB}
N 1340 -430 1340 -450 {lab=X}
C {lab_pin.sym} 1340 -450 2 0 {name=l71 sig_type=std_logic lab=X}
N 1340 -370 1340 -350 {lab=SB}
C {lab_pin.sym} 1340 -350 2 0 {name=l72 sig_type=std_logic lab=SB}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -200 0 0 {name=MN10
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 1280 -200 1300 -200 {lab=CB}
C {lab_pin.sym} 1280 -200 0 0 {name=l73 sig_type=std_logic lab=CB}
N 1340 -200 1360 -200 {lab=VNB}
C {lab_pin.sym} 1360 -200 2 0 {name=l74 sig_type=std_logic lab=VNB}
N 1340 -230 1340 -250 {lab=SB}
C {lab_pin.sym} 1340 -250 2 0 {name=l75 sig_type=std_logic lab=SB}
N 1340 -170 1340 -150 {lab=XN}
C {lab_pin.sym} 1340 -150 2 0 {name=l76 sig_type=std_logic lab=XN}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1480 -400 0 0 {name=MP11
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 1440 -400 1460 -400 {lab=X}
C {lab_pin.sym} 1440 -400 0 0 {name=l77 sig_type=std_logic lab=X}
N 1500 -400 1520 -400 {lab=VPB}
C {lab_pin.sym} 1520 -400 2 0 {name=l78 sig_type=std_logic lab=VPB}
N 1500 -430 1500 -450 {lab=CB}
C {lab_pin.sym} 1500 -450 2 0 {name=l79 sig_type=std_logic lab=CB}
N 1500 -370 1500 -350 {lab=SB}
C {lab_pin.sym} 1500 -350 2 0 {name=l80 sig_type=std_logic lab=SB}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -200 0 0 {name=MN11
L=0.15
W=0.53
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 1440 -200 1460 -200 {lab=XN}
C {lab_pin.sym} 1440 -200 0 0 {name=l81 sig_type=std_logic lab=XN}
N 1500 -200 1520 -200 {lab=VNB}
C {lab_pin.sym} 1520 -200 2 0 {name=l82 sig_type=std_logic lab=VNB}
N 1500 -230 1500 -250 {lab=SB}
C {lab_pin.sym} 1500 -250 2 0 {name=l83 sig_type=std_logic lab=SB}
N 1500 -170 1500 -150 {lab=CB}
C {lab_pin.sym} 1500 -150 2 0 {name=l84 sig_type=std_logic lab=CB}
T {restorer (replaces the ULPD)} 1640 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1700 -500 0 0 {name=MP12
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 1660 -500 1680 -500 {lab=CIN}
C {lab_pin.sym} 1660 -500 0 0 {name=l85 sig_type=std_logic lab=CIN}
N 1720 -500 1740 -500 {lab=VPB}
C {lab_pin.sym} 1740 -500 2 0 {name=l86 sig_type=std_logic lab=VPB}
N 1720 -530 1720 -550 {lab=VPWR}
C {lab_pin.sym} 1720 -550 2 0 {name=l87 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1700 -400 0 0 {name=MP13
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 1660 -400 1680 -400 {lab=COB}
C {lab_pin.sym} 1660 -400 0 0 {name=l88 sig_type=std_logic lab=COB}
N 1720 -400 1740 -400 {lab=VPB}
C {lab_pin.sym} 1740 -400 2 0 {name=l89 sig_type=std_logic lab=VPB}
N 1720 -370 1720 -350 {lab=SB}
C {lab_pin.sym} 1720 -350 2 0 {name=l90 sig_type=std_logic lab=SB}
N 1720 -470 1720 -450 {lab=r1}
N 1720 -450 1720 -430 {lab=r1}
C {lab_pin.sym} 1720 -450 2 0 {name=l91 sig_type=std_logic lab=r1}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -200 0 0 {name=MN12
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 1660 -200 1680 -200 {lab=COB}
C {lab_pin.sym} 1660 -200 0 0 {name=l92 sig_type=std_logic lab=COB}
N 1720 -200 1740 -200 {lab=VNB}
C {lab_pin.sym} 1740 -200 2 0 {name=l93 sig_type=std_logic lab=VNB}
N 1720 -230 1720 -250 {lab=SB}
C {lab_pin.sym} 1720 -250 2 0 {name=l94 sig_type=std_logic lab=SB}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -100 0 0 {name=MN13
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 1660 -100 1680 -100 {lab=CIN}
C {lab_pin.sym} 1660 -100 0 0 {name=l95 sig_type=std_logic lab=CIN}
N 1720 -100 1740 -100 {lab=VNB}
C {lab_pin.sym} 1740 -100 2 0 {name=l96 sig_type=std_logic lab=VNB}
N 1720 -70 1720 -50 {lab=VGND}
C {lab_pin.sym} 1720 -50 2 0 {name=l97 sig_type=std_logic lab=VGND}
N 1720 -170 1720 -150 {lab=r2}
N 1720 -150 1720 -130 {lab=r2}
C {lab_pin.sym} 1720 -150 2 0 {name=l98 sig_type=std_logic lab=r2}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1860 -500 0 0 {name=MP15
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 1820 -500 1840 -500 {lab=A}
C {lab_pin.sym} 1820 -500 0 0 {name=l99 sig_type=std_logic lab=A}
N 1880 -500 1900 -500 {lab=VPB}
C {lab_pin.sym} 1900 -500 2 0 {name=l100 sig_type=std_logic lab=VPB}
N 1880 -530 1880 -550 {lab=CB}
C {lab_pin.sym} 1880 -550 2 0 {name=l101 sig_type=std_logic lab=CB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1860 -400 0 0 {name=MP16
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 1820 -400 1840 -400 {lab=B}
C {lab_pin.sym} 1820 -400 0 0 {name=l102 sig_type=std_logic lab=B}
N 1880 -400 1900 -400 {lab=VPB}
C {lab_pin.sym} 1900 -400 2 0 {name=l103 sig_type=std_logic lab=VPB}
N 1880 -370 1880 -350 {lab=SB}
C {lab_pin.sym} 1880 -350 2 0 {name=l104 sig_type=std_logic lab=SB}
N 1880 -470 1880 -450 {lab=r3}
N 1880 -450 1880 -430 {lab=r3}
C {lab_pin.sym} 1880 -450 2 0 {name=l105 sig_type=std_logic lab=r3}
T {SUM inverter} 2020 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2080 -400 0 0 {name=MP14
L=0.15
W=1.0
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 2040 -400 2060 -400 {lab=SB}
C {lab_pin.sym} 2040 -400 0 0 {name=l106 sig_type=std_logic lab=SB}
N 2100 -400 2120 -400 {lab=VPB}
C {lab_pin.sym} 2120 -400 2 0 {name=l107 sig_type=std_logic lab=VPB}
N 2100 -430 2100 -450 {lab=VPWR}
C {lab_pin.sym} 2100 -450 2 0 {name=l108 sig_type=std_logic lab=VPWR}
N 2100 -370 2100 -350 {lab=SUM}
C {lab_pin.sym} 2100 -350 2 0 {name=l109 sig_type=std_logic lab=SUM}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -200 0 0 {name=MN14
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 2040 -200 2060 -200 {lab=SB}
C {lab_pin.sym} 2040 -200 0 0 {name=l110 sig_type=std_logic lab=SB}
N 2100 -200 2120 -200 {lab=VNB}
C {lab_pin.sym} 2120 -200 2 0 {name=l111 sig_type=std_logic lab=VNB}
N 2100 -230 2100 -250 {lab=SUM}
C {lab_pin.sym} 2100 -250 2 0 {name=l112 sig_type=std_logic lab=SUM}
N 2100 -170 2100 -150 {lab=VGND}
C {lab_pin.sym} 2100 -150 2 0 {name=l113 sig_type=std_logic lab=VGND}
C {ipin.sym} -240 -400 0 0 {name=pA lab=A sim_pinnumber=1}
C {ipin.sym} -240 -360 0 0 {name=pB lab=B sim_pinnumber=2}
C {ipin.sym} -240 -320 0 0 {name=pCIN lab=CIN sim_pinnumber=3}
C {iopin.sym} -240 -200 2 0 {name=pVGND lab=VGND sim_pinnumber=4}
C {iopin.sym} -240 -160 2 0 {name=pVNB lab=VNB sim_pinnumber=5}
C {iopin.sym} -240 -120 2 0 {name=pVPB lab=VPB sim_pinnumber=6}
C {iopin.sym} -240 -80 2 0 {name=pVPWR lab=VPWR sim_pinnumber=7}
C {opin.sym} 2240 -400 0 0 {name=pCOUT lab=COUT sim_pinnumber=8}
C {opin.sym} 2240 -360 0 0 {name=pSUM lab=SUM sim_pinnumber=9}
