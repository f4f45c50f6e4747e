* Interstage
.subckt interstage d1 vddd g2 vb2 vss

* feed the driver drain, 3.65 nH, so the driver sees 45 to 65 ohm in the band
XLF vddd d1 coil l=3.65n

* pass the carrier to the M2 gate through a series coil and a 7.9 pF DC block
* The low-pass arm makes the gate swing 1.5 to 2 times the driver's drain swing and
* keeps the driver's second harmonic off the gate. The MIM only blocks DC (-j11.5 ohm),
* so its corner spread hardly moves the band.
XCS d1 s cap_cmim w=72.5u l=72.5u
XLS s g2 coil l=4.1n

* return the M2 gate to its bias through the shunt coil, bypassed by 6 pF at its far end
XLSH g2 vc coil l=11.5n
XCC vc vss cap_cmim w=63.2u l=63.2u

* feed the bias from the replica M2R through 1 kohm, with 4 pF on the replica side
* The filter holds the carrier on M2R to a few millivolts, so M2R no longer rectifies it.
* The drain's DC fall under drive reaches the gate through the neutralisation block,
* and the gate node recovers through M2R (about 2.3 kohm) and this resistor in about
* 120 ns. A larger resistor slows that recovery, so it is kept at 1 kohm.
XRF vc vb2 vss rppd w=1u l=3.58u b=0
XCM vb2 vss cap_cmim w=51.6u l=51.6u
.ends interstage
