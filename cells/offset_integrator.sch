v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} 0 -940 0 0 0.3 0.3 {}
C {devices/iopin.sym} 20 -880 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 20 -850 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 20 -820 0 0 {name=p3 lab=sp}
C {devices/ipin.sym} 20 -790 0 0 {name=p4 lab=sn}
C {devices/opin.sym} 20 -760 0 0 {name=p5 lab=ctl}
C {devices/ipin.sym} 20 -730 0 0 {name=p6 lab=vbp}
C {devices/ipin.sym} 20 -700 0 0 {name=p7 lab=pd}

T {SENSE FILTER} 300 -940 0 0 0.3 0.3 {}
T {200 kohm series (0.35 x 200 um) with 0.2 pF and the pair gates puts the sense pole near 1.2 MHz, over 20 times the loop unity gain} 300 -910 0 0 0.2 0.2 {}
T {797 kohm pull-up (0.35 x 800 um) lifts the OTA inputs by a fifth of vdd minus the output level. The 0.39 V output of ss_hot_lowr} 300 -890 0 0 0.2 0.2 {}
T {then leaves the pair 0.4 V over Vdsat, and the 0.61 V of ss_cold still leaves the tail 60 mV. A seventh starved the pair at ff_hot_lowv} 300 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 340 -760 0 0 {name=R1 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 340 -790 0 0 {name=l1 lab=sp}
C {devices/lab_pin.sym} 340 -730 0 0 {name=l2 lab=spf}
C {devices/lab_pin.sym} 320 -760 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 540 -760 0 0 {name=R2 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 540 -790 0 0 {name=l4 lab=sn}
C {devices/lab_pin.sym} 540 -730 0 0 {name=l5 lab=snf}
C {devices/lab_pin.sym} 520 -760 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 740 -760 0 0 {name=R3 W=0.35 L=800 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 740 -790 0 0 {name=l7 lab=rt}
C {devices/lab_pin.sym} 740 -730 0 0 {name=l8 lab=spf}
C {devices/lab_pin.sym} 720 -760 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 940 -760 0 0 {name=R4 W=0.35 L=800 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 940 -790 0 0 {name=l10 lab=rt}
C {devices/lab_pin.sym} 940 -730 0 0 {name=l11 lab=snf}
C {devices/lab_pin.sym} 920 -760 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 -760 0 0 {name=C1 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -790 0 0 {name=l13 lab=spf}
C {devices/lab_pin.sym} 1140 -730 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 -760 0 0 {name=C2 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1340 -790 0 0 {name=l15 lab=snf}
C {devices/lab_pin.sym} 1340 -730 0 0 {name=l16 lab=vss}

T {TAIL BIAS} 300 -640 0 0 0.3 0.3 {}
T {Eight W = 1 um, L = 0.5 um devices in series (W/L = 1/4) mirror about 1/40 of the vbp unit (W/L = 10), 0.7 uA at tt, into nbias.} 300 -610 0 0 0.2 0.2 {}
T {nbias sits near 0.65 V, so the stack keeps over 0.9 V and stays saturated at every corner} 300 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 -520 0 0 {name=M1 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -550 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 320 -520 0 0 {name=l18 lab=vbp}
C {devices/lab_pin.sym} 360 -490 0 0 {name=l19 lab=t1}
C {devices/lab_pin.sym} 360 -520 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 -520 0 0 {name=M2 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -550 0 0 {name=l21 lab=t1}
C {devices/lab_pin.sym} 480 -520 0 0 {name=l22 lab=vbp}
C {devices/lab_pin.sym} 520 -490 0 0 {name=l23 lab=t2}
C {devices/lab_pin.sym} 520 -520 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 660 -520 0 0 {name=M3 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -550 0 0 {name=l25 lab=t2}
C {devices/lab_pin.sym} 640 -520 0 0 {name=l26 lab=vbp}
C {devices/lab_pin.sym} 680 -490 0 0 {name=l27 lab=t3}
C {devices/lab_pin.sym} 680 -520 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 820 -520 0 0 {name=M4 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -550 0 0 {name=l29 lab=t3}
C {devices/lab_pin.sym} 800 -520 0 0 {name=l30 lab=vbp}
C {devices/lab_pin.sym} 840 -490 0 0 {name=l31 lab=t4}
C {devices/lab_pin.sym} 840 -520 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 980 -520 0 0 {name=M5 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -550 0 0 {name=l33 lab=t4}
C {devices/lab_pin.sym} 960 -520 0 0 {name=l34 lab=vbp}
C {devices/lab_pin.sym} 1000 -490 0 0 {name=l35 lab=t5}
C {devices/lab_pin.sym} 1000 -520 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -520 0 0 {name=M6 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -550 0 0 {name=l37 lab=t5}
C {devices/lab_pin.sym} 1120 -520 0 0 {name=l38 lab=vbp}
C {devices/lab_pin.sym} 1160 -490 0 0 {name=l39 lab=t6}
C {devices/lab_pin.sym} 1160 -520 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -520 0 0 {name=M7 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -550 0 0 {name=l41 lab=t6}
C {devices/lab_pin.sym} 1280 -520 0 0 {name=l42 lab=vbp}
C {devices/lab_pin.sym} 1320 -490 0 0 {name=l43 lab=t7}
C {devices/lab_pin.sym} 1320 -520 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -520 0 0 {name=M8 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -550 0 0 {name=l45 lab=t7}
C {devices/lab_pin.sym} 1440 -520 0 0 {name=l46 lab=vbp}
C {devices/lab_pin.sym} 1480 -490 0 0 {name=l47 lab=nbias}
C {devices/lab_pin.sym} 1480 -520 0 1 {name=l48 lab=vdd}

T {2 / 2 um, 1:1; only the tail current rests on their match} 1620 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 -520 0 0 {name=M15 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 -550 0 0 {name=l49 lab=nbias}
C {devices/lab_pin.sym} 1620 -520 0 0 {name=l50 lab=nbias}
C {devices/lab_pin.sym} 1660 -490 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1660 -520 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -520 0 0 {name=M16 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -550 0 0 {name=l53 lab=pbias}
C {devices/lab_pin.sym} 1780 -520 0 0 {name=l54 lab=nbias}
C {devices/lab_pin.sym} 1820 -490 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1820 -520 0 1 {name=l56 lab=vss}
T {20 / 1 um diode in weak inversion: its copies saturate at about 60 mV, where a vbp copy needs 0.25 to 0.41 V} 1620 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -340 0 0 {name=M17 L=1 W=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 -370 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1620 -340 0 0 {name=l58 lab=pbias}
C {devices/lab_pin.sym} 1660 -310 0 0 {name=l59 lab=pbias}
C {devices/lab_pin.sym} 1660 -340 0 1 {name=l60 lab=vdd}
T {tail, copy of M17 (0.7 uA at tt)} 1800 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -340 0 0 {name=M18 L=1 W=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -370 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1780 -340 0 0 {name=l62 lab=pbias}
C {devices/lab_pin.sym} 1820 -310 0 0 {name=l63 lab=tail}
C {devices/lab_pin.sym} 1820 -340 0 1 {name=l64 lab=vdd}
T {follower source, half of M17} 1960 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1960 -340 0 0 {name=M19 L=1 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -370 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1940 -340 0 0 {name=l66 lab=pbias}
C {devices/lab_pin.sym} 1980 -310 0 0 {name=l67 lab=ctl}
C {devices/lab_pin.sym} 1980 -340 0 1 {name=l68 lab=vdd}

T {PAIR} 300 -400 0 0 0.3 0.3 {}
T {LVT with the n-well on the common source. 20 x 10 um for 0.8 mV sigma per device, and wide for a low Vsg at ss_cold} 300 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 -280 0 0 {name=M9 L=10 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 -310 0 0 {name=l69 lab=tail}
C {devices/lab_pin.sym} 320 -280 0 0 {name=l70 lab=spf}
C {devices/lab_pin.sym} 360 -250 0 0 {name=l71 lab=mir}
C {devices/lab_pin.sym} 360 -280 0 1 {name=l72 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 -280 0 0 {name=M10 L=10 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 560 -310 0 0 {name=l73 lab=tail}
C {devices/lab_pin.sym} 520 -280 0 0 {name=l74 lab=snf}
C {devices/lab_pin.sym} 560 -250 0 0 {name=l75 lab=oo}
C {devices/lab_pin.sym} 560 -280 0 1 {name=l76 lab=tail}

T {MIRROR} 300 -160 0 0 0.3 0.3 {}
T {W = 3 um, L = 20 um, two in series a side. W = 2 lost gain at ss_cold, where the OTA output sits at 0.26 V, and W = 8 or more lost it everywhere.} 300 -130 0 0 0.2 0.2 {}
T {The OTA gain is then 200 (ss_cold) to 320 (ss_hot)} 300 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 -40 0 0 {name=M11 L=20 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -70 0 0 {name=l77 lab=mir}
C {devices/lab_pin.sym} 320 -40 0 0 {name=l78 lab=mir}
C {devices/lab_pin.sym} 360 -10 0 0 {name=l79 lab=md}
C {devices/lab_pin.sym} 360 -40 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 60 0 0 {name=M12 L=20 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 30 0 0 {name=l81 lab=md}
C {devices/lab_pin.sym} 320 60 0 0 {name=l82 lab=mir}
C {devices/lab_pin.sym} 360 90 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 360 60 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 540 -40 0 0 {name=M13 L=20 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -70 0 0 {name=l85 lab=oo}
C {devices/lab_pin.sym} 520 -40 0 0 {name=l86 lab=mir}
C {devices/lab_pin.sym} 560 -10 0 0 {name=l87 lab=mo}
C {devices/lab_pin.sym} 560 -40 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 540 60 0 0 {name=M14 L=20 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 30 0 0 {name=l89 lab=mo}
C {devices/lab_pin.sym} 520 60 0 0 {name=l90 lab=mir}
C {devices/lab_pin.sym} 560 90 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 560 60 0 1 {name=l92 lab=vss}

T {INTEGRATOR} 800 -160 0 0 0.3 0.3 {}
T {12.8 pF (80 x 80 um) puts the loop unity gain between 27 kHz (ss_cold) and 54 kHz (ff_cold)} 800 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -40 0 0 {name=C3 W=80 L=80 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -70 0 0 {name=l93 lab=ota}
C {devices/lab_pin.sym} 840 -10 0 0 {name=l94 lab=vss}

T {LEVEL SHIFT} 1100 -160 0 0 0.3 0.3 {}
T {ctl must settle at vref (0.9 to 1.06 V), too high for the pair drains once the inputs follow the output common mode.} 1100 -130 0 0 0.2 0.2 {}
T {The LVT follower, n-well on its source, holds the OTA output 0.27 to 0.67 V below ctl. 8 / 2 um sets that drop:} 1100 -110 0 0 0.2 0.2 {}
T {more width starves the pair at ff_hot_lowv, less starves the mirror at ss_cold} 1100 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 -10 0 0 {name=M20 L=2 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 -40 0 0 {name=l95 lab=ctl}
C {devices/lab_pin.sym} 1120 -10 0 0 {name=l96 lab=ota}
C {devices/lab_pin.sym} 1160 20 0 0 {name=l97 lab=fd}
C {devices/lab_pin.sym} 1160 -10 0 1 {name=l98 lab=ctl}
T {0.5 pF (16 x 16 um) holds ctl at AC ground against stage 1's swing on the aux pair's Cgd. Without it the group-delay} 1100 -70 0 0 0.2 0.2 {}
T {variation at ff_cold rose from 8.0% to 10.6%. The pole it makes with the follower sits at 2 to 3 MHz} 1100 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 -10 0 0 {name=C4 W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1340 -40 0 0 {name=l99 lab=ctl}
C {devices/lab_pin.sym} 1340 20 0 0 {name=l100 lab=vss}
T {POWER-DOWN} 300 200 0 0 0.3 0.3 {}
T {The OTA and the follower are cut and ota floats on C3. The switch opens on pdi at once, before the bias falls, and closes only after the timer, once the mirror has recharged. Without it the recharge of the mirror gates (about 2 pF) pulls ota by tens of mV.} 300 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 320 0 0 {name=MI1P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 290 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 320 320 0 0 {name=l102 lab=pd}
C {devices/lab_pin.sym} 360 350 0 0 {name=l103 lab=pdn}
C {devices/lab_pin.sym} 360 320 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 420 0 0 {name=MI1N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 390 0 0 {name=l105 lab=pdn}
C {devices/lab_pin.sym} 320 420 0 0 {name=l106 lab=pd}
C {devices/lab_pin.sym} 360 450 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 360 420 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 320 0 0 {name=MI2P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 290 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 480 320 0 0 {name=l110 lab=pdn}
C {devices/lab_pin.sym} 520 350 0 0 {name=l111 lab=pdi}
C {devices/lab_pin.sym} 520 320 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 420 0 0 {name=MI2N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 390 0 0 {name=l113 lab=pdi}
C {devices/lab_pin.sym} 480 420 0 0 {name=l114 lab=pdn}
C {devices/lab_pin.sym} 520 450 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 520 420 0 1 {name=l116 lab=vss}
T {inverter pair} 320 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 320 0 0 {name=MSN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 290 0 0 {name=l117 lab=oo}
C {devices/lab_pin.sym} 680 320 0 0 {name=l118 lab=close}
C {devices/lab_pin.sym} 720 350 0 0 {name=l119 lab=ota}
C {devices/lab_pin.sym} 720 320 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 420 0 0 {name=MSP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 390 0 0 {name=l121 lab=oo}
C {devices/lab_pin.sym} 680 420 0 0 {name=l122 lab=closeb}
C {devices/lab_pin.sym} 720 450 0 0 {name=l123 lab=ota}
C {devices/lab_pin.sym} 720 420 0 1 {name=l124 lab=vdd}
T {switch: 2 um, since at ss_cold both halves are nearly off with ota near 0.9 V; about 2.5 fC of injection, 0.2 mV on C3} 680 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 320 0 0 {name=MFD L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 290 0 0 {name=l125 lab=fd}
C {devices/lab_pin.sym} 880 320 0 0 {name=l126 lab=pdn}
C {devices/lab_pin.sym} 920 350 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 920 320 0 1 {name=l128 lab=vss}
T {opens the follower, so C4 holds ctl} 880 370 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 320 0 0 {name=MKP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 290 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 1080 320 0 0 {name=l130 lab=kb}
C {devices/lab_pin.sym} 1120 350 0 0 {name=l131 lab=pbias}
C {devices/lab_pin.sym} 1120 320 0 1 {name=l132 lab=vdd}
T {pbias to vdd once the switch is open} 1080 370 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 320 0 0 {name=MKA L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 290 0 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 1280 320 0 0 {name=l134 lab=pdi}
C {devices/lab_pin.sym} 1320 350 0 0 {name=l135 lab=kb}
C {devices/lab_pin.sym} 1320 320 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1460 320 0 0 {name=MKB L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 290 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 1440 320 0 0 {name=l138 lab=closeb}
C {devices/lab_pin.sym} 1480 350 0 0 {name=l139 lab=kb}
C {devices/lab_pin.sym} 1480 320 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 420 0 0 {name=MKC L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 390 0 0 {name=l141 lab=kb}
C {devices/lab_pin.sym} 1280 420 0 0 {name=l142 lab=pdi}
C {devices/lab_pin.sym} 1320 450 0 0 {name=l143 lab=kx}
C {devices/lab_pin.sym} 1320 420 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 520 0 0 {name=MKD L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 490 0 0 {name=l145 lab=kx}
C {devices/lab_pin.sym} 1280 520 0 0 {name=l146 lab=closeb}
C {devices/lab_pin.sym} 1320 550 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 1320 520 0 1 {name=l148 lab=vss}
T {kb = NAND(pdi, closeb)} 1280 570 0 0 0.15 0.15 {}
T {SWITCH TIMER} 300 650 0 0 0.3 0.3 {}
T {A 1 / 1 um copy of M17 (about 95 nA at ss_cold, since a narrow pfet runs above its W/L) charges 0.65 pF of MIM from pdi's reset, closing the switch about 5 us after release at ss_cold. The delay follows 1 / I like the mirror's recharge and stays about twice it. A MOS capacitor in depletion would halve it.} 300 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 770 0 0 {name=MT1 L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 740 0 0 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 320 770 0 0 {name=l150 lab=pbias}
C {devices/lab_pin.sym} 360 800 0 0 {name=l151 lab=tw1}
C {devices/lab_pin.sym} 360 770 0 1 {name=l152 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 870 0 0 {name=MR1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 840 0 0 {name=l153 lab=tw1}
C {devices/lab_pin.sym} 320 870 0 0 {name=l154 lab=pdi}
C {devices/lab_pin.sym} 360 900 0 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 360 870 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 820 0 0 {name=CT1 W=18 L=18 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 500 790 0 0 {name=l157 lab=tw1}
C {devices/lab_pin.sym} 500 850 0 0 {name=l158 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 770 0 0 {name=MA1P L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 740 0 0 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 680 770 0 0 {name=l160 lab=tw1}
C {devices/lab_pin.sym} 720 800 0 0 {name=l161 lab=t1b}
C {devices/lab_pin.sym} 720 770 0 1 {name=l162 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 870 0 0 {name=MA1N L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 840 0 0 {name=l163 lab=t1b}
C {devices/lab_pin.sym} 680 870 0 0 {name=l164 lab=tw1}
C {devices/lab_pin.sym} 720 900 0 0 {name=l165 lab=vss}
C {devices/lab_pin.sym} 720 870 0 1 {name=l166 lab=vss}
T {long L for little crowbar on the slow ramp} 680 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 770 0 0 {name=MN1P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 740 0 0 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 880 770 0 0 {name=l168 lab=pdi}
C {devices/lab_pin.sym} 920 800 0 0 {name=l169 lab=cy}
C {devices/lab_pin.sym} 920 770 0 1 {name=l170 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 870 0 0 {name=MN2P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 840 0 0 {name=l171 lab=cy}
C {devices/lab_pin.sym} 880 870 0 0 {name=l172 lab=t1b}
C {devices/lab_pin.sym} 920 900 0 0 {name=l173 lab=close}
C {devices/lab_pin.sym} 920 870 0 1 {name=l174 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1060 870 0 0 {name=MN1N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 840 0 0 {name=l175 lab=close}
C {devices/lab_pin.sym} 1040 870 0 0 {name=l176 lab=pdi}
C {devices/lab_pin.sym} 1080 900 0 0 {name=l177 lab=vss}
C {devices/lab_pin.sym} 1080 870 0 1 {name=l178 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1220 870 0 0 {name=MN2N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 840 0 0 {name=l179 lab=close}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l180 lab=t1b}
C {devices/lab_pin.sym} 1240 900 0 0 {name=l181 lab=vss}
C {devices/lab_pin.sym} 1240 870 0 1 {name=l182 lab=vss}
T {close = NOR(pdi, t1b); MC1 gives closeb for the switch's pfet half} 880 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1420 770 0 0 {name=MC1P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1440 740 0 0 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 1400 770 0 0 {name=l184 lab=close}
C {devices/lab_pin.sym} 1440 800 0 0 {name=l185 lab=closeb}
C {devices/lab_pin.sym} 1440 770 0 1 {name=l186 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1420 870 0 0 {name=MC1N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1440 840 0 0 {name=l187 lab=closeb}
C {devices/lab_pin.sym} 1400 870 0 0 {name=l188 lab=close}
C {devices/lab_pin.sym} 1440 900 0 0 {name=l189 lab=vss}
C {devices/lab_pin.sym} 1440 870 0 1 {name=l190 lab=vss}
T {TAIL BOOST} 300 1050 0 0 0.3 0.3 {}
T {After a long power-down ota may sit at either rail. After release a second tail on pbias and a second mirror (copies of M11 to M14) are switched in together, so the OTA slews about twice as fast while the mirror gate, and with it the OTA's offset, hardly moves. Switching both at once puts almost no charge on C3 when the boost ends.} 300 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 1170 0 0 {name=MT2 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 1140 0 0 {name=l191 lab=vdd}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l192 lab=pbias}
C {devices/lab_pin.sym} 360 1200 0 0 {name=l193 lab=tw2}
C {devices/lab_pin.sym} 360 1170 0 1 {name=l194 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 1270 0 0 {name=MR2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 1240 0 0 {name=l195 lab=tw2}
C {devices/lab_pin.sym} 320 1270 0 0 {name=l196 lab=pdi}
C {devices/lab_pin.sym} 360 1300 0 0 {name=l197 lab=vss}
C {devices/lab_pin.sym} 360 1270 0 1 {name=l198 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1220 0 0 {name=CT2 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 500 1190 0 0 {name=l199 lab=tw2}
C {devices/lab_pin.sym} 500 1250 0 0 {name=l200 lab=vss}
T {1.8 pF on a quarter of the current: the boost lasts about 50 us at ss_cold, past the 25 us slew from vdd} 480 1320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1170 0 0 {name=MA2P L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1140 0 0 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 680 1170 0 0 {name=l202 lab=tw2}
C {devices/lab_pin.sym} 720 1200 0 0 {name=l203 lab=b0}
C {devices/lab_pin.sym} 720 1170 0 1 {name=l204 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 1270 0 0 {name=MA2N L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1240 0 0 {name=l205 lab=b0}
C {devices/lab_pin.sym} 680 1270 0 0 {name=l206 lab=tw2}
C {devices/lab_pin.sym} 720 1300 0 0 {name=l207 lab=vss}
C {devices/lab_pin.sym} 720 1270 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 860 1170 0 0 {name=MB1P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 1140 0 0 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 840 1170 0 0 {name=l210 lab=b0}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l211 lab=boostb}
C {devices/lab_pin.sym} 880 1170 0 1 {name=l212 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 860 1270 0 0 {name=MB1N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 1240 0 0 {name=l213 lab=boostb}
C {devices/lab_pin.sym} 840 1270 0 0 {name=l214 lab=b0}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l215 lab=vss}
C {devices/lab_pin.sym} 880 1270 0 1 {name=l216 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1020 1170 0 0 {name=MB2P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1140 0 0 {name=l217 lab=vdd}
C {devices/lab_pin.sym} 1000 1170 0 0 {name=l218 lab=boostb}
C {devices/lab_pin.sym} 1040 1200 0 0 {name=l219 lab=boost}
C {devices/lab_pin.sym} 1040 1170 0 1 {name=l220 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1270 0 0 {name=MB2N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1240 0 0 {name=l221 lab=boost}
C {devices/lab_pin.sym} 1000 1270 0 0 {name=l222 lab=boostb}
C {devices/lab_pin.sym} 1040 1300 0 0 {name=l223 lab=vss}
C {devices/lab_pin.sym} 1040 1270 0 1 {name=l224 lab=vss}
T {sharp edges, so the tail and the mirror switch off together} 840 1320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 1170 0 0 {name=MBT L=1 W=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 1140 0 0 {name=l225 lab=vdd}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l226 lab=pbias}
C {devices/lab_pin.sym} 1240 1200 0 0 {name=l227 lab=bd}
C {devices/lab_pin.sym} 1240 1170 0 1 {name=l228 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1220 1270 0 0 {name=MBS L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 1240 0 0 {name=l229 lab=bd}
C {devices/lab_pin.sym} 1200 1270 0 0 {name=l230 lab=boostd}
C {devices/lab_pin.sym} 1240 1300 0 0 {name=l231 lab=tail}
C {devices/lab_pin.sym} 1240 1270 0 1 {name=l232 lab=vdd}
T {MBT is the same as M18, so the tail and the mirror double together. At ss_cold, where the tail copies sit in triode with under 0.1 V, the tail gains only about 1.4x; more width there would leave the mirror gate moving at the boost's end. MBS switches the drain: on the source side the charge left on MBT's source ran on into the tail after the boost ended and kicked ota by 8 mV at ff, 100 C, 1.98 V} 1200 1320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 1170 0 0 {name=M11B L=20 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1440 1140 0 0 {name=l233 lab=mir}
C {devices/lab_pin.sym} 1400 1170 0 0 {name=l234 lab=mirb}
C {devices/lab_pin.sym} 1440 1200 0 0 {name=l235 lab=mdb}
C {devices/lab_pin.sym} 1440 1170 0 1 {name=l236 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1420 1270 0 0 {name=M12B L=20 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1440 1240 0 0 {name=l237 lab=mdb}
C {devices/lab_pin.sym} 1400 1270 0 0 {name=l238 lab=mirb}
C {devices/lab_pin.sym} 1440 1300 0 0 {name=l239 lab=vss}
C {devices/lab_pin.sym} 1440 1270 0 1 {name=l240 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1580 1170 0 0 {name=M13B L=20 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1140 0 0 {name=l241 lab=oo}
C {devices/lab_pin.sym} 1560 1170 0 0 {name=l242 lab=mirb}
C {devices/lab_pin.sym} 1600 1200 0 0 {name=l243 lab=mob}
C {devices/lab_pin.sym} 1600 1170 0 1 {name=l244 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1580 1270 0 0 {name=M14B L=20 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1240 0 0 {name=l245 lab=mob}
C {devices/lab_pin.sym} 1560 1270 0 0 {name=l246 lab=mirb}
C {devices/lab_pin.sym} 1600 1300 0 0 {name=l247 lab=vss}
C {devices/lab_pin.sym} 1600 1270 0 1 {name=l248 lab=vss}
T {same as M11 to M14} 1400 1320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 1170 0 0 {name=MPS L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1140 0 0 {name=l249 lab=mir}
C {devices/lab_pin.sym} 1760 1170 0 0 {name=l250 lab=boost}
C {devices/lab_pin.sym} 1800 1200 0 0 {name=l251 lab=mirb}
C {devices/lab_pin.sym} 1800 1170 0 1 {name=l252 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1780 1270 0 0 {name=MPD L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1240 0 0 {name=l253 lab=mirb}
C {devices/lab_pin.sym} 1760 1270 0 0 {name=l254 lab=boostd}
C {devices/lab_pin.sym} 1800 1300 0 0 {name=l255 lab=vss}
C {devices/lab_pin.sym} 1800 1270 0 1 {name=l256 lab=vss}
T {gates of the second mirror on mir, or held off} 1760 1320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -760 0 0 {name=MRT L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -790 0 0 {name=l257 lab=vdd}
C {devices/lab_pin.sym} 1520 -760 0 0 {name=l258 lab=pdi}
C {devices/lab_pin.sym} 1560 -730 0 0 {name=l259 lab=rt}
C {devices/lab_pin.sym} 1560 -760 0 1 {name=l260 lab=vdd}
T {cuts the pull-ups, 3.6 uA into the outputs held low; about 5 kohm against 797 kohm} 1520 -710 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 1390 0 0 {name=MB3P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1360 0 0 {name=l261 lab=vdd}
C {devices/lab_pin.sym} 1000 1390 0 0 {name=l262 lab=boost}
C {devices/lab_pin.sym} 1040 1420 0 0 {name=l263 lab=boostd}
C {devices/lab_pin.sym} 1040 1390 0 1 {name=l264 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1490 0 0 {name=MB3N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1460 0 0 {name=l265 lab=boostd}
C {devices/lab_pin.sym} 1000 1490 0 0 {name=l266 lab=boost}
C {devices/lab_pin.sym} 1040 1520 0 0 {name=l267 lab=vss}
C {devices/lab_pin.sym} 1040 1490 0 1 {name=l268 lab=vss}
T {boostd follows boost, so the pass switch MPS opens before MPD pulls the second mirror's gates down. With both on one edge the overlap pulled mir down 0.17 V and kicked ota by 11 mV at ff, 100 C, 1.98 V. MBS switches on boostd too, so the second tail and mirror leave together} 1000 1540 0 0 0.15 0.15 {}
