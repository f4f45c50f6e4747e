* Output stage
.subckt output_stage d g vss
* M2 as 15 cells of 100 um (10 fingers of 10 um), 1.5 mm in all for a knee under 0.25 V at 125 mA (ss_hot)
* Each cell carries the model's own gate resistance, so the device is repeated, not merged into one instance
XM2_1 d g vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM2_2 d g vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM2_3 d g vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM2_4 d g vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM2_5 d g vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM2_6 d g vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM2_7 d g vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM2_8 d g vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM2_9 d g vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM2_10 d g vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM2_11 d g vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM2_12 d g vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM2_13 d g vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM2_14 d g vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM2_15 d g vss vss sg13_hv_nmos w=100u l=0.45u ng=10
.ends output_stage
