* Input match
.subckt input_match rfin g vss

* DC block, 5 pF is -j18 ohm at 1.75 GHz and absorbed in the series coil
XCB rfin a cap_cmim w=57.7u l=57.7u
* series coil and shunt MIM, L-match from 50 ohm to the driver gate
XL1 a g coil l=11.7n
XCG g vss cap_cmim w=11.8u l=11.8u
.ends input_match
