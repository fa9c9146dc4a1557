v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} 0 -940 0 0 0.3 0.3 {}
C {devices/iopin.sym} 20 -880 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} 20 -850 0 0 {name=p2 lab=ctl}
C {devices/ipin.sym} 20 -820 0 0 {name=p3 lab=vref}
C {devices/opin.sym} 20 -790 0 0 {name=p4 lab=dp}
C {devices/opin.sym} 20 -760 0 0 {name=p5 lab=dn}
C {devices/ipin.sym} 20 -730 0 0 {name=p6 lab=vbn}

T {PAIR} 300 -940 0 0 0.3 0.3 {}
T {20 / 0.5 um with nf=2, so each drain is one 2.9 um^2 stripe on stage 1 (a few fF).} 300 -910 0 0 0.2 0.2 {}
T {Wide enough to leave the tail room at ss_cold. Gain from ctl to the output is about 1.5 V/V at tt} 300 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 -800 0 0 {name=M1 L=0.5 W=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -830 0 0 {name=l1 lab=dp}
C {devices/lab_pin.sym} 320 -800 0 0 {name=l2 lab=ctl}
C {devices/lab_pin.sym} 360 -770 0 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} 360 -800 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 540 -800 0 0 {name=M2 L=0.5 W=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -830 0 0 {name=l5 lab=dn}
C {devices/lab_pin.sym} 520 -800 0 0 {name=l6 lab=vref}
C {devices/lab_pin.sym} 560 -770 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 560 -800 0 1 {name=l8 lab=vss}

T {TAIL} 300 -680 0 0 0.3 0.3 {}
T {6 units of vbn (0.15 mA). Full steering corrects about 50 mV differential at stage 1, and adds 26 mV of drop there at tt} 300 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 -560 0 0 {name=M3 L=0.5 W=75 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -590 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} 320 -560 0 0 {name=l10 lab=vbn}
C {devices/lab_pin.sym} 360 -530 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 360 -560 0 1 {name=l12 lab=vss}
T {REFERENCE DECOUPLING} 700 -940 0 0 0.3 0.3 {}
T {2 pF holds the vref gate at AC ground. Without it, stage 1 couples through M2's Cgd into the high-impedance vref line} 700 -910 0 0 0.2 0.2 {}
T {and back through M2, which adds a doublet near 100 MHz and 20 ps of low-frequency delay} 700 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 -800 0 0 {name=C1 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 -830 0 0 {name=l13 lab=vref}
C {devices/lab_pin.sym} 740 -770 0 0 {name=l14 lab=vss}
