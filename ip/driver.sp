* Driver
.subckt driver in out vg vss

* M1 as three cells of 100 um, class A near 16 mA, so each cell keeps its own gate resistance
XM1_1 out in vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM1_2 out in vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM1_3 out in vss vss sg13_hv_nmos w=100u l=0.45u ng=10

* gate bias feed, 2 kohm keeps the 50 ohm match unloaded
XRB in vg vss rppd w=1u l=7.5u b=0
.ends driver
