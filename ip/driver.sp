* Driver
.subckt driver in out vg vss

* M1 as five cells of 100 um, so each cell keeps its own gate resistance
* 500 um against the bias generator's 12 um replica runs M1 near 18 mA (tt), class A at idle.
* Under drive it swings the interstage to the 2.2 V gate peak that M2's knee needs at ss_hot.
XM1_1 out in vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM1_2 out in vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM1_3 out in vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM1_4 out in vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM1_5 out in vss vss sg13_hv_nmos w=100u l=0.45u ng=10

* feed the gate bias, 2 kohm keeps the input match unloaded
XRB in vg vss rppd w=1u l=7.5u b=0
.ends driver
