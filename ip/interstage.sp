* Interstage
.subckt interstage d1 vddd g2 vb2 vss

* driver feed coil, resonates the driver drain
XLF vddd d1 coil l=4.7n
* series MIM, 2.6 pF
XCS d1 g2 cap_cmim w=41.6u l=41.6u
* shunt coil from the M2 gate to the bias node
XLSH g2 vb2 coil l=1.55n
* bias node bypass, 20 pF is -j4.5 ohm at 1.75 GHz
XCB vb2 vss cap_cmim w=115u l=115u
.ends interstage
