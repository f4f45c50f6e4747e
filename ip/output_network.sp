* Output network
.subckt output_network d vdd rfout vss

* drain feed
* 4.5 nH is about 50 ohm at 1.75 GHz, with 3.3 ohm of DC resistance
XLF vdd d coil l=4.5n

* local carrier return, 205 pF
XCR vdd vss cap_cmim w=370u l=370u

* second-harmonic trap, 3.48 GHz
* Below resonance the trap looks like 2.3 pF at the drain, which is the pi's
* first shunt capacitor together with the drain and the feed coil.
XLT d t coil l=1.2n
XCT t vss cap_cmim w=34u l=34u

* pi series arm with the 20 pF DC block
XLS d s coil l=3n
XCB s rfout cap_cmim w=115u l=115u

* pi shunt at the 50 ohm side
* Sized for the pad, the wire load and about 0.16 pF of detector attenuator at rfout.
XC2 rfout vss cap_cmim w=39u l=39u
XPAD rfout vss pad
XCW rfout vss cparasitic c=50f
.ends output_network
