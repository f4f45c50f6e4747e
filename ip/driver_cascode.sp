* Driver of the cascode variant
.subckt driver_cascode in out vg vss
XM1_1 out in vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM1_2 out in vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM1_3 out in vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM1_4 out in vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM1_5 out in vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XRB in vg vss rppd w=1u l=7.5u b=0
.ends driver_cascode
