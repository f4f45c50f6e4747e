* Output network
.subckt output_network d vdd rfout vss

* feed the drain
* 3.45 nH is about 38 ohm at 1.75 GHz, with 2.5 ohm of DC resistance
XLF vdd d coil l=3.45n

* return the carrier locally, 500 pF
* Sized to hold the carrier on VDD under 20 mV at ff_cold and 1.98 V.
XCR vdd vss cap_cmim w=577u l=577u

* trap the second harmonic at 3.48 GHz
* The trap uses a low L/C ratio so that a 10% MIM shift still leaves it low
* across 3.42 to 3.57 GHz. Below resonance it looks like 2.8 pF at the drain,
* which is the pi's first shunt capacitor together with the drain and the feed coil.
XLT d t coil l=1n
XCT t vss cap_cmim w=37.3u l=37.3u

* transform to 50 ohm, series arm with the 20 pF DC block
XLS d s coil l=3n
XCB s rfout cap_cmim w=115u l=115u

* add the shunt at the 50 ohm side, loaded Q 1.45
* Sized for the pad, the wire load and about 0.16 pF of detector attenuator at rfout.
XC2 rfout vss cap_cmim w=38.6u l=38.6u
XPAD rfout vss pad
XCW rfout vss cparasitic c=50f
.ends output_network
