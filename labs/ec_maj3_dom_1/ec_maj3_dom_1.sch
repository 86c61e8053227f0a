v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 -400 0 0 {name=MP1
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 60 -400 80 -400 {lab=CLK}
C {lab_pin.sym} 60 -400 0 0 {name=l1 sig_type=std_logic lab=CLK}
N 120 -400 140 -400 {lab=VPB}
C {lab_pin.sym} 140 -400 2 0 {name=l2 sig_type=std_logic lab=VPB}
N 120 -450 120 -430 {lab=VPWR}
C {lab_pin.sym} 120 -450 2 0 {name=l3 sig_type=std_logic lab=VPWR}
N 120 -370 120 -350 {lab=DYN}
C {lab_pin.sym} 120 -350 2 0 {name=l4 sig_type=std_logic lab=DYN}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -400 0 0 {name=MP2
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 260 -400 280 -400 {lab=X}
C {lab_pin.sym} 260 -400 0 0 {name=l5 sig_type=std_logic lab=X}
N 320 -400 340 -400 {lab=VPB}
C {lab_pin.sym} 340 -400 2 0 {name=l6 sig_type=std_logic lab=VPB}
N 320 -450 320 -430 {lab=VPWR}
C {lab_pin.sym} 320 -450 2 0 {name=l7 sig_type=std_logic lab=VPWR}
N 320 -370 320 -350 {lab=DYN}
C {lab_pin.sym} 320 -350 2 0 {name=l8 sig_type=std_logic lab=DYN}
C {sky130_fd_pr/nfet_01v8.sym} 100 -260 0 0 {name=MN1
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 60 -260 80 -260 {lab=A}
C {lab_pin.sym} 60 -260 0 0 {name=l9 sig_type=std_logic lab=A}
N 120 -260 140 -260 {lab=VNB}
C {lab_pin.sym} 140 -260 2 0 {name=l10 sig_type=std_logic lab=VNB}
N 120 -310 120 -290 {lab=DYN}
C {lab_pin.sym} 120 -310 2 0 {name=l11 sig_type=std_logic lab=DYN}
N 120 -230 120 -210 {lab=NAB}
C {lab_pin.sym} 120 -210 2 0 {name=l12 sig_type=std_logic lab=NAB}
C {sky130_fd_pr/nfet_01v8.sym} 100 -180 0 0 {name=MN2
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 60 -180 80 -180 {lab=B}
C {lab_pin.sym} 60 -180 0 0 {name=l13 sig_type=std_logic lab=B}
N 120 -180 140 -180 {lab=VNB}
C {lab_pin.sym} 140 -180 2 0 {name=l14 sig_type=std_logic lab=VNB}
N 120 -230 120 -210 {lab=NAB}
C {lab_pin.sym} 120 -230 2 0 {name=l15 sig_type=std_logic lab=NAB}
N 120 -150 120 -130 {lab=FOOT}
C {lab_pin.sym} 120 -130 2 0 {name=l16 sig_type=std_logic lab=FOOT}
C {sky130_fd_pr/nfet_01v8.sym} 260 -260 0 0 {name=MN3
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 220 -260 240 -260 {lab=CIN}
C {lab_pin.sym} 220 -260 0 0 {name=l17 sig_type=std_logic lab=CIN}
N 280 -260 300 -260 {lab=VNB}
C {lab_pin.sym} 300 -260 2 0 {name=l18 sig_type=std_logic lab=VNB}
N 280 -310 280 -290 {lab=DYN}
C {lab_pin.sym} 280 -310 2 0 {name=l19 sig_type=std_logic lab=DYN}
N 280 -230 280 -210 {lab=NC}
C {lab_pin.sym} 280 -210 2 0 {name=l20 sig_type=std_logic lab=NC}
C {sky130_fd_pr/nfet_01v8.sym} 260 -180 0 0 {name=MN4
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 220 -180 240 -180 {lab=A}
C {lab_pin.sym} 220 -180 0 0 {name=l21 sig_type=std_logic lab=A}
N 280 -180 300 -180 {lab=VNB}
C {lab_pin.sym} 300 -180 2 0 {name=l22 sig_type=std_logic lab=VNB}
N 280 -230 280 -210 {lab=NC}
C {lab_pin.sym} 280 -230 2 0 {name=l23 sig_type=std_logic lab=NC}
N 280 -150 280 -130 {lab=FOOT}
C {lab_pin.sym} 280 -130 2 0 {name=l24 sig_type=std_logic lab=FOOT}
C {sky130_fd_pr/nfet_01v8.sym} 420 -180 0 0 {name=MN5
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 380 -180 400 -180 {lab=B}
C {lab_pin.sym} 380 -180 0 0 {name=l25 sig_type=std_logic lab=B}
N 440 -180 460 -180 {lab=VNB}
C {lab_pin.sym} 460 -180 2 0 {name=l26 sig_type=std_logic lab=VNB}
N 440 -230 440 -210 {lab=NC}
C {lab_pin.sym} 440 -230 2 0 {name=l27 sig_type=std_logic lab=NC}
N 440 -150 440 -130 {lab=FOOT}
C {lab_pin.sym} 440 -130 2 0 {name=l28 sig_type=std_logic lab=FOOT}
C {sky130_fd_pr/nfet_01v8.sym} 260 -60 0 0 {name=MN6
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 220 -60 240 -60 {lab=CLK}
C {lab_pin.sym} 220 -60 0 0 {name=l29 sig_type=std_logic lab=CLK}
N 280 -60 300 -60 {lab=VNB}
C {lab_pin.sym} 300 -60 2 0 {name=l30 sig_type=std_logic lab=VNB}
N 280 -110 280 -90 {lab=FOOT}
C {lab_pin.sym} 280 -110 2 0 {name=l31 sig_type=std_logic lab=FOOT}
N 280 -30 280 -10 {lab=VGND}
C {lab_pin.sym} 280 -10 2 0 {name=l32 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 620 -400 0 0 {name=MP3
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 580 -400 600 -400 {lab=DYN}
C {lab_pin.sym} 580 -400 0 0 {name=l33 sig_type=std_logic lab=DYN}
N 640 -400 660 -400 {lab=VPB}
C {lab_pin.sym} 660 -400 2 0 {name=l34 sig_type=std_logic lab=VPB}
N 640 -450 640 -430 {lab=VPWR}
C {lab_pin.sym} 640 -450 2 0 {name=l35 sig_type=std_logic lab=VPWR}
N 640 -370 640 -350 {lab=X}
C {lab_pin.sym} 640 -350 2 0 {name=l36 sig_type=std_logic lab=X}
C {sky130_fd_pr/nfet_01v8.sym} 620 -180 0 0 {name=MN7
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 580 -180 600 -180 {lab=DYN}
C {lab_pin.sym} 580 -180 0 0 {name=l37 sig_type=std_logic lab=DYN}
N 640 -180 660 -180 {lab=VNB}
C {lab_pin.sym} 660 -180 2 0 {name=l38 sig_type=std_logic lab=VNB}
N 640 -230 640 -210 {lab=X}
C {lab_pin.sym} 640 -230 2 0 {name=l39 sig_type=std_logic lab=X}
N 640 -150 640 -130 {lab=VGND}
C {lab_pin.sym} 640 -130 2 0 {name=l40 sig_type=std_logic lab=VGND}
C {ipin.sym} -200 -400 0 0 {name=pCLK lab=CLK sim_pinnumber=1}
C {ipin.sym} -200 -360 0 0 {name=pA lab=A sim_pinnumber=2}
C {ipin.sym} -200 -320 0 0 {name=pB lab=B sim_pinnumber=3}
C {ipin.sym} -200 -280 0 0 {name=pCIN lab=CIN sim_pinnumber=4}
C {iopin.sym} -200 -240 2 0 {name=pVGND lab=VGND sim_pinnumber=5}
C {iopin.sym} -200 -200 2 0 {name=pVNB lab=VNB sim_pinnumber=6}
C {iopin.sym} -200 -160 2 0 {name=pVPB lab=VPB sim_pinnumber=7}
C {iopin.sym} -200 -120 2 0 {name=pVPWR lab=VPWR sim_pinnumber=8}
C {opin.sym} 800 -300 0 0 {name=pX lab=X sim_pinnumber=9}
