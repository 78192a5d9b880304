v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=clk}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=p1}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=p1b}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=p1e}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=p1eb}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=p2}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=p2b}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=p2e}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=p2eb}
C {devices/opin.sym} -400 360 0 0 {name=p10 lab=strobe}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -400 440 0 0 {name=p12 lab=vss}
T {clock input} -40 590 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=Mclk_in_n W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l1 lab=clk_b}
C {devices/lab_pin.sym} 20 690 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 660 0 0 {name=l3 lab=clk}
C {devices/lab_pin.sym} 20 660 0 0 {name=l4 lab=vss}
T {clock input} 60 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 660 0 0 {name=Mclk_in_p W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 690 0 0 {name=l5 lab=clk_b}
C {devices/lab_pin.sym} 280 630 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 240 660 0 0 {name=l7 lab=clk}
C {devices/lab_pin.sym} 280 660 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 660 0 0 {name=Mclk_buf_n W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 630 0 0 {name=l9 lab=clk_buf}
C {devices/lab_pin.sym} 540 690 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 500 660 0 0 {name=l11 lab=clk_b}
C {devices/lab_pin.sym} 540 660 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 660 0 0 {name=Mclk_buf_p W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 690 0 0 {name=l13 lab=clk_buf}
C {devices/lab_pin.sym} 800 630 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 760 660 0 0 {name=l15 lab=clk_b}
C {devices/lab_pin.sym} 800 660 0 0 {name=l16 lab=vdd}
T {non-overlap: each phase starts after the other's complement is back high} -40 870 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 940 0 0 {name=Mstart1_na W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 910 0 0 {name=l17 lab=start1_b}
C {devices/lab_pin.sym} 20 970 0 0 {name=l18 lab=Mstart1_stack}
C {devices/lab_pin.sym} -20 940 0 0 {name=l19 lab=clk_buf}
C {devices/lab_pin.sym} 20 940 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 940 0 0 {name=Mstart1_nb W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 910 0 0 {name=l21 lab=Mstart1_stack}
C {devices/lab_pin.sym} 280 970 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 240 940 0 0 {name=l23 lab=p2b}
C {devices/lab_pin.sym} 280 940 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 940 0 0 {name=Mstart1_pa W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 970 0 0 {name=l25 lab=start1_b}
C {devices/lab_pin.sym} 540 910 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 500 940 0 0 {name=l27 lab=clk_buf}
C {devices/lab_pin.sym} 540 940 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 940 0 0 {name=Mstart1_pb W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 970 0 0 {name=l29 lab=start1_b}
C {devices/lab_pin.sym} 800 910 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 760 940 0 0 {name=l31 lab=p2b}
C {devices/lab_pin.sym} 800 940 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 940 0 0 {name=Mstart2_na W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 910 0 0 {name=l33 lab=start2_b}
C {devices/lab_pin.sym} 1060 970 0 0 {name=l34 lab=Mstart2_stack}
C {devices/lab_pin.sym} 1020 940 0 0 {name=l35 lab=clk_b}
C {devices/lab_pin.sym} 1060 940 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 940 0 0 {name=Mstart2_nb W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 910 0 0 {name=l37 lab=Mstart2_stack}
C {devices/lab_pin.sym} 1320 970 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1280 940 0 0 {name=l39 lab=p1b}
C {devices/lab_pin.sym} 1320 940 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 940 0 0 {name=Mstart2_pa W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 970 0 0 {name=l41 lab=start2_b}
C {devices/lab_pin.sym} 1580 910 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 1540 940 0 0 {name=l43 lab=clk_b}
C {devices/lab_pin.sym} 1580 940 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1820 940 0 0 {name=Mstart2_pb W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 970 0 0 {name=l45 lab=start2_b}
C {devices/lab_pin.sym} 1840 910 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1800 940 0 0 {name=l47 lab=p1b}
C {devices/lab_pin.sym} 1840 940 0 0 {name=l48 lab=vdd}
T {phase 1: early and late taps} -40 1150 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1220 0 0 {name=Mgap1_a_n W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1190 0 0 {name=l49 lab=Mgap1_mid}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} -20 1220 0 0 {name=l51 lab=start1_b}
C {devices/lab_pin.sym} 20 1220 0 0 {name=l52 lab=vss}
T {sets the non-overlap past the lead} 60 1160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1220 0 0 {name=Mgap1_a_p W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1250 0 0 {name=l53 lab=Mgap1_mid}
C {devices/lab_pin.sym} 280 1190 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 240 1220 0 0 {name=l55 lab=start1_b}
C {devices/lab_pin.sym} 280 1220 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1220 0 0 {name=Cgap1_a model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 1190 0 0 {name=l57 lab=Mgap1_mid}
C {devices/lab_pin.sym} 520 1250 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 1220 0 0 {name=Mgap1_b_n W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1190 0 0 {name=l59 lab=early1_b}
C {devices/lab_pin.sym} 800 1250 0 0 {name=l60 lab=vss}
C {devices/lab_pin.sym} 760 1220 0 0 {name=l61 lab=Mgap1_mid}
C {devices/lab_pin.sym} 800 1220 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1220 0 0 {name=Mgap1_b_p W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1250 0 0 {name=l63 lab=early1_b}
C {devices/lab_pin.sym} 1060 1190 0 0 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 1020 1220 0 0 {name=l65 lab=Mgap1_mid}
C {devices/lab_pin.sym} 1060 1220 0 0 {name=l66 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1220 0 0 {name=Cgap1_b model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1190 0 0 {name=l67 lab=early1_b}
C {devices/lab_pin.sym} 1300 1250 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1220 0 0 {name=Mearly1_n W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1190 0 0 {name=l69 lab=early1}
C {devices/lab_pin.sym} 1580 1250 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 1540 1220 0 0 {name=l71 lab=early1_b}
C {devices/lab_pin.sym} 1580 1220 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1220 0 0 {name=Mearly1_p W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1250 0 0 {name=l73 lab=early1}
C {devices/lab_pin.sym} 1840 1190 0 0 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 1800 1220 0 0 {name=l75 lab=early1_b}
C {devices/lab_pin.sym} 1840 1220 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=Mlead1_a_n W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1410 0 0 {name=l77 lab=Mlead1_mid}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l79 lab=early1}
C {devices/lab_pin.sym} 20 1440 0 0 {name=l80 lab=vss}
T {sets the early lead, 1 ns at ff_cold} 60 1380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1440 0 0 {name=Mlead1_a_p W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1470 0 0 {name=l81 lab=Mlead1_mid}
C {devices/lab_pin.sym} 280 1410 0 0 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 240 1440 0 0 {name=l83 lab=early1}
C {devices/lab_pin.sym} 280 1440 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1440 0 0 {name=Clead1_a model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 1410 0 0 {name=l85 lab=Mlead1_mid}
C {devices/lab_pin.sym} 520 1470 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 1440 0 0 {name=Mlead1_b_n W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1410 0 0 {name=l87 lab=late1}
C {devices/lab_pin.sym} 800 1470 0 0 {name=l88 lab=vss}
C {devices/lab_pin.sym} 760 1440 0 0 {name=l89 lab=Mlead1_mid}
C {devices/lab_pin.sym} 800 1440 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1440 0 0 {name=Mlead1_b_p W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1470 0 0 {name=l91 lab=late1}
C {devices/lab_pin.sym} 1060 1410 0 0 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 1020 1440 0 0 {name=l93 lab=Mlead1_mid}
C {devices/lab_pin.sym} 1060 1440 0 0 {name=l94 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1440 0 0 {name=Clead1_b model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1410 0 0 {name=l95 lab=late1}
C {devices/lab_pin.sym} 1300 1470 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1660 0 0 {name=Mp1e_gate_na W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l97 lab=p1e_int}
C {devices/lab_pin.sym} 20 1690 0 0 {name=l98 lab=Mp1e_gate_stack}
C {devices/lab_pin.sym} -20 1660 0 0 {name=l99 lab=early1}
C {devices/lab_pin.sym} 20 1660 0 0 {name=l100 lab=vss}
T {early phase: rises with the late tap, falls with the early one} 60 1600 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1660 0 0 {name=Mp1e_gate_nb W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1630 0 0 {name=l101 lab=Mp1e_gate_stack}
C {devices/lab_pin.sym} 280 1690 0 0 {name=l102 lab=vss}
C {devices/lab_pin.sym} 240 1660 0 0 {name=l103 lab=late1}
C {devices/lab_pin.sym} 280 1660 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 1660 0 0 {name=Mp1e_gate_pa W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1690 0 0 {name=l105 lab=p1e_int}
C {devices/lab_pin.sym} 540 1630 0 0 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 500 1660 0 0 {name=l107 lab=early1}
C {devices/lab_pin.sym} 540 1660 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 1660 0 0 {name=Mp1e_gate_pb W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1690 0 0 {name=l109 lab=p1e_int}
C {devices/lab_pin.sym} 800 1630 0 0 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 760 1660 0 0 {name=l111 lab=late1}
C {devices/lab_pin.sym} 800 1660 0 0 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1660 0 0 {name=Mp1_gate_na W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1630 0 0 {name=l113 lab=p1_int}
C {devices/lab_pin.sym} 1060 1690 0 0 {name=l114 lab=Mp1_gate_stack}
C {devices/lab_pin.sym} 1020 1660 0 0 {name=l115 lab=late1}
C {devices/lab_pin.sym} 1060 1660 0 0 {name=l116 lab=vss}
T {same gate as the early phase} 1100 1600 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1660 0 0 {name=Mp1_gate_nb W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1630 0 0 {name=l117 lab=Mp1_gate_stack}
C {devices/lab_pin.sym} 1320 1690 0 0 {name=l118 lab=vss}
C {devices/lab_pin.sym} 1280 1660 0 0 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 1320 1660 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1660 0 0 {name=Mp1_gate_pa W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1690 0 0 {name=l121 lab=p1_int}
C {devices/lab_pin.sym} 1580 1630 0 0 {name=l122 lab=vdd}
C {devices/lab_pin.sym} 1540 1660 0 0 {name=l123 lab=late1}
C {devices/lab_pin.sym} 1580 1660 0 0 {name=l124 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1660 0 0 {name=Mp1_gate_pb W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1690 0 0 {name=l125 lab=p1_int}
C {devices/lab_pin.sym} 1840 1630 0 0 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 1800 1660 0 0 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 1840 1660 0 0 {name=l128 lab=vdd}
T {phase 1 drivers} -40 1870 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1940 0 0 {name=Mp1e_drive_n W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1910 0 0 {name=l129 lab=p1e}
C {devices/lab_pin.sym} 20 1970 0 0 {name=l130 lab=vss}
C {devices/lab_pin.sym} -20 1940 0 0 {name=l131 lab=p1e_int}
C {devices/lab_pin.sym} 20 1940 0 0 {name=l132 lab=vss}
T {drives about 300 fF of switch gates} 60 1880 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1940 0 0 {name=Mp1e_drive_p W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1970 0 0 {name=l133 lab=p1e}
C {devices/lab_pin.sym} 280 1910 0 0 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 240 1940 0 0 {name=l135 lab=p1e_int}
C {devices/lab_pin.sym} 280 1940 0 0 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 1940 0 0 {name=Mp1e_split_n W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1910 0 0 {name=l137 lab=p1e_int_b}
C {devices/lab_pin.sym} 540 1970 0 0 {name=l138 lab=vss}
C {devices/lab_pin.sym} 500 1940 0 0 {name=l139 lab=p1e_int}
C {devices/lab_pin.sym} 540 1940 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 1940 0 0 {name=Mp1e_split_p W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1970 0 0 {name=l141 lab=p1e_int_b}
C {devices/lab_pin.sym} 800 1910 0 0 {name=l142 lab=vdd}
C {devices/lab_pin.sym} 760 1940 0 0 {name=l143 lab=p1e_int}
C {devices/lab_pin.sym} 800 1940 0 0 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1940 0 0 {name=Mp1eb_drive_n W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1910 0 0 {name=l145 lab=p1eb}
C {devices/lab_pin.sym} 1060 1970 0 0 {name=l146 lab=vss}
C {devices/lab_pin.sym} 1020 1940 0 0 {name=l147 lab=p1e_int_b}
C {devices/lab_pin.sym} 1060 1940 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1940 0 0 {name=Mp1eb_drive_p W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1970 0 0 {name=l149 lab=p1eb}
C {devices/lab_pin.sym} 1320 1910 0 0 {name=l150 lab=vdd}
C {devices/lab_pin.sym} 1280 1940 0 0 {name=l151 lab=p1e_int_b}
C {devices/lab_pin.sym} 1320 1940 0 0 {name=l152 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1940 0 0 {name=Mp1_drive_n W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1910 0 0 {name=l153 lab=p1}
C {devices/lab_pin.sym} 1580 1970 0 0 {name=l154 lab=vss}
C {devices/lab_pin.sym} 1540 1940 0 0 {name=l155 lab=p1_int}
C {devices/lab_pin.sym} 1580 1940 0 0 {name=l156 lab=vss}
T {drives about 300 fF of switch gates} 1620 1880 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1940 0 0 {name=Mp1_drive_p W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1970 0 0 {name=l157 lab=p1}
C {devices/lab_pin.sym} 1840 1910 0 0 {name=l158 lab=vdd}
C {devices/lab_pin.sym} 1800 1940 0 0 {name=l159 lab=p1_int}
C {devices/lab_pin.sym} 1840 1940 0 0 {name=l160 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2160 0 0 {name=Mp1_split_n W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l161 lab=p1_int_b}
C {devices/lab_pin.sym} 20 2190 0 0 {name=l162 lab=vss}
C {devices/lab_pin.sym} -20 2160 0 0 {name=l163 lab=p1_int}
C {devices/lab_pin.sym} 20 2160 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 2160 0 0 {name=Mp1_split_p W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2190 0 0 {name=l165 lab=p1_int_b}
C {devices/lab_pin.sym} 280 2130 0 0 {name=l166 lab=vdd}
C {devices/lab_pin.sym} 240 2160 0 0 {name=l167 lab=p1_int}
C {devices/lab_pin.sym} 280 2160 0 0 {name=l168 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 2160 0 0 {name=Mp1b_drive_n W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2130 0 0 {name=l169 lab=p1b}
C {devices/lab_pin.sym} 540 2190 0 0 {name=l170 lab=vss}
C {devices/lab_pin.sym} 500 2160 0 0 {name=l171 lab=p1_int_b}
C {devices/lab_pin.sym} 540 2160 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 2160 0 0 {name=Mp1b_drive_p W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 2190 0 0 {name=l173 lab=p1b}
C {devices/lab_pin.sym} 800 2130 0 0 {name=l174 lab=vdd}
C {devices/lab_pin.sym} 760 2160 0 0 {name=l175 lab=p1_int_b}
C {devices/lab_pin.sym} 800 2160 0 0 {name=l176 lab=vdd}
T {phase 2: early and late taps} -40 2370 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2440 0 0 {name=Mgap2_a_n W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2410 0 0 {name=l177 lab=Mgap2_mid}
C {devices/lab_pin.sym} 20 2470 0 0 {name=l178 lab=vss}
C {devices/lab_pin.sym} -20 2440 0 0 {name=l179 lab=start2_b}
C {devices/lab_pin.sym} 20 2440 0 0 {name=l180 lab=vss}
T {sets the non-overlap past the lead} 60 2380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 2440 0 0 {name=Mgap2_a_p W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2470 0 0 {name=l181 lab=Mgap2_mid}
C {devices/lab_pin.sym} 280 2410 0 0 {name=l182 lab=vdd}
C {devices/lab_pin.sym} 240 2440 0 0 {name=l183 lab=start2_b}
C {devices/lab_pin.sym} 280 2440 0 0 {name=l184 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 2440 0 0 {name=Cgap2_a model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 2410 0 0 {name=l185 lab=Mgap2_mid}
C {devices/lab_pin.sym} 520 2470 0 0 {name=l186 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 2440 0 0 {name=Mgap2_b_n W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 2410 0 0 {name=l187 lab=early2_b}
C {devices/lab_pin.sym} 800 2470 0 0 {name=l188 lab=vss}
C {devices/lab_pin.sym} 760 2440 0 0 {name=l189 lab=Mgap2_mid}
C {devices/lab_pin.sym} 800 2440 0 0 {name=l190 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2440 0 0 {name=Mgap2_b_p W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 2470 0 0 {name=l191 lab=early2_b}
C {devices/lab_pin.sym} 1060 2410 0 0 {name=l192 lab=vdd}
C {devices/lab_pin.sym} 1020 2440 0 0 {name=l193 lab=Mgap2_mid}
C {devices/lab_pin.sym} 1060 2440 0 0 {name=l194 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 2440 0 0 {name=Cgap2_b model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 2410 0 0 {name=l195 lab=early2_b}
C {devices/lab_pin.sym} 1300 2470 0 0 {name=l196 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2440 0 0 {name=Mearly2_n W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 2410 0 0 {name=l197 lab=early2}
C {devices/lab_pin.sym} 1580 2470 0 0 {name=l198 lab=vss}
C {devices/lab_pin.sym} 1540 2440 0 0 {name=l199 lab=early2_b}
C {devices/lab_pin.sym} 1580 2440 0 0 {name=l200 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1820 2440 0 0 {name=Mearly2_p W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 2470 0 0 {name=l201 lab=early2}
C {devices/lab_pin.sym} 1840 2410 0 0 {name=l202 lab=vdd}
C {devices/lab_pin.sym} 1800 2440 0 0 {name=l203 lab=early2_b}
C {devices/lab_pin.sym} 1840 2440 0 0 {name=l204 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2660 0 0 {name=Mlead2_a_n W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2630 0 0 {name=l205 lab=Mlead2_mid}
C {devices/lab_pin.sym} 20 2690 0 0 {name=l206 lab=vss}
C {devices/lab_pin.sym} -20 2660 0 0 {name=l207 lab=early2}
C {devices/lab_pin.sym} 20 2660 0 0 {name=l208 lab=vss}
T {sets the early lead, 1 ns at ff_cold} 60 2600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 2660 0 0 {name=Mlead2_a_p W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2690 0 0 {name=l209 lab=Mlead2_mid}
C {devices/lab_pin.sym} 280 2630 0 0 {name=l210 lab=vdd}
C {devices/lab_pin.sym} 240 2660 0 0 {name=l211 lab=early2}
C {devices/lab_pin.sym} 280 2660 0 0 {name=l212 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 2660 0 0 {name=Clead2_a model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 2630 0 0 {name=l213 lab=Mlead2_mid}
C {devices/lab_pin.sym} 520 2690 0 0 {name=l214 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 2660 0 0 {name=Mlead2_b_n W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 2630 0 0 {name=l215 lab=late2}
C {devices/lab_pin.sym} 800 2690 0 0 {name=l216 lab=vss}
C {devices/lab_pin.sym} 760 2660 0 0 {name=l217 lab=Mlead2_mid}
C {devices/lab_pin.sym} 800 2660 0 0 {name=l218 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2660 0 0 {name=Mlead2_b_p W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 2690 0 0 {name=l219 lab=late2}
C {devices/lab_pin.sym} 1060 2630 0 0 {name=l220 lab=vdd}
C {devices/lab_pin.sym} 1020 2660 0 0 {name=l221 lab=Mlead2_mid}
C {devices/lab_pin.sym} 1060 2660 0 0 {name=l222 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 2660 0 0 {name=Clead2_b model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 2630 0 0 {name=l223 lab=late2}
C {devices/lab_pin.sym} 1300 2690 0 0 {name=l224 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2880 0 0 {name=Mp2e_gate_na W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2850 0 0 {name=l225 lab=p2e_int}
C {devices/lab_pin.sym} 20 2910 0 0 {name=l226 lab=Mp2e_gate_stack}
C {devices/lab_pin.sym} -20 2880 0 0 {name=l227 lab=early2}
C {devices/lab_pin.sym} 20 2880 0 0 {name=l228 lab=vss}
T {early phase: rises with the late tap, falls with the early one} 60 2820 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 2880 0 0 {name=Mp2e_gate_nb W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2850 0 0 {name=l229 lab=Mp2e_gate_stack}
C {devices/lab_pin.sym} 280 2910 0 0 {name=l230 lab=vss}
C {devices/lab_pin.sym} 240 2880 0 0 {name=l231 lab=late2}
C {devices/lab_pin.sym} 280 2880 0 0 {name=l232 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 2880 0 0 {name=Mp2e_gate_pa W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2910 0 0 {name=l233 lab=p2e_int}
C {devices/lab_pin.sym} 540 2850 0 0 {name=l234 lab=vdd}
C {devices/lab_pin.sym} 500 2880 0 0 {name=l235 lab=early2}
C {devices/lab_pin.sym} 540 2880 0 0 {name=l236 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 2880 0 0 {name=Mp2e_gate_pb W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 2910 0 0 {name=l237 lab=p2e_int}
C {devices/lab_pin.sym} 800 2850 0 0 {name=l238 lab=vdd}
C {devices/lab_pin.sym} 760 2880 0 0 {name=l239 lab=late2}
C {devices/lab_pin.sym} 800 2880 0 0 {name=l240 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2880 0 0 {name=Mp2_gate_na W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 2850 0 0 {name=l241 lab=p2_int}
C {devices/lab_pin.sym} 1060 2910 0 0 {name=l242 lab=Mp2_gate_stack}
C {devices/lab_pin.sym} 1020 2880 0 0 {name=l243 lab=late2}
C {devices/lab_pin.sym} 1060 2880 0 0 {name=l244 lab=vss}
T {same gate as the early phase} 1100 2820 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2880 0 0 {name=Mp2_gate_nb W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 2850 0 0 {name=l245 lab=Mp2_gate_stack}
C {devices/lab_pin.sym} 1320 2910 0 0 {name=l246 lab=vss}
C {devices/lab_pin.sym} 1280 2880 0 0 {name=l247 lab=vdd}
C {devices/lab_pin.sym} 1320 2880 0 0 {name=l248 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 2880 0 0 {name=Mp2_gate_pa W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 2910 0 0 {name=l249 lab=p2_int}
C {devices/lab_pin.sym} 1580 2850 0 0 {name=l250 lab=vdd}
C {devices/lab_pin.sym} 1540 2880 0 0 {name=l251 lab=late2}
C {devices/lab_pin.sym} 1580 2880 0 0 {name=l252 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1820 2880 0 0 {name=Mp2_gate_pb W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 2910 0 0 {name=l253 lab=p2_int}
C {devices/lab_pin.sym} 1840 2850 0 0 {name=l254 lab=vdd}
C {devices/lab_pin.sym} 1800 2880 0 0 {name=l255 lab=vdd}
C {devices/lab_pin.sym} 1840 2880 0 0 {name=l256 lab=vdd}
T {phase 2 drivers} -40 3090 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3160 0 0 {name=Mp2e_drive_n W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3130 0 0 {name=l257 lab=p2e}
C {devices/lab_pin.sym} 20 3190 0 0 {name=l258 lab=vss}
C {devices/lab_pin.sym} -20 3160 0 0 {name=l259 lab=p2e_int}
C {devices/lab_pin.sym} 20 3160 0 0 {name=l260 lab=vss}
T {drives about 300 fF of switch gates} 60 3100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 3160 0 0 {name=Mp2e_drive_p W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 3190 0 0 {name=l261 lab=p2e}
C {devices/lab_pin.sym} 280 3130 0 0 {name=l262 lab=vdd}
C {devices/lab_pin.sym} 240 3160 0 0 {name=l263 lab=p2e_int}
C {devices/lab_pin.sym} 280 3160 0 0 {name=l264 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 3160 0 0 {name=Mp2e_split_n W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 3130 0 0 {name=l265 lab=p2e_int_b}
C {devices/lab_pin.sym} 540 3190 0 0 {name=l266 lab=vss}
C {devices/lab_pin.sym} 500 3160 0 0 {name=l267 lab=p2e_int}
C {devices/lab_pin.sym} 540 3160 0 0 {name=l268 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 3160 0 0 {name=Mp2e_split_p W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 3190 0 0 {name=l269 lab=p2e_int_b}
C {devices/lab_pin.sym} 800 3130 0 0 {name=l270 lab=vdd}
C {devices/lab_pin.sym} 760 3160 0 0 {name=l271 lab=p2e_int}
C {devices/lab_pin.sym} 800 3160 0 0 {name=l272 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 3160 0 0 {name=Mp2eb_drive_n W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 3130 0 0 {name=l273 lab=p2eb}
C {devices/lab_pin.sym} 1060 3190 0 0 {name=l274 lab=vss}
C {devices/lab_pin.sym} 1020 3160 0 0 {name=l275 lab=p2e_int_b}
C {devices/lab_pin.sym} 1060 3160 0 0 {name=l276 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 3160 0 0 {name=Mp2eb_drive_p W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 3190 0 0 {name=l277 lab=p2eb}
C {devices/lab_pin.sym} 1320 3130 0 0 {name=l278 lab=vdd}
C {devices/lab_pin.sym} 1280 3160 0 0 {name=l279 lab=p2e_int_b}
C {devices/lab_pin.sym} 1320 3160 0 0 {name=l280 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 3160 0 0 {name=Mp2_drive_n W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 3130 0 0 {name=l281 lab=p2}
C {devices/lab_pin.sym} 1580 3190 0 0 {name=l282 lab=vss}
C {devices/lab_pin.sym} 1540 3160 0 0 {name=l283 lab=p2_int}
C {devices/lab_pin.sym} 1580 3160 0 0 {name=l284 lab=vss}
T {drives about 300 fF of switch gates} 1620 3100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 3160 0 0 {name=Mp2_drive_p W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 3190 0 0 {name=l285 lab=p2}
C {devices/lab_pin.sym} 1840 3130 0 0 {name=l286 lab=vdd}
C {devices/lab_pin.sym} 1800 3160 0 0 {name=l287 lab=p2_int}
C {devices/lab_pin.sym} 1840 3160 0 0 {name=l288 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 3380 0 0 {name=Mp2_split_n W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3350 0 0 {name=l289 lab=p2_int_b}
C {devices/lab_pin.sym} 20 3410 0 0 {name=l290 lab=vss}
C {devices/lab_pin.sym} -20 3380 0 0 {name=l291 lab=p2_int}
C {devices/lab_pin.sym} 20 3380 0 0 {name=l292 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 3380 0 0 {name=Mp2_split_p W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 3410 0 0 {name=l293 lab=p2_int_b}
C {devices/lab_pin.sym} 280 3350 0 0 {name=l294 lab=vdd}
C {devices/lab_pin.sym} 240 3380 0 0 {name=l295 lab=p2_int}
C {devices/lab_pin.sym} 280 3380 0 0 {name=l296 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 3380 0 0 {name=Mp2b_drive_n W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 3350 0 0 {name=l297 lab=p2b}
C {devices/lab_pin.sym} 540 3410 0 0 {name=l298 lab=vss}
C {devices/lab_pin.sym} 500 3380 0 0 {name=l299 lab=p2_int_b}
C {devices/lab_pin.sym} 540 3380 0 0 {name=l300 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 3380 0 0 {name=Mp2b_drive_p W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 3410 0 0 {name=l301 lab=p2b}
C {devices/lab_pin.sym} 800 3350 0 0 {name=l302 lab=vdd}
C {devices/lab_pin.sym} 760 3380 0 0 {name=l303 lab=p2_int_b}
C {devices/lab_pin.sym} 800 3380 0 0 {name=l304 lab=vdd}
T {strobe: rises when p1e falls, falls when p2 falls} -40 3590 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3660 0 0 {name=Mstrobe_gate_na W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3630 0 0 {name=l305 lab=strobe_int}
C {devices/lab_pin.sym} 20 3690 0 0 {name=l306 lab=strobe_clock_stack}
C {devices/lab_pin.sym} -20 3660 0 0 {name=l307 lab=clk_buf}
C {devices/lab_pin.sym} 20 3660 0 0 {name=l308 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 3660 0 0 {name=Mstrobe_gate_nb W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 3630 0 0 {name=l309 lab=strobe_int}
C {devices/lab_pin.sym} 280 3690 0 0 {name=l310 lab=vss}
C {devices/lab_pin.sym} 240 3660 0 0 {name=l311 lab=p1e}
C {devices/lab_pin.sym} 280 3660 0 0 {name=l312 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 3660 0 0 {name=Mstrobe_gate_pa W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 3690 0 0 {name=l313 lab=Mstrobe_gate_stack}
C {devices/lab_pin.sym} 540 3630 0 0 {name=l314 lab=vdd}
C {devices/lab_pin.sym} 500 3660 0 0 {name=l315 lab=clk_buf}
C {devices/lab_pin.sym} 540 3660 0 0 {name=l316 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 3660 0 0 {name=Mstrobe_gate_pb W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 3690 0 0 {name=l317 lab=strobe_int}
C {devices/lab_pin.sym} 800 3630 0 0 {name=l318 lab=Mstrobe_gate_stack}
C {devices/lab_pin.sym} 760 3660 0 0 {name=l319 lab=p1e}
C {devices/lab_pin.sym} 800 3660 0 0 {name=l320 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 3660 0 0 {name=Mstrobe_split_n W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 3630 0 0 {name=l321 lab=strobe_int_b}
C {devices/lab_pin.sym} 1060 3690 0 0 {name=l322 lab=vss}
C {devices/lab_pin.sym} 1020 3660 0 0 {name=l323 lab=strobe_int}
C {devices/lab_pin.sym} 1060 3660 0 0 {name=l324 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 3660 0 0 {name=Mstrobe_split_p W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 3690 0 0 {name=l325 lab=strobe_int_b}
C {devices/lab_pin.sym} 1320 3630 0 0 {name=l326 lab=vdd}
C {devices/lab_pin.sym} 1280 3660 0 0 {name=l327 lab=strobe_int}
C {devices/lab_pin.sym} 1320 3660 0 0 {name=l328 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 3660 0 0 {name=Mstrobe_drive_n W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 3630 0 0 {name=l329 lab=strobe}
C {devices/lab_pin.sym} 1580 3690 0 0 {name=l330 lab=vss}
C {devices/lab_pin.sym} 1540 3660 0 0 {name=l331 lab=strobe_int_b}
C {devices/lab_pin.sym} 1580 3660 0 0 {name=l332 lab=vss}
T {two comparators} 1620 3600 0 0 0.3 0.3 {}
T {comparator resets after p2, so its reset kickback lands after Ch has sampled} -40 3560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3780 0 0 {name=Mstrobe_gate_nc W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3750 0 0 {name=l305c lab=strobe_clock_stack}
C {devices/lab_pin.sym} 20 3810 0 0 {name=l306c lab=vss}
C {devices/lab_pin.sym} -20 3780 0 0 {name=l307c lab=p2b}
C {devices/lab_pin.sym} 20 3780 0 0 {name=l308c lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 3780 0 0 {name=Mstrobe_gate_pc W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 3810 0 0 {name=l313c lab=Mstrobe_gate_stack}
C {devices/lab_pin.sym} 540 3750 0 0 {name=l314c lab=vdd}
C {devices/lab_pin.sym} 500 3780 0 0 {name=l315c lab=p2b}
C {devices/lab_pin.sym} 540 3780 0 0 {name=l316c lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1820 3660 0 0 {name=Mstrobe_drive_p W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 3690 0 0 {name=l333 lab=strobe}
C {devices/lab_pin.sym} 1840 3630 0 0 {name=l334 lab=vdd}
C {devices/lab_pin.sym} 1800 3660 0 0 {name=l335 lab=strobe_int_b}
C {devices/lab_pin.sym} 1840 3660 0 0 {name=l336 lab=vdd}
T {estimated wires} -40 3870 0 0 0.5 0.5 {}
C {devices/capa.sym} 0 3940 0 0 {name=cwire_p1 m=1 value=20f}
C {devices/lab_pin.sym} 0 3910 0 0 {name=l337 lab=p1}
C {devices/lab_pin.sym} 0 3970 0 0 {name=l338 lab=vss}
T {estimate 20 fF, runs to both sides of the switch array} 40 3880 0 0 0.3 0.3 {}
C {devices/capa.sym} 260 3940 0 0 {name=cwire_p1b m=1 value=20f}
C {devices/lab_pin.sym} 260 3910 0 0 {name=l339 lab=p1b}
C {devices/lab_pin.sym} 260 3970 0 0 {name=l340 lab=vss}
T {estimate 20 fF} 300 3880 0 0 0.3 0.3 {}
C {devices/capa.sym} 520 3940 0 0 {name=cwire_p2 m=1 value=20f}
C {devices/lab_pin.sym} 520 3910 0 0 {name=l341 lab=p2}
C {devices/lab_pin.sym} 520 3970 0 0 {name=l342 lab=vss}
T {estimate 20 fF} 560 3880 0 0 0.3 0.3 {}
C {devices/capa.sym} 780 3940 0 0 {name=cwire_p2b m=1 value=20f}
C {devices/lab_pin.sym} 780 3910 0 0 {name=l343 lab=p2b}
C {devices/lab_pin.sym} 780 3970 0 0 {name=l344 lab=vss}
T {estimate 20 fF} 820 3880 0 0 0.3 0.3 {}
C {devices/capa.sym} 1040 3940 0 0 {name=cwire_p1e m=1 value=15f}
C {devices/lab_pin.sym} 1040 3910 0 0 {name=l345 lab=p1e}
C {devices/lab_pin.sym} 1040 3970 0 0 {name=l346 lab=vss}
T {estimate 15 fF} 1080 3880 0 0 0.3 0.3 {}
C {devices/capa.sym} 1300 3940 0 0 {name=cwire_p1eb m=1 value=15f}
C {devices/lab_pin.sym} 1300 3910 0 0 {name=l347 lab=p1eb}
C {devices/lab_pin.sym} 1300 3970 0 0 {name=l348 lab=vss}
T {estimate 15 fF} 1340 3880 0 0 0.3 0.3 {}
C {devices/capa.sym} 1560 3940 0 0 {name=cwire_p2e m=1 value=15f}
C {devices/lab_pin.sym} 1560 3910 0 0 {name=l349 lab=p2e}
C {devices/lab_pin.sym} 1560 3970 0 0 {name=l350 lab=vss}
T {estimate 15 fF} 1600 3880 0 0 0.3 0.3 {}
C {devices/capa.sym} 1820 3940 0 0 {name=cwire_p2eb m=1 value=15f}
C {devices/lab_pin.sym} 1820 3910 0 0 {name=l351 lab=p2eb}
C {devices/lab_pin.sym} 1820 3970 0 0 {name=l352 lab=vss}
T {estimate 15 fF} 1860 3880 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 4160 0 0 {name=cwire_strobe m=1 value=15f}
C {devices/lab_pin.sym} 0 4130 0 0 {name=l353 lab=strobe}
C {devices/lab_pin.sym} 0 4190 0 0 {name=l354 lab=vss}
T {estimate 15 fF, to both comparators} 40 4100 0 0 0.3 0.3 {}
C {devices/capa.sym} 260 4160 0 0 {name=cwire_clk_buf m=1 value=3f}
C {devices/lab_pin.sym} 260 4130 0 0 {name=l355 lab=clk_buf}
C {devices/lab_pin.sym} 260 4190 0 0 {name=l356 lab=vss}
T {estimate 3 fF} 300 4100 0 0 0.3 0.3 {}
C {devices/capa.sym} 520 4160 0 0 {name=cwire_early1 m=1 value=2f}
C {devices/lab_pin.sym} 520 4130 0 0 {name=l357 lab=early1}
C {devices/lab_pin.sym} 520 4190 0 0 {name=l358 lab=vss}
T {estimate 2 fF} 560 4100 0 0 0.3 0.3 {}
C {devices/capa.sym} 780 4160 0 0 {name=cwire_early2 m=1 value=2f}
C {devices/lab_pin.sym} 780 4130 0 0 {name=l359 lab=early2}
C {devices/lab_pin.sym} 780 4190 0 0 {name=l360 lab=vss}
T {estimate 2 fF} 820 4100 0 0 0.3 0.3 {}
