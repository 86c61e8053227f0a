v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {footed domino AND4, noise-tolerant: DYN falls (X rises) when A.B.C.D} -260 -760 0 0 0.3 0.3 {}
T {precharge MP1 (CLK low), keeper MP2 (L 0.25), output inverter MP3/MN7} 60 -640 0 0 0.3 0.3 {}
T {stack A-B-C-D and footer MN5, W 0.64} 60 -440 0 0 0.3 0.3 {}
T {MN6: gated by DYN, holds N1 near VPWR - Vtn until the gate evaluates} 380 -450 0 0 0.3 0.3 {}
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
N 120 -490 120 -470 {lab=DYN}
C {lab_pin.sym} 120 -470 2 0 {name=l4 sig_type=std_logic lab=DYN}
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
N 280 -490 280 -470 {lab=DYN}
C {lab_pin.sym} 280 -470 2 0 {name=l8 sig_type=std_logic lab=DYN}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 -520 0 0 {name=MP3
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 660 -520 680 -520 {lab=DYN}
C {lab_pin.sym} 660 -520 0 0 {name=l9 sig_type=std_logic lab=DYN}
N 720 -520 740 -520 {lab=VPB}
C {lab_pin.sym} 740 -520 2 0 {name=l10 sig_type=std_logic lab=VPB}
N 720 -570 720 -550 {lab=VPWR}
C {lab_pin.sym} 720 -570 2 0 {name=l11 sig_type=std_logic lab=VPWR}
N 720 -490 720 -470 {lab=X}
C {lab_pin.sym} 720 -470 2 0 {name=l12 sig_type=std_logic lab=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 -300 0 0 {name=MN7
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 660 -300 680 -300 {lab=DYN}
C {lab_pin.sym} 660 -300 0 0 {name=l13 sig_type=std_logic lab=DYN}
N 720 -300 740 -300 {lab=VNB}
C {lab_pin.sym} 740 -300 2 0 {name=l14 sig_type=std_logic lab=VNB}
N 720 -350 720 -330 {lab=X}
C {lab_pin.sym} 720 -350 2 0 {name=l15 sig_type=std_logic lab=X}
N 720 -270 720 -250 {lab=VGND}
C {lab_pin.sym} 720 -250 2 0 {name=l16 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 100 -360 0 0 {name=MN1
L=0.15
W=0.64
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 60 -360 80 -360 {lab=A}
C {lab_pin.sym} 60 -360 0 0 {name=l17 sig_type=std_logic lab=A}
N 120 -360 140 -360 {lab=VNB}
C {lab_pin.sym} 140 -360 2 0 {name=l18 sig_type=std_logic lab=VNB}
N 120 -410 120 -390 {lab=DYN}
C {lab_pin.sym} 120 -410 2 0 {name=l19 sig_type=std_logic lab=DYN}
N 120 -330 120 -310 {lab=N1}
C {lab_pin.sym} 120 -310 2 0 {name=l20 sig_type=std_logic lab=N1}
C {sky130_fd_pr/nfet_01v8.sym} 100 -240 0 0 {name=MN2
L=0.15
W=0.64
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 60 -240 80 -240 {lab=B}
C {lab_pin.sym} 60 -240 0 0 {name=l21 sig_type=std_logic lab=B}
N 120 -240 140 -240 {lab=VNB}
C {lab_pin.sym} 140 -240 2 0 {name=l22 sig_type=std_logic lab=VNB}
N 120 -290 120 -270 {lab=N1}
C {lab_pin.sym} 120 -290 2 0 {name=l23 sig_type=std_logic lab=N1}
N 120 -210 120 -190 {lab=N2}
C {lab_pin.sym} 120 -190 2 0 {name=l24 sig_type=std_logic lab=N2}
C {sky130_fd_pr/nfet_01v8.sym} 100 -120 0 0 {name=MN3
L=0.15
W=0.64
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 60 -120 80 -120 {lab=C}
C {lab_pin.sym} 60 -120 0 0 {name=l25 sig_type=std_logic lab=C}
N 120 -120 140 -120 {lab=VNB}
C {lab_pin.sym} 140 -120 2 0 {name=l26 sig_type=std_logic lab=VNB}
N 120 -170 120 -150 {lab=N2}
C {lab_pin.sym} 120 -170 2 0 {name=l27 sig_type=std_logic lab=N2}
N 120 -90 120 -70 {lab=N3}
C {lab_pin.sym} 120 -70 2 0 {name=l28 sig_type=std_logic lab=N3}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MN4
L=0.15
W=0.64
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 60 0 80 0 {lab=D}
C {lab_pin.sym} 60 0 0 0 {name=l29 sig_type=std_logic lab=D}
N 120 0 140 0 {lab=VNB}
C {lab_pin.sym} 140 0 2 0 {name=l30 sig_type=std_logic lab=VNB}
N 120 -50 120 -30 {lab=N3}
C {lab_pin.sym} 120 -50 2 0 {name=l31 sig_type=std_logic lab=N3}
N 120 30 120 50 {lab=F}
C {lab_pin.sym} 120 50 2 0 {name=l32 sig_type=std_logic lab=F}
C {sky130_fd_pr/nfet_01v8.sym} 100 120 0 0 {name=MN5
L=0.15
W=0.64
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 60 120 80 120 {lab=CLK}
C {lab_pin.sym} 60 120 0 0 {name=l33 sig_type=std_logic lab=CLK}
N 120 120 140 120 {lab=VNB}
C {lab_pin.sym} 140 120 2 0 {name=l34 sig_type=std_logic lab=VNB}
N 120 70 120 90 {lab=F}
C {lab_pin.sym} 120 70 2 0 {name=l35 sig_type=std_logic lab=F}
N 120 150 120 170 {lab=VGND}
C {lab_pin.sym} 120 170 2 0 {name=l36 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 420 -360 0 0 {name=MN6
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 380 -360 400 -360 {lab=DYN}
C {lab_pin.sym} 380 -360 0 0 {name=l37 sig_type=std_logic lab=DYN}
N 440 -360 460 -360 {lab=VNB}
C {lab_pin.sym} 460 -360 2 0 {name=l38 sig_type=std_logic lab=VNB}
N 440 -410 440 -390 {lab=VPWR}
C {lab_pin.sym} 440 -410 2 0 {name=l39 sig_type=std_logic lab=VPWR}
N 440 -330 440 -310 {lab=N1}
C {lab_pin.sym} 440 -310 2 0 {name=l40 sig_type=std_logic lab=N1}
C {ipin.sym} -300 -700 0 0 {name=pCLK lab=CLK sim_pinnumber=1}
C {ipin.sym} -300 -660 0 0 {name=pA lab=A sim_pinnumber=2}
C {ipin.sym} -300 -620 0 0 {name=pB lab=B sim_pinnumber=3}
C {ipin.sym} -300 -580 0 0 {name=pC lab=C sim_pinnumber=4}
C {ipin.sym} -300 -540 0 0 {name=pD lab=D sim_pinnumber=5}
C {iopin.sym} -300 -500 2 0 {name=pVGND lab=VGND sim_pinnumber=6}
C {iopin.sym} -300 -460 2 0 {name=pVNB lab=VNB sim_pinnumber=7}
C {iopin.sym} -300 -420 2 0 {name=pVPB lab=VPB sim_pinnumber=8}
C {iopin.sym} -300 -380 2 0 {name=pVPWR lab=VPWR sim_pinnumber=9}
C {opin.sym} 1900 -340 0 0 {name=pX lab=X sim_pinnumber=10}
