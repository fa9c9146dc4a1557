* Oveline budget inputs: node admittances of the gain stages and the buffer's response
.include ../spice/coil.spice
.include ../spice/oveline_core.spice
.include ../spice/oveline.spice
.param gsel=1
.param pd=0
.param source_ohm=50

* SUPPLY AND SOURCE
vdd vdd 0 {vdd}
vgsel gsel 0 {gsel*vdd}
vpd pd 0 {pd*vdd}
vcm cm 0 1.2
vin vd 0 dc 0 ac 1
ep sp cm vd 0 0.5
en sn cm vd 0 -0.5
rsp sp inp {source_ohm}
rsn sn inn {source_ohm}

* DUT AND LOAD
xdut vdd 0 inp inn outp outn gsel pd oveline
clp outp 0 150f
cln outn 0 150f

* TEST CURRENTS
* Each pair pushes its AC current into a p node and draws it from the n node. All start at zero.
iinp 0 inp dc 0 ac 0
iinn inn 0 dc 0 ac 0
ig1p 0 xdut.xcore.g1p dc 0 ac 0
ig1n xdut.xcore.g1n 0 dc 0 ac 0
ig2p 0 xdut.xcore.g2p dc 0 ac 0
ig2n xdut.xcore.g2n 0 dc 0 ac 0
io1p 0 xdut.xcore.o1p dc 0 ac 0
io1n xdut.xcore.o1n 0 dc 0 ac 0
io2p 0 xdut.xcore.o2p dc 0 ac 0
io2n xdut.xcore.o2n 0 dc 0 ac 0
ioutp 0 outp dc 0 ac 0
ioutn outn 0 dc 0 ac 0
is1p 0 xdut.xcore.xs1.sp dc 0 ac 0
is1n xdut.xcore.xs1.sn 0 dc 0 ac 0
is2p 0 xdut.xcore.xs2.sp dc 0 ac 0
is2n xdut.xcore.xs2.sn 0 dc 0 ac 0
ic1p 0 xdut.xcore.xs1.cp dc 0 ac 0
ic1n xdut.xcore.xs1.cn 0 dc 0 ac 0
ic2p 0 xdut.xcore.xs2.cp dc 0 ac 0
ic2n xdut.xcore.xs2.cn 0 dc 0 ac 0

* DIFFERENTIAL SHORTS
* A capacitor across each pair of nodes, 1 F while the pair is held and negligible otherwise.
* A zero-volt source reads the current that a short carries.
chg1 xdut.xcore.g1p xdut.xcore.g1n 1e-24
vh1 xdut.xcore.o1p h1 0
ch1 h1 xdut.xcore.o1n 1e-24
vhg2 xdut.xcore.g2p hg2 0
chg2 hg2 xdut.xcore.g2n 1e-24
vh2 xdut.xcore.o2p h2 0
ch2 h2 xdut.xcore.o2n 1e-24
chout outp outn 1e-24
vhs1 xdut.xcore.xs1.sp hs1 0
chs1 hs1 xdut.xcore.xs1.sn 1e-24
vhs2 xdut.xcore.xs2.sp hs2 0
chs2 hs2 xdut.xcore.xs2.sn 1e-24

.control
* BUFFER, COILS IN PLACE
ac dec 100 1e7 20e9
let source_ohm = @rsp[resistance]
echo "source_ohm = $&source_ohm"
let buffer = (v(outp) - v(outn)) / (v(xdut.xcore.o2p) - v(xdut.xcore.o2n))
let buffer_db = db(buffer)
let buffer_delay = -deriv(unwrap(cph(buffer)))/(2*pi)
meas ac buffer_db_10m find buffer_db at=10e6
let target = buffer_db_10m - 3
meas ac buffer_pole when buffer_db=target fall=1
meas ac buffer_delay_100m find buffer_delay at=100e6
let buffer_gain = 10^(buffer_db_10m/20)
let buffer_ghz = buffer_pole/1e9
let buffer_ps = 1e12 * buffer_delay_100m
echo "buffer_gain = $&buffer_gain"
echo "buffer_ghz = $&buffer_ghz"
echo "buffer_ps = $&buffer_ps"

* COILS SHORTED
* Every figure below is of the half circuit, whose node voltage is half the differential one:
* resistance from the admittance at 10 MHz, capacitance from it at 200 MHz.
alterparam l_stage1 = 1e-18
alterparam l_stage2 = 1e-18
reset
alter @vin[acmag] = 0

* STAGE-1 INPUT, BESIDE THE SOURCE, THEN BEHIND ITS GATE RESISTOR
alter @iinp[acmag] = 1
alter @iinn[acmag] = 1
ac lin 20 10e6 200e6
let v_node = (v(inp) - v(inn)) / 2
let cin_ff = 1e15 * imag(1 / v_node[19]) / (2 * pi * 200e6)
echo "cin_ff = $&cin_ff"
alter @iinp[acmag] = 0
alter @iinn[acmag] = 0
alter @ig1p[acmag] = 1
alter @ig1n[acmag] = 1
ac lin 20 10e6 200e6
let v_node = (v(xdut.xcore.g1p) - v(xdut.xcore.g1n)) / 2
let cg1_ff = 1e15 * imag(1 / v_node[19]) / (2 * pi * 200e6)
echo "cg1_ff = $&cg1_ff"

* STAGE 1 FROM ITS GATE, SOURCE AND LOAD NODE HELD
* The source short carries what the gate couples into the source node, the load short the
* drain current.
alter chs1 = 1
alter ch1 = 1
ac lin 20 10e6 200e6
let v_node = (v(xdut.xcore.g1p) - v(xdut.xcore.g1n)) / 2
let csg1_ff = 1e15 * imag(i(vhs1)[19] / v_node[19]) / (2 * pi * 200e6)
let cdg1_ff = -1e15 * imag(i(vh1)[19] / v_node[19]) / (2 * pi * 200e6)
echo "csg1_ff = $&csg1_ff"
echo "cdg1_ff = $&cdg1_ff"
alter @ig1p[acmag] = 0
alter @ig1n[acmag] = 0
alter chs1 = 1e-24
alter ch1 = 1e-24

* STAGE-1 LOAD NODE
* As it stands for m, then with stage 2's output held.
alter @io1p[acmag] = 1
alter @io1n[acmag] = 1
ac lin 20 10e6 200e6
let v_node = (v(xdut.xcore.o1p) - v(xdut.xcore.o1n)) / 2
let c1_live_ff = 1e15 * imag(1 / v_node[19]) / (2 * pi * 200e6)
echo "c1_live_ff = $&c1_live_ff"
alter ch2 = 1
ac lin 20 10e6 200e6
let v_node = (v(xdut.xcore.o1p) - v(xdut.xcore.o1n)) / 2
let r1_ohm = 1 / real(1 / v_node[0])
let c1_ff = 1e15 * imag(1 / v_node[19]) / (2 * pi * 200e6)
echo "r1_ohm = $&r1_ohm"
echo "c1_ff = $&c1_ff"
alter @io1p[acmag] = 0
alter @io1n[acmag] = 0
alter ch2 = 1e-24

* STAGE-2 GATE, BEHIND ITS GATE RESISTOR, STAGE 1'S OUTPUT HELD
alter ch1 = 1
alter @ig2p[acmag] = 1
alter @ig2n[acmag] = 1
ac lin 20 10e6 200e6
let v_node = (v(xdut.xcore.g2p) - v(xdut.xcore.g2n)) / 2
let cg2_ff = 1e15 * imag(1 / v_node[19]) / (2 * pi * 200e6)
echo "cg2_ff = $&cg2_ff"
alter ch1 = 1e-24

* STAGE 2 FROM ITS GATE, SOURCE AND LOAD NODE HELD
alter chs2 = 1
alter ch2 = 1
ac lin 20 10e6 200e6
let v_node = (v(xdut.xcore.g2p) - v(xdut.xcore.g2n)) / 2
let csg2_ff = 1e15 * imag(i(vhs2)[19] / v_node[19]) / (2 * pi * 200e6)
let cdg2_ff = -1e15 * imag(i(vh2)[19] / v_node[19]) / (2 * pi * 200e6)
echo "csg2_ff = $&csg2_ff"
echo "cdg2_ff = $&cdg2_ff"
alter @ig2p[acmag] = 0
alter @ig2n[acmag] = 0
alter chs2 = 1e-24
alter ch2 = 1e-24

* STAGE-2 LOAD NODE
* As it stands for m, then with stage 2's gate and the buffer's output held. The gate short
* carries what stage 2's output couples back into its gate.
alter @io2p[acmag] = 1
alter @io2n[acmag] = 1
ac lin 20 10e6 200e6
let v_node = (v(xdut.xcore.o2p) - v(xdut.xcore.o2n)) / 2
let c2_live_ff = 1e15 * imag(1 / v_node[19]) / (2 * pi * 200e6)
echo "c2_live_ff = $&c2_live_ff"
alter chg2 = 1
ac lin 20 10e6 200e6
let v_node = (v(xdut.xcore.o2p) - v(xdut.xcore.o2n)) / 2
let cgd2_ff = -1e15 * imag(i(vhg2)[19] / v_node[19]) / (2 * pi * 200e6)
echo "cgd2_ff = $&cgd2_ff"
alter chout = 1
ac lin 20 10e6 200e6
let v_node = (v(xdut.xcore.o2p) - v(xdut.xcore.o2n)) / 2
let r2_ohm = 1 / real(1 / v_node[0])
let c2_ff = 1e15 * imag(1 / v_node[19]) / (2 * pi * 200e6)
echo "r2_ohm = $&r2_ohm"
echo "c2_ff = $&c2_ff"
alter @io2p[acmag] = 0
alter @io2n[acmag] = 0
alter chout = 1e-24

* FOLLOWER FROM ITS SOURCE, STAGE 2'S GATE AND OUTPUT HELD
* The stage-2 short carries what the buffer's output couples back into the follower's gate.
alter ch2 = 1
alter @ioutp[acmag] = 1
alter @ioutn[acmag] = 1
ac lin 20 10e6 200e6
let v_node = (v(outp) - v(outn)) / 2
let cgsf_ff = 1e15 * imag(i(vh2)[19] / v_node[19]) / (2 * pi * 200e6)
echo "cgsf_ff = $&cgsf_ff"
alter @ioutp[acmag] = 0
alter @ioutn[acmag] = 0

* SOURCE NODES, GATES AND LOAD NODES HELD
alter chg1 = 1
alter ch1 = 1
alter @is1p[acmag] = 1
alter @is1n[acmag] = 1
ac lin 20 10e6 200e6
let v_node = (v(xdut.xcore.xs1.sp) - v(xdut.xcore.xs1.sn)) / 2
let cs1_ff = 1e15 * imag(1 / v_node[19]) / (2 * pi * 200e6)
echo "cs1_ff = $&cs1_ff"
alter @is1p[acmag] = 0
alter @is1n[acmag] = 0
alter @is2p[acmag] = 1
alter @is2n[acmag] = 1
ac lin 20 10e6 200e6
let v_node = (v(xdut.xcore.xs2.sp) - v(xdut.xcore.xs2.sn)) / 2
let cs2_ff = 1e15 * imag(1 / v_node[19]) / (2 * pi * 200e6)
echo "cs2_ff = $&cs2_ff"
alter @is2p[acmag] = 0
alter @is2n[acmag] = 0

* DELAY COMPENSATION, LOAD NODES HELD
* The capacitor behind each output's series unit, seen from its inner node
alter ch1 = 1
alter ch2 = 1
alter @ic1p[acmag] = 1
alter @ic1n[acmag] = 1
ac lin 20 10e6 200e6
let v_node = (v(xdut.xcore.xs1.cp) - v(xdut.xcore.xs1.cn)) / 2
let cc1_ff = 1e15 * imag(1 / v_node[19]) / (2 * pi * 200e6)
echo "cc1_ff = $&cc1_ff"
alter @ic1p[acmag] = 0
alter @ic1n[acmag] = 0
alter @ic2p[acmag] = 1
alter @ic2n[acmag] = 1
ac lin 20 10e6 200e6
let v_node = (v(xdut.xcore.xs2.cp) - v(xdut.xcore.xs2.cn)) / 2
let cc2_ff = 1e15 * imag(1 / v_node[19]) / (2 * pi * 200e6)
echo "cc2_ff = $&cc2_ff"
.endc
.end
