* Input match
.subckt input_match rfin g vss

* DC block, 5 pF is -j18 ohm at 1.75 GHz and absorbed in the series coil
XCB rfin a cap_cmim w=57.7u l=57.7u
* series coil and shunt MIM, L-match from 50 ohm to the driver gate
XL1 a g coil l=9.9n
XCG g vss cap_cmim w=13.3u l=13.3u

* gate damping, 310 ohm through 5 pF
* The driver input shows negative resistance near 1 GHz through its Cgd, so its gate is loaded below the band.
XRD g n1 vss rppd w=1u l=0.95u b=0
XCD n1 vss cap_cmim w=57.7u l=57.7u
.ends input_match
