* Interstage of the cascode variant
.subckt interstage_cascode d1 vddd g2 vb2 vss
XLF vddd d1 coil l=7.08n
XCS1 d1 s cap_cmim w=26.4u l=26.4u
XLS s g2 coil l=4.79n
XLTG g2 tg coil l=1.38n
XCTG tg vss cap_cmim w=31.6u l=31.6u
XLSH g2 vc coil l=1.37n
XCC1 vc vss cap_cmim w=74.4u l=74.4u
XCC2 vc vss cap_cmim w=74.4u l=74.4u
XCC3 vc vss cap_cmim w=74.4u l=74.4u
XCC4 vc vss cap_cmim w=74.4u l=74.4u
XRF vc vb2 vss rppd w=1u l=3.58u b=0
XCM vb2 vss cap_cmim w=74.4u l=74.4u
.ends interstage_cascode
