v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} 0 -940 0 0 0.3 0.3 {}
C {devices/iopin.sym} 20 -880 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 20 -850 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 20 -820 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} 20 -790 0 0 {name=p4 lab=inn}
C {devices/opin.sym} 20 -760 0 0 {name=p5 lab=outp}
C {devices/opin.sym} 20 -730 0 0 {name=p6 lab=outn}
C {devices/iopin.sym} 20 -700 0 0 {name=p7 lab=lp}
C {devices/iopin.sym} 20 -670 0 0 {name=p8 lab=ln}
C {devices/ipin.sym} 20 -640 0 0 {name=p9 lab=vbn}
C {devices/ipin.sym} 20 -610 0 0 {name=p10 lab=vbp}

T {LOADS} 300 -940 0 0 0.3 0.3 {}
T {600 ohm: 2.85 / 3.3 um sets RL for 8 dB at 1 mA half-tail} 300 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 340 -820 0 0 {name=R1 W=2.85 L=3.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 340 -850 0 0 {name=l1 lab=ln}
C {devices/lab_pin.sym} 340 -790 0 0 {name=l2 lab=outn}
C {devices/lab_pin.sym} 320 -820 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 540 -820 0 0 {name=R2 W=2.85 L=3.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 540 -850 0 0 {name=l4 lab=lp}
C {devices/lab_pin.sym} 540 -790 0 0 {name=l5 lab=outp}
C {devices/lab_pin.sym} 520 -820 0 0 {name=l6 lab=vss}

T {BLEED} 700 -940 0 0 0.3 0.3 {}
T {8 units of vbp: 0.2 mA, about 20% of the 1 mA half-tail. Takes DC drop off the load, and small enough to stay saturated at the positive peak of stage 2 at tt} 700 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 -820 0 0 {name=M7 L=0.5 W=40 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 -850 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 760 -790 0 0 {name=l8 lab=outn}
C {devices/lab_pin.sym} 720 -820 0 0 {name=l9 lab=vbp}
C {devices/lab_pin.sym} 760 -820 0 1 {name=l10 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 940 -820 0 0 {name=M8 L=0.5 W=40 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 -850 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 960 -790 0 0 {name=l12 lab=outp}
C {devices/lab_pin.sym} 920 -820 0 0 {name=l13 lab=vbp}
C {devices/lab_pin.sym} 960 -820 0 1 {name=l14 lab=vdd}

T {PAIR} 300 -640 0 0 0.3 0.3 {}
T {two 10 um units a side for a common-centroid quad; L = 0.25 keeps gm ro high enough for 8 dB} 300 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 -520 0 0 {name=M1 L=0.25 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -550 0 0 {name=l15 lab=outn}
C {devices/lab_pin.sym} 320 -520 0 0 {name=l16 lab=inp}
C {devices/lab_pin.sym} 360 -490 0 0 {name=l17 lab=tail}
C {devices/lab_pin.sym} 360 -520 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 540 -520 0 0 {name=M2 L=0.25 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -550 0 0 {name=l19 lab=outn}
C {devices/lab_pin.sym} 520 -520 0 0 {name=l20 lab=inp}
C {devices/lab_pin.sym} 560 -490 0 0 {name=l21 lab=tail}
C {devices/lab_pin.sym} 560 -520 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 740 -520 0 0 {name=M3 L=0.25 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 -550 0 0 {name=l23 lab=outp}
C {devices/lab_pin.sym} 720 -520 0 0 {name=l24 lab=inn}
C {devices/lab_pin.sym} 760 -490 0 0 {name=l25 lab=tail}
C {devices/lab_pin.sym} 760 -520 0 1 {name=l26 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 940 -520 0 0 {name=M4 L=0.25 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 -550 0 0 {name=l27 lab=outp}
C {devices/lab_pin.sym} 920 -520 0 0 {name=l28 lab=inn}
C {devices/lab_pin.sym} 960 -490 0 0 {name=l29 lab=tail}
C {devices/lab_pin.sym} 960 -520 0 1 {name=l30 lab=vss}

T {TAIL} 300 -380 0 0 0.3 0.3 {}
T {80 units of vbn: 2 mA; L = 0.5 and wide for a low Vdsat at 1.2 V input common mode} 300 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 -260 0 0 {name=M5 L=0.5 W=400 nf=80 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -290 0 0 {name=l31 lab=tail}
C {devices/lab_pin.sym} 320 -260 0 0 {name=l32 lab=vbn}
C {devices/lab_pin.sym} 360 -230 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 360 -260 0 1 {name=l34 lab=vss}
