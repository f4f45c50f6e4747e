* Output network of the cascode variant
.subckt output_network_cascode d vdd rfout vss

* feed the drain
* 2.33 nH is about 26 ohm at 1.75 GHz, with 1.71 ohm of DC resistance
* Sized to resonate the damper's and the 4f0 trap's capacitance at the carrier as well.
XLF vdd d coil l=2.33n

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

* trap the second harmonic at 3.53 GHz
* The 2f0 and 3f0 traps use a low L/C ratio so that a 10% MIM shift still leaves them
* low across their harmonic band.
XLT d t coil l=1.17n             $ evens the band's edges over the MIM corners
XCT t vss cap_cmim w=34u l=34u

* trap the third harmonic at 5.24 GHz
* At 1.75 GHz the three traps look like 4.2 pF at the drain, which is the first
* shunt capacitor of the match together with the drain, the damper and the feed coil.
XLT3 d t3 coil l=0.735n          $ lower L/C and a little high, clear of the pole that the 4f0 trap puts near 6 GHz
XCT3 t3 vss cap_cmim w=28.9u l=28.9u

* trap the fourth harmonic at 6.8 GHz
* Centred a little low, since the network beside it is inductive there, which
* raises the band's low edge at the fast MIM corner.
XLT4 d t4 coil l=1.21n
XCT4 t4 vss cap_cmim w=17.3u l=17.3u   $ 0.45 pF, the least that keeps 4f0 under 10 ohm at both MIM corners

* damp the drain above 4f0
* Above 4f0 the traps are inductive and resonate the drain capacitance above
* 12 GHz, since M2's output loss is far too small to damp it. The damper is a
* capacitor in series with a coil shunted by a resistor: the coil shorts the
* resistor at the carrier (5.7 ohm beside 76 ohm), and the resistor damps the
* drain from 8 to 12.5 GHz, so it loads the carrier very little.
XCD d dd cap_cmim w=20.4u l=20.4u   $ 0.63 pF, 21 ohm at 12 GHz, pulls 5f0 down as well
XLD dd vss coil l=0.52n          $ 39 ohm at 12 GHz, 5.7 ohm at the carrier
XRD dd vss vss rppd w=10u l=2.65u b=0   $ 76 ohm, flattest drain from 8 to 12.5 GHz over the MIM corners

* transform to 50 ohm, series coil with the 80 pF DC block in ten MIM units
* The large block keeps its reactance out of the series arm, so the coil and its loss stay small.
XLS d s coil l=2.79n             $ holds the real drain load with the traps and damper in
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
XC2 rfout vss cap_cmim w=37.25u l=37.25u
XPAD rfout vss pad
XCW rfout vss cparasitic c=50f
.ends output_network_cascode
