* Interstage
.subckt interstage d1 vddd g2 vb2 vss

* driver feed coil with its de-Q resistor, 450 ohm
XLF vddd d1 coil l=3.1n
XRQ vddd d1 vss rppd w=1u l=1.47u b=0
* series MIM, 1.06 pF
XCS d1 g2 cap_cmim w=26.6u l=26.6u
* shunt coil from the M2 gate to the bias node
XLSH g2 vb2 coil l=2.4n
* bias node bypass, 20 pF is -j4.5 ohm at 1.75 GHz
XCB vb2 vss cap_cmim w=115u l=115u
.ends interstage
