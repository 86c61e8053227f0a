v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dual-rail domino XOR3: DX falls (X rises) when A^B^CIN; DXN falls (XN rises) when ~(A^B^CIN)} -260 -760 0 0 0.3 0.3 {}
T {precharge MP1/MP4 (CLK low), keepers MP2/MP5 (L 0.25), output inverters} 60 -620 0 0 0.3 0.3 {}
T {A level: DX = A.NS0 + AN.NS1, DXN = A.NS1 + AN.NS0} 60 -390 0 0 0.3 0.3 {}
T {B level: NS1 grounded when B^CIN (B.NC0 + BN.NC1), NS0 when ~(B^CIN)} 60 -210 0 0 0.3 0.3 {}
T {CIN level and footers: NC1 = CIN.F1, NC0 = CINN.F2, F1/F2 = CLK} 60 -30 0 0 0.3 0.3 {}
T {MP7/MP8 precharge NS0/NS1 (internal nodes)} 1060 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 -520 0 0 {name=MP1
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 60 -520 80 -520 {lab=CLK}
C {lab_pin.sym} 60 -520 0 0 {name=l1 sig_type=std_logic lab=CLK}
N 120 -520 140 -520 {lab=VPB}
C {lab_pin.sym} 140 -520 2 0 {name=l2 sig_type=std_logic lab=VPB}
N 120 -570 120 -550 {lab=VPWR}
C {lab_pin.sym} 120 -570 2 0 {name=l3 sig_type=std_logic lab=VPWR}
N 120 -490 120 -470 {lab=DX}
C {lab_pin.sym} 120 -470 2 0 {name=l4 sig_type=std_logic lab=DX}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 260 -520 0 0 {name=MP2
L=0.25
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 220 -520 240 -520 {lab=X}
C {lab_pin.sym} 220 -520 0 0 {name=l5 sig_type=std_logic lab=X}
N 280 -520 300 -520 {lab=VPB}
C {lab_pin.sym} 300 -520 2 0 {name=l6 sig_type=std_logic lab=VPB}
N 280 -570 280 -550 {lab=VPWR}
C {lab_pin.sym} 280 -570 2 0 {name=l7 sig_type=std_logic lab=VPWR}
N 280 -490 280 -470 {lab=DX}
C {lab_pin.sym} 280 -470 2 0 {name=l8 sig_type=std_logic lab=DX}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 -520 0 0 {name=MP3
L=0.15
W=0.9
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 1460 -520 1480 -520 {lab=DX}
C {lab_pin.sym} 1460 -520 0 0 {name=l9 sig_type=std_logic lab=DX}
N 1520 -520 1540 -520 {lab=VPB}
C {lab_pin.sym} 1540 -520 2 0 {name=l10 sig_type=std_logic lab=VPB}
N 1520 -570 1520 -550 {lab=VPWR}
C {lab_pin.sym} 1520 -570 2 0 {name=l11 sig_type=std_logic lab=VPWR}
N 1520 -490 1520 -470 {lab=X}
C {lab_pin.sym} 1520 -470 2 0 {name=l12 sig_type=std_logic lab=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -300 0 0 {name=MN13
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 1460 -300 1480 -300 {lab=DX}
C {lab_pin.sym} 1460 -300 0 0 {name=l13 sig_type=std_logic lab=DX}
N 1520 -300 1540 -300 {lab=VNB}
C {lab_pin.sym} 1540 -300 2 0 {name=l14 sig_type=std_logic lab=VNB}
N 1520 -350 1520 -330 {lab=X}
C {lab_pin.sym} 1520 -350 2 0 {name=l15 sig_type=std_logic lab=X}
N 1520 -270 1520 -250 {lab=VGND}
C {lab_pin.sym} 1520 -250 2 0 {name=l16 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 -520 0 0 {name=MP4
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 660 -520 680 -520 {lab=CLK}
C {lab_pin.sym} 660 -520 0 0 {name=l17 sig_type=std_logic lab=CLK}
N 720 -520 740 -520 {lab=VPB}
C {lab_pin.sym} 740 -520 2 0 {name=l18 sig_type=std_logic lab=VPB}
N 720 -570 720 -550 {lab=VPWR}
C {lab_pin.sym} 720 -570 2 0 {name=l19 sig_type=std_logic lab=VPWR}
N 720 -490 720 -470 {lab=DXN}
C {lab_pin.sym} 720 -470 2 0 {name=l20 sig_type=std_logic lab=DXN}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 860 -520 0 0 {name=MP5
L=0.25
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 820 -520 840 -520 {lab=XN}
C {lab_pin.sym} 820 -520 0 0 {name=l21 sig_type=std_logic lab=XN}
N 880 -520 900 -520 {lab=VPB}
C {lab_pin.sym} 900 -520 2 0 {name=l22 sig_type=std_logic lab=VPB}
N 880 -570 880 -550 {lab=VPWR}
C {lab_pin.sym} 880 -570 2 0 {name=l23 sig_type=std_logic lab=VPWR}
N 880 -490 880 -470 {lab=DXN}
C {lab_pin.sym} 880 -470 2 0 {name=l24 sig_type=std_logic lab=DXN}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1700 -520 0 0 {name=MP6
L=0.15
W=0.9
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 1660 -520 1680 -520 {lab=DXN}
C {lab_pin.sym} 1660 -520 0 0 {name=l25 sig_type=std_logic lab=DXN}
N 1720 -520 1740 -520 {lab=VPB}
C {lab_pin.sym} 1740 -520 2 0 {name=l26 sig_type=std_logic lab=VPB}
N 1720 -570 1720 -550 {lab=VPWR}
C {lab_pin.sym} 1720 -570 2 0 {name=l27 sig_type=std_logic lab=VPWR}
N 1720 -490 1720 -470 {lab=XN}
C {lab_pin.sym} 1720 -470 2 0 {name=l28 sig_type=std_logic lab=XN}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -300 0 0 {name=MN14
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 1660 -300 1680 -300 {lab=DXN}
C {lab_pin.sym} 1660 -300 0 0 {name=l29 sig_type=std_logic lab=DXN}
N 1720 -300 1740 -300 {lab=VNB}
C {lab_pin.sym} 1740 -300 2 0 {name=l30 sig_type=std_logic lab=VNB}
N 1720 -350 1720 -330 {lab=XN}
C {lab_pin.sym} 1720 -350 2 0 {name=l31 sig_type=std_logic lab=XN}
N 1720 -270 1720 -250 {lab=VGND}
C {lab_pin.sym} 1720 -250 2 0 {name=l32 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 -520 0 0 {name=MP7
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 1060 -520 1080 -520 {lab=CLK}
C {lab_pin.sym} 1060 -520 0 0 {name=l33 sig_type=std_logic lab=CLK}
N 1120 -520 1140 -520 {lab=VPB}
C {lab_pin.sym} 1140 -520 2 0 {name=l34 sig_type=std_logic lab=VPB}
N 1120 -570 1120 -550 {lab=VPWR}
C {lab_pin.sym} 1120 -570 2 0 {name=l35 sig_type=std_logic lab=VPWR}
N 1120 -490 1120 -470 {lab=NS0}
C {lab_pin.sym} 1120 -470 2 0 {name=l36 sig_type=std_logic lab=NS0}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1260 -520 0 0 {name=MP8
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 1220 -520 1240 -520 {lab=CLK}
C {lab_pin.sym} 1220 -520 0 0 {name=l37 sig_type=std_logic lab=CLK}
N 1280 -520 1300 -520 {lab=VPB}
C {lab_pin.sym} 1300 -520 2 0 {name=l38 sig_type=std_logic lab=VPB}
N 1280 -570 1280 -550 {lab=VPWR}
C {lab_pin.sym} 1280 -570 2 0 {name=l39 sig_type=std_logic lab=VPWR}
N 1280 -490 1280 -470 {lab=NS1}
C {lab_pin.sym} 1280 -470 2 0 {name=l40 sig_type=std_logic lab=NS1}
C {sky130_fd_pr/nfet_01v8.sym} 100 -300 0 0 {name=MN9
L=0.15
W=0.65
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 60 -300 80 -300 {lab=A}
C {lab_pin.sym} 60 -300 0 0 {name=l41 sig_type=std_logic lab=A}
N 120 -300 140 -300 {lab=VNB}
C {lab_pin.sym} 140 -300 2 0 {name=l42 sig_type=std_logic lab=VNB}
N 120 -350 120 -330 {lab=DX}
C {lab_pin.sym} 120 -350 2 0 {name=l43 sig_type=std_logic lab=DX}
N 120 -270 120 -250 {lab=NS0}
C {lab_pin.sym} 120 -250 2 0 {name=l44 sig_type=std_logic lab=NS0}
C {sky130_fd_pr/nfet_01v8.sym} 260 -300 0 0 {name=MN10
L=0.15
W=0.65
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 220 -300 240 -300 {lab=AN}
C {lab_pin.sym} 220 -300 0 0 {name=l45 sig_type=std_logic lab=AN}
N 280 -300 300 -300 {lab=VNB}
C {lab_pin.sym} 300 -300 2 0 {name=l46 sig_type=std_logic lab=VNB}
N 280 -350 280 -330 {lab=DX}
C {lab_pin.sym} 280 -350 2 0 {name=l47 sig_type=std_logic lab=DX}
N 280 -270 280 -250 {lab=NS1}
C {lab_pin.sym} 280 -250 2 0 {name=l48 sig_type=std_logic lab=NS1}
C {sky130_fd_pr/nfet_01v8.sym} 700 -300 0 0 {name=MN11
L=0.15
W=0.65
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 660 -300 680 -300 {lab=A}
C {lab_pin.sym} 660 -300 0 0 {name=l49 sig_type=std_logic lab=A}
N 720 -300 740 -300 {lab=VNB}
C {lab_pin.sym} 740 -300 2 0 {name=l50 sig_type=std_logic lab=VNB}
N 720 -350 720 -330 {lab=DXN}
C {lab_pin.sym} 720 -350 2 0 {name=l51 sig_type=std_logic lab=DXN}
N 720 -270 720 -250 {lab=NS1}
C {lab_pin.sym} 720 -250 2 0 {name=l52 sig_type=std_logic lab=NS1}
C {sky130_fd_pr/nfet_01v8.sym} 860 -300 0 0 {name=MN12
L=0.15
W=0.65
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 820 -300 840 -300 {lab=AN}
C {lab_pin.sym} 820 -300 0 0 {name=l53 sig_type=std_logic lab=AN}
N 880 -300 900 -300 {lab=VNB}
C {lab_pin.sym} 900 -300 2 0 {name=l54 sig_type=std_logic lab=VNB}
N 880 -350 880 -330 {lab=DXN}
C {lab_pin.sym} 880 -350 2 0 {name=l55 sig_type=std_logic lab=DXN}
N 880 -270 880 -250 {lab=NS0}
C {lab_pin.sym} 880 -250 2 0 {name=l56 sig_type=std_logic lab=NS0}
C {sky130_fd_pr/nfet_01v8.sym} 100 -120 0 0 {name=MN5
L=0.15
W=0.65
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 60 -120 80 -120 {lab=B}
C {lab_pin.sym} 60 -120 0 0 {name=l57 sig_type=std_logic lab=B}
N 120 -120 140 -120 {lab=VNB}
C {lab_pin.sym} 140 -120 2 0 {name=l58 sig_type=std_logic lab=VNB}
N 120 -170 120 -150 {lab=NS1}
C {lab_pin.sym} 120 -170 2 0 {name=l59 sig_type=std_logic lab=NS1}
N 120 -90 120 -70 {lab=NC0}
C {lab_pin.sym} 120 -70 2 0 {name=l60 sig_type=std_logic lab=NC0}
C {sky130_fd_pr/nfet_01v8.sym} 260 -120 0 0 {name=MN6
L=0.15
W=0.65
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 220 -120 240 -120 {lab=BN}
C {lab_pin.sym} 220 -120 0 0 {name=l61 sig_type=std_logic lab=BN}
N 280 -120 300 -120 {lab=VNB}
C {lab_pin.sym} 300 -120 2 0 {name=l62 sig_type=std_logic lab=VNB}
N 280 -170 280 -150 {lab=NS1}
C {lab_pin.sym} 280 -170 2 0 {name=l63 sig_type=std_logic lab=NS1}
N 280 -90 280 -70 {lab=NC1}
C {lab_pin.sym} 280 -70 2 0 {name=l64 sig_type=std_logic lab=NC1}
C {sky130_fd_pr/nfet_01v8.sym} 700 -120 0 0 {name=MN7
L=0.15
W=0.65
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 660 -120 680 -120 {lab=B}
C {lab_pin.sym} 660 -120 0 0 {name=l65 sig_type=std_logic lab=B}
N 720 -120 740 -120 {lab=VNB}
C {lab_pin.sym} 740 -120 2 0 {name=l66 sig_type=std_logic lab=VNB}
N 720 -170 720 -150 {lab=NS0}
C {lab_pin.sym} 720 -170 2 0 {name=l67 sig_type=std_logic lab=NS0}
N 720 -90 720 -70 {lab=NC1}
C {lab_pin.sym} 720 -70 2 0 {name=l68 sig_type=std_logic lab=NC1}
C {sky130_fd_pr/nfet_01v8.sym} 860 -120 0 0 {name=MN8
L=0.15
W=0.65
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 820 -120 840 -120 {lab=BN}
C {lab_pin.sym} 820 -120 0 0 {name=l69 sig_type=std_logic lab=BN}
N 880 -120 900 -120 {lab=VNB}
C {lab_pin.sym} 900 -120 2 0 {name=l70 sig_type=std_logic lab=VNB}
N 880 -170 880 -150 {lab=NS0}
C {lab_pin.sym} 880 -170 2 0 {name=l71 sig_type=std_logic lab=NS0}
N 880 -90 880 -70 {lab=NC0}
C {lab_pin.sym} 880 -70 2 0 {name=l72 sig_type=std_logic lab=NC0}
C {sky130_fd_pr/nfet_01v8.sym} 100 60 0 0 {name=MN1
L=0.15
W=0.65
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 60 60 80 60 {lab=CIN}
C {lab_pin.sym} 60 60 0 0 {name=l73 sig_type=std_logic lab=CIN}
N 120 60 140 60 {lab=VNB}
C {lab_pin.sym} 140 60 2 0 {name=l74 sig_type=std_logic lab=VNB}
N 120 10 120 30 {lab=NC1}
C {lab_pin.sym} 120 10 2 0 {name=l75 sig_type=std_logic lab=NC1}
N 120 90 120 110 {lab=F1}
C {lab_pin.sym} 120 110 2 0 {name=l76 sig_type=std_logic lab=F1}
C {sky130_fd_pr/nfet_01v8.sym} 700 60 0 0 {name=MN4
L=0.15
W=0.65
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 660 60 680 60 {lab=CINN}
C {lab_pin.sym} 660 60 0 0 {name=l77 sig_type=std_logic lab=CINN}
N 720 60 740 60 {lab=VNB}
C {lab_pin.sym} 740 60 2 0 {name=l78 sig_type=std_logic lab=VNB}
N 720 10 720 30 {lab=NC0}
C {lab_pin.sym} 720 10 2 0 {name=l79 sig_type=std_logic lab=NC0}
N 720 90 720 110 {lab=F2}
C {lab_pin.sym} 720 110 2 0 {name=l80 sig_type=std_logic lab=F2}
C {sky130_fd_pr/nfet_01v8.sym} 100 220 0 0 {name=MN2
L=0.15
W=0.65
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 60 220 80 220 {lab=CLK}
C {lab_pin.sym} 60 220 0 0 {name=l81 sig_type=std_logic lab=CLK}
N 120 220 140 220 {lab=VNB}
C {lab_pin.sym} 140 220 2 0 {name=l82 sig_type=std_logic lab=VNB}
N 120 170 120 190 {lab=F1}
C {lab_pin.sym} 120 170 2 0 {name=l83 sig_type=std_logic lab=F1}
N 120 250 120 270 {lab=VGND}
C {lab_pin.sym} 120 270 2 0 {name=l84 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 700 220 0 0 {name=MN3
L=0.15
W=0.65
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 660 220 680 220 {lab=CLK}
C {lab_pin.sym} 660 220 0 0 {name=l85 sig_type=std_logic lab=CLK}
N 720 220 740 220 {lab=VNB}
C {lab_pin.sym} 740 220 2 0 {name=l86 sig_type=std_logic lab=VNB}
N 720 170 720 190 {lab=F2}
C {lab_pin.sym} 720 170 2 0 {name=l87 sig_type=std_logic lab=F2}
N 720 250 720 270 {lab=VGND}
C {lab_pin.sym} 720 270 2 0 {name=l88 sig_type=std_logic lab=VGND}
C {ipin.sym} -300 -700 0 0 {name=pCLK lab=CLK sim_pinnumber=1}
C {ipin.sym} -300 -660 0 0 {name=pA lab=A sim_pinnumber=2}
C {ipin.sym} -300 -620 0 0 {name=pAN lab=AN sim_pinnumber=3}
C {ipin.sym} -300 -580 0 0 {name=pB lab=B sim_pinnumber=4}
C {ipin.sym} -300 -540 0 0 {name=pBN lab=BN sim_pinnumber=5}
C {ipin.sym} -300 -500 0 0 {name=pCIN lab=CIN sim_pinnumber=6}
C {ipin.sym} -300 -460 0 0 {name=pCINN lab=CINN sim_pinnumber=7}
C {iopin.sym} -300 -420 2 0 {name=pVGND lab=VGND sim_pinnumber=8}
C {iopin.sym} -300 -380 2 0 {name=pVNB lab=VNB sim_pinnumber=9}
C {iopin.sym} -300 -340 2 0 {name=pVPB lab=VPB sim_pinnumber=10}
C {iopin.sym} -300 -300 2 0 {name=pVPWR lab=VPWR sim_pinnumber=11}
C {opin.sym} 1900 -260 0 0 {name=pX lab=X sim_pinnumber=12}
C {opin.sym} 1900 -220 0 0 {name=pXN lab=XN sim_pinnumber=13}
