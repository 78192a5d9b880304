v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -900 -700 0 0 {name=p1 lab=outp}
C {devices/ipin.sym} -900 -660 0 0 {name=p2 lab=outn}
C {devices/opin.sym} -900 -620 0 0 {name=p3 lab=cmfb}
C {devices/ipin.sym} -900 -580 0 0 {name=p4 lab=vcm}
C {devices/ipin.sym} -900 -540 0 0 {name=p5 lab=vbcm}
C {devices/ipin.sym} -900 -500 0 0 {name=p6 lab=p1}
C {devices/ipin.sym} -900 -460 0 0 {name=p7 lab=p1b}
C {devices/ipin.sym} -900 -420 0 0 {name=p8 lab=p2}
C {devices/ipin.sym} -900 -380 0 0 {name=p9 lab=p2b}
C {devices/iopin.sym} -900 -340 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -900 -300 0 0 {name=p11 lab=vss}
T {refresh capacitors charged to vcm - vbcm in p2, across the sense capacitors in p1} -600 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 -500 0 0 {name=CSENSEP model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -500 -530 0 0 {name=l1 lab=cmfb}
C {devices/lab_pin.sym} -500 -470 0 0 {name=l2 lab=outp}
T {sense, 0.2 pF against 1.8 pF of sink gates} -480 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -500 0 0 {name=CSENSEN model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 -530 0 0 {name=l3 lab=cmfb}
C {devices/lab_pin.sym} -200 -470 0 0 {name=l4 lab=outn}
T {sense} -180 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 -200 0 0 {name=CREFP model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -500 -230 0 0 {name=l5 lab=topp}
C {devices/lab_pin.sym} -500 -170 0 0 {name=l6 lab=botp}
T {refresh, 0.2 pF, 15% of the error a cycle} -480 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -200 0 0 {name=CREFN model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 -230 0 0 {name=l7 lab=topn}
C {devices/lab_pin.sym} -200 -170 0 0 {name=l8 lab=botn}
T {refresh} -180 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -600 0 0 {name=MNOUTP W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -630 0 0 {name=l9 lab=botp}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l10 lab=p1}
C {devices/lab_pin.sym} 220 -570 0 0 {name=l11 lab=outp}
C {devices/lab_pin.sym} 220 -600 0 0 {name=l12 lab=vss}
T {lvt, 10 kOhm at ss, Ron C 2 ns} 240 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -600 0 0 {name=MPOUTP W=1.5 L=0.35 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -570 0 0 {name=l13 lab=botp}
C {devices/lab_pin.sym} 480 -600 0 0 {name=l14 lab=p1b}
C {devices/lab_pin.sym} 520 -630 0 0 {name=l15 lab=outp}
C {devices/lab_pin.sym} 520 -600 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -450 0 0 {name=MNCMP W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -480 0 0 {name=l17 lab=topp}
C {devices/lab_pin.sym} 180 -450 0 0 {name=l18 lab=p1}
C {devices/lab_pin.sym} 220 -420 0 0 {name=l19 lab=cmfb}
C {devices/lab_pin.sym} 220 -450 0 0 {name=l20 lab=vss}
T {lvt, 10 kOhm at ss, Ron C 2 ns} 240 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -450 0 0 {name=MPCMP W=1.5 L=0.35 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -420 0 0 {name=l21 lab=topp}
C {devices/lab_pin.sym} 480 -450 0 0 {name=l22 lab=p1b}
C {devices/lab_pin.sym} 520 -480 0 0 {name=l23 lab=cmfb}
C {devices/lab_pin.sym} 520 -450 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -300 0 0 {name=MNVCMP W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l25 lab=botp}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l26 lab=p2}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l27 lab=vcm}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l28 lab=vss}
T {lvt, 10 kOhm at ss, Ron C 2 ns} 240 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -300 0 0 {name=MPVCMP W=1.5 L=0.35 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -270 0 0 {name=l29 lab=botp}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l30 lab=p2b}
C {devices/lab_pin.sym} 520 -330 0 0 {name=l31 lab=vcm}
C {devices/lab_pin.sym} 520 -300 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -150 0 0 {name=MNVBP W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -180 0 0 {name=l33 lab=topp}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l34 lab=p2}
C {devices/lab_pin.sym} 220 -120 0 0 {name=l35 lab=vbcm}
C {devices/lab_pin.sym} 220 -150 0 0 {name=l36 lab=vss}
T {lvt, 10 kOhm at ss, Ron C 2 ns} 240 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -150 0 0 {name=MPVBP W=1.5 L=0.35 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -120 0 0 {name=l37 lab=topp}
C {devices/lab_pin.sym} 480 -150 0 0 {name=l38 lab=p2b}
C {devices/lab_pin.sym} 520 -180 0 0 {name=l39 lab=vbcm}
C {devices/lab_pin.sym} 520 -150 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -600 0 0 {name=MNOUTN W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -630 0 0 {name=l41 lab=botn}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l42 lab=p1}
C {devices/lab_pin.sym} 920 -570 0 0 {name=l43 lab=outn}
C {devices/lab_pin.sym} 920 -600 0 0 {name=l44 lab=vss}
T {lvt, 10 kOhm at ss, Ron C 2 ns} 940 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -600 0 0 {name=MPOUTN W=1.5 L=0.35 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -570 0 0 {name=l45 lab=botn}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l46 lab=p1b}
C {devices/lab_pin.sym} 1220 -630 0 0 {name=l47 lab=outn}
C {devices/lab_pin.sym} 1220 -600 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -450 0 0 {name=MNCMN W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -480 0 0 {name=l49 lab=topn}
C {devices/lab_pin.sym} 880 -450 0 0 {name=l50 lab=p1}
C {devices/lab_pin.sym} 920 -420 0 0 {name=l51 lab=cmfb}
C {devices/lab_pin.sym} 920 -450 0 0 {name=l52 lab=vss}
T {lvt, 10 kOhm at ss, Ron C 2 ns} 940 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -450 0 0 {name=MPCMN W=1.5 L=0.35 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -420 0 0 {name=l53 lab=topn}
C {devices/lab_pin.sym} 1180 -450 0 0 {name=l54 lab=p1b}
C {devices/lab_pin.sym} 1220 -480 0 0 {name=l55 lab=cmfb}
C {devices/lab_pin.sym} 1220 -450 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -300 0 0 {name=MNVCMN W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -330 0 0 {name=l57 lab=botn}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l58 lab=p2}
C {devices/lab_pin.sym} 920 -270 0 0 {name=l59 lab=vcm}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l60 lab=vss}
T {lvt, 10 kOhm at ss, Ron C 2 ns} 940 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -300 0 0 {name=MPVCMN W=1.5 L=0.35 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l61 lab=botn}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l62 lab=p2b}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l63 lab=vcm}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -150 0 0 {name=MNVBN W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -180 0 0 {name=l65 lab=topn}
C {devices/lab_pin.sym} 880 -150 0 0 {name=l66 lab=p2}
C {devices/lab_pin.sym} 920 -120 0 0 {name=l67 lab=vbcm}
C {devices/lab_pin.sym} 920 -150 0 0 {name=l68 lab=vss}
T {lvt, 10 kOhm at ss, Ron C 2 ns} 940 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -150 0 0 {name=MPVBN W=1.5 L=0.35 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -120 0 0 {name=l69 lab=topn}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l70 lab=p2b}
C {devices/lab_pin.sym} 1220 -180 0 0 {name=l71 lab=vbcm}
C {devices/lab_pin.sym} 1220 -150 0 0 {name=l72 lab=vdd}
