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
C {devices/ipin.sym} 20 -670 0 0 {name=p8 lab=pd}

T {FOLLOWERS} 300 -940 0 0 0.3 0.3 {}
T {LVT at L = 0.25, above minimum for threshold; 84 um for a Vgs near 0.73 V. Each sits in a deep n-well with its p-well on its source, which saves the body effect at ss_hot_lowr} 300 -910 0 0 0.2 0.2 {}
T {The p-well to deep n-well junction is an estimated 140 um2 and 47 um of edge (13 x 10.6 um island) on each output, from its source to vdd} 300 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 -820 0 0 {name=M1 L=0.25 W=84 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 -850 0 0 {name=l1 lab=fd}
C {devices/lab_pin.sym} 320 -820 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 360 -790 0 0 {name=l3 lab=outp}
C {devices/lab_pin.sym} 360 -820 0 1 {name=l4 lab=outp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 -820 0 0 {name=M2 L=0.25 W=84 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 560 -850 0 0 {name=l5 lab=fd}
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
T {POWER-DOWN} 800 -640 0 0 0.3 0.3 {}
T {The followers' drains are opened and the outputs pulled to vss. Left to rise toward vdd, each p-well would sit within 0.4 V of its deep n-well, where the kit's pw2dn model stops a transient run, and the sense network would lift them there through 1 Mohm.} 800 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -520 0 0 {name=MI1P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -550 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 820 -520 0 0 {name=l22 lab=pd}
C {devices/lab_pin.sym} 860 -490 0 0 {name=l23 lab=pdn}
C {devices/lab_pin.sym} 860 -520 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 -420 0 0 {name=MI1N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -450 0 0 {name=l25 lab=pdn}
C {devices/lab_pin.sym} 820 -420 0 0 {name=l26 lab=pd}
C {devices/lab_pin.sym} 860 -390 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 860 -420 0 1 {name=l28 lab=vss}
T {inverter} 820 -370 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -520 0 0 {name=MD L=0.15 W=60 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -550 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1180 -520 0 0 {name=l38 lab=gd}
C {devices/lab_pin.sym} 1220 -490 0 0 {name=l39 lab=fd}
C {devices/lab_pin.sym} 1220 -520 0 1 {name=l40 lab=vdd}
T {drain switch for both followers: 60 / 0.15 um, about 70 ohm by hand at ss_cold, which leaves the followers 0.8 V. At 120 um the transients through the pw2dn junctions took a third more Newton iterations (PAM4 at ff_cold 1.3 times as long). The node is shared, so the differential current stays off it} 1180 -470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -520 0 0 {name=MOP L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -550 0 0 {name=l41 lab=outp}
C {devices/lab_pin.sym} 1480 -520 0 0 {name=l42 lab=gd}
C {devices/lab_pin.sym} 1520 -490 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1520 -520 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -520 0 0 {name=MON L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -550 0 0 {name=l45 lab=outn}
C {devices/lab_pin.sym} 1640 -520 0 0 {name=l46 lab=gd}
C {devices/lab_pin.sym} 1680 -490 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1680 -520 0 1 {name=l48 lab=vss}
T {output pull-downs, minimum size for the least load on the outputs. They hold the outputs low until the drains close, against the sense network's pull-ups} 1480 -470 0 0 0.15 0.15 {}
T {At release the drains close only once vbn is back: with the sinks still off the outputs would rise to within 0.4 V of vdd. A tenth of a unit sink against a 0.42 / 20 um pull-up tells that vbn is up, at about a fifth of its current.} 800 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -200 0 0 {name=MEP L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -230 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 860 -170 0 0 {name=l51 lab=vx}
C {devices/lab_pin.sym} 860 -200 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 -100 0 0 {name=MEN L=0.5 W=1.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -130 0 0 {name=l53 lab=vx}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l54 lab=vbn}
C {devices/lab_pin.sym} 860 -70 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 860 -100 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MEIP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l58 lab=vx}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l59 lab=ven}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=MEIN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -130 0 0 {name=l61 lab=ven}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l62 lab=vx}
C {devices/lab_pin.sym} 1020 -70 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MGA L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l66 lab=pdn}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l67 lab=gd}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -200 0 0 {name=MGB L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -230 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1340 -200 0 0 {name=l70 lab=ven}
C {devices/lab_pin.sym} 1380 -170 0 0 {name=l71 lab=gd}
C {devices/lab_pin.sym} 1380 -200 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=MGC L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l73 lab=gd}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l74 lab=pdn}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l75 lab=gy}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MGD L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l77 lab=gy}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l78 lab=ven}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l80 lab=vss}
T {gd = NAND(pdn, ven), so pd still opens the drains at once} 1180 50 0 0 0.15 0.15 {}
