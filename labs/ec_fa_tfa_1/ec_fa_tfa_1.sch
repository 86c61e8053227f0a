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
C {lab_pin.sym} 60 -300 0 0 {name=l1 sig_type=std_logic lab=A}
N 120 -300 140 -300 {lab=VPB}
C {lab_pin.sym} 140 -300 2 0 {name=l2 sig_type=std_logic lab=VPB}
N 120 -270 120 -250 {lab=AN}
C {lab_pin.sym} 120 -250 2 0 {name=l3 sig_type=std_logic lab=AN}
N 120 -330 120 -350 {lab=VPWR}
C {lab_pin.sym} 120 -350 2 0 {name=l4 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 100 -140 0 0 {name=MN1
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 60 -140 80 -140 {lab=A}
C {lab_pin.sym} 60 -140 0 0 {name=l5 sig_type=std_logic lab=A}
N 120 -140 140 -140 {lab=VNB}
C {lab_pin.sym} 140 -140 2 0 {name=l6 sig_type=std_logic lab=VNB}
N 120 -170 120 -190 {lab=AN}
C {lab_pin.sym} 120 -190 2 0 {name=l7 sig_type=std_logic lab=AN}
N 120 -110 120 -90 {lab=VGND}
C {lab_pin.sym} 120 -90 2 0 {name=l8 sig_type=std_logic lab=VGND}
N 120 -250 120 -190 {lab=AN}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -300 0 0 {name=MP2
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 260 -300 280 -300 {lab=A}
C {lab_pin.sym} 260 -300 0 0 {name=l9 sig_type=std_logic lab=A}
N 320 -300 340 -300 {lab=VPB}
C {lab_pin.sym} 340 -300 2 0 {name=l10 sig_type=std_logic lab=VPB}
N 320 -270 320 -250 {lab=H}
C {lab_pin.sym} 320 -250 2 0 {name=l11 sig_type=std_logic lab=H}
N 320 -330 320 -350 {lab=B}
C {lab_pin.sym} 320 -350 2 0 {name=l12 sig_type=std_logic lab=B}
C {sky130_fd_pr/nfet_01v8.sym} 300 -140 0 0 {name=MN2
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 260 -140 280 -140 {lab=AN}
C {lab_pin.sym} 260 -140 0 0 {name=l13 sig_type=std_logic lab=AN}
N 320 -140 340 -140 {lab=VNB}
C {lab_pin.sym} 340 -140 2 0 {name=l14 sig_type=std_logic lab=VNB}
N 320 -170 320 -190 {lab=H}
C {lab_pin.sym} 320 -190 2 0 {name=l15 sig_type=std_logic lab=H}
N 320 -110 320 -90 {lab=B}
C {lab_pin.sym} 320 -90 2 0 {name=l16 sig_type=std_logic lab=B}
N 320 -250 320 -190 {lab=H}
N 320 -350 370 -350 {lab=B}
N 370 -350 370 -90 {lab=B}
N 370 -90 320 -90 {lab=B}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 -300 0 0 {name=MP3
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 460 -300 480 -300 {lab=B}
C {lab_pin.sym} 460 -300 0 0 {name=l17 sig_type=std_logic lab=B}
N 520 -300 540 -300 {lab=VPB}
C {lab_pin.sym} 540 -300 2 0 {name=l18 sig_type=std_logic lab=VPB}
N 520 -270 520 -250 {lab=H}
C {lab_pin.sym} 520 -250 2 0 {name=l19 sig_type=std_logic lab=H}
N 520 -330 520 -350 {lab=A}
C {lab_pin.sym} 520 -350 2 0 {name=l20 sig_type=std_logic lab=A}
C {sky130_fd_pr/nfet_01v8.sym} 500 -140 0 0 {name=MN3
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 460 -140 480 -140 {lab=B}
C {lab_pin.sym} 460 -140 0 0 {name=l21 sig_type=std_logic lab=B}
N 520 -140 540 -140 {lab=VNB}
C {lab_pin.sym} 540 -140 2 0 {name=l22 sig_type=std_logic lab=VNB}
N 520 -170 520 -190 {lab=H}
C {lab_pin.sym} 520 -190 2 0 {name=l23 sig_type=std_logic lab=H}
N 520 -110 520 -90 {lab=AN}
C {lab_pin.sym} 520 -90 2 0 {name=l24 sig_type=std_logic lab=AN}
N 520 -250 520 -190 {lab=H}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 -300 0 0 {name=MP4
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 660 -300 680 -300 {lab=H}
C {lab_pin.sym} 660 -300 0 0 {name=l25 sig_type=std_logic lab=H}
N 720 -300 740 -300 {lab=VPB}
C {lab_pin.sym} 740 -300 2 0 {name=l26 sig_type=std_logic lab=VPB}
N 720 -270 720 -250 {lab=HN}
C {lab_pin.sym} 720 -250 2 0 {name=l27 sig_type=std_logic lab=HN}
N 720 -330 720 -350 {lab=VPWR}
C {lab_pin.sym} 720 -350 2 0 {name=l28 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 700 -140 0 0 {name=MN4
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 660 -140 680 -140 {lab=H}
C {lab_pin.sym} 660 -140 0 0 {name=l29 sig_type=std_logic lab=H}
N 720 -140 740 -140 {lab=VNB}
C {lab_pin.sym} 740 -140 2 0 {name=l30 sig_type=std_logic lab=VNB}
N 720 -170 720 -190 {lab=HN}
C {lab_pin.sym} 720 -190 2 0 {name=l31 sig_type=std_logic lab=HN}
N 720 -110 720 -90 {lab=VGND}
C {lab_pin.sym} 720 -90 2 0 {name=l32 sig_type=std_logic lab=VGND}
N 720 -250 720 -190 {lab=HN}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 -300 0 0 {name=MP5
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 860 -300 880 -300 {lab=HN}
C {lab_pin.sym} 860 -300 0 0 {name=l33 sig_type=std_logic lab=HN}
N 920 -300 940 -300 {lab=VPB}
C {lab_pin.sym} 940 -300 2 0 {name=l34 sig_type=std_logic lab=VPB}
N 920 -270 920 -250 {lab=SB}
C {lab_pin.sym} 920 -250 2 0 {name=l35 sig_type=std_logic lab=SB}
N 920 -330 920 -350 {lab=CIN}
C {lab_pin.sym} 920 -350 2 0 {name=l36 sig_type=std_logic lab=CIN}
C {sky130_fd_pr/nfet_01v8.sym} 900 -140 0 0 {name=MN5
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 860 -140 880 -140 {lab=H}
C {lab_pin.sym} 860 -140 0 0 {name=l37 sig_type=std_logic lab=H}
N 920 -140 940 -140 {lab=VNB}
C {lab_pin.sym} 940 -140 2 0 {name=l38 sig_type=std_logic lab=VNB}
N 920 -170 920 -190 {lab=SB}
C {lab_pin.sym} 920 -190 2 0 {name=l39 sig_type=std_logic lab=SB}
N 920 -110 920 -90 {lab=CIN}
C {lab_pin.sym} 920 -90 2 0 {name=l40 sig_type=std_logic lab=CIN}
N 920 -250 920 -190 {lab=SB}
N 920 -350 970 -350 {lab=CIN}
N 970 -350 970 -90 {lab=CIN}
N 970 -90 920 -90 {lab=CIN}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 -300 0 0 {name=MP6
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 1060 -300 1080 -300 {lab=CIN}
C {lab_pin.sym} 1060 -300 0 0 {name=l41 sig_type=std_logic lab=CIN}
N 1120 -300 1140 -300 {lab=VPB}
C {lab_pin.sym} 1140 -300 2 0 {name=l42 sig_type=std_logic lab=VPB}
N 1120 -270 1120 -250 {lab=SB}
C {lab_pin.sym} 1120 -250 2 0 {name=l43 sig_type=std_logic lab=SB}
N 1120 -330 1120 -350 {lab=HN}
C {lab_pin.sym} 1120 -350 2 0 {name=l44 sig_type=std_logic lab=HN}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -140 0 0 {name=MN6
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 1060 -140 1080 -140 {lab=CIN}
C {lab_pin.sym} 1060 -140 0 0 {name=l45 sig_type=std_logic lab=CIN}
N 1120 -140 1140 -140 {lab=VNB}
C {lab_pin.sym} 1140 -140 2 0 {name=l46 sig_type=std_logic lab=VNB}
N 1120 -170 1120 -190 {lab=SB}
C {lab_pin.sym} 1120 -190 2 0 {name=l47 sig_type=std_logic lab=SB}
N 1120 -110 1120 -90 {lab=H}
C {lab_pin.sym} 1120 -90 2 0 {name=l48 sig_type=std_logic lab=H}
N 1120 -250 1120 -190 {lab=SB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 -300 0 0 {name=MP7
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 1260 -300 1280 -300 {lab=HN}
C {lab_pin.sym} 1260 -300 0 0 {name=l49 sig_type=std_logic lab=HN}
N 1320 -300 1340 -300 {lab=VPB}
C {lab_pin.sym} 1340 -300 2 0 {name=l50 sig_type=std_logic lab=VPB}
N 1320 -270 1320 -250 {lab=CB}
C {lab_pin.sym} 1320 -250 2 0 {name=l51 sig_type=std_logic lab=CB}
N 1320 -330 1320 -350 {lab=SUM}
C {lab_pin.sym} 1320 -350 2 0 {name=l52 sig_type=std_logic lab=SUM}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -140 0 0 {name=MN7
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 1260 -140 1280 -140 {lab=H}
C {lab_pin.sym} 1260 -140 0 0 {name=l53 sig_type=std_logic lab=H}
N 1320 -140 1340 -140 {lab=VNB}
C {lab_pin.sym} 1340 -140 2 0 {name=l54 sig_type=std_logic lab=VNB}
N 1320 -170 1320 -190 {lab=CB}
C {lab_pin.sym} 1320 -190 2 0 {name=l55 sig_type=std_logic lab=CB}
N 1320 -110 1320 -90 {lab=SUM}
C {lab_pin.sym} 1320 -90 2 0 {name=l56 sig_type=std_logic lab=SUM}
N 1320 -250 1320 -190 {lab=CB}
N 1320 -350 1370 -350 {lab=SUM}
N 1370 -350 1370 -90 {lab=SUM}
N 1370 -90 1320 -90 {lab=SUM}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 -300 0 0 {name=MP8
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 1460 -300 1480 -300 {lab=H}
C {lab_pin.sym} 1460 -300 0 0 {name=l57 sig_type=std_logic lab=H}
N 1520 -300 1540 -300 {lab=VPB}
C {lab_pin.sym} 1540 -300 2 0 {name=l58 sig_type=std_logic lab=VPB}
N 1520 -270 1520 -250 {lab=CB}
C {lab_pin.sym} 1520 -250 2 0 {name=l59 sig_type=std_logic lab=CB}
N 1520 -330 1520 -350 {lab=AN}
C {lab_pin.sym} 1520 -350 2 0 {name=l60 sig_type=std_logic lab=AN}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -140 0 0 {name=MN8
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 1460 -140 1480 -140 {lab=HN}
C {lab_pin.sym} 1460 -140 0 0 {name=l61 sig_type=std_logic lab=HN}
N 1520 -140 1540 -140 {lab=VNB}
C {lab_pin.sym} 1540 -140 2 0 {name=l62 sig_type=std_logic lab=VNB}
N 1520 -170 1520 -190 {lab=CB}
C {lab_pin.sym} 1520 -190 2 0 {name=l63 sig_type=std_logic lab=CB}
N 1520 -110 1520 -90 {lab=AN}
C {lab_pin.sym} 1520 -90 2 0 {name=l64 sig_type=std_logic lab=AN}
N 1520 -250 1520 -190 {lab=CB}
N 1520 -350 1570 -350 {lab=AN}
N 1570 -350 1570 -90 {lab=AN}
N 1570 -90 1520 -90 {lab=AN}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1700 -300 0 0 {name=MP9
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 1660 -300 1680 -300 {lab=SB}
C {lab_pin.sym} 1660 -300 0 0 {name=l65 sig_type=std_logic lab=SB}
N 1720 -300 1740 -300 {lab=VPB}
C {lab_pin.sym} 1740 -300 2 0 {name=l66 sig_type=std_logic lab=VPB}
N 1720 -270 1720 -250 {lab=SUM}
C {lab_pin.sym} 1720 -250 2 0 {name=l67 sig_type=std_logic lab=SUM}
N 1720 -330 1720 -350 {lab=VPWR}
C {lab_pin.sym} 1720 -350 2 0 {name=l68 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -140 0 0 {name=MN9
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 1660 -140 1680 -140 {lab=SB}
C {lab_pin.sym} 1660 -140 0 0 {name=l69 sig_type=std_logic lab=SB}
N 1720 -140 1740 -140 {lab=VNB}
C {lab_pin.sym} 1740 -140 2 0 {name=l70 sig_type=std_logic lab=VNB}
N 1720 -170 1720 -190 {lab=SUM}
C {lab_pin.sym} 1720 -190 2 0 {name=l71 sig_type=std_logic lab=SUM}
N 1720 -110 1720 -90 {lab=VGND}
C {lab_pin.sym} 1720 -90 2 0 {name=l72 sig_type=std_logic lab=VGND}
N 1720 -250 1720 -190 {lab=SUM}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1900 -300 0 0 {name=MP10
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 1860 -300 1880 -300 {lab=CB}
C {lab_pin.sym} 1860 -300 0 0 {name=l73 sig_type=std_logic lab=CB}
N 1920 -300 1940 -300 {lab=VPB}
C {lab_pin.sym} 1940 -300 2 0 {name=l74 sig_type=std_logic lab=VPB}
N 1920 -270 1920 -250 {lab=COUT}
C {lab_pin.sym} 1920 -250 2 0 {name=l75 sig_type=std_logic lab=COUT}
N 1920 -330 1920 -350 {lab=VPWR}
C {lab_pin.sym} 1920 -350 2 0 {name=l76 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -140 0 0 {name=MN10
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 1860 -140 1880 -140 {lab=CB}
C {lab_pin.sym} 1860 -140 0 0 {name=l77 sig_type=std_logic lab=CB}
N 1920 -140 1940 -140 {lab=VNB}
C {lab_pin.sym} 1940 -140 2 0 {name=l78 sig_type=std_logic lab=VNB}
N 1920 -170 1920 -190 {lab=COUT}
C {lab_pin.sym} 1920 -190 2 0 {name=l79 sig_type=std_logic lab=COUT}
N 1920 -110 1920 -90 {lab=VGND}
C {lab_pin.sym} 1920 -90 2 0 {name=l80 sig_type=std_logic lab=VGND}
N 1920 -250 1920 -190 {lab=COUT}
N 1720 -220 1780 -220 {lab=SUM}
C {opin.sym} 1780 -220 0 0 {name=pSUM lab=SUM sim_pinnumber=9}
N 1920 -220 1980 -220 {lab=COUT}
C {opin.sym} 1980 -220 0 0 {name=pCOUT lab=COUT sim_pinnumber=8}
N 120 -350 120 -440 {lab=VPWR}
N 120 -90 120 20 {lab=VGND}
N 720 -350 720 -440 {lab=VPWR}
N 720 -90 720 20 {lab=VGND}
N 1720 -350 1720 -440 {lab=VPWR}
N 1720 -90 1720 20 {lab=VGND}
N 1920 -350 1920 -440 {lab=VPWR}
N 1920 -90 1920 20 {lab=VGND}
N -100 -440 1920 -440 {lab=VPWR}
N -100 20 1920 20 {lab=VGND}
C {ipin.sym} -140 -300 0 0 {name=pA lab=A sim_pinnumber=1}
C {ipin.sym} -140 -260 0 0 {name=pB lab=B sim_pinnumber=2}
C {ipin.sym} -140 -220 0 0 {name=pCIN lab=CIN sim_pinnumber=3}
C {iopin.sym} -100 -440 2 0 {name=pVPWR lab=VPWR sim_pinnumber=7}
C {iopin.sym} -100 20 2 0 {name=pVGND lab=VGND sim_pinnumber=4}
C {iopin.sym} -140 -140 2 0 {name=pVPB lab=VPB sim_pinnumber=6}
C {iopin.sym} -140 -100 2 0 {name=pVNB lab=VNB sim_pinnumber=5}
