* Input match
.subckt input_match rfin g vss

* load the pad above the band, 100 ohm through 0.2 pF
* Without it both ports are nearly lossless near 10 GHz and Rollett delta reaches 0.99.
XRH rfin h vss rppd w=2u l=0.5u b=0
XCH h vss cap_cmim w=11.5u l=11.5u

* block DC, 5 pF is -j18 ohm at 1.75 GHz and absorbed in the series coil
XCB rfin a cap_cmim w=57.7u l=57.7u

* match 50 ohm to the driver gate, series coil and shunt MIM
XL1 a g coil l=6.9n
XCG g vss cap_cmim w=10.1u l=10.1u

* damp the gate, 130 ohm through 5 pF
* The driver input shows negative resistance near 1 GHz through its Cgd, so its gate is loaded below the band.
XRD g n1 vss rppd w=2u l=0.73u b=0
XCD n1 vss cap_cmim w=57.7u l=57.7u
.ends input_match
