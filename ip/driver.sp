* Driver
.subckt driver in out vg vss

* M1 as three cells of 100 um, so each cell keeps its own gate resistance
* 300 um against the bias generator's 12 um replica runs M1 near 11 mA, class A at idle.
* Five cells (18 mA) gave M2 its 2.2 V gate peak at ss_hot but drove it into hard clipping
* at ff_cold and 1.62 V (HD2 -27 dBc, drain peak 4.4 V), so the drive stays at three.
XM1_1 out in vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM1_2 out in vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM1_3 out in vss vss sg13_hv_nmos w=100u l=0.45u ng=10

* feed the gate bias, 2 kohm keeps the input match unloaded
XRB in vg vss rppd w=1u l=7.5u b=0
.ends driver
