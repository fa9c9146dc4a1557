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
C {devices/ipin.sym} 20 -700 0 0 {name=p7 lab=vbn}

T {FOLLOWERS} 300 -940 0 0 0.3 0.3 {}
T {LVT at L = 0.25, above minimum for threshold; 84 um for a Vgs near 0.73 V. Each sits in a deep n-well with its p-well on its source, which saves the body effect at ss_hot_lowr} 300 -910 0 0 0.2 0.2 {}
T {The p-well to deep n-well junction is an estimated 140 um2 and 47 um of edge (13 x 10.6 um island) on each output, from its source to vdd} 300 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 -820 0 0 {name=M1 L=0.25 W=84 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 -850 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 320 -820 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 360 -790 0 0 {name=l3 lab=outp}
C {devices/lab_pin.sym} 360 -820 0 1 {name=l4 lab=outp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 -820 0 0 {name=M2 L=0.25 W=84 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 560 -850 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 520 -820 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 560 -790 0 0 {name=l7 lab=outn}
C {devices/lab_pin.sym} 560 -820 0 1 {name=l8 lab=outn}

T {SINKS} 300 -640 0 0 0.3 0.3 {}
T {60 units of vbn: 1.5 mA each, for a follower gm near 14 mS into 150 fF. 25 um fingers halve the drain edge on the output} 300 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 -520 0 0 {name=M3 L=0.5 W=750 nf=30 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -550 0 0 {name=l9 lab=outp}
C {devices/lab_pin.sym} 320 -520 0 0 {name=l10 lab=vbn}
C {devices/lab_pin.sym} 360 -490 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 360 -520 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 540 -520 0 0 {name=M4 L=0.5 W=750 nf=30 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -550 0 0 {name=l13 lab=outn}
C {devices/lab_pin.sym} 520 -520 0 0 {name=l14 lab=vbn}
C {devices/lab_pin.sym} 560 -490 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 560 -520 0 1 {name=l16 lab=vss}

T {DEEP N-WELL JUNCTIONS} 800 -940 0 0 0.3 0.3 {}
C {sky130_fd_pr/diode.sym} 840 -820 0 0 {name=D1 model=model__parasitic__diode_pw2dn area=140 perim=47 spiceprefix=X}
C {devices/lab_pin.sym} 840 -850 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 840 -790 0 0 {name=l18 lab=outp}
C {sky130_fd_pr/diode.sym} 1040 -820 0 0 {name=D2 model=model__parasitic__diode_pw2dn area=140 perim=47 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -850 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1040 -790 0 0 {name=l20 lab=outn}
