v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} 0 -940 0 0 0.3 0.3 {}
C {devices/iopin.sym} 20 -880 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 20 -850 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} 20 -820 0 0 {name=p4 lab=inn}
C {devices/opin.sym} 20 -790 0 0 {name=p5 lab=outp}
C {devices/opin.sym} 20 -760 0 0 {name=p6 lab=outn}
C {devices/iopin.sym} 20 -730 0 0 {name=p7 lab=lp}
C {devices/iopin.sym} 20 -700 0 0 {name=p8 lab=ln}
C {devices/ipin.sym} 20 -670 0 0 {name=p9 lab=vbn}

T {LOADS} 300 -940 0 0 0.3 0.3 {}
T {one resistor unit, 2.85 x 1.73 um: 340 ohm in circuit at tt, so V_R is 0.35 V at 1 mA} 300 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 340 -820 0 0 {name=R1 W=2.85 L=1.73 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 340 -850 0 0 {name=l1 lab=ln}
C {devices/lab_pin.sym} 340 -790 0 0 {name=l2 lab=outn}
C {devices/lab_pin.sym} 320 -820 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 540 -820 0 0 {name=R2 W=2.85 L=1.73 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 540 -850 0 0 {name=l4 lab=lp}
C {devices/lab_pin.sym} 540 -790 0 0 {name=l5 lab=outp}
C {devices/lab_pin.sym} 520 -820 0 0 {name=l6 lab=vss}

T {DEGENERATION} 700 -940 0 0 0.3 0.3 {}
T {three load units in parallel, Rs = RL/3, so T = gm RL/6 (0.79 at tt) and RL/Rs is a count at every corner} 700 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 740 -820 0 0 {name=R3 W=2.85 L=1.73 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 740 -850 0 0 {name=l7 lab=sp}
C {devices/lab_pin.sym} 740 -790 0 0 {name=l8 lab=sn}
C {devices/lab_pin.sym} 720 -820 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 940 -820 0 0 {name=R4 W=2.85 L=1.73 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 940 -850 0 0 {name=l10 lab=sp}
C {devices/lab_pin.sym} 940 -790 0 0 {name=l11 lab=sn}
C {devices/lab_pin.sym} 920 -820 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1140 -820 0 0 {name=R5 W=2.85 L=1.73 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1140 -850 0 0 {name=l13 lab=sp}
C {devices/lab_pin.sym} 1140 -790 0 0 {name=l14 lab=sn}
C {devices/lab_pin.sym} 1120 -820 0 0 {name=l15 lab=vss}

T {PAIR} 300 -640 0 0 0.3 0.3 {}
T {two 42 um units a side for the common-centroid quad, near gm/Id = 13.6 at tt. L = 0.18: at 0.15 the pair's gds moved the gain 2.8 dB over the corners} 300 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 -520 0 0 {name=M1 L=0.18 W=42 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -550 0 0 {name=l16 lab=outn}
C {devices/lab_pin.sym} 320 -520 0 0 {name=l17 lab=inp}
C {devices/lab_pin.sym} 360 -490 0 0 {name=l18 lab=sp}
C {devices/lab_pin.sym} 360 -520 0 1 {name=l19 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 540 -520 0 0 {name=M2 L=0.18 W=42 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -550 0 0 {name=l20 lab=outn}
C {devices/lab_pin.sym} 520 -520 0 0 {name=l21 lab=inp}
C {devices/lab_pin.sym} 560 -490 0 0 {name=l22 lab=sp}
C {devices/lab_pin.sym} 560 -520 0 1 {name=l23 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 740 -520 0 0 {name=M3 L=0.18 W=42 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 -550 0 0 {name=l24 lab=outp}
C {devices/lab_pin.sym} 720 -520 0 0 {name=l25 lab=inn}
C {devices/lab_pin.sym} 760 -490 0 0 {name=l26 lab=sn}
C {devices/lab_pin.sym} 760 -520 0 1 {name=l27 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 940 -520 0 0 {name=M4 L=0.18 W=42 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 -550 0 0 {name=l28 lab=outp}
C {devices/lab_pin.sym} 920 -520 0 0 {name=l29 lab=inn}
C {devices/lab_pin.sym} 960 -490 0 0 {name=l30 lab=sn}
C {devices/lab_pin.sym} 960 -520 0 1 {name=l31 lab=vss}

T {TAILS} 300 -380 0 0 0.3 0.3 {}
T {40 units of vbn a side (1 mA at tt), 12.5 um a unit at L = 0.5 for a low Vdsat at ss_hot_lowr} 300 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 -260 0 0 {name=M5 L=0.5 W=500 nf=40 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -290 0 0 {name=l32 lab=sp}
C {devices/lab_pin.sym} 320 -260 0 0 {name=l33 lab=vbn}
C {devices/lab_pin.sym} 360 -230 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 360 -260 0 1 {name=l35 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 540 -260 0 0 {name=M6 L=0.5 W=500 nf=40 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -290 0 0 {name=l36 lab=sn}
C {devices/lab_pin.sym} 520 -260 0 0 {name=l37 lab=vbn}
C {devices/lab_pin.sym} 560 -230 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 560 -260 0 1 {name=l39 lab=vss}
