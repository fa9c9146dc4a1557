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

T {SENSE FILTER} 300 -940 0 0 0.3 0.3 {}
T {186 kohm series (0.35 x 200 um) loads the buffer with about 1 uA and 6 fF of poly at the pin} 300 -910 0 0 0.2 0.2 {}
T {565 kohm pull-up (0.69 x 1200 um) lifts the OTA inputs by a quarter of vdd minus the output level.} 300 -890 0 0 0.2 0.2 {}
T {Without it the pair drains fall below ctl at ss_hot, where the output sits near 0.5 V} 300 -870 0 0 0.2 0.2 {}
T {0.2 pF plus the pair gates puts the sense pole near 1.3 MHz, about 20 times the loop unity gain} 300 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 340 -760 0 0 {name=R1 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 340 -790 0 0 {name=l1 lab=sp}
C {devices/lab_pin.sym} 340 -730 0 0 {name=l2 lab=spf}
C {devices/lab_pin.sym} 320 -760 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 540 -760 0 0 {name=R2 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 540 -790 0 0 {name=l4 lab=sn}
C {devices/lab_pin.sym} 540 -730 0 0 {name=l5 lab=snf}
C {devices/lab_pin.sym} 520 -760 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 740 -760 0 0 {name=R3 W=0.69 L=1200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 740 -790 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 740 -730 0 0 {name=l8 lab=spf}
C {devices/lab_pin.sym} 720 -760 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 940 -760 0 0 {name=R4 W=0.69 L=1200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 940 -790 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 940 -730 0 0 {name=l11 lab=snf}
C {devices/lab_pin.sym} 920 -760 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 -760 0 0 {name=C1 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -790 0 0 {name=l13 lab=spf}
C {devices/lab_pin.sym} 1140 -730 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 -760 0 0 {name=C2 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1340 -790 0 0 {name=l15 lab=snf}
C {devices/lab_pin.sym} 1340 -730 0 0 {name=l16 lab=vss}

T {TAIL} 300 -640 0 0 0.3 0.3 {}
T {Eight W = 1 um, L = 0.5 um devices in series (W/L = 1/4) mirror about 1/40 of the vbp unit (W/L = 10), 0.68 uA at tt.} 300 -610 0 0 0.2 0.2 {}
T {The stack leaves saturation at ss_cold and gives 0.23 uA there, which only slows the loop} 300 -590 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 1480 -490 0 0 {name=l47 lab=tail}
C {devices/lab_pin.sym} 1480 -520 0 1 {name=l48 lab=vdd}

T {PAIR} 300 -400 0 0 0.3 0.3 {}
T {LVT with the n-well on the common source, so the inputs reach 0.5 V at 1.62 V.} 300 -370 0 0 0.2 0.2 {}
T {20 x 10 um for 0.8 mV sigma per device, and wide for a low Vsg at ss_cold} 300 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 -280 0 0 {name=M9 L=10 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 -310 0 0 {name=l49 lab=tail}
C {devices/lab_pin.sym} 320 -280 0 0 {name=l50 lab=spf}
C {devices/lab_pin.sym} 360 -250 0 0 {name=l51 lab=mir}
C {devices/lab_pin.sym} 360 -280 0 1 {name=l52 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 -280 0 0 {name=M10 L=10 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 560 -310 0 0 {name=l53 lab=tail}
C {devices/lab_pin.sym} 520 -280 0 0 {name=l54 lab=snf}
C {devices/lab_pin.sym} 560 -250 0 0 {name=l55 lab=ctl}
C {devices/lab_pin.sym} 560 -280 0 1 {name=l56 lab=tail}

T {MIRROR} 300 -160 0 0 0.3 0.3 {}
T {W = 0.7 um, L = 20 um, two in series a side. Strong inversion holds the diode near 0.9 V, close to where ctl settles,} 300 -130 0 0 0.2 0.2 {}
T {so the systematic offset stays under 1 mV, and its low gm keeps its own mismatch small at the input} 300 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 -40 0 0 {name=M11 L=20 W=0.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -70 0 0 {name=l57 lab=mir}
C {devices/lab_pin.sym} 320 -40 0 0 {name=l58 lab=mir}
C {devices/lab_pin.sym} 360 -10 0 0 {name=l59 lab=md}
C {devices/lab_pin.sym} 360 -40 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 60 0 0 {name=M12 L=20 W=0.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 30 0 0 {name=l61 lab=md}
C {devices/lab_pin.sym} 320 60 0 0 {name=l62 lab=mir}
C {devices/lab_pin.sym} 360 90 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 360 60 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 540 -40 0 0 {name=M13 L=20 W=0.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -70 0 0 {name=l65 lab=ctl}
C {devices/lab_pin.sym} 520 -40 0 0 {name=l66 lab=mir}
C {devices/lab_pin.sym} 560 -10 0 0 {name=l67 lab=mo}
C {devices/lab_pin.sym} 560 -40 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 540 60 0 0 {name=M14 L=20 W=0.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 30 0 0 {name=l69 lab=mo}
C {devices/lab_pin.sym} 520 60 0 0 {name=l70 lab=mir}
C {devices/lab_pin.sym} 560 90 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 560 60 0 1 {name=l72 lab=vss}

T {INTEGRATOR} 800 -160 0 0 0.3 0.3 {}
T {12.8 pF (80 x 80 um) puts the loop unity gain near 64 kHz at tt and under 90 kHz at ff_cold} 800 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -40 0 0 {name=C3 W=80 L=80 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -70 0 0 {name=l73 lab=ctl}
C {devices/lab_pin.sym} 840 -10 0 0 {name=l74 lab=vss}
