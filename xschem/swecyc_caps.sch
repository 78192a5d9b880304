v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=xp}
C {devices/iopin.sym} -400 30 0 0 {name=p2 lab=xn}
C {devices/iopin.sym} -400 60 0 0 {name=p3 lab=csp}
C {devices/iopin.sym} -400 90 0 0 {name=p4 lab=csn}
C {devices/iopin.sym} -400 120 0 0 {name=p5 lab=cfp}
C {devices/iopin.sym} -400 150 0 0 {name=p6 lab=cfn}
C {devices/iopin.sym} -400 180 0 0 {name=p7 lab=hap}
C {devices/iopin.sym} -400 210 0 0 {name=p8 lab=han}
C {devices/iopin.sym} -400 240 0 0 {name=p9 lab=hbp}
C {devices/iopin.sym} -400 270 0 0 {name=p10 lab=hbn}
C {devices/iopin.sym} -400 300 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=Csp1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l1 lab=xp}
C {devices/lab_pin.sym} 100 30 0 0 {name=l2 lab=csp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 0 0 0 {name=Csp2 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l3 lab=xp}
C {devices/lab_pin.sym} 220 30 0 0 {name=l4 lab=csp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 0 0 0 {name=Cfp1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l5 lab=xp}
C {devices/lab_pin.sym} 340 30 0 0 {name=l6 lab=cfp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 0 0 0 {name=Cfp2 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 -30 0 0 {name=l7 lab=xp}
C {devices/lab_pin.sym} 460 30 0 0 {name=l8 lab=cfp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 120 0 0 {name=Chp1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 90 0 0 {name=l9 lab=hap}
C {devices/lab_pin.sym} 100 150 0 0 {name=l10 lab=hbp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 120 0 0 {name=Chp2 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 220 90 0 0 {name=l11 lab=hap}
C {devices/lab_pin.sym} 220 150 0 0 {name=l12 lab=hbp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 120 0 0 {name=Chp3 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 90 0 0 {name=l13 lab=hap}
C {devices/lab_pin.sym} 340 150 0 0 {name=l14 lab=hbp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 120 0 0 {name=Chp4 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 90 0 0 {name=l15 lab=hap}
C {devices/lab_pin.sym} 460 150 0 0 {name=l16 lab=hbp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 240 0 0 {name=Csn1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 210 0 0 {name=l17 lab=xn}
C {devices/lab_pin.sym} 100 270 0 0 {name=l18 lab=csn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 240 0 0 {name=Csn2 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 220 210 0 0 {name=l19 lab=xn}
C {devices/lab_pin.sym} 220 270 0 0 {name=l20 lab=csn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 240 0 0 {name=Cfn1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 210 0 0 {name=l21 lab=xn}
C {devices/lab_pin.sym} 340 270 0 0 {name=l22 lab=cfn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 240 0 0 {name=Cfn2 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 210 0 0 {name=l23 lab=xn}
C {devices/lab_pin.sym} 460 270 0 0 {name=l24 lab=cfn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 360 0 0 {name=Chn1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 330 0 0 {name=l25 lab=han}
C {devices/lab_pin.sym} 100 390 0 0 {name=l26 lab=hbn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 360 0 0 {name=Chn2 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 220 330 0 0 {name=l27 lab=han}
C {devices/lab_pin.sym} 220 390 0 0 {name=l28 lab=hbn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 360 0 0 {name=Chn3 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 330 0 0 {name=l29 lab=han}
C {devices/lab_pin.sym} 340 390 0 0 {name=l30 lab=hbn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 360 0 0 {name=Chn4 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 330 0 0 {name=l31 lab=han}
C {devices/lab_pin.sym} 460 390 0 0 {name=l32 lab=hbn}
T {unit 11 x 11 um, 249 fF at tt: 250 fF plan unit} 100 -80 0 0 0.3 0.3 {}
T {Cs = Cf = 2 units, Ch = 4 units a side} 100 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=Cd1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 700 30 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 0 0 0 {name=Cd2 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 820 30 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 0 0 0 {name=Cd3 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 -30 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 940 30 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 0 0 0 {name=Cd4 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 0 0 0 {name=Cd5 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -30 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1180 30 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 120 0 0 {name=Cd6 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 90 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 700 150 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 120 0 0 {name=Cd7 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 90 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 820 150 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 120 0 0 {name=Cd8 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 90 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 940 150 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 120 0 0 {name=Cd9 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 90 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1060 150 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 120 0 0 {name=Cd10 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1180 90 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 240 0 0 {name=Cd11 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 210 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 700 270 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 240 0 0 {name=Cd12 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 210 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 820 270 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 240 0 0 {name=Cd13 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 210 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 940 270 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 240 0 0 {name=Cd14 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 210 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1060 270 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 240 0 0 {name=Cd15 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1180 210 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1180 270 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 360 0 0 {name=Cd16 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 330 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 700 390 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 360 0 0 {name=Cd17 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 330 0 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 820 390 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 360 0 0 {name=Cd18 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 330 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 940 390 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 360 0 0 {name=Cd19 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 330 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 1060 390 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 360 0 0 {name=Cd20 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1180 330 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1180 390 0 0 {name=l72 lab=vss}
T {dummy ring of the 4 x 4 array, plates grounded} 700 -60 0 0 0.3 0.3 {}
