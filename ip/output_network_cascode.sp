* Output network of the cascode variant
.subckt output_network_cascode d vdd rfout vss

* feed the drain
* 1.30 nH is about 14 ohm at 1.75 GHz. It resonates M2B's drain, the 1.1 pF of wiring and
* the traps' and damper's capacitance at the carrier, so it carries most of the network's loss.
XLF vdd d coil l=1.30n

* return the carrier locally, 500 pF in 60 MIM units
* Sized to hold the carrier on VDD under 20 mV at ff_cold and 1.98 V in the common-source variant.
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

* trap the second harmonic at 3.5 GHz
* Both low-order traps keep the common-source variant's low L/C ratio, so that a 10% MIM
* shift still leaves them low across their harmonic band.
XLT d t coil l=1.16n
XCT t vss cap_cmim w=33.5u l=33.5u   $ 1.68 pF, centred so both MIM corners stay under 4.5 ohm

* trap the third harmonic at 5.25 GHz
XLT3 d t3 coil l=0.72n
XCT3 t3 vss cap_cmim w=28.5u l=28.5u   $ 1.22 pF, with the same margin across its band

* trap the fourth harmonic near 7 GHz
* Without it the third-harmonic trap, inductive above 5.3 GHz, resonates the 2.4 pF of
* drain near 7 GHz at over 250 ohm. Its low L/C ratio keeps 4f0 low at both MIM corners:
* with 1.23 nH and 0.37 pF the drain rose to 18 ohm at 6.84 GHz with bcs MIM, where its 4f0
* lifted the peak at ff_cold and 2.75 V by 0.17 V.
XLT4 d t4 coil l=0.5n
XCT4 t4 vss cap_cmim w=25.5u l=25.5u   $ 0.98 pF, 5.2 ohm or less at 4f0 over the MIM corners

* damp the drain above 4f0
* The traps are inductive above 4f0 and resonate the drain near 8 to 8.5 GHz (over 220 ohm
* without the damper). The coil shorts the resistor at the carrier, and the resistor damps
* the drain from 7 to 12.5 GHz.
XCD d dd cap_cmim w=20.6u l=20.6u   $ 0.64 pF, with the resistor holds 18 ohm or less from 6.84 to 12.5 GHz
XLD dd vss coil l=0.51n          $ 5.6 ohm at the carrier, so the damper loads it very little
XRD dd vss vss rppd w=10u l=2.8u b=0   $ about 75 ohm, flattest drain over the MIM corners

* transform to 50 ohm, series coil with the 80 pF DC block in ten MIM units
* The 23 ohm load line lets the stack reach its knee with the drive that the driver gives at
* ss_hot; a lower load line left the drain 0.8 V above it, current-limited.
XLS d s coil l=3.0n              $ holds the real drain load near 22 ohm over the MIM corners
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

* add the shunt at the 50 ohm side
XC2 rfout vss cap_cmim w=34u l=34u   $ 1.73 pF, with the pad, wire load and detector attenuator beside it
XPAD rfout vss pad
XCW rfout vss cparasitic c=50f
.ends output_network_cascode
