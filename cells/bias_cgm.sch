v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} 0 -940 0 0 0.3 0.3 {}
C {devices/iopin.sym} 20 -880 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 20 -850 0 0 {name=p2 lab=vss}
C {devices/opin.sym} 20 -820 0 0 {name=p3 lab=vbn}
C {devices/opin.sym} 20 -790 0 0 {name=p4 lab=vbp}
C {devices/opin.sym} 20 -760 0 0 {name=p5 lab=vref}
C {devices/ipin.sym} 20 -730 0 0 {name=p6 lab=pd}
T {CORE MIRROR} 300 -940 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 -840 0 0 {name=M3 L=4 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 -810 0 0 {name=l1 lab=ng}
C {devices/lab_pin.sym} 320 -840 0 0 {name=l2 lab=pg}
C {devices/lab_pin.sym} 360 -870 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 360 -840 0 1 {name=l4 lab=vdd}
T {LVT, 40 / 4 um: its diode drops about 1 V at ss_hot_lowr, which leaves the cascodes room at 1.62 V; L = 4 holds the 1:1 ratio as vdd moves} 320 -790 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -840 0 0 {name=M4 L=4 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 -810 0 0 {name=l5 lab=pg}
C {devices/lab_pin.sym} 620 -840 0 0 {name=l6 lab=pg}
C {devices/lab_pin.sym} 660 -870 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 660 -840 0 1 {name=l8 lab=vdd}
T {diode of the mirror, same as M3} 620 -790 0 0 0.15 0.15 {}
T {CORE PAIR} 300 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 -620 0 0 {name=MC1 L=0.5 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -650 0 0 {name=l9 lab=ng}
C {devices/lab_pin.sym} 320 -620 0 0 {name=l10 lab=vc}
C {devices/lab_pin.sym} 360 -590 0 0 {name=l11 lab=d1}
C {devices/lab_pin.sym} 360 -620 0 1 {name=l12 lab=vss}
T {cascode, wide for a small Vgs; holds d1 = d2} 320 -570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 -620 0 0 {name=MC2 L=0.5 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -650 0 0 {name=l13 lab=pg}
C {devices/lab_pin.sym} 620 -620 0 0 {name=l14 lab=vc}
C {devices/lab_pin.sym} 660 -590 0 0 {name=l15 lab=d2}
C {devices/lab_pin.sym} 660 -620 0 1 {name=l16 lab=vss}
T {cascode, same as MC1, so M2 sees no vdd step} 620 -570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 -480 0 0 {name=M1 L=2 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -510 0 0 {name=l17 lab=d1}
C {devices/lab_pin.sym} 320 -480 0 0 {name=l18 lab=ng}
C {devices/lab_pin.sym} 360 -450 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 360 -480 0 1 {name=l20 lab=vss}
T {unit; W = 16 puts it near the gain pair's gm/Id, so the pair's gm follows the core over temperature; L = 2 keeps DIBL out of the Rb drop} 320 -430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 -480 0 0 {name=M2 L=2 W=64 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -510 0 0 {name=l21 lab=d2}
C {devices/lab_pin.sym} 620 -480 0 0 {name=l22 lab=ng}
C {devices/lab_pin.sym} 660 -450 0 0 {name=l23 lab=src}
C {devices/lab_pin.sym} 660 -480 0 1 {name=l24 lab=vss}
T {K = 4 units of M1} 620 -430 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 640 -340 0 0 {name=RB W=1.41 L=11.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 -370 0 0 {name=l25 lab=src}
C {devices/lab_pin.sym} 640 -310 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 620 -340 0 0 {name=l27 lab=vss}
T {2.86 kohm sets 26.3 uA at tt; gm of the pair tracks 1/Rb} 620 -290 0 0 0.15 0.15 {}
T {CASCODE BIAS} 1000 -940 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 -840 0 0 {name=M14 L=4 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 -810 0 0 {name=l28 lab=vc}
C {devices/lab_pin.sym} 1020 -840 0 0 {name=l29 lab=pg}
C {devices/lab_pin.sym} 1060 -870 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 1060 -840 0 1 {name=l31 lab=vdd}
T {one core copy} 1020 -790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -620 0 0 {name=M15 L=4 W=3.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -650 0 0 {name=l32 lab=vc}
C {devices/lab_pin.sym} 1020 -620 0 0 {name=l33 lab=vc}
C {devices/lab_pin.sym} 1060 -590 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 1060 -620 0 1 {name=l35 lab=vss}
T {3.25 / 4 um puts vc where M1, M2 and both cascodes keep at least 0.11 V over Vdsat at ss_cold and ss_hot_lowr} 1020 -570 0 0 0.15 0.15 {}
T {OUTPUTS} 1300 -940 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 -840 0 0 {name=M5 L=4 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1360 -810 0 0 {name=l36 lab=vbn}
C {devices/lab_pin.sym} 1320 -840 0 0 {name=l37 lab=pg}
C {devices/lab_pin.sym} 1360 -870 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 1360 -840 0 1 {name=l39 lab=vdd}
T {one core copy into the vbn diode} 1320 -790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -620 0 0 {name=M6 L=0.5 W=12.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 -650 0 0 {name=l40 lab=vbn}
C {devices/lab_pin.sym} 1320 -620 0 0 {name=l41 lab=vbn}
C {devices/lab_pin.sym} 1360 -590 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1360 -620 0 1 {name=l43 lab=vss}
T {vbn diode: the unit sink of the IP, 12.5 um for a low Vdsat in every sink} 1320 -570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 -620 0 0 {name=M7 L=2 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 -650 0 0 {name=l44 lab=vbp}
C {devices/lab_pin.sym} 1620 -620 0 0 {name=l45 lab=ng}
C {devices/lab_pin.sym} 1660 -590 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1660 -620 0 1 {name=l47 lab=vss}
T {copy of M1 into the vbp diode} 1620 -570 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -840 0 0 {name=M8 L=0.5 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 -810 0 0 {name=l48 lab=vbp}
C {devices/lab_pin.sym} 1620 -840 0 0 {name=l49 lab=vbp}
C {devices/lab_pin.sym} 1660 -870 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1660 -840 0 1 {name=l51 lab=vdd}
T {vbp diode: the unit source of the IP} 1620 -790 0 0 0.15 0.15 {}
T {REFERENCE} 1900 -940 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1940 -840 0 0 {name=M9 L=4 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1960 -810 0 0 {name=l52 lab=vref}
C {devices/lab_pin.sym} 1920 -840 0 0 {name=l53 lab=pg}
C {devices/lab_pin.sym} 1960 -870 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 1960 -840 0 1 {name=l55 lab=vdd}
T {one core copy} 1920 -790 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1940 -680 0 0 {name=RR W=1.41 L=44 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1940 -710 0 0 {name=l56 lab=vref}
C {devices/lab_pin.sym} 1940 -650 0 0 {name=l57 lab=rd}
C {devices/lab_pin.sym} 1920 -680 0 0 {name=l58 lab=vss}
T {10.4 kohm adds the rising I x R to the falling Vgs of M10} 1920 -630 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 -520 0 0 {name=M10 L=0.5 W=12.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1960 -550 0 0 {name=l59 lab=rd}
C {devices/lab_pin.sym} 1920 -520 0 0 {name=l60 lab=rd}
C {devices/lab_pin.sym} 1960 -490 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1960 -520 0 1 {name=l62 lab=vss}
T {unit diode, so vref sits near vbn + 0.25 V} 1920 -470 0 0 0.15 0.15 {}
T {START-UP} 300 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 -160 0 0 {name=M11 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -130 0 0 {name=l63 lab=st}
C {devices/lab_pin.sym} 320 -160 0 0 {name=l64 lab=pdi}
C {devices/lab_pin.sym} 360 -190 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 360 -160 0 1 {name=l66 lab=vdd}
T {weak pull-up, under 1 uA; off in power-down} 320 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 -20 0 0 {name=M12 L=2 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -50 0 0 {name=l67 lab=st}
C {devices/lab_pin.sym} 320 -20 0 0 {name=l68 lab=ng}
C {devices/lab_pin.sym} 360 10 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 360 -20 0 1 {name=l70 lab=vss}
T {copy of M1 overrides M11 once ng is up} 320 30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 -160 0 0 {name=M13 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -190 0 0 {name=l71 lab=pg}
C {devices/lab_pin.sym} 620 -160 0 0 {name=l72 lab=st}
C {devices/lab_pin.sym} 660 -130 0 0 {name=l73 lab=sen}
C {devices/lab_pin.sym} 660 -160 0 1 {name=l74 lab=vss}
T {injects into pg while st is high} 620 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 640 -20 0 0 {name=RS W=1.41 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 -50 0 0 {name=l75 lab=sen}
C {devices/lab_pin.sym} 640 10 0 0 {name=l76 lab=vss}
C {devices/lab_pin.sym} 620 -20 0 0 {name=l77 lab=vss}
T {4.8 kohm limits the kick and senses the leg current} 620 30 0 0 0.15 0.15 {}
T {POWER-DOWN} 300 100 0 0 0.3 0.3 {}
T {Inverter pair on the pin, minimum devices. The pin has no pull: it is driven by the lane's logic} 300 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 220 0 0 {name=MI1P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 190 0 0 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 320 220 0 0 {name=l79 lab=pd}
C {devices/lab_pin.sym} 360 250 0 0 {name=l80 lab=pdn}
C {devices/lab_pin.sym} 360 220 0 1 {name=l81 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 320 0 0 {name=MI1N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 290 0 0 {name=l82 lab=pdn}
C {devices/lab_pin.sym} 320 320 0 0 {name=l83 lab=pd}
C {devices/lab_pin.sym} 360 350 0 0 {name=l84 lab=vss}
C {devices/lab_pin.sym} 360 320 0 1 {name=l85 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 540 220 0 0 {name=MI2P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 190 0 0 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 520 220 0 0 {name=l87 lab=pdn}
C {devices/lab_pin.sym} 560 250 0 0 {name=l88 lab=pdi}
C {devices/lab_pin.sym} 560 220 0 1 {name=l89 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 540 320 0 0 {name=MI2N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 290 0 0 {name=l90 lab=pdi}
C {devices/lab_pin.sym} 520 320 0 0 {name=l91 lab=pdn}
C {devices/lab_pin.sym} 560 350 0 0 {name=l92 lab=vss}
C {devices/lab_pin.sym} 560 320 0 1 {name=l93 lab=vss}
T {The cut: pg to vdd and ng to vss hold the core in its zero state, and vbn and vbp are clamped to their off rails} 1000 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 220 0 0 {name=MPG L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 190 0 0 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l99 lab=pdn}
C {devices/lab_pin.sym} 1060 250 0 0 {name=l100 lab=pg}
C {devices/lab_pin.sym} 1060 220 0 1 {name=l101 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 320 0 0 {name=MNG L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 290 0 0 {name=l102 lab=ng}
C {devices/lab_pin.sym} 1020 320 0 0 {name=l103 lab=pdi}
C {devices/lab_pin.sym} 1060 350 0 0 {name=l104 lab=vss}
C {devices/lab_pin.sym} 1060 320 0 1 {name=l105 lab=vss}
T {core gates} 1020 370 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 220 0 0 {name=MPB L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 190 0 0 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 1320 220 0 0 {name=l107 lab=pdn}
C {devices/lab_pin.sym} 1360 250 0 0 {name=l108 lab=vbp}
C {devices/lab_pin.sym} 1360 220 0 1 {name=l109 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1340 320 0 0 {name=MNB L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 290 0 0 {name=l110 lab=vbn}
C {devices/lab_pin.sym} 1320 320 0 0 {name=l111 lab=pdi}
C {devices/lab_pin.sym} 1360 350 0 0 {name=l112 lab=vss}
C {devices/lab_pin.sym} 1360 320 0 1 {name=l113 lab=vss}
T {vbn carries about 15 pF of sink gates, so W = 2 empties it in tens of ns} 1320 370 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 320 0 0 {name=MST L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 290 0 0 {name=l114 lab=st}
C {devices/lab_pin.sym} 1620 320 0 0 {name=l115 lab=pdi}
C {devices/lab_pin.sym} 1660 350 0 0 {name=l116 lab=vss}
C {devices/lab_pin.sym} 1660 320 0 1 {name=l117 lab=vss}
T {holds st low, else M13 would draw from the held pg through RS. On release M11 lifts st again, so the start-up fires from the zero state} 1620 370 0 0 0.15 0.15 {}
