* Output network
.subckt output_network d vdd rfout vss

* feed the drain
* 3 nH is about 33 ohm at 1.75 GHz, with 2.2 ohm of DC resistance
XLF vdd d coil l=3n

* return the carrier locally, 500 pF
* Sized to hold the carrier on VDD under 20 mV at ff_cold and 1.98 V.
XCR vdd vss cap_cmim w=577u l=577u

* trap the second harmonic at 3.48 GHz
* Both traps use a low L/C ratio so that a 10% MIM shift still leaves them
* low across their harmonic band.
XLT d t coil l=1.18n
XCT t vss cap_cmim w=34.1u l=34.1u

* trap the third harmonic at 5.18 GHz
* Below 2f0 the two traps look like 3.6 pF at the drain, which is the first
* shunt capacitor of the match together with the drain and the feed coil.
* Above 3f0 both are inductive and resonate the drain capacitance near 8 GHz,
* where the device's own loss holds the drain near 30 ohm.
XLT3 d t3 coil l=0.86n
XCT3 t3 vss cap_cmim w=27.3u l=27.3u

* transform to 50 ohm, series coil with the 80 pF DC block
* The large block keeps its reactance out of the series arm, so the coil and its loss stay small.
XLS d s coil l=2.7n
XCB1 s rfout cap_cmim w=73u l=73u
XCB2 s rfout cap_cmim w=73u l=73u
XCB3 s rfout cap_cmim w=73u l=73u
XCB4 s rfout cap_cmim w=73u l=73u
XCB5 s rfout cap_cmim w=73u l=73u
XCB6 s rfout cap_cmim w=73u l=73u
XCB7 s rfout cap_cmim w=73u l=73u
XCB8 s rfout cap_cmim w=73u l=73u
XCB9 s rfout cap_cmim w=73u l=73u
XCB10 s rfout cap_cmim w=73u l=73u

* add the shunt at the 50 ohm side, loaded Q 1.3
* Sized for the pad, the wire load and about 0.16 pF of detector attenuator at rfout.
XC2 rfout vss cap_cmim w=37.5u l=37.5u
XPAD rfout vss pad
XCW rfout vss cparasitic c=50f
.ends output_network
