v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -300 0 0 {name=MP1
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 20 -300 40 -300 {lab=VPB}
C {lab_pin.sym} 40 -300 2 0 {name=l1 sig_type=std_logic lab=VPB}
N 20 -330 20 -350 {lab=VPWR}
C {lab_pin.sym} 20 -350 2 0 {name=l2 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 0 -160 0 0 {name=MN1
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 20 -160 40 -160 {lab=VNB}
C {lab_pin.sym} 40 -160 2 0 {name=l3 sig_type=std_logic lab=VNB}
N 20 -130 20 -110 {lab=VGND}
C {lab_pin.sym} 20 -110 2 0 {name=l4 sig_type=std_logic lab=VGND}
N 20 -270 20 -190 {lab=AN}
C {lab_pin.sym} 20 -230 2 0 {name=l5 sig_type=std_logic lab=AN}
N -20 -300 -40 -300 {lab=A}
N -40 -300 -40 -160 {lab=A}
N -40 -160 -20 -160 {lab=A}
C {lab_pin.sym} -40 -230 0 0 {name=l6 sig_type=std_logic lab=A}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -300 0 0 {name=MP2
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 220 -300 240 -300 {lab=VPB}
C {lab_pin.sym} 240 -300 2 0 {name=l7 sig_type=std_logic lab=VPB}
N 220 -330 220 -350 {lab=A}
C {lab_pin.sym} 220 -350 2 0 {name=l8 sig_type=std_logic lab=A}
C {sky130_fd_pr/nfet_01v8.sym} 200 -160 0 0 {name=MN2
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 220 -160 240 -160 {lab=VNB}
C {lab_pin.sym} 240 -160 2 0 {name=l9 sig_type=std_logic lab=VNB}
N 220 -130 220 -110 {lab=AN}
C {lab_pin.sym} 220 -110 2 0 {name=l10 sig_type=std_logic lab=AN}
N 220 -270 220 -190 {lab=XO}
C {lab_pin.sym} 220 -230 2 0 {name=l11 sig_type=std_logic lab=XO}
N 180 -300 160 -300 {lab=B}
N 160 -300 160 -160 {lab=B}
N 160 -160 180 -160 {lab=B}
C {lab_pin.sym} 160 -230 0 0 {name=l12 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -300 0 0 {name=MP3
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 420 -300 440 -300 {lab=VPB}
C {lab_pin.sym} 440 -300 2 0 {name=l13 sig_type=std_logic lab=VPB}
N 420 -330 420 -350 {lab=AN}
C {lab_pin.sym} 420 -350 2 0 {name=l14 sig_type=std_logic lab=AN}
C {sky130_fd_pr/nfet_01v8.sym} 400 -160 0 0 {name=MN3
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 420 -160 440 -160 {lab=VNB}
C {lab_pin.sym} 440 -160 2 0 {name=l15 sig_type=std_logic lab=VNB}
N 420 -130 420 -110 {lab=A}
C {lab_pin.sym} 420 -110 2 0 {name=l16 sig_type=std_logic lab=A}
N 420 -270 420 -190 {lab=XN}
C {lab_pin.sym} 420 -230 2 0 {name=l17 sig_type=std_logic lab=XN}
N 380 -300 360 -300 {lab=B}
N 360 -300 360 -160 {lab=B}
N 360 -160 380 -160 {lab=B}
C {lab_pin.sym} 360 -230 0 0 {name=l18 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -300 0 0 {name=MP4
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 620 -300 640 -300 {lab=VPB}
C {lab_pin.sym} 640 -300 2 0 {name=l19 sig_type=std_logic lab=VPB}
N 620 -330 620 -350 {lab=VPWR}
C {lab_pin.sym} 620 -350 2 0 {name=l20 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 600 -160 0 0 {name=MN4
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 620 -160 640 -160 {lab=VNB}
C {lab_pin.sym} 640 -160 2 0 {name=l21 sig_type=std_logic lab=VNB}
N 620 -130 620 -110 {lab=VGND}
C {lab_pin.sym} 620 -110 2 0 {name=l22 sig_type=std_logic lab=VGND}
N 620 -270 620 -190 {lab=XN}
C {lab_pin.sym} 620 -230 2 0 {name=l23 sig_type=std_logic lab=XN}
N 580 -300 560 -300 {lab=XO}
N 560 -300 560 -160 {lab=XO}
N 560 -160 580 -160 {lab=XO}
C {lab_pin.sym} 560 -230 0 0 {name=l24 sig_type=std_logic lab=XO}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 -300 0 0 {name=MP5
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 820 -300 840 -300 {lab=VPB}
C {lab_pin.sym} 840 -300 2 0 {name=l25 sig_type=std_logic lab=VPB}
N 820 -330 820 -350 {lab=VPWR}
C {lab_pin.sym} 820 -350 2 0 {name=l26 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 800 -160 0 0 {name=MN5
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 820 -160 840 -160 {lab=VNB}
C {lab_pin.sym} 840 -160 2 0 {name=l27 sig_type=std_logic lab=VNB}
N 820 -130 820 -110 {lab=VGND}
C {lab_pin.sym} 820 -110 2 0 {name=l28 sig_type=std_logic lab=VGND}
N 820 -270 820 -190 {lab=P}
C {lab_pin.sym} 820 -230 2 0 {name=l29 sig_type=std_logic lab=P}
N 780 -300 760 -300 {lab=XN}
N 760 -300 760 -160 {lab=XN}
N 760 -160 780 -160 {lab=XN}
C {lab_pin.sym} 760 -230 0 0 {name=l30 sig_type=std_logic lab=XN}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 -300 0 0 {name=MP6
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 1020 -300 1040 -300 {lab=VPB}
C {lab_pin.sym} 1040 -300 2 0 {name=l31 sig_type=std_logic lab=VPB}
N 1020 -330 1020 -350 {lab=VPWR}
C {lab_pin.sym} 1020 -350 2 0 {name=l32 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -160 0 0 {name=MN6
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 1020 -160 1040 -160 {lab=VNB}
C {lab_pin.sym} 1040 -160 2 0 {name=l33 sig_type=std_logic lab=VNB}
N 1020 -130 1020 -110 {lab=VGND}
C {lab_pin.sym} 1020 -110 2 0 {name=l34 sig_type=std_logic lab=VGND}
N 1020 -270 1020 -190 {lab=CN}
C {lab_pin.sym} 1020 -230 2 0 {name=l35 sig_type=std_logic lab=CN}
N 980 -300 960 -300 {lab=C}
N 960 -300 960 -160 {lab=C}
N 960 -160 980 -160 {lab=C}
C {lab_pin.sym} 960 -230 0 0 {name=l36 sig_type=std_logic lab=C}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 -300 0 0 {name=MP7
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 1220 -300 1240 -300 {lab=VPB}
C {lab_pin.sym} 1240 -300 2 0 {name=l37 sig_type=std_logic lab=VPB}
N 1220 -330 1220 -350 {lab=P}
C {lab_pin.sym} 1220 -350 2 0 {name=l38 sig_type=std_logic lab=P}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -160 0 0 {name=MN7
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 1220 -160 1240 -160 {lab=VNB}
C {lab_pin.sym} 1240 -160 2 0 {name=l39 sig_type=std_logic lab=VNB}
N 1220 -130 1220 -110 {lab=P}
C {lab_pin.sym} 1220 -110 2 0 {name=l40 sig_type=std_logic lab=P}
N 1220 -270 1220 -190 {lab=Y}
C {lab_pin.sym} 1220 -230 2 0 {name=l41 sig_type=std_logic lab=Y}
N 1180 -300 1160 -300 {lab=C}
C {lab_pin.sym} 1160 -300 0 0 {name=l42 sig_type=std_logic lab=C}
N 1180 -160 1160 -160 {lab=CN}
C {lab_pin.sym} 1160 -160 0 0 {name=l43 sig_type=std_logic lab=CN}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 -300 0 0 {name=MP8
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 1420 -300 1440 -300 {lab=VPB}
C {lab_pin.sym} 1440 -300 2 0 {name=l44 sig_type=std_logic lab=VPB}
N 1420 -330 1420 -350 {lab=XN}
C {lab_pin.sym} 1420 -350 2 0 {name=l45 sig_type=std_logic lab=XN}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -160 0 0 {name=MN8
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 1420 -160 1440 -160 {lab=VNB}
C {lab_pin.sym} 1440 -160 2 0 {name=l46 sig_type=std_logic lab=VNB}
N 1420 -130 1420 -110 {lab=XN}
C {lab_pin.sym} 1420 -110 2 0 {name=l47 sig_type=std_logic lab=XN}
N 1420 -270 1420 -190 {lab=Y}
C {lab_pin.sym} 1420 -230 2 0 {name=l48 sig_type=std_logic lab=Y}
N 1380 -300 1360 -300 {lab=CN}
C {lab_pin.sym} 1360 -300 0 0 {name=l49 sig_type=std_logic lab=CN}
N 1380 -160 1360 -160 {lab=C}
C {lab_pin.sym} 1360 -160 0 0 {name=l50 sig_type=std_logic lab=C}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 -300 0 0 {name=MP9
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 1620 -300 1640 -300 {lab=VPB}
C {lab_pin.sym} 1640 -300 2 0 {name=l51 sig_type=std_logic lab=VPB}
N 1620 -330 1620 -350 {lab=VPWR}
C {lab_pin.sym} 1620 -350 2 0 {name=l52 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -160 0 0 {name=MN9
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 1620 -160 1640 -160 {lab=VNB}
C {lab_pin.sym} 1640 -160 2 0 {name=l53 sig_type=std_logic lab=VNB}
N 1620 -130 1620 -110 {lab=VGND}
C {lab_pin.sym} 1620 -110 2 0 {name=l54 sig_type=std_logic lab=VGND}
N 1620 -270 1620 -190 {lab=X}
C {lab_pin.sym} 1620 -230 2 0 {name=l55 sig_type=std_logic lab=X}
N 1580 -300 1560 -300 {lab=Y}
N 1560 -300 1560 -160 {lab=Y}
N 1560 -160 1580 -160 {lab=Y}
C {lab_pin.sym} 1560 -230 0 0 {name=l56 sig_type=std_logic lab=Y}
C {ipin.sym} -240 -340 0 0 {name=pA lab=A sim_pinnumber=1}
C {ipin.sym} -240 -300 0 0 {name=pB lab=B sim_pinnumber=2}
C {ipin.sym} -240 -260 0 0 {name=pC lab=C sim_pinnumber=3}
C {iopin.sym} -240 -220 2 0 {name=pVGND lab=VGND sim_pinnumber=4}
C {iopin.sym} -240 -180 2 0 {name=pVNB lab=VNB sim_pinnumber=5}
C {iopin.sym} -240 -140 2 0 {name=pVPB lab=VPB sim_pinnumber=6}
C {iopin.sym} -240 -100 2 0 {name=pVPWR lab=VPWR sim_pinnumber=7}
C {opin.sym} 1840 -60 0 0 {name=pX lab=X sim_pinnumber=8}
