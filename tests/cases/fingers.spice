* three fingers of one device, one of them drawn with drain and source swapped, and a lone finger
.subckt cell d g s vdd
X0 d g s s sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=10u l=0.45u pre_layout=0
X1 s g d s sg13_hv_nmos ad=5p pd=6u as=7p ps=8u w=10u l=0.45u pre_layout=0
X2 d g s s sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=10u l=0.45u pre_layout=0
X3 g g vdd vdd sg13_hv_pmos ad=1p pd=2u as=1p ps=2u w=4u l=1u pre_layout=0
C0 d s 12f
.ends cell
