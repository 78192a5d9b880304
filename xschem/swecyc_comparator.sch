v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vrefp}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vrefn}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=strobe}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=q}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vss}
T {threshold ladder, 3:2:3} -40 340 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 400 0 0 {name=Rladder1 L=45 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l1 lab=ladder_1}
C {devices/lab_pin.sym} 0 430 0 0 {name=l2 lab=vrefn}
C {devices/lab_pin.sym} -20 400 0 0 {name=l3 lab=vss}
T {8 units of 44 kOhm: 2 uA a ladder} 40 340 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 400 0 0 {name=Rladder2 L=45 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 370 0 0 {name=l4 lab=ladder_2}
C {devices/lab_pin.sym} 260 430 0 0 {name=l5 lab=ladder_1}
C {devices/lab_pin.sym} 240 400 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 400 0 0 {name=Rladder3 L=45 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 370 0 0 {name=l7 lab=tap_lo}
C {devices/lab_pin.sym} 520 430 0 0 {name=l8 lab=ladder_2}
C {devices/lab_pin.sym} 500 400 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 400 0 0 {name=Rladder4 L=45 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 370 0 0 {name=l10 lab=ladder_3}
C {devices/lab_pin.sym} 780 430 0 0 {name=l11 lab=tap_lo}
C {devices/lab_pin.sym} 760 400 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 400 0 0 {name=Rladder5 L=45 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 370 0 0 {name=l13 lab=tap_hi}
C {devices/lab_pin.sym} 1040 430 0 0 {name=l14 lab=ladder_3}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 400 0 0 {name=Rladder6 L=45 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 370 0 0 {name=l16 lab=ladder_4}
C {devices/lab_pin.sym} 1300 430 0 0 {name=l17 lab=tap_hi}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 400 0 0 {name=Rladder7 L=45 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 370 0 0 {name=l19 lab=ladder_5}
C {devices/lab_pin.sym} 1560 430 0 0 {name=l20 lab=ladder_4}
C {devices/lab_pin.sym} 1540 400 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1820 400 0 0 {name=Rladder8 L=45 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l22 lab=vrefp}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l23 lab=ladder_5}
C {devices/lab_pin.sym} 1800 400 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 620 0 0 {name=Ctap_lo model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 590 0 0 {name=l25 lab=tap_lo}
C {devices/lab_pin.sym} 0 650 0 0 {name=l26 lab=vss}
T {1 pF: holds the tap against kickback} 40 560 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 620 0 0 {name=Ctap_hi model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 590 0 0 {name=l27 lab=tap_hi}
C {devices/lab_pin.sym} 260 650 0 0 {name=l28 lab=vss}
T {strongarm with threshold pair} -40 780 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 840 0 0 {name=Mtail W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 0 {name=l29 lab=tail}
C {devices/lab_pin.sym} 20 870 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} -20 840 0 0 {name=l31 lab=strobe}
C {devices/lab_pin.sym} 20 840 0 0 {name=l32 lab=vss}
T {4/0.15: fast pull-down at ss} 60 780 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 840 0 0 {name=Minp W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 810 0 0 {name=l33 lab=drain_a}
C {devices/lab_pin.sym} 280 870 0 0 {name=l34 lab=tail}
C {devices/lab_pin.sym} 240 840 0 0 {name=l35 lab=inp}
C {devices/lab_pin.sym} 280 840 0 0 {name=l36 lab=vss}
T {2/0.5: kickback against offset} 320 780 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 840 0 0 {name=Minn W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 810 0 0 {name=l37 lab=drain_b}
C {devices/lab_pin.sym} 540 870 0 0 {name=l38 lab=tail}
C {devices/lab_pin.sym} 500 840 0 0 {name=l39 lab=inn}
C {devices/lab_pin.sym} 540 840 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 840 0 0 {name=Mtap_lo W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 810 0 0 {name=l41 lab=drain_a}
C {devices/lab_pin.sym} 800 870 0 0 {name=l42 lab=tail}
C {devices/lab_pin.sym} 760 840 0 0 {name=l43 lab=tap_lo}
C {devices/lab_pin.sym} 800 840 0 0 {name=l44 lab=vss}
T {same as the input pair} 840 780 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 840 0 0 {name=Mtap_hi W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 810 0 0 {name=l45 lab=drain_b}
C {devices/lab_pin.sym} 1060 870 0 0 {name=l46 lab=tail}
C {devices/lab_pin.sym} 1020 840 0 0 {name=l47 lab=tap_hi}
C {devices/lab_pin.sym} 1060 840 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 840 0 0 {name=Mlatch_na W=1.5 L=0.3 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 810 0 0 {name=l49 lab=out_a}
C {devices/lab_pin.sym} 1320 870 0 0 {name=l50 lab=drain_a}
C {devices/lab_pin.sym} 1280 840 0 0 {name=l51 lab=out_b}
C {devices/lab_pin.sym} 1320 840 0 0 {name=l52 lab=vss}
T {regeneration; 0.3 long for matching} 1360 780 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 840 0 0 {name=Mlatch_nb W=1.5 L=0.3 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 810 0 0 {name=l53 lab=out_b}
C {devices/lab_pin.sym} 1580 870 0 0 {name=l54 lab=drain_b}
C {devices/lab_pin.sym} 1540 840 0 0 {name=l55 lab=out_a}
C {devices/lab_pin.sym} 1580 840 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1820 840 0 0 {name=Mlatch_pa W=1.5 L=0.3 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 870 0 0 {name=l57 lab=out_a}
C {devices/lab_pin.sym} 1840 810 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 1800 840 0 0 {name=l59 lab=out_b}
C {devices/lab_pin.sym} 1840 840 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1060 0 0 {name=Mlatch_pb W=1.5 L=0.3 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1090 0 0 {name=l61 lab=out_b}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l62 lab=vdd}
C {devices/lab_pin.sym} -20 1060 0 0 {name=l63 lab=out_a}
C {devices/lab_pin.sym} 20 1060 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1280 0 0 {name=Mreset_oa W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1310 0 0 {name=l65 lab=out_a}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l66 lab=vdd}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l67 lab=strobe}
C {devices/lab_pin.sym} 20 1280 0 0 {name=l68 lab=vdd}
T {reset while strobe is low} 60 1220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1280 0 0 {name=Mreset_ob W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1310 0 0 {name=l69 lab=out_b}
C {devices/lab_pin.sym} 280 1250 0 0 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 240 1280 0 0 {name=l71 lab=strobe}
C {devices/lab_pin.sym} 280 1280 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 1280 0 0 {name=Mreset_da W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1310 0 0 {name=l73 lab=drain_a}
C {devices/lab_pin.sym} 540 1250 0 0 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 500 1280 0 0 {name=l75 lab=strobe}
C {devices/lab_pin.sym} 540 1280 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 1280 0 0 {name=Mreset_db W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1310 0 0 {name=l77 lab=drain_b}
C {devices/lab_pin.sym} 800 1250 0 0 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 760 1280 0 0 {name=l79 lab=strobe}
C {devices/lab_pin.sym} 800 1280 0 0 {name=l80 lab=vdd}
T {sr latch and output} -40 1440 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=Mset_na W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l81 lab=hold}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l82 lab=Mset_stack}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l83 lab=out_a}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l84 lab=vss}
T {out_a low sets q} 60 1440 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1500 0 0 {name=Mset_nb W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1470 0 0 {name=l85 lab=Mset_stack}
C {devices/lab_pin.sym} 280 1530 0 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 240 1500 0 0 {name=l87 lab=hold_b}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 1500 0 0 {name=Mset_pa W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1530 0 0 {name=l89 lab=hold}
C {devices/lab_pin.sym} 540 1470 0 0 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 500 1500 0 0 {name=l91 lab=out_a}
C {devices/lab_pin.sym} 540 1500 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 1500 0 0 {name=Mset_pb W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1530 0 0 {name=l93 lab=hold}
C {devices/lab_pin.sym} 800 1470 0 0 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 760 1500 0 0 {name=l95 lab=hold_b}
C {devices/lab_pin.sym} 800 1500 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1500 0 0 {name=Mclear_na W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1470 0 0 {name=l97 lab=hold_b}
C {devices/lab_pin.sym} 1060 1530 0 0 {name=l98 lab=Mclear_stack}
C {devices/lab_pin.sym} 1020 1500 0 0 {name=l99 lab=out_b}
C {devices/lab_pin.sym} 1060 1500 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1500 0 0 {name=Mclear_nb W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1470 0 0 {name=l101 lab=Mclear_stack}
C {devices/lab_pin.sym} 1320 1530 0 0 {name=l102 lab=vss}
C {devices/lab_pin.sym} 1280 1500 0 0 {name=l103 lab=hold}
C {devices/lab_pin.sym} 1320 1500 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1500 0 0 {name=Mclear_pa W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1530 0 0 {name=l105 lab=hold_b}
C {devices/lab_pin.sym} 1580 1470 0 0 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 1540 1500 0 0 {name=l107 lab=out_b}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1500 0 0 {name=Mclear_pb W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1530 0 0 {name=l109 lab=hold_b}
C {devices/lab_pin.sym} 1840 1470 0 0 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 1800 1500 0 0 {name=l111 lab=hold}
C {devices/lab_pin.sym} 1840 1500 0 0 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1720 0 0 {name=Mout_n W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1690 0 0 {name=l113 lab=q}
C {devices/lab_pin.sym} 20 1750 0 0 {name=l114 lab=vss}
C {devices/lab_pin.sym} -20 1720 0 0 {name=l115 lab=hold_b}
C {devices/lab_pin.sym} 20 1720 0 0 {name=l116 lab=vss}
T {drives decode and sequencer} 60 1660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1720 0 0 {name=Mout_p W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1750 0 0 {name=l117 lab=q}
C {devices/lab_pin.sym} 280 1690 0 0 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 240 1720 0 0 {name=l119 lab=hold_b}
C {devices/lab_pin.sym} 280 1720 0 0 {name=l120 lab=vdd}
C {devices/capa.sym} 0 1940 0 0 {name=cwire_out_a m=1 value=3f}
C {devices/lab_pin.sym} 0 1910 0 0 {name=l121 lab=out_a}
C {devices/lab_pin.sym} 0 1970 0 0 {name=l122 lab=vss}
T {estimate 3 fF} 40 1880 0 0 0.3 0.3 {}
C {devices/capa.sym} 260 1940 0 0 {name=cwire_out_b m=1 value=3f}
C {devices/lab_pin.sym} 260 1910 0 0 {name=l123 lab=out_b}
C {devices/lab_pin.sym} 260 1970 0 0 {name=l124 lab=vss}
T {estimate 3 fF} 300 1880 0 0 0.3 0.3 {}
C {devices/capa.sym} 520 1940 0 0 {name=cwire_drain_a m=1 value=2f}
C {devices/lab_pin.sym} 520 1910 0 0 {name=l125 lab=drain_a}
C {devices/lab_pin.sym} 520 1970 0 0 {name=l126 lab=vss}
T {estimate 2 fF} 560 1880 0 0 0.3 0.3 {}
C {devices/capa.sym} 780 1940 0 0 {name=cwire_drain_b m=1 value=2f}
C {devices/lab_pin.sym} 780 1910 0 0 {name=l127 lab=drain_b}
C {devices/lab_pin.sym} 780 1970 0 0 {name=l128 lab=vss}
T {estimate 2 fF} 820 1880 0 0 0.3 0.3 {}
C {devices/capa.sym} 1040 1940 0 0 {name=cwire_tail m=1 value=2f}
C {devices/lab_pin.sym} 1040 1910 0 0 {name=l129 lab=tail}
C {devices/lab_pin.sym} 1040 1970 0 0 {name=l130 lab=vss}
T {estimate 2 fF} 1080 1880 0 0 0.3 0.3 {}
C {devices/capa.sym} 1300 1940 0 0 {name=cwire_tap_lo m=1 value=5f}
C {devices/lab_pin.sym} 1300 1910 0 0 {name=l131 lab=tap_lo}
C {devices/lab_pin.sym} 1300 1970 0 0 {name=l132 lab=vss}
T {estimate 5 fF, ladder run} 1340 1880 0 0 0.3 0.3 {}
C {devices/capa.sym} 1560 1940 0 0 {name=cwire_tap_hi m=1 value=5f}
C {devices/lab_pin.sym} 1560 1910 0 0 {name=l133 lab=tap_hi}
C {devices/lab_pin.sym} 1560 1970 0 0 {name=l134 lab=vss}
T {estimate 5 fF, ladder run} 1600 1880 0 0 0.3 0.3 {}
C {devices/capa.sym} 1820 1940 0 0 {name=cwire_q m=1 value=10f}
C {devices/lab_pin.sym} 1820 1910 0 0 {name=l135 lab=q}
C {devices/lab_pin.sym} 1820 1970 0 0 {name=l136 lab=vss}
T {estimate 10 fF, to decode and sequencer} 1860 1880 0 0 0.3 0.3 {}
