* Shunt-peaking coil: lumped L with the series R that gives Q = 5 at 1.5 GHz.
.subckt coil a b l=1n
l1 a mid {l}
r1 mid b {2*3.14159265*1.5e9*l/5}
.ends coil
