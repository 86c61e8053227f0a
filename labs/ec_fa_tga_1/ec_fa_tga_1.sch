v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input inverters} 0 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -300 0 0 {name=MP1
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
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MN1
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N -40 -100 -20 -100 {lab=A}
C {lab_pin.sym} -40 -100 0 0 {name=l3 sig_type=std_logic lab=A}
N 20 -100 40 -100 {lab=VNB}
C {lab_pin.sym} 40 -100 2 0 {name=l4 sig_type=std_logic lab=VNB}
N 20 -330 20 -520 {lab=VPWR}
N 20 -70 20 40 {lab=VGND}
N 20 -270 20 -130 {lab=AN}
N 20 -200 80 -200 {lab=AN}
C {lab_pin.sym} 80 -200 2 0 {name=l5 sig_type=std_logic lab=AN}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 160 -300 0 0 {name=MP2
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 120 -300 140 -300 {lab=B}
C {lab_pin.sym} 120 -300 0 0 {name=l6 sig_type=std_logic lab=B}
N 180 -300 200 -300 {lab=VPB}
C {lab_pin.sym} 200 -300 2 0 {name=l7 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 160 -100 0 0 {name=MN2
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 120 -100 140 -100 {lab=B}
C {lab_pin.sym} 120 -100 0 0 {name=l8 sig_type=std_logic lab=B}
N 180 -100 200 -100 {lab=VNB}
C {lab_pin.sym} 200 -100 2 0 {name=l9 sig_type=std_logic lab=VNB}
N 180 -330 180 -520 {lab=VPWR}
N 180 -70 180 40 {lab=VGND}
N 180 -270 180 -130 {lab=BN}
N 180 -200 240 -200 {lab=BN}
C {lab_pin.sym} 240 -200 2 0 {name=l10 sig_type=std_logic lab=BN}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 320 -300 0 0 {name=MP3
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 280 -300 300 -300 {lab=CIN}
C {lab_pin.sym} 280 -300 0 0 {name=l11 sig_type=std_logic lab=CIN}
N 340 -300 360 -300 {lab=VPB}
C {lab_pin.sym} 360 -300 2 0 {name=l12 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 320 -100 0 0 {name=MN3
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 280 -100 300 -100 {lab=CIN}
C {lab_pin.sym} 280 -100 0 0 {name=l13 sig_type=std_logic lab=CIN}
N 340 -100 360 -100 {lab=VNB}
C {lab_pin.sym} 360 -100 2 0 {name=l14 sig_type=std_logic lab=VNB}
N 340 -330 340 -520 {lab=VPWR}
N 340 -70 340 40 {lab=VGND}
N 340 -270 340 -130 {lab=CN}
N 340 -200 400 -200 {lab=CN}
C {lab_pin.sym} 400 -200 2 0 {name=l15 sig_type=std_logic lab=CN}
T {H = A xor B (two transmission gates), HN = H'} 520 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 520 -300 0 0 {name=MP4
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 480 -300 500 -300 {lab=B}
C {lab_pin.sym} 480 -300 0 0 {name=l16 sig_type=std_logic lab=B}
N 540 -300 560 -300 {lab=VPB}
C {lab_pin.sym} 560 -300 2 0 {name=l17 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 520 -180 0 0 {name=MN4
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 480 -180 500 -180 {lab=BN}
C {lab_pin.sym} 480 -180 0 0 {name=l18 sig_type=std_logic lab=BN}
N 540 -180 560 -180 {lab=VNB}
C {lab_pin.sym} 560 -180 2 0 {name=l19 sig_type=std_logic lab=VNB}
N 540 -270 540 -210 {lab=H}
N 540 -240 620 -240 {lab=H}
C {lab_pin.sym} 620 -240 2 0 {name=l20 sig_type=std_logic lab=H}
N 540 -330 540 -360 {lab=A}
N 540 -150 540 -120 {lab=A}
N 540 -360 600 -360 {lab=A}
N 540 -120 600 -120 {lab=A}
N 600 -360 600 -120 {lab=A}
C {lab_pin.sym} 600 -360 2 0 {name=l21 sig_type=std_logic lab=A}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 -300 0 0 {name=MP5
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 660 -300 680 -300 {lab=BN}
C {lab_pin.sym} 660 -300 0 0 {name=l22 sig_type=std_logic lab=BN}
N 720 -300 740 -300 {lab=VPB}
C {lab_pin.sym} 740 -300 2 0 {name=l23 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 700 -180 0 0 {name=MN5
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 660 -180 680 -180 {lab=B}
C {lab_pin.sym} 660 -180 0 0 {name=l24 sig_type=std_logic lab=B}
N 720 -180 740 -180 {lab=VNB}
C {lab_pin.sym} 740 -180 2 0 {name=l25 sig_type=std_logic lab=VNB}
N 720 -270 720 -210 {lab=H}
N 720 -240 800 -240 {lab=H}
C {lab_pin.sym} 800 -240 2 0 {name=l26 sig_type=std_logic lab=H}
N 720 -330 720 -360 {lab=AN}
N 720 -150 720 -120 {lab=AN}
N 720 -360 780 -360 {lab=AN}
N 720 -120 780 -120 {lab=AN}
N 780 -360 780 -120 {lab=AN}
C {lab_pin.sym} 780 -360 2 0 {name=l27 sig_type=std_logic lab=AN}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 -300 0 0 {name=MP6
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 860 -300 880 -300 {lab=H}
C {lab_pin.sym} 860 -300 0 0 {name=l28 sig_type=std_logic lab=H}
N 920 -300 940 -300 {lab=VPB}
C {lab_pin.sym} 940 -300 2 0 {name=l29 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=MN6
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 860 -100 880 -100 {lab=H}
C {lab_pin.sym} 860 -100 0 0 {name=l30 sig_type=std_logic lab=H}
N 920 -100 940 -100 {lab=VNB}
C {lab_pin.sym} 940 -100 2 0 {name=l31 sig_type=std_logic lab=VNB}
N 920 -330 920 -520 {lab=VPWR}
N 920 -70 920 40 {lab=VGND}
N 920 -270 920 -130 {lab=HN}
N 920 -200 980 -200 {lab=HN}
C {lab_pin.sym} 980 -200 2 0 {name=l32 sig_type=std_logic lab=HN}
T {SB = H ? CIN : CN} 1100 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 -300 0 0 {name=MP7
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 1060 -300 1080 -300 {lab=HN}
C {lab_pin.sym} 1060 -300 0 0 {name=l33 sig_type=std_logic lab=HN}
N 1120 -300 1140 -300 {lab=VPB}
C {lab_pin.sym} 1140 -300 2 0 {name=l34 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -180 0 0 {name=MN7
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 1060 -180 1080 -180 {lab=H}
C {lab_pin.sym} 1060 -180 0 0 {name=l35 sig_type=std_logic lab=H}
N 1120 -180 1140 -180 {lab=VNB}
C {lab_pin.sym} 1140 -180 2 0 {name=l36 sig_type=std_logic lab=VNB}
N 1120 -270 1120 -210 {lab=SB}
N 1120 -240 1200 -240 {lab=SB}
C {lab_pin.sym} 1200 -240 2 0 {name=l37 sig_type=std_logic lab=SB}
N 1120 -330 1120 -360 {lab=CIN}
N 1120 -150 1120 -120 {lab=CIN}
N 1120 -360 1180 -360 {lab=CIN}
N 1120 -120 1180 -120 {lab=CIN}
N 1180 -360 1180 -120 {lab=CIN}
C {lab_pin.sym} 1180 -360 2 0 {name=l38 sig_type=std_logic lab=CIN}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1280 -300 0 0 {name=MP8
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 1240 -300 1260 -300 {lab=H}
C {lab_pin.sym} 1240 -300 0 0 {name=l39 sig_type=std_logic lab=H}
N 1300 -300 1320 -300 {lab=VPB}
C {lab_pin.sym} 1320 -300 2 0 {name=l40 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -180 0 0 {name=MN8
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 1240 -180 1260 -180 {lab=HN}
C {lab_pin.sym} 1240 -180 0 0 {name=l41 sig_type=std_logic lab=HN}
N 1300 -180 1320 -180 {lab=VNB}
C {lab_pin.sym} 1320 -180 2 0 {name=l42 sig_type=std_logic lab=VNB}
N 1300 -270 1300 -210 {lab=SB}
N 1300 -240 1380 -240 {lab=SB}
C {lab_pin.sym} 1380 -240 2 0 {name=l43 sig_type=std_logic lab=SB}
N 1300 -330 1300 -360 {lab=CN}
N 1300 -150 1300 -120 {lab=CN}
N 1300 -360 1360 -360 {lab=CN}
N 1300 -120 1360 -120 {lab=CN}
N 1360 -360 1360 -120 {lab=CN}
C {lab_pin.sym} 1360 -360 2 0 {name=l44 sig_type=std_logic lab=CN}
T {COB = H ? CN : AN} 1480 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1480 -300 0 0 {name=MP9
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 1440 -300 1460 -300 {lab=HN}
C {lab_pin.sym} 1440 -300 0 0 {name=l45 sig_type=std_logic lab=HN}
N 1500 -300 1520 -300 {lab=VPB}
C {lab_pin.sym} 1520 -300 2 0 {name=l46 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -180 0 0 {name=MN9
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 1440 -180 1460 -180 {lab=H}
C {lab_pin.sym} 1440 -180 0 0 {name=l47 sig_type=std_logic lab=H}
N 1500 -180 1520 -180 {lab=VNB}
C {lab_pin.sym} 1520 -180 2 0 {name=l48 sig_type=std_logic lab=VNB}
N 1500 -270 1500 -210 {lab=COB}
N 1500 -240 1580 -240 {lab=COB}
C {lab_pin.sym} 1580 -240 2 0 {name=l49 sig_type=std_logic lab=COB}
N 1500 -330 1500 -360 {lab=CN}
N 1500 -150 1500 -120 {lab=CN}
N 1500 -360 1560 -360 {lab=CN}
N 1500 -120 1560 -120 {lab=CN}
N 1560 -360 1560 -120 {lab=CN}
C {lab_pin.sym} 1560 -360 2 0 {name=l50 sig_type=std_logic lab=CN}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1660 -300 0 0 {name=MP10
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 1620 -300 1640 -300 {lab=H}
C {lab_pin.sym} 1620 -300 0 0 {name=l51 sig_type=std_logic lab=H}
N 1680 -300 1700 -300 {lab=VPB}
C {lab_pin.sym} 1700 -300 2 0 {name=l52 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -180 0 0 {name=MN10
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 1620 -180 1640 -180 {lab=HN}
C {lab_pin.sym} 1620 -180 0 0 {name=l53 sig_type=std_logic lab=HN}
N 1680 -180 1700 -180 {lab=VNB}
C {lab_pin.sym} 1700 -180 2 0 {name=l54 sig_type=std_logic lab=VNB}
N 1680 -270 1680 -210 {lab=COB}
N 1680 -240 1760 -240 {lab=COB}
C {lab_pin.sym} 1760 -240 2 0 {name=l55 sig_type=std_logic lab=COB}
N 1680 -330 1680 -360 {lab=AN}
N 1680 -150 1680 -120 {lab=AN}
N 1680 -360 1740 -360 {lab=AN}
N 1680 -120 1740 -120 {lab=AN}
N 1740 -360 1740 -120 {lab=AN}
C {lab_pin.sym} 1740 -360 2 0 {name=l56 sig_type=std_logic lab=AN}
T {output inverters} 1860 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1860 -300 0 0 {name=MP11
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 1820 -300 1840 -300 {lab=COB}
C {lab_pin.sym} 1820 -300 0 0 {name=l57 sig_type=std_logic lab=COB}
N 1880 -300 1900 -300 {lab=VPB}
C {lab_pin.sym} 1900 -300 2 0 {name=l58 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1860 -100 0 0 {name=MN11
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 1820 -100 1840 -100 {lab=COB}
C {lab_pin.sym} 1820 -100 0 0 {name=l59 sig_type=std_logic lab=COB}
N 1880 -100 1900 -100 {lab=VNB}
C {lab_pin.sym} 1900 -100 2 0 {name=l60 sig_type=std_logic lab=VNB}
N 1880 -330 1880 -520 {lab=VPWR}
N 1880 -70 1880 40 {lab=VGND}
N 1880 -270 1880 -130 {lab=COUT}
N 1880 -200 1940 -200 {lab=COUT}
C {lab_pin.sym} 1940 -200 2 0 {name=l61 sig_type=std_logic lab=COUT}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2020 -300 0 0 {name=MP12
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 1980 -300 2000 -300 {lab=SB}
C {lab_pin.sym} 1980 -300 0 0 {name=l62 sig_type=std_logic lab=SB}
N 2040 -300 2060 -300 {lab=VPB}
C {lab_pin.sym} 2060 -300 2 0 {name=l63 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2020 -100 0 0 {name=MN12
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 1980 -100 2000 -100 {lab=SB}
C {lab_pin.sym} 1980 -100 0 0 {name=l64 sig_type=std_logic lab=SB}
N 2040 -100 2060 -100 {lab=VNB}
C {lab_pin.sym} 2060 -100 2 0 {name=l65 sig_type=std_logic lab=VNB}
N 2040 -330 2040 -520 {lab=VPWR}
N 2040 -70 2040 40 {lab=VGND}
N 2040 -270 2040 -130 {lab=SUM}
N 2040 -200 2100 -200 {lab=SUM}
C {lab_pin.sym} 2100 -200 2 0 {name=l66 sig_type=std_logic lab=SUM}
N -100 -520 2040 -520 {lab=VPWR}
N -100 40 2040 40 {lab=VGND}
C {ipin.sym} -140 -300 0 0 {name=pA lab=A sim_pinnumber=1}
C {ipin.sym} -140 -260 0 0 {name=pB lab=B sim_pinnumber=2}
C {ipin.sym} -140 -220 0 0 {name=pCIN lab=CIN sim_pinnumber=3}
C {iopin.sym} -100 40 2 0 {name=pVGND lab=VGND sim_pinnumber=4}
C {iopin.sym} -140 -100 2 0 {name=pVNB lab=VNB sim_pinnumber=5}
C {iopin.sym} -140 -140 2 0 {name=pVPB lab=VPB sim_pinnumber=6}
C {iopin.sym} -100 -520 2 0 {name=pVPWR lab=VPWR sim_pinnumber=7}
C {opin.sym} 2200 -240 0 0 {name=pCOUT lab=COUT sim_pinnumber=8}
C {opin.sym} 2200 -160 0 0 {name=pSUM lab=SUM sim_pinnumber=9}
