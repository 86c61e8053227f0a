v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 -300 0 0 {name=MP1
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 60 -300 80 -300 {lab=A}
C {lab_pin.sym} 60 -300 0 0 {name=l8 sig_type=std_logic lab=A}
N 120 -300 140 -300 {lab=VPB}
C {lab_pin.sym} 140 -300 2 0 {name=l10 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 -380 0 0 {name=MP2
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 60 -380 80 -380 {lab=B}
C {lab_pin.sym} 60 -380 0 0 {name=l13 sig_type=std_logic lab=B}
N 120 -380 140 -380 {lab=VPB}
C {lab_pin.sym} 140 -380 2 0 {name=l15 sig_type=std_logic lab=VPB}
N 120 -270 120 -240 {lab=COB}
N 120 -350 120 -330 {lab=p1}
C {lab_pin.sym} 120 -330 2 0 {name=l18 sig_type=std_logic lab=p1}
N 120 -520 120 -410 {lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 100 -180 0 0 {name=MN1
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 60 -180 80 -180 {lab=A}
C {lab_pin.sym} 60 -180 0 0 {name=l22 sig_type=std_logic lab=A}
N 120 -180 140 -180 {lab=VNB}
C {lab_pin.sym} 140 -180 2 0 {name=l24 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=MN2
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 60 -100 80 -100 {lab=B}
C {lab_pin.sym} 60 -100 0 0 {name=l27 sig_type=std_logic lab=B}
N 120 -100 140 -100 {lab=VNB}
C {lab_pin.sym} 140 -100 2 0 {name=l29 sig_type=std_logic lab=VNB}
N 120 -240 120 -210 {lab=COB}
N 120 -150 120 -130 {lab=n1}
C {lab_pin.sym} 120 -150 2 0 {name=l32 sig_type=std_logic lab=n1}
N 120 -70 120 40 {lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 260 -300 0 0 {name=MP3
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 220 -300 240 -300 {lab=CIN}
C {lab_pin.sym} 220 -300 0 0 {name=l36 sig_type=std_logic lab=CIN}
N 280 -300 300 -300 {lab=VPB}
C {lab_pin.sym} 300 -300 2 0 {name=l38 sig_type=std_logic lab=VPB}
N 280 -270 280 -240 {lab=COB}
C {sky130_fd_pr/nfet_01v8.sym} 260 -180 0 0 {name=MN3
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 220 -180 240 -180 {lab=CIN}
C {lab_pin.sym} 220 -180 0 0 {name=l42 sig_type=std_logic lab=CIN}
N 280 -180 300 -180 {lab=VNB}
C {lab_pin.sym} 300 -180 2 0 {name=l44 sig_type=std_logic lab=VNB}
N 280 -240 280 -210 {lab=COB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 260 -380 0 0 {name=MP4
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 220 -380 240 -380 {lab=A}
C {lab_pin.sym} 220 -380 0 0 {name=l48 sig_type=std_logic lab=A}
N 280 -380 300 -380 {lab=VPB}
C {lab_pin.sym} 300 -380 2 0 {name=l50 sig_type=std_logic lab=VPB}
N 280 -520 280 -410 {lab=VPWR}
N 280 -350 280 -340 {lab=p2}
C {sky130_fd_pr/nfet_01v8.sym} 260 -100 0 0 {name=MN4
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 220 -100 240 -100 {lab=A}
C {lab_pin.sym} 220 -100 0 0 {name=l55 sig_type=std_logic lab=A}
N 280 -100 300 -100 {lab=VNB}
C {lab_pin.sym} 300 -100 2 0 {name=l57 sig_type=std_logic lab=VNB}
N 280 -140 280 -130 {lab=n2}
N 280 -70 280 40 {lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 420 -380 0 0 {name=MP5
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 380 -380 400 -380 {lab=B}
C {lab_pin.sym} 380 -380 0 0 {name=l62 sig_type=std_logic lab=B}
N 440 -380 460 -380 {lab=VPB}
C {lab_pin.sym} 460 -380 2 0 {name=l64 sig_type=std_logic lab=VPB}
N 440 -520 440 -410 {lab=VPWR}
N 440 -350 440 -340 {lab=p2}
C {sky130_fd_pr/nfet_01v8.sym} 420 -100 0 0 {name=MN5
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 380 -100 400 -100 {lab=B}
C {lab_pin.sym} 380 -100 0 0 {name=l69 sig_type=std_logic lab=B}
N 440 -100 460 -100 {lab=VNB}
C {lab_pin.sym} 460 -100 2 0 {name=l71 sig_type=std_logic lab=VNB}
N 440 -140 440 -130 {lab=n2}
N 440 -70 440 40 {lab=VGND}
N 280 -330 280 -340 {lab=p2}
N 280 -150 280 -140 {lab=n2}
N 280 -340 440 -340 {lab=p2}
N 280 -140 440 -140 {lab=n2}
C {lab_pin.sym} 440 -340 2 0 {name=l78 sig_type=std_logic lab=p2}
C {lab_pin.sym} 440 -140 2 0 {name=l79 sig_type=std_logic lab=n2}
N 120 -240 280 -240 {lab=COB}
C {lab_pin.sym} 320 -240 2 0 {name=l81 sig_type=std_logic lab=COB}
N 280 -240 320 -240 {lab=COB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 640 -300 0 0 {name=MP6
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 600 -300 620 -300 {lab=A}
C {lab_pin.sym} 600 -300 0 0 {name=l85 sig_type=std_logic lab=A}
N 660 -300 680 -300 {lab=VPB}
C {lab_pin.sym} 680 -300 2 0 {name=l87 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 640 -380 0 0 {name=MP7
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 600 -380 620 -380 {lab=B}
C {lab_pin.sym} 600 -380 0 0 {name=l90 sig_type=std_logic lab=B}
N 660 -380 680 -380 {lab=VPB}
C {lab_pin.sym} 680 -380 2 0 {name=l92 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 640 -460 0 0 {name=MP8
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 600 -460 620 -460 {lab=CIN}
C {lab_pin.sym} 600 -460 0 0 {name=l95 sig_type=std_logic lab=CIN}
N 660 -460 680 -460 {lab=VPB}
C {lab_pin.sym} 680 -460 2 0 {name=l97 sig_type=std_logic lab=VPB}
N 660 -270 660 -240 {lab=SB}
N 660 -350 660 -330 {lab=p3}
C {lab_pin.sym} 660 -330 2 0 {name=l100 sig_type=std_logic lab=p3}
N 660 -430 660 -410 {lab=p4}
C {lab_pin.sym} 660 -410 2 0 {name=l102 sig_type=std_logic lab=p4}
N 660 -520 660 -490 {lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 640 -180 0 0 {name=MN6
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 600 -180 620 -180 {lab=A}
C {lab_pin.sym} 600 -180 0 0 {name=l106 sig_type=std_logic lab=A}
N 660 -180 680 -180 {lab=VNB}
C {lab_pin.sym} 680 -180 2 0 {name=l108 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 640 -100 0 0 {name=MN7
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 600 -100 620 -100 {lab=B}
C {lab_pin.sym} 600 -100 0 0 {name=l111 sig_type=std_logic lab=B}
N 660 -100 680 -100 {lab=VNB}
C {lab_pin.sym} 680 -100 2 0 {name=l113 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 640 -20 0 0 {name=MN8
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 600 -20 620 -20 {lab=CIN}
C {lab_pin.sym} 600 -20 0 0 {name=l116 sig_type=std_logic lab=CIN}
N 660 -20 680 -20 {lab=VNB}
C {lab_pin.sym} 680 -20 2 0 {name=l118 sig_type=std_logic lab=VNB}
N 660 -240 660 -210 {lab=SB}
N 660 -150 660 -130 {lab=n3}
C {lab_pin.sym} 660 -150 2 0 {name=l121 sig_type=std_logic lab=n3}
N 660 -70 660 -50 {lab=n4}
C {lab_pin.sym} 660 -70 2 0 {name=l123 sig_type=std_logic lab=n4}
N 660 10 660 40 {lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 -300 0 0 {name=MP9
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 760 -300 780 -300 {lab=COB}
C {lab_pin.sym} 760 -300 0 0 {name=l127 sig_type=std_logic lab=COB}
N 820 -300 840 -300 {lab=VPB}
C {lab_pin.sym} 840 -300 2 0 {name=l129 sig_type=std_logic lab=VPB}
N 820 -270 820 -240 {lab=SB}
C {sky130_fd_pr/nfet_01v8.sym} 800 -180 0 0 {name=MN9
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 760 -180 780 -180 {lab=COB}
C {lab_pin.sym} 760 -180 0 0 {name=l133 sig_type=std_logic lab=COB}
N 820 -180 840 -180 {lab=VNB}
C {lab_pin.sym} 840 -180 2 0 {name=l135 sig_type=std_logic lab=VNB}
N 820 -240 820 -210 {lab=SB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 -380 0 0 {name=MP10
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 760 -380 780 -380 {lab=A}
C {lab_pin.sym} 760 -380 0 0 {name=l139 sig_type=std_logic lab=A}
N 820 -380 840 -380 {lab=VPB}
C {lab_pin.sym} 840 -380 2 0 {name=l141 sig_type=std_logic lab=VPB}
N 820 -520 820 -410 {lab=VPWR}
N 820 -350 820 -340 {lab=p5}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MN10
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 760 -100 780 -100 {lab=A}
C {lab_pin.sym} 760 -100 0 0 {name=l146 sig_type=std_logic lab=A}
N 820 -100 840 -100 {lab=VNB}
C {lab_pin.sym} 840 -100 2 0 {name=l148 sig_type=std_logic lab=VNB}
N 820 -140 820 -130 {lab=n5}
N 820 -70 820 40 {lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 960 -380 0 0 {name=MP11
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 920 -380 940 -380 {lab=B}
C {lab_pin.sym} 920 -380 0 0 {name=l153 sig_type=std_logic lab=B}
N 980 -380 1000 -380 {lab=VPB}
C {lab_pin.sym} 1000 -380 2 0 {name=l155 sig_type=std_logic lab=VPB}
N 980 -520 980 -410 {lab=VPWR}
N 980 -350 980 -340 {lab=p5}
C {sky130_fd_pr/nfet_01v8.sym} 960 -100 0 0 {name=MN11
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 920 -100 940 -100 {lab=B}
C {lab_pin.sym} 920 -100 0 0 {name=l160 sig_type=std_logic lab=B}
N 980 -100 1000 -100 {lab=VNB}
C {lab_pin.sym} 1000 -100 2 0 {name=l162 sig_type=std_logic lab=VNB}
N 980 -140 980 -130 {lab=n5}
N 980 -70 980 40 {lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1120 -380 0 0 {name=MP12
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 1080 -380 1100 -380 {lab=CIN}
C {lab_pin.sym} 1080 -380 0 0 {name=l167 sig_type=std_logic lab=CIN}
N 1140 -380 1160 -380 {lab=VPB}
C {lab_pin.sym} 1160 -380 2 0 {name=l169 sig_type=std_logic lab=VPB}
N 1140 -520 1140 -410 {lab=VPWR}
N 1140 -350 1140 -340 {lab=p5}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -100 0 0 {name=MN12
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 1080 -100 1100 -100 {lab=CIN}
C {lab_pin.sym} 1080 -100 0 0 {name=l174 sig_type=std_logic lab=CIN}
N 1140 -100 1160 -100 {lab=VNB}
C {lab_pin.sym} 1160 -100 2 0 {name=l176 sig_type=std_logic lab=VNB}
N 1140 -140 1140 -130 {lab=n5}
N 1140 -70 1140 40 {lab=VGND}
N 820 -330 820 -340 {lab=p5}
N 820 -150 820 -140 {lab=n5}
N 820 -340 1140 -340 {lab=p5}
N 820 -140 1140 -140 {lab=n5}
C {lab_pin.sym} 1140 -340 2 0 {name=l183 sig_type=std_logic lab=p5}
C {lab_pin.sym} 1140 -140 2 0 {name=l184 sig_type=std_logic lab=n5}
N 660 -240 820 -240 {lab=SB}
C {lab_pin.sym} 860 -240 2 0 {name=l186 sig_type=std_logic lab=SB}
N 820 -240 860 -240 {lab=SB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1340 -300 0 0 {name=MP13
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 1300 -300 1320 -300 {lab=COB}
C {lab_pin.sym} 1300 -300 0 0 {name=l190 sig_type=std_logic lab=COB}
N 1360 -300 1380 -300 {lab=VPB}
C {lab_pin.sym} 1380 -300 2 0 {name=l192 sig_type=std_logic lab=VPB}
N 1360 -520 1360 -330 {lab=VPWR}
N 1360 -270 1360 -240 {lab=COUT}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -180 0 0 {name=MN13
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 1300 -180 1320 -180 {lab=COB}
C {lab_pin.sym} 1300 -180 0 0 {name=l197 sig_type=std_logic lab=COB}
N 1360 -180 1380 -180 {lab=VNB}
C {lab_pin.sym} 1380 -180 2 0 {name=l199 sig_type=std_logic lab=VNB}
N 1360 -240 1360 -210 {lab=COUT}
N 1360 -150 1360 40 {lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1560 -300 0 0 {name=MP15
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 1520 -300 1540 -300 {lab=COB}
C {lab_pin.sym} 1520 -300 0 0 {name=l320 sig_type=std_logic lab=COB}
N 1580 -300 1600 -300 {lab=VPB}
C {lab_pin.sym} 1600 -300 2 0 {name=l322 sig_type=std_logic lab=VPB}
N 1580 -520 1580 -330 {lab=VPWR}
N 1580 -270 1580 -240 {lab=COUT}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -180 0 0 {name=MN15
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 1520 -180 1540 -180 {lab=COB}
C {lab_pin.sym} 1520 -180 0 0 {name=l327 sig_type=std_logic lab=COB}
N 1580 -180 1600 -180 {lab=VNB}
C {lab_pin.sym} 1600 -180 2 0 {name=l329 sig_type=std_logic lab=VNB}
N 1580 -240 1580 -210 {lab=COUT}
N 1580 -150 1580 40 {lab=VGND}
N 1360 -240 1580 -240 {lab=COUT}
N 1580 -240 1660 -240 {lab=COUT}
C {opin.sym} 1660 -240 0 0 {name=pCOUT lab=COUT sim_pinnumber=8}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1780 -300 0 0 {name=MP14
L=0.15
W=1.00
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 1740 -300 1760 -300 {lab=SB}
C {lab_pin.sym} 1740 -300 0 0 {name=l206 sig_type=std_logic lab=SB}
N 1800 -300 1820 -300 {lab=VPB}
C {lab_pin.sym} 1820 -300 2 0 {name=l208 sig_type=std_logic lab=VPB}
N 1800 -520 1800 -330 {lab=VPWR}
N 1800 -270 1800 -240 {lab=SUM}
C {sky130_fd_pr/nfet_01v8.sym} 1780 -180 0 0 {name=MN14
L=0.15
W=0.73
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 1740 -180 1760 -180 {lab=SB}
C {lab_pin.sym} 1740 -180 0 0 {name=l213 sig_type=std_logic lab=SB}
N 1800 -180 1820 -180 {lab=VNB}
C {lab_pin.sym} 1820 -180 2 0 {name=l215 sig_type=std_logic lab=VNB}
N 1800 -240 1800 -210 {lab=SUM}
N 1800 -150 1800 40 {lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 -300 0 0 {name=MP16
L=0.15
W=1.00
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 1960 -300 1980 -300 {lab=SB}
C {lab_pin.sym} 1960 -300 0 0 {name=l420 sig_type=std_logic lab=SB}
N 2020 -300 2040 -300 {lab=VPB}
C {lab_pin.sym} 2040 -300 2 0 {name=l422 sig_type=std_logic lab=VPB}
N 2020 -520 2020 -330 {lab=VPWR}
N 2020 -270 2020 -240 {lab=SUM}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -180 0 0 {name=MN16
L=0.15
W=0.73
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 1960 -180 1980 -180 {lab=SB}
C {lab_pin.sym} 1960 -180 0 0 {name=l427 sig_type=std_logic lab=SB}
N 2020 -180 2040 -180 {lab=VNB}
C {lab_pin.sym} 2040 -180 2 0 {name=l429 sig_type=std_logic lab=VNB}
N 2020 -240 2020 -210 {lab=SUM}
N 2020 -150 2020 40 {lab=VGND}
N 1800 -240 2020 -240 {lab=SUM}
N 2020 -240 2100 -240 {lab=SUM}
C {opin.sym} 2100 -240 0 0 {name=pSUM lab=SUM sim_pinnumber=9}
N -100 -520 2020 -520 {lab=VPWR}
N -100 40 2020 40 {lab=VGND}
C {ipin.sym} -140 -300 0 0 {name=pA lab=A sim_pinnumber=1}
C {ipin.sym} -140 -260 0 0 {name=pB lab=B sim_pinnumber=2}
C {ipin.sym} -140 -220 0 0 {name=pCIN lab=CIN sim_pinnumber=3}
C {iopin.sym} -100 -520 2 0 {name=pVPWR lab=VPWR sim_pinnumber=7}
C {iopin.sym} -100 40 2 0 {name=pVGND lab=VGND sim_pinnumber=4}
C {iopin.sym} -140 -140 2 0 {name=pVPB lab=VPB sim_pinnumber=6}
C {iopin.sym} -140 -100 2 0 {name=pVNB lab=VNB sim_pinnumber=5}
