* Driver of the cascode variant
.subckt driver_cascode in out vg vss

* M1 as five cells of 100 um, so each cell keeps its own gate resistance
* The bias generator's 12 um replica, sized for four cells, runs the five near 12 mA.
* M2A's 3 mm gate takes about twice the drive of the common-source M2, and four cells gave
* 0.2 to 0.4 dB less power and no better PAE at ss_hot, 2.25 V.
XM1_1 out in vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM1_2 out in vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM1_3 out in vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM1_4 out in vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM1_5 out in vss vss sg13_hv_nmos w=100u l=0.45u ng=10

* feed the gate bias, 2 kohm keeps the input match unloaded
XRB in vg vss rppd w=1u l=7.5u b=0
.ends driver_cascode
