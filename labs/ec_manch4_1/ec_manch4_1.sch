v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {four-bit Manchester carry chain, footed domino: NCk precharged high, Ck = ~NCk} -260 -760 0 0 0.3 0.3 {}
T {chain X0 -P0- NC1 -P1- NC2 -P2- NC3 -P3- NC4; X0 pulled down by CIN, NC(k+1) by Gk} -260 -720 0 0 0.3 0.3 {}
T {X0: carry-in node (precharged, CIN over footer MN0)} 60 -620 0 0 0.3 0.3 {}
T {bit 0: pass P0, generate G0 + footer, precharge, keeper (L 0.35), inverter} 260 -640 0 0 0.3 0.3 {}
T {bit 1: pass P1, generate G1 + footer, precharge, keeper (L 0.35), inverter} 620 -640 0 0 0.3 0.3 {}
T {bit 2: pass P2, generate G2 + footer, precharge, keeper (L 0.35), inverter} 980 -640 0 0 0.3 0.3 {}
T {bit 3: pass P3, generate G3 + footer, precharge, keeper (L 0.35), inverter} 1340 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 120 0 0 {name=MN0
L=0.15
W=0.64
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 60 120 80 120 {lab=CLK}
C {lab_pin.sym} 60 120 0 0 {name=l1 sig_type=std_logic lab=CLK}
N 120 120 140 120 {lab=VNB}
C {lab_pin.sym} 140 120 2 0 {name=l2 sig_type=std_logic lab=VNB}
N 120 70 120 90 {lab=F0}
C {lab_pin.sym} 120 70 2 0 {name=l3 sig_type=std_logic lab=F0}
N 120 150 120 170 {lab=VGND}
C {lab_pin.sym} 120 170 2 0 {name=l4 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MN1
L=0.15
W=0.64
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 60 0 80 0 {lab=CIN}
C {lab_pin.sym} 60 0 0 0 {name=l5 sig_type=std_logic lab=CIN}
N 120 0 140 0 {lab=VNB}
C {lab_pin.sym} 140 0 2 0 {name=l6 sig_type=std_logic lab=VNB}
N 120 -50 120 -30 {lab=X0}
C {lab_pin.sym} 120 -50 2 0 {name=l7 sig_type=std_logic lab=X0}
N 120 30 120 50 {lab=F0}
C {lab_pin.sym} 120 50 2 0 {name=l8 sig_type=std_logic lab=F0}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 -520 0 0 {name=MP0
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 60 -520 80 -520 {lab=CLK}
C {lab_pin.sym} 60 -520 0 0 {name=l9 sig_type=std_logic lab=CLK}
N 120 -520 140 -520 {lab=VPB}
C {lab_pin.sym} 140 -520 2 0 {name=l10 sig_type=std_logic lab=VPB}
N 120 -570 120 -550 {lab=VPWR}
C {lab_pin.sym} 120 -570 2 0 {name=l11 sig_type=std_logic lab=VPWR}
N 120 -490 120 -470 {lab=X0}
C {lab_pin.sym} 120 -470 2 0 {name=l12 sig_type=std_logic lab=X0}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=MN11
L=0.15
W=0.64
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 260 -300 280 -300 {lab=P0}
C {lab_pin.sym} 260 -300 0 0 {name=l13 sig_type=std_logic lab=P0}
N 320 -300 340 -300 {lab=VNB}
C {lab_pin.sym} 340 -300 2 0 {name=l14 sig_type=std_logic lab=VNB}
N 320 -350 320 -330 {lab=X0}
C {lab_pin.sym} 320 -350 2 0 {name=l15 sig_type=std_logic lab=X0}
N 320 -270 320 -250 {lab=NC1}
C {lab_pin.sym} 320 -250 2 0 {name=l16 sig_type=std_logic lab=NC1}
C {sky130_fd_pr/nfet_01v8.sym} 300 -120 0 0 {name=MN12
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 260 -120 280 -120 {lab=G0}
C {lab_pin.sym} 260 -120 0 0 {name=l17 sig_type=std_logic lab=G0}
N 320 -120 340 -120 {lab=VNB}
C {lab_pin.sym} 340 -120 2 0 {name=l18 sig_type=std_logic lab=VNB}
N 320 -170 320 -150 {lab=NC1}
C {lab_pin.sym} 320 -170 2 0 {name=l19 sig_type=std_logic lab=NC1}
N 320 -90 320 -70 {lab=F1}
C {lab_pin.sym} 320 -70 2 0 {name=l20 sig_type=std_logic lab=F1}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=MN13
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 260 60 280 60 {lab=CLK}
C {lab_pin.sym} 260 60 0 0 {name=l21 sig_type=std_logic lab=CLK}
N 320 60 340 60 {lab=VNB}
C {lab_pin.sym} 340 60 2 0 {name=l22 sig_type=std_logic lab=VNB}
N 320 10 320 30 {lab=F1}
C {lab_pin.sym} 320 10 2 0 {name=l23 sig_type=std_logic lab=F1}
N 320 90 320 110 {lab=VGND}
C {lab_pin.sym} 320 110 2 0 {name=l24 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -520 0 0 {name=MP11
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 260 -520 280 -520 {lab=CLK}
C {lab_pin.sym} 260 -520 0 0 {name=l25 sig_type=std_logic lab=CLK}
N 320 -520 340 -520 {lab=VPB}
C {lab_pin.sym} 340 -520 2 0 {name=l26 sig_type=std_logic lab=VPB}
N 320 -570 320 -550 {lab=VPWR}
C {lab_pin.sym} 320 -570 2 0 {name=l27 sig_type=std_logic lab=VPWR}
N 320 -490 320 -470 {lab=NC1}
C {lab_pin.sym} 320 -470 2 0 {name=l28 sig_type=std_logic lab=NC1}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 460 -520 0 0 {name=MP12
L=0.35
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 420 -520 440 -520 {lab=C1}
C {lab_pin.sym} 420 -520 0 0 {name=l29 sig_type=std_logic lab=C1}
N 480 -520 500 -520 {lab=VPB}
C {lab_pin.sym} 500 -520 2 0 {name=l30 sig_type=std_logic lab=VPB}
N 480 -570 480 -550 {lab=VPWR}
C {lab_pin.sym} 480 -570 2 0 {name=l31 sig_type=std_logic lab=VPWR}
N 480 -490 480 -470 {lab=NC1}
C {lab_pin.sym} 480 -470 2 0 {name=l32 sig_type=std_logic lab=NC1}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 460 -300 0 0 {name=MP13
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 420 -300 440 -300 {lab=NC1}
C {lab_pin.sym} 420 -300 0 0 {name=l33 sig_type=std_logic lab=NC1}
N 480 -300 500 -300 {lab=VPB}
C {lab_pin.sym} 500 -300 2 0 {name=l34 sig_type=std_logic lab=VPB}
N 480 -350 480 -330 {lab=VPWR}
C {lab_pin.sym} 480 -350 2 0 {name=l35 sig_type=std_logic lab=VPWR}
N 480 -270 480 -250 {lab=C1}
C {lab_pin.sym} 480 -250 2 0 {name=l36 sig_type=std_logic lab=C1}
C {sky130_fd_pr/nfet_01v8.sym} 460 -120 0 0 {name=MN14
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 420 -120 440 -120 {lab=NC1}
C {lab_pin.sym} 420 -120 0 0 {name=l37 sig_type=std_logic lab=NC1}
N 480 -120 500 -120 {lab=VNB}
C {lab_pin.sym} 500 -120 2 0 {name=l38 sig_type=std_logic lab=VNB}
N 480 -170 480 -150 {lab=C1}
C {lab_pin.sym} 480 -170 2 0 {name=l39 sig_type=std_logic lab=C1}
N 480 -90 480 -70 {lab=VGND}
C {lab_pin.sym} 480 -70 2 0 {name=l40 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 660 -300 0 0 {name=MN21
L=0.15
W=0.64
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 620 -300 640 -300 {lab=P1}
C {lab_pin.sym} 620 -300 0 0 {name=l41 sig_type=std_logic lab=P1}
N 680 -300 700 -300 {lab=VNB}
C {lab_pin.sym} 700 -300 2 0 {name=l42 sig_type=std_logic lab=VNB}
N 680 -350 680 -330 {lab=NC1}
C {lab_pin.sym} 680 -350 2 0 {name=l43 sig_type=std_logic lab=NC1}
N 680 -270 680 -250 {lab=NC2}
C {lab_pin.sym} 680 -250 2 0 {name=l44 sig_type=std_logic lab=NC2}
C {sky130_fd_pr/nfet_01v8.sym} 660 -120 0 0 {name=MN22
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 620 -120 640 -120 {lab=G1}
C {lab_pin.sym} 620 -120 0 0 {name=l45 sig_type=std_logic lab=G1}
N 680 -120 700 -120 {lab=VNB}
C {lab_pin.sym} 700 -120 2 0 {name=l46 sig_type=std_logic lab=VNB}
N 680 -170 680 -150 {lab=NC2}
C {lab_pin.sym} 680 -170 2 0 {name=l47 sig_type=std_logic lab=NC2}
N 680 -90 680 -70 {lab=F2}
C {lab_pin.sym} 680 -70 2 0 {name=l48 sig_type=std_logic lab=F2}
C {sky130_fd_pr/nfet_01v8.sym} 660 60 0 0 {name=MN23
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 620 60 640 60 {lab=CLK}
C {lab_pin.sym} 620 60 0 0 {name=l49 sig_type=std_logic lab=CLK}
N 680 60 700 60 {lab=VNB}
C {lab_pin.sym} 700 60 2 0 {name=l50 sig_type=std_logic lab=VNB}
N 680 10 680 30 {lab=F2}
C {lab_pin.sym} 680 10 2 0 {name=l51 sig_type=std_logic lab=F2}
N 680 90 680 110 {lab=VGND}
C {lab_pin.sym} 680 110 2 0 {name=l52 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 660 -520 0 0 {name=MP21
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 620 -520 640 -520 {lab=CLK}
C {lab_pin.sym} 620 -520 0 0 {name=l53 sig_type=std_logic lab=CLK}
N 680 -520 700 -520 {lab=VPB}
C {lab_pin.sym} 700 -520 2 0 {name=l54 sig_type=std_logic lab=VPB}
N 680 -570 680 -550 {lab=VPWR}
C {lab_pin.sym} 680 -570 2 0 {name=l55 sig_type=std_logic lab=VPWR}
N 680 -490 680 -470 {lab=NC2}
C {lab_pin.sym} 680 -470 2 0 {name=l56 sig_type=std_logic lab=NC2}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 820 -520 0 0 {name=MP22
L=0.35
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 780 -520 800 -520 {lab=C2}
C {lab_pin.sym} 780 -520 0 0 {name=l57 sig_type=std_logic lab=C2}
N 840 -520 860 -520 {lab=VPB}
C {lab_pin.sym} 860 -520 2 0 {name=l58 sig_type=std_logic lab=VPB}
N 840 -570 840 -550 {lab=VPWR}
C {lab_pin.sym} 840 -570 2 0 {name=l59 sig_type=std_logic lab=VPWR}
N 840 -490 840 -470 {lab=NC2}
C {lab_pin.sym} 840 -470 2 0 {name=l60 sig_type=std_logic lab=NC2}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 820 -300 0 0 {name=MP23
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 780 -300 800 -300 {lab=NC2}
C {lab_pin.sym} 780 -300 0 0 {name=l61 sig_type=std_logic lab=NC2}
N 840 -300 860 -300 {lab=VPB}
C {lab_pin.sym} 860 -300 2 0 {name=l62 sig_type=std_logic lab=VPB}
N 840 -350 840 -330 {lab=VPWR}
C {lab_pin.sym} 840 -350 2 0 {name=l63 sig_type=std_logic lab=VPWR}
N 840 -270 840 -250 {lab=C2}
C {lab_pin.sym} 840 -250 2 0 {name=l64 sig_type=std_logic lab=C2}
C {sky130_fd_pr/nfet_01v8.sym} 820 -120 0 0 {name=MN24
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 780 -120 800 -120 {lab=NC2}
C {lab_pin.sym} 780 -120 0 0 {name=l65 sig_type=std_logic lab=NC2}
N 840 -120 860 -120 {lab=VNB}
C {lab_pin.sym} 860 -120 2 0 {name=l66 sig_type=std_logic lab=VNB}
N 840 -170 840 -150 {lab=C2}
C {lab_pin.sym} 840 -170 2 0 {name=l67 sig_type=std_logic lab=C2}
N 840 -90 840 -70 {lab=VGND}
C {lab_pin.sym} 840 -70 2 0 {name=l68 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -300 0 0 {name=MN31
L=0.15
W=0.64
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 980 -300 1000 -300 {lab=P2}
C {lab_pin.sym} 980 -300 0 0 {name=l69 sig_type=std_logic lab=P2}
N 1040 -300 1060 -300 {lab=VNB}
C {lab_pin.sym} 1060 -300 2 0 {name=l70 sig_type=std_logic lab=VNB}
N 1040 -350 1040 -330 {lab=NC2}
C {lab_pin.sym} 1040 -350 2 0 {name=l71 sig_type=std_logic lab=NC2}
N 1040 -270 1040 -250 {lab=NC3}
C {lab_pin.sym} 1040 -250 2 0 {name=l72 sig_type=std_logic lab=NC3}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -120 0 0 {name=MN32
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 980 -120 1000 -120 {lab=G2}
C {lab_pin.sym} 980 -120 0 0 {name=l73 sig_type=std_logic lab=G2}
N 1040 -120 1060 -120 {lab=VNB}
C {lab_pin.sym} 1060 -120 2 0 {name=l74 sig_type=std_logic lab=VNB}
N 1040 -170 1040 -150 {lab=NC3}
C {lab_pin.sym} 1040 -170 2 0 {name=l75 sig_type=std_logic lab=NC3}
N 1040 -90 1040 -70 {lab=F3}
C {lab_pin.sym} 1040 -70 2 0 {name=l76 sig_type=std_logic lab=F3}
C {sky130_fd_pr/nfet_01v8.sym} 1020 60 0 0 {name=MN33
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 980 60 1000 60 {lab=CLK}
C {lab_pin.sym} 980 60 0 0 {name=l77 sig_type=std_logic lab=CLK}
N 1040 60 1060 60 {lab=VNB}
C {lab_pin.sym} 1060 60 2 0 {name=l78 sig_type=std_logic lab=VNB}
N 1040 10 1040 30 {lab=F3}
C {lab_pin.sym} 1040 10 2 0 {name=l79 sig_type=std_logic lab=F3}
N 1040 90 1040 110 {lab=VGND}
C {lab_pin.sym} 1040 110 2 0 {name=l80 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1020 -520 0 0 {name=MP31
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 980 -520 1000 -520 {lab=CLK}
C {lab_pin.sym} 980 -520 0 0 {name=l81 sig_type=std_logic lab=CLK}
N 1040 -520 1060 -520 {lab=VPB}
C {lab_pin.sym} 1060 -520 2 0 {name=l82 sig_type=std_logic lab=VPB}
N 1040 -570 1040 -550 {lab=VPWR}
C {lab_pin.sym} 1040 -570 2 0 {name=l83 sig_type=std_logic lab=VPWR}
N 1040 -490 1040 -470 {lab=NC3}
C {lab_pin.sym} 1040 -470 2 0 {name=l84 sig_type=std_logic lab=NC3}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1180 -520 0 0 {name=MP32
L=0.35
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 1140 -520 1160 -520 {lab=C3}
C {lab_pin.sym} 1140 -520 0 0 {name=l85 sig_type=std_logic lab=C3}
N 1200 -520 1220 -520 {lab=VPB}
C {lab_pin.sym} 1220 -520 2 0 {name=l86 sig_type=std_logic lab=VPB}
N 1200 -570 1200 -550 {lab=VPWR}
C {lab_pin.sym} 1200 -570 2 0 {name=l87 sig_type=std_logic lab=VPWR}
N 1200 -490 1200 -470 {lab=NC3}
C {lab_pin.sym} 1200 -470 2 0 {name=l88 sig_type=std_logic lab=NC3}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1180 -300 0 0 {name=MP33
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 1140 -300 1160 -300 {lab=NC3}
C {lab_pin.sym} 1140 -300 0 0 {name=l89 sig_type=std_logic lab=NC3}
N 1200 -300 1220 -300 {lab=VPB}
C {lab_pin.sym} 1220 -300 2 0 {name=l90 sig_type=std_logic lab=VPB}
N 1200 -350 1200 -330 {lab=VPWR}
C {lab_pin.sym} 1200 -350 2 0 {name=l91 sig_type=std_logic lab=VPWR}
N 1200 -270 1200 -250 {lab=C3}
C {lab_pin.sym} 1200 -250 2 0 {name=l92 sig_type=std_logic lab=C3}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -120 0 0 {name=MN34
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 1140 -120 1160 -120 {lab=NC3}
C {lab_pin.sym} 1140 -120 0 0 {name=l93 sig_type=std_logic lab=NC3}
N 1200 -120 1220 -120 {lab=VNB}
C {lab_pin.sym} 1220 -120 2 0 {name=l94 sig_type=std_logic lab=VNB}
N 1200 -170 1200 -150 {lab=C3}
C {lab_pin.sym} 1200 -170 2 0 {name=l95 sig_type=std_logic lab=C3}
N 1200 -90 1200 -70 {lab=VGND}
C {lab_pin.sym} 1200 -70 2 0 {name=l96 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -300 0 0 {name=MN41
L=0.15
W=0.64
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 1340 -300 1360 -300 {lab=P3}
C {lab_pin.sym} 1340 -300 0 0 {name=l97 sig_type=std_logic lab=P3}
N 1400 -300 1420 -300 {lab=VNB}
C {lab_pin.sym} 1420 -300 2 0 {name=l98 sig_type=std_logic lab=VNB}
N 1400 -350 1400 -330 {lab=NC3}
C {lab_pin.sym} 1400 -350 2 0 {name=l99 sig_type=std_logic lab=NC3}
N 1400 -270 1400 -250 {lab=NC4}
C {lab_pin.sym} 1400 -250 2 0 {name=l100 sig_type=std_logic lab=NC4}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -120 0 0 {name=MN42
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 1340 -120 1360 -120 {lab=G3}
C {lab_pin.sym} 1340 -120 0 0 {name=l101 sig_type=std_logic lab=G3}
N 1400 -120 1420 -120 {lab=VNB}
C {lab_pin.sym} 1420 -120 2 0 {name=l102 sig_type=std_logic lab=VNB}
N 1400 -170 1400 -150 {lab=NC4}
C {lab_pin.sym} 1400 -170 2 0 {name=l103 sig_type=std_logic lab=NC4}
N 1400 -90 1400 -70 {lab=F4}
C {lab_pin.sym} 1400 -70 2 0 {name=l104 sig_type=std_logic lab=F4}
C {sky130_fd_pr/nfet_01v8.sym} 1380 60 0 0 {name=MN43
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 1340 60 1360 60 {lab=CLK}
C {lab_pin.sym} 1340 60 0 0 {name=l105 sig_type=std_logic lab=CLK}
N 1400 60 1420 60 {lab=VNB}
C {lab_pin.sym} 1420 60 2 0 {name=l106 sig_type=std_logic lab=VNB}
N 1400 10 1400 30 {lab=F4}
C {lab_pin.sym} 1400 10 2 0 {name=l107 sig_type=std_logic lab=F4}
N 1400 90 1400 110 {lab=VGND}
C {lab_pin.sym} 1400 110 2 0 {name=l108 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1380 -520 0 0 {name=MP41
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 1340 -520 1360 -520 {lab=CLK}
C {lab_pin.sym} 1340 -520 0 0 {name=l109 sig_type=std_logic lab=CLK}
N 1400 -520 1420 -520 {lab=VPB}
C {lab_pin.sym} 1420 -520 2 0 {name=l110 sig_type=std_logic lab=VPB}
N 1400 -570 1400 -550 {lab=VPWR}
C {lab_pin.sym} 1400 -570 2 0 {name=l111 sig_type=std_logic lab=VPWR}
N 1400 -490 1400 -470 {lab=NC4}
C {lab_pin.sym} 1400 -470 2 0 {name=l112 sig_type=std_logic lab=NC4}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1540 -520 0 0 {name=MP42
L=0.35
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 1500 -520 1520 -520 {lab=C4}
C {lab_pin.sym} 1500 -520 0 0 {name=l113 sig_type=std_logic lab=C4}
N 1560 -520 1580 -520 {lab=VPB}
C {lab_pin.sym} 1580 -520 2 0 {name=l114 sig_type=std_logic lab=VPB}
N 1560 -570 1560 -550 {lab=VPWR}
C {lab_pin.sym} 1560 -570 2 0 {name=l115 sig_type=std_logic lab=VPWR}
N 1560 -490 1560 -470 {lab=NC4}
C {lab_pin.sym} 1560 -470 2 0 {name=l116 sig_type=std_logic lab=NC4}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1540 -300 0 0 {name=MP43
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 1500 -300 1520 -300 {lab=NC4}
C {lab_pin.sym} 1500 -300 0 0 {name=l117 sig_type=std_logic lab=NC4}
N 1560 -300 1580 -300 {lab=VPB}
C {lab_pin.sym} 1580 -300 2 0 {name=l118 sig_type=std_logic lab=VPB}
N 1560 -350 1560 -330 {lab=VPWR}
C {lab_pin.sym} 1560 -350 2 0 {name=l119 sig_type=std_logic lab=VPWR}
N 1560 -270 1560 -250 {lab=C4}
C {lab_pin.sym} 1560 -250 2 0 {name=l120 sig_type=std_logic lab=C4}
C {sky130_fd_pr/nfet_01v8.sym} 1540 -120 0 0 {name=MN44
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 1500 -120 1520 -120 {lab=NC4}
C {lab_pin.sym} 1500 -120 0 0 {name=l121 sig_type=std_logic lab=NC4}
N 1560 -120 1580 -120 {lab=VNB}
C {lab_pin.sym} 1580 -120 2 0 {name=l122 sig_type=std_logic lab=VNB}
N 1560 -170 1560 -150 {lab=C4}
C {lab_pin.sym} 1560 -170 2 0 {name=l123 sig_type=std_logic lab=C4}
N 1560 -90 1560 -70 {lab=VGND}
C {lab_pin.sym} 1560 -70 2 0 {name=l124 sig_type=std_logic lab=VGND}
C {ipin.sym} -300 -700 0 0 {name=pCLK lab=CLK sim_pinnumber=1}
C {ipin.sym} -300 -660 0 0 {name=pCIN lab=CIN sim_pinnumber=2}
C {ipin.sym} -300 -620 0 0 {name=pP0 lab=P0 sim_pinnumber=3}
C {ipin.sym} -300 -580 0 0 {name=pG0 lab=G0 sim_pinnumber=4}
C {ipin.sym} -300 -540 0 0 {name=pP1 lab=P1 sim_pinnumber=5}
C {ipin.sym} -300 -500 0 0 {name=pG1 lab=G1 sim_pinnumber=6}
C {ipin.sym} -300 -460 0 0 {name=pP2 lab=P2 sim_pinnumber=7}
C {ipin.sym} -300 -420 0 0 {name=pG2 lab=G2 sim_pinnumber=8}
C {ipin.sym} -300 -380 0 0 {name=pP3 lab=P3 sim_pinnumber=9}
C {ipin.sym} -300 -340 0 0 {name=pG3 lab=G3 sim_pinnumber=10}
C {iopin.sym} -300 -300 2 0 {name=pVGND lab=VGND sim_pinnumber=11}
C {iopin.sym} -300 -260 2 0 {name=pVNB lab=VNB sim_pinnumber=12}
C {iopin.sym} -300 -220 2 0 {name=pVPB lab=VPB sim_pinnumber=13}
C {iopin.sym} -300 -180 2 0 {name=pVPWR lab=VPWR sim_pinnumber=14}
C {opin.sym} 1900 -140 0 0 {name=pC1 lab=C1 sim_pinnumber=15}
C {opin.sym} 1900 -100 0 0 {name=pC2 lab=C2 sim_pinnumber=16}
C {opin.sym} 1900 -60 0 0 {name=pC3 lab=C3 sim_pinnumber=17}
C {opin.sym} 1900 -20 0 0 {name=pC4 lab=C4 sim_pinnumber=18}
