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
T {LVT at L = 0.35, above minimum for threshold and output common mode; 28 um keeps Cgs low so the 150 fF load does not peak stage 2} 300 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 -820 0 0 {name=M1 L=0.35 W=28 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 -850 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 320 -820 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 360 -790 0 0 {name=l3 lab=outp}
C {devices/lab_pin.sym} 360 -820 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 -820 0 0 {name=M2 L=0.35 W=28 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 560 -850 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 520 -820 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 560 -790 0 0 {name=l7 lab=outn}
C {devices/lab_pin.sym} 560 -820 0 1 {name=l8 lab=vss}

T {SINKS} 300 -640 0 0 0.3 0.3 {}
T {60 units of vbn: 1.5 mA each, for a follower gm near 10 mS into 150 fF} 300 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 -520 0 0 {name=M3 L=0.5 W=300 nf=60 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -550 0 0 {name=l9 lab=outp}
C {devices/lab_pin.sym} 320 -520 0 0 {name=l10 lab=vbn}
C {devices/lab_pin.sym} 360 -490 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 360 -520 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 540 -520 0 0 {name=M4 L=0.5 W=300 nf=60 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -550 0 0 {name=l13 lab=outn}
C {devices/lab_pin.sym} 520 -520 0 0 {name=l14 lab=vbn}
C {devices/lab_pin.sym} 560 -490 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 560 -520 0 1 {name=l16 lab=vss}
