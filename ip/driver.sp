* Driver
.subckt driver in out vg vss

* M1 as four cells of 100 um, so each cell keeps its own gate resistance
* 400 um against the bias generator's 12 um replica runs M1 near 9.8 mA, class A at idle.
* At 14 mA the chain drove M2's gate to -1.63 V at ff_cold, 1.98 V and +2 dBm; at 9.8 mA
* it reaches -1.44 V, for 0.04 V less gate peak at ss_hot.
* Four cells make up the drive that the interstage's gate trap costs (1.8 to 2.1 V gate
* peak at ss_hot). Five cells gave a 2.03 V peak at ss_hot_bcs but an HD2 of -35.0 dBc at
* ff_cold and 1.62 V, where M2 is overdriven.
XM1_1 out in vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM1_2 out in vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM1_3 out in vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM1_4 out in vss vss sg13_hv_nmos w=100u l=0.45u ng=10

* feed the gate bias, 2 kohm keeps the input match unloaded
XRB in vg vss rppd w=1u l=7.5u b=0
.ends driver
