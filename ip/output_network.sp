* Output network
.subckt output_network d vdd rfout vss

* feed the drain
* 3 nH is about 33 ohm at 1.75 GHz, with 2.2 ohm of DC resistance
XLF vdd d coil l=3n

* return the carrier locally, 500 pF in 60 MIM units
* Sized to hold the carrier on VDD under 20 mV at ff_cold and 1.98 V.
XCR1 vdd vss cap_cmim w=74.4u l=74.4u
XCR2 vdd vss cap_cmim w=74.4u l=74.4u
XCR3 vdd vss cap_cmim w=74.4u l=74.4u
XCR4 vdd vss cap_cmim w=74.4u l=74.4u
XCR5 vdd vss cap_cmim w=74.4u l=74.4u
XCR6 vdd vss cap_cmim w=74.4u l=74.4u
XCR7 vdd vss cap_cmim w=74.4u l=74.4u
XCR8 vdd vss cap_cmim w=74.4u l=74.4u
XCR9 vdd vss cap_cmim w=74.4u l=74.4u
XCR10 vdd vss cap_cmim w=74.4u l=74.4u
XCR11 vdd vss cap_cmim w=74.4u l=74.4u
XCR12 vdd vss cap_cmim w=74.4u l=74.4u
XCR13 vdd vss cap_cmim w=74.4u l=74.4u
XCR14 vdd vss cap_cmim w=74.4u l=74.4u
XCR15 vdd vss cap_cmim w=74.4u l=74.4u
XCR16 vdd vss cap_cmim w=74.4u l=74.4u
XCR17 vdd vss cap_cmim w=74.4u l=74.4u
XCR18 vdd vss cap_cmim w=74.4u l=74.4u
XCR19 vdd vss cap_cmim w=74.4u l=74.4u
XCR20 vdd vss cap_cmim w=74.4u l=74.4u
XCR21 vdd vss cap_cmim w=74.4u l=74.4u
XCR22 vdd vss cap_cmim w=74.4u l=74.4u
XCR23 vdd vss cap_cmim w=74.4u l=74.4u
XCR24 vdd vss cap_cmim w=74.4u l=74.4u
XCR25 vdd vss cap_cmim w=74.4u l=74.4u
XCR26 vdd vss cap_cmim w=74.4u l=74.4u
XCR27 vdd vss cap_cmim w=74.4u l=74.4u
XCR28 vdd vss cap_cmim w=74.4u l=74.4u
XCR29 vdd vss cap_cmim w=74.4u l=74.4u
XCR30 vdd vss cap_cmim w=74.4u l=74.4u
XCR31 vdd vss cap_cmim w=74.4u l=74.4u
XCR32 vdd vss cap_cmim w=74.4u l=74.4u
XCR33 vdd vss cap_cmim w=74.4u l=74.4u
XCR34 vdd vss cap_cmim w=74.4u l=74.4u
XCR35 vdd vss cap_cmim w=74.4u l=74.4u
XCR36 vdd vss cap_cmim w=74.4u l=74.4u
XCR37 vdd vss cap_cmim w=74.4u l=74.4u
XCR38 vdd vss cap_cmim w=74.4u l=74.4u
XCR39 vdd vss cap_cmim w=74.4u l=74.4u
XCR40 vdd vss cap_cmim w=74.4u l=74.4u
XCR41 vdd vss cap_cmim w=74.4u l=74.4u
XCR42 vdd vss cap_cmim w=74.4u l=74.4u
XCR43 vdd vss cap_cmim w=74.4u l=74.4u
XCR44 vdd vss cap_cmim w=74.4u l=74.4u
XCR45 vdd vss cap_cmim w=74.4u l=74.4u
XCR46 vdd vss cap_cmim w=74.4u l=74.4u
XCR47 vdd vss cap_cmim w=74.4u l=74.4u
XCR48 vdd vss cap_cmim w=74.4u l=74.4u
XCR49 vdd vss cap_cmim w=74.4u l=74.4u
XCR50 vdd vss cap_cmim w=74.4u l=74.4u
XCR51 vdd vss cap_cmim w=74.4u l=74.4u
XCR52 vdd vss cap_cmim w=74.4u l=74.4u
XCR53 vdd vss cap_cmim w=74.4u l=74.4u
XCR54 vdd vss cap_cmim w=74.4u l=74.4u
XCR55 vdd vss cap_cmim w=74.4u l=74.4u
XCR56 vdd vss cap_cmim w=74.4u l=74.4u
XCR57 vdd vss cap_cmim w=74.4u l=74.4u
XCR58 vdd vss cap_cmim w=74.4u l=74.4u
XCR59 vdd vss cap_cmim w=74.4u l=74.4u
XCR60 vdd vss cap_cmim w=74.4u l=74.4u

* trap the second harmonic at 3.50 GHz
* Both traps use a low L/C ratio so that a 10% MIM shift still leaves them
* low across their harmonic band.
XLT d t coil l=1.18n
XCT t vss cap_cmim w=34.1u l=34.1u

* trap the third harmonic at 5.12 GHz
* At 1.75 GHz the two traps look like 3.6 pF at the drain, which is the first
* shunt capacitor of the match together with the drain and the feed coil.
* Above 3f0 both are inductive and resonate the drain capacitance near 8 GHz,
* where the device's own output loss holds the drain near 30 ohm.
XLT3 d t3 coil l=0.86n
XCT3 t3 vss cap_cmim w=27.3u l=27.3u

* transform to 50 ohm, series coil with the 80 pF DC block in ten MIM units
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

* add the shunt at the 50 ohm side, loaded Q 1.35
* Sized for the pad, the wire load and about 0.16 pF of detector attenuator at rfout.
XC2 rfout vss cap_cmim w=37.5u l=37.5u
XPAD rfout vss pad
XCW rfout vss cparasitic c=50f
.ends output_network
