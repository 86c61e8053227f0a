v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 -400 0 0 {name=MP1
L=0.15
W=0.58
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
N 320 -450 320 -430 {lab=KM}
C {lab_pin.sym} 320 -450 2 0 {name=l7 sig_type=std_logic lab=KM}
N 320 -370 320 -350 {lab=DYN}
C {lab_pin.sym} 320 -350 2 0 {name=l8 sig_type=std_logic lab=DYN}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 -400 0 0 {name=MP4
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 460 -400 480 -400 {lab=FOOT}
C {lab_pin.sym} 460 -400 0 0 {name=l9 sig_type=std_logic lab=FOOT}
N 520 -400 540 -400 {lab=VPB}
C {lab_pin.sym} 540 -400 2 0 {name=l10 sig_type=std_logic lab=VPB}
N 520 -450 520 -430 {lab=VPWR}
C {lab_pin.sym} 520 -450 2 0 {name=l11 sig_type=std_logic lab=VPWR}
N 520 -370 520 -350 {lab=KM}
C {lab_pin.sym} 520 -350 2 0 {name=l12 sig_type=std_logic lab=KM}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -400 0 0 {name=MN1
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
N 660 -400 680 -400 {lab=A}
C {lab_pin.sym} 660 -400 0 0 {name=l13 sig_type=std_logic lab=A}
N 720 -400 740 -400 {lab=VNB}
C {lab_pin.sym} 740 -400 2 0 {name=l14 sig_type=std_logic lab=VNB}
N 720 -450 720 -430 {lab=DYN}
C {lab_pin.sym} 720 -450 2 0 {name=l15 sig_type=std_logic lab=DYN}
N 720 -370 720 -350 {lab=FOOT}
C {lab_pin.sym} 720 -350 2 0 {name=l16 sig_type=std_logic lab=FOOT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -400 0 0 {name=MN2
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
N 860 -400 880 -400 {lab=B}
C {lab_pin.sym} 860 -400 0 0 {name=l17 sig_type=std_logic lab=B}
N 920 -400 940 -400 {lab=VNB}
C {lab_pin.sym} 940 -400 2 0 {name=l18 sig_type=std_logic lab=VNB}
N 920 -450 920 -430 {lab=DYN}
C {lab_pin.sym} 920 -450 2 0 {name=l19 sig_type=std_logic lab=DYN}
N 920 -370 920 -350 {lab=FOOT}
C {lab_pin.sym} 920 -350 2 0 {name=l20 sig_type=std_logic lab=FOOT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -220 0 0 {name=MN3
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
N 60 -220 80 -220 {lab=C}
C {lab_pin.sym} 60 -220 0 0 {name=l21 sig_type=std_logic lab=C}
N 120 -220 140 -220 {lab=VNB}
C {lab_pin.sym} 140 -220 2 0 {name=l22 sig_type=std_logic lab=VNB}
N 120 -270 120 -250 {lab=DYN}
C {lab_pin.sym} 120 -270 2 0 {name=l23 sig_type=std_logic lab=DYN}
N 120 -190 120 -170 {lab=FOOT}
C {lab_pin.sym} 120 -170 2 0 {name=l24 sig_type=std_logic lab=FOOT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -220 0 0 {name=MN4
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
N 260 -220 280 -220 {lab=D}
C {lab_pin.sym} 260 -220 0 0 {name=l25 sig_type=std_logic lab=D}
N 320 -220 340 -220 {lab=VNB}
C {lab_pin.sym} 340 -220 2 0 {name=l26 sig_type=std_logic lab=VNB}
N 320 -270 320 -250 {lab=DYN}
C {lab_pin.sym} 320 -270 2 0 {name=l27 sig_type=std_logic lab=DYN}
N 320 -190 320 -170 {lab=FOOT}
C {lab_pin.sym} 320 -170 2 0 {name=l28 sig_type=std_logic lab=FOOT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -220 0 0 {name=MN5
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
N 460 -220 480 -220 {lab=E}
C {lab_pin.sym} 460 -220 0 0 {name=l29 sig_type=std_logic lab=E}
N 520 -220 540 -220 {lab=VNB}
C {lab_pin.sym} 540 -220 2 0 {name=l30 sig_type=std_logic lab=VNB}
N 520 -270 520 -250 {lab=DYN}
C {lab_pin.sym} 520 -270 2 0 {name=l31 sig_type=std_logic lab=DYN}
N 520 -190 520 -170 {lab=FOOT}
C {lab_pin.sym} 520 -170 2 0 {name=l32 sig_type=std_logic lab=FOOT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -220 0 0 {name=MN6
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
N 660 -220 680 -220 {lab=F}
C {lab_pin.sym} 660 -220 0 0 {name=l33 sig_type=std_logic lab=F}
N 720 -220 740 -220 {lab=VNB}
C {lab_pin.sym} 740 -220 2 0 {name=l34 sig_type=std_logic lab=VNB}
N 720 -270 720 -250 {lab=DYN}
C {lab_pin.sym} 720 -270 2 0 {name=l35 sig_type=std_logic lab=DYN}
N 720 -190 720 -170 {lab=FOOT}
C {lab_pin.sym} 720 -170 2 0 {name=l36 sig_type=std_logic lab=FOOT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -220 0 0 {name=MN7
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
N 860 -220 880 -220 {lab=G}
C {lab_pin.sym} 860 -220 0 0 {name=l37 sig_type=std_logic lab=G}
N 920 -220 940 -220 {lab=VNB}
C {lab_pin.sym} 940 -220 2 0 {name=l38 sig_type=std_logic lab=VNB}
N 920 -270 920 -250 {lab=DYN}
C {lab_pin.sym} 920 -270 2 0 {name=l39 sig_type=std_logic lab=DYN}
N 920 -190 920 -170 {lab=FOOT}
C {lab_pin.sym} 920 -170 2 0 {name=l40 sig_type=std_logic lab=FOOT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -40 0 0 {name=MN8
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
N 60 -40 80 -40 {lab=H}
C {lab_pin.sym} 60 -40 0 0 {name=l41 sig_type=std_logic lab=H}
N 120 -40 140 -40 {lab=VNB}
C {lab_pin.sym} 140 -40 2 0 {name=l42 sig_type=std_logic lab=VNB}
N 120 -90 120 -70 {lab=DYN}
C {lab_pin.sym} 120 -90 2 0 {name=l43 sig_type=std_logic lab=DYN}
N 120 -10 120 10 {lab=FOOT}
C {lab_pin.sym} 120 10 2 0 {name=l44 sig_type=std_logic lab=FOOT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -40 0 0 {name=MN9
L=0.5
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
N 260 -40 280 -40 {lab=FOOT}
C {lab_pin.sym} 260 -40 0 0 {name=l45 sig_type=std_logic lab=FOOT}
N 320 -40 340 -40 {lab=VNB}
C {lab_pin.sym} 340 -40 2 0 {name=l46 sig_type=std_logic lab=VNB}
N 320 -90 320 -70 {lab=FOOT}
C {lab_pin.sym} 320 -90 2 0 {name=l47 sig_type=std_logic lab=FOOT}
N 320 -10 320 10 {lab=VGND}
C {lab_pin.sym} 320 10 2 0 {name=l48 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 500 -40 0 0 {name=MN10a
L=0.15
W=0.73
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 460 -40 480 -40 {lab=FOOT}
C {lab_pin.sym} 460 -40 0 0 {name=l49 sig_type=std_logic lab=FOOT}
N 520 -40 540 -40 {lab=VNB}
C {lab_pin.sym} 540 -40 2 0 {name=l50 sig_type=std_logic lab=VNB}
N 520 -90 520 -70 {lab=DYN}
C {lab_pin.sym} 520 -90 2 0 {name=l51 sig_type=std_logic lab=DYN}
N 520 -10 520 10 {lab=NF}
C {lab_pin.sym} 520 10 2 0 {name=l52 sig_type=std_logic lab=NF}
C {sky130_fd_pr/nfet_01v8.sym} 700 -40 0 0 {name=MN10b
L=0.15
W=0.73
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 660 -40 680 -40 {lab=FOOT}
C {lab_pin.sym} 660 -40 0 0 {name=l53 sig_type=std_logic lab=FOOT}
N 720 -40 740 -40 {lab=VNB}
C {lab_pin.sym} 740 -40 2 0 {name=l54 sig_type=std_logic lab=VNB}
N 720 -90 720 -70 {lab=DYN}
C {lab_pin.sym} 720 -90 2 0 {name=l55 sig_type=std_logic lab=DYN}
N 720 -10 720 10 {lab=NF}
C {lab_pin.sym} 720 10 2 0 {name=l56 sig_type=std_logic lab=NF}
C {sky130_fd_pr/nfet_01v8.sym} 900 -40 0 0 {name=MN10c
L=0.15
W=0.73
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 860 -40 880 -40 {lab=FOOT}
C {lab_pin.sym} 860 -40 0 0 {name=l57 sig_type=std_logic lab=FOOT}
N 920 -40 940 -40 {lab=VNB}
C {lab_pin.sym} 940 -40 2 0 {name=l58 sig_type=std_logic lab=VNB}
N 920 -90 920 -70 {lab=DYN}
C {lab_pin.sym} 920 -90 2 0 {name=l59 sig_type=std_logic lab=DYN}
N 920 -10 920 10 {lab=NF}
C {lab_pin.sym} 920 10 2 0 {name=l60 sig_type=std_logic lab=NF}
C {sky130_fd_pr/nfet_01v8.sym} 100 140 0 0 {name=MN10d
L=0.15
W=0.73
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 60 140 80 140 {lab=FOOT}
C {lab_pin.sym} 60 140 0 0 {name=l61 sig_type=std_logic lab=FOOT}
N 120 140 140 140 {lab=VNB}
C {lab_pin.sym} 140 140 2 0 {name=l62 sig_type=std_logic lab=VNB}
N 120 90 120 110 {lab=DYN}
C {lab_pin.sym} 120 90 2 0 {name=l63 sig_type=std_logic lab=DYN}
N 120 170 120 190 {lab=NF}
C {lab_pin.sym} 120 190 2 0 {name=l64 sig_type=std_logic lab=NF}
C {sky130_fd_pr/nfet_01v8.sym} 300 140 0 0 {name=MN11
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 260 140 280 140 {lab=CLK}
C {lab_pin.sym} 260 140 0 0 {name=l65 sig_type=std_logic lab=CLK}
N 320 140 340 140 {lab=VNB}
C {lab_pin.sym} 340 140 2 0 {name=l66 sig_type=std_logic lab=VNB}
N 320 90 320 110 {lab=NF}
C {lab_pin.sym} 320 90 2 0 {name=l67 sig_type=std_logic lab=NF}
N 320 170 320 190 {lab=VGND}
C {lab_pin.sym} 320 190 2 0 {name=l68 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 140 0 0 {name=MP3a
L=0.15
W=0.58
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 460 140 480 140 {lab=DYN}
C {lab_pin.sym} 460 140 0 0 {name=l69 sig_type=std_logic lab=DYN}
N 520 140 540 140 {lab=VPB}
C {lab_pin.sym} 540 140 2 0 {name=l70 sig_type=std_logic lab=VPB}
N 520 90 520 110 {lab=VPWR}
C {lab_pin.sym} 520 90 2 0 {name=l71 sig_type=std_logic lab=VPWR}
N 520 170 520 190 {lab=X}
C {lab_pin.sym} 520 190 2 0 {name=l72 sig_type=std_logic lab=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 140 0 0 {name=MP3b
L=0.15
W=0.955
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 660 140 680 140 {lab=DYN}
C {lab_pin.sym} 660 140 0 0 {name=l73 sig_type=std_logic lab=DYN}
N 720 140 740 140 {lab=VPB}
C {lab_pin.sym} 740 140 2 0 {name=l74 sig_type=std_logic lab=VPB}
N 720 90 720 110 {lab=VPWR}
C {lab_pin.sym} 720 90 2 0 {name=l75 sig_type=std_logic lab=VPWR}
N 720 170 720 190 {lab=X}
C {lab_pin.sym} 720 190 2 0 {name=l76 sig_type=std_logic lab=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 140 0 0 {name=MP3c
L=0.15
W=0.955
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 860 140 880 140 {lab=DYN}
C {lab_pin.sym} 860 140 0 0 {name=l77 sig_type=std_logic lab=DYN}
N 920 140 940 140 {lab=VPB}
C {lab_pin.sym} 940 140 2 0 {name=l78 sig_type=std_logic lab=VPB}
N 920 90 920 110 {lab=VPWR}
C {lab_pin.sym} 920 90 2 0 {name=l79 sig_type=std_logic lab=VPWR}
N 920 170 920 190 {lab=X}
C {lab_pin.sym} 920 190 2 0 {name=l80 sig_type=std_logic lab=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 320 0 0 {name=MP3d
L=0.15
W=0.955
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X}
N 60 320 80 320 {lab=DYN}
C {lab_pin.sym} 60 320 0 0 {name=l81 sig_type=std_logic lab=DYN}
N 120 320 140 320 {lab=VPB}
C {lab_pin.sym} 140 320 2 0 {name=l82 sig_type=std_logic lab=VPB}
N 120 270 120 290 {lab=VPWR}
C {lab_pin.sym} 120 270 2 0 {name=l83 sig_type=std_logic lab=VPWR}
N 120 350 120 370 {lab=X}
C {lab_pin.sym} 120 370 2 0 {name=l84 sig_type=std_logic lab=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 320 0 0 {name=MN12
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 260 320 280 320 {lab=DYN}
C {lab_pin.sym} 260 320 0 0 {name=l85 sig_type=std_logic lab=DYN}
N 320 320 340 320 {lab=VNB}
C {lab_pin.sym} 340 320 2 0 {name=l86 sig_type=std_logic lab=VNB}
N 320 270 320 290 {lab=X}
C {lab_pin.sym} 320 270 2 0 {name=l87 sig_type=std_logic lab=X}
N 320 350 320 370 {lab=VGND}
C {lab_pin.sym} 320 370 2 0 {name=l88 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 320 0 0 {name=MN13
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
N 460 320 480 320 {lab=X}
C {lab_pin.sym} 460 320 0 0 {name=l89 sig_type=std_logic lab=X}
N 520 320 540 320 {lab=VNB}
C {lab_pin.sym} 540 320 2 0 {name=l90 sig_type=std_logic lab=VNB}
N 520 270 520 290 {lab=FOOT}
C {lab_pin.sym} 520 270 2 0 {name=l91 sig_type=std_logic lab=FOOT}
N 520 350 520 370 {lab=NF}
C {lab_pin.sym} 520 370 2 0 {name=l92 sig_type=std_logic lab=NF}
C {ipin.sym} -200 -400 0 0 {name=pCLK lab=CLK sim_pinnumber=1}
C {ipin.sym} -200 -360 0 0 {name=pA lab=A sim_pinnumber=2}
C {ipin.sym} -200 -320 0 0 {name=pB lab=B sim_pinnumber=3}
C {ipin.sym} -200 -280 0 0 {name=pC lab=C sim_pinnumber=4}
C {ipin.sym} -200 -240 0 0 {name=pD lab=D sim_pinnumber=5}
C {ipin.sym} -200 -200 0 0 {name=pE lab=E sim_pinnumber=6}
C {ipin.sym} -200 -160 0 0 {name=pF lab=F sim_pinnumber=7}
C {ipin.sym} -200 -120 0 0 {name=pG lab=G sim_pinnumber=8}
C {ipin.sym} -200 -80 0 0 {name=pH lab=H sim_pinnumber=9}
C {iopin.sym} -200 -40 2 0 {name=pVGND lab=VGND sim_pinnumber=10}
C {iopin.sym} -200 0 2 0 {name=pVNB lab=VNB sim_pinnumber=11}
C {iopin.sym} -200 40 2 0 {name=pVPB lab=VPB sim_pinnumber=12}
C {iopin.sym} -200 80 2 0 {name=pVPWR lab=VPWR sim_pinnumber=13}
C {opin.sym} -200 120 0 0 {name=pX lab=X sim_pinnumber=14}
