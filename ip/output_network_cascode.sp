* Output network of the cascode variant
.subckt output_network_cascode d vdd rfout vss
XLF vdd d coil l=1.35n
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
XLT d t coil l=1.15n
XCT t vss cap_cmim w=33.6u l=33.6u
XLT3 d t3 coil l=0.71n
XCT3 t3 vss cap_cmim w=28.8u l=28.8u
XLT4 d t4 coil l=1.23n
XCT4 t4 vss cap_cmim w=15.0u l=15.0u
XCD d dd cap_cmim w=18.4u l=18.4u
XLD dd vss coil l=0.51n
XRD dd vss vss rppd w=10u l=2.8u b=0
XLS d s coil l=2.72n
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
XC2 rfout vss cap_cmim w=36.1u l=36.1u
XPAD rfout vss pad
XCW rfout vss cparasitic c=50f
.ends output_network_cascode
