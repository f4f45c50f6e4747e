* Coil
.subckt coil a b l=1n
* Q of 15 at 1.7475 GHz
L1 a mid {l}
R1 mid b {2*3.14159265*1.7475e9*l/15}
.ends coil
