* Interstage of the cascode variant
.subckt interstage_cascode d1 vddd g2 vb2 vss

* feed the driver drain, 3.65 nH, so the driver sees 45 to 65 ohm in the band
XLF vddd d1 coil l=3.65n

* pass the carrier to the M2 gate through a series coil and a 7.9 pF DC block
* The low-pass arm makes the gate swing 1.5 to 2 times the driver's drain swing and
* keeps the driver's second harmonic off the gate. The MIM only blocks DC (-j11.5 ohm),
* so its corner spread hardly moves the band.
XCS d1 s cap_cmim w=72.5u l=72.5u
XLS s g2 coil l=4.1n

* trap the second harmonic at the M2 gate, 1.38 nH and 1.5 pF, resonant near 3.5 GHz
* M2's input capacitance changes several-fold over the swing and made 0.33 V of 2f0 on
* the gate, which gave -28.8 dBc of HD2 at ff_cold and 1.62 V. With the trap the gate
* carries 0.02 to 0.05 V of 2f0 (power bench, ss_hot and ff_cold). Its 31 ohm L/C ratio
* keeps it low across 3.42 to 3.57 GHz with either MIM corner, and at 1.75 GHz it adds
* 3.5 pF across the gate.
XLTG g2 tg coil l=1.38n
XCTG tg vss cap_cmim w=31.6u l=31.6u

* return the M2 gate to its bias through the shunt coil, bypassed by 16.6 pF at its far end
* The coil cancels the trap's 3.5 pF at 1.75 GHz as well as tuning the gate, so it is
* 3.25 nH. The bypass is two MIM units (5.5 ohm at 1.75 GHz), so that the carrier that
* the shunt coil now carries stays off the bias feed.
XLSH g2 vc coil l=3.25n
XCC1 vc vss cap_cmim w=74.4u l=74.4u
XCC2 vc vss cap_cmim w=74.4u l=74.4u

* feed the bias from the replica M2R through 1 kohm, with 8.3 pF on the replica side
* The filter holds the carrier on M2R under 5 mV, so M2R does not rectify it.
* The drain's DC fall under drive reaches the gate through the neutralisation block.
* The gate's DC node (about 36 pF: bypass, trap, interstage and neutralisation blocks)
* recovers through M2R (about 2.3 kohm) and this resistor with a time constant near
* 120 ns. A larger resistor slows that recovery, so it is kept at 1 kohm.
XRF vc vb2 vss rppd w=1u l=3.58u b=0
XCM vb2 vss cap_cmim w=74.4u l=74.4u
.ends interstage_cascode
