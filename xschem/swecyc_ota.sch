v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -1200 -900 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -1200 -860 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -1200 -820 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -1200 -780 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -1200 -740 0 0 {name=p5 lab=cmfb}
C {devices/opin.sym} -1200 -700 0 0 {name=p6 lab=vbcm}
C {devices/ipin.sym} -1200 -660 0 0 {name=p7 lab=ibias}
C {devices/iopin.sym} -1200 -620 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -1200 -580 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MTOPP W=240 L=5 nf=4 mult=1 ad=69.6 as=69.6 pd=480.58 ps=480.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l1 lab=foldp}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l4 lab=vdd}
T {top source, 40 uA, L = 5 for offset within the headroom at ss and ff_cold} 40 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=MTOPN W=240 L=5 nf=4 mult=1 ad=69.6 as=69.6 pd=480.58 ps=480.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -570 0 0 {name=l5 lab=foldn}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l6 lab=vbp}
C {devices/lab_pin.sym} 620 -630 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 620 -600 0 0 {name=l8 lab=vdd}
T {top source, 40 uA, L = 5 for offset within the headroom at ss and ff_cold} 640 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MCASPP W=80 L=0.5 nf=2 mult=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l9 lab=outp}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l10 lab=vbcp}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l11 lab=foldp}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l12 lab=vdd}
T {cascode, low vdsat} 40 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MCASPN W=80 L=0.5 nf=2 mult=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l13 lab=outn}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l14 lab=vbcp}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l15 lab=foldn}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l16 lab=vdd}
T {cascode, low vdsat} 640 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MCASNP W=20 L=0.5 nf=2 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l17 lab=outp}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l18 lab=vbcn}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l19 lab=sinkp}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l20 lab=vss}
T {cascode, 20 uA} 40 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MCASNN W=20 L=0.5 nf=2 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l21 lab=outn}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l22 lab=vbcn}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l23 lab=sinkn}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l24 lab=vss}
T {cascode, 20 uA} 640 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MSINKP W=60 L=4 nf=2 mult=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l25 lab=sinkp}
C {devices/lab_pin.sym} -20 100 0 0 {name=l26 lab=cmfb}
C {devices/lab_pin.sym} 20 130 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 100 0 0 {name=l28 lab=vss}
T {sink under cmfb, 20 uA, wide for offset, short for headroom at ff} 40 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MSINKN W=60 L=4 nf=2 mult=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l29 lab=sinkn}
C {devices/lab_pin.sym} 580 100 0 0 {name=l30 lab=cmfb}
C {devices/lab_pin.sym} 620 130 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 620 100 0 0 {name=l32 lab=vss}
T {sink under cmfb, 20 uA, wide for offset, short for headroom at ff} 640 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -300 0 0 {name=MINP W=96 L=1 nf=6 mult=1 ad=27.84 as=27.84 pd=192.58 ps=192.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l33 lab=foldp}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l34 lab=inp}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l35 lab=tail}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l36 lab=vss}
T {input, 20 uA, area for a converter offset sigma under 2.6 LSB} 1040 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -300 0 0 {name=MINN W=96 L=1 nf=6 mult=1 ad=27.84 as=27.84 pd=192.58 ps=192.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -330 0 0 {name=l37 lab=foldn}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l38 lab=inn}
C {devices/lab_pin.sym} 1320 -270 0 0 {name=l39 lab=tail}
C {devices/lab_pin.sym} 1320 -300 0 0 {name=l40 lab=vss}
T {input, 20 uA, area for a converter offset sigma under 2.6 LSB} 1340 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1150 -50 0 0 {name=MTAIL W=16 L=2 nf=4 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1170 -80 0 0 {name=l41 lab=tail}
C {devices/lab_pin.sym} 1130 -50 0 0 {name=l42 lab=ibias}
C {devices/lab_pin.sym} 1170 -20 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1170 -50 0 0 {name=l44 lab=vss}
T {tail, 40 uA} 1190 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 200 0 0 {name=MBIAS W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 170 0 0 {name=l45 lab=ibias}
C {devices/lab_pin.sym} -820 200 0 0 {name=l46 lab=ibias}
C {devices/lab_pin.sym} -780 230 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} -780 200 0 0 {name=l48 lab=vss}
T {bias diode, 10 uA unit} -760 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 0 0 0 {name=MBN1 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 -30 0 0 {name=l49 lab=vbp}
C {devices/lab_pin.sym} -820 0 0 0 {name=l50 lab=ibias}
C {devices/lab_pin.sym} -780 30 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} -780 0 0 0 {name=l52 lab=vss}
T {unit} -760 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 -200 0 0 {name=MBP W=60 L=5 nf=1 mult=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 -170 0 0 {name=l53 lab=vbp}
C {devices/lab_pin.sym} -820 -200 0 0 {name=l54 lab=vbp}
C {devices/lab_pin.sym} -780 -230 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} -780 -200 0 0 {name=l56 lab=vdd}
T {top diode, density of the top} -760 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 0 0 0 {name=MBN2 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -30 0 0 {name=l57 lab=vbcp}
C {devices/lab_pin.sym} -420 0 0 0 {name=l58 lab=ibias}
C {devices/lab_pin.sym} -380 30 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} -380 0 0 0 {name=l60 lab=vss}
T {unit} -360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -200 0 0 {name=MBCP W=1.3 L=0.5 nf=1 mult=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -170 0 0 {name=l61 lab=vbcp}
C {devices/lab_pin.sym} -420 -200 0 0 {name=l62 lab=vbcp}
C {devices/lab_pin.sym} -380 -230 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} -380 -200 0 0 {name=l64 lab=vdd}
T {puts the top vsd 0.1 V above vdsat} -360 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MBP2 W=60 L=5 nf=1 mult=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l65 lab=vbcn}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l66 lab=vbp}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l68 lab=vdd}
T {unit} 40 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MBCN W=0.58 L=0.5 nf=1 mult=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l69 lab=vbcn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l70 lab=vbcn}
C {devices/lab_pin.sym} 20 30 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l72 lab=vss}
T {puts the sink vds 0.1 V above vdsat} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -600 0 0 {name=MREPTOP W=120 L=5 nf=2 mult=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -570 0 0 {name=l73 lab=foldr}
C {devices/lab_pin.sym} 1680 -600 0 0 {name=l74 lab=vbp}
C {devices/lab_pin.sym} 1720 -630 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1720 -600 0 0 {name=l76 lab=vdd}
T {half top} 1740 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -100 0 0 {name=MREPTAIL W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -130 0 0 {name=l77 lab=tailr}
C {devices/lab_pin.sym} 1980 -100 0 0 {name=l78 lab=ibias}
C {devices/lab_pin.sym} 2020 -70 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 2020 -100 0 0 {name=l80 lab=vss}
T {half of the input current} 2040 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -400 0 0 {name=MREPIN W=10 L=0.5 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -430 0 0 {name=l81 lab=foldr}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l82 lab=vbcn}
C {devices/lab_pin.sym} 2020 -370 0 0 {name=l83 lab=tailr}
C {devices/lab_pin.sym} 2020 -400 0 0 {name=l84 lab=vss}
T {lvt, holds the replica tail vds near the tail vds} 2040 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -400 0 0 {name=MREPCP W=40 L=0.5 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -370 0 0 {name=l85 lab=vbcm}
C {devices/lab_pin.sym} 1680 -400 0 0 {name=l86 lab=vbcp}
C {devices/lab_pin.sym} 1720 -430 0 0 {name=l87 lab=foldr}
C {devices/lab_pin.sym} 1720 -400 0 0 {name=l88 lab=vdd}
T {half cascode} 1740 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -100 0 0 {name=MREPCN W=10 L=0.5 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -130 0 0 {name=l89 lab=vbcm}
C {devices/lab_pin.sym} 1680 -100 0 0 {name=l90 lab=vbcn}
C {devices/lab_pin.sym} 1720 -70 0 0 {name=l91 lab=sinkr}
C {devices/lab_pin.sym} 1720 -100 0 0 {name=l92 lab=vss}
T {half cascode} 1740 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=MREPSINK W=30 L=4 nf=1 mult=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 70 0 0 {name=l93 lab=sinkr}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l94 lab=vbcm}
C {devices/lab_pin.sym} 1720 130 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1720 100 0 0 {name=l96 lab=vss}
T {half sink, its gate gives vbcm} 1740 80 0 0 0.2 0.2 {}
T {replica at half current: vbcm is the sink gate for outputs at vcm} 1600 -800 0 0 0.2 0.2 {}
