* Test mode switches
.subckt test_mux vdd vss test vg1 iqleg atest

* TEST inverter
XIP testb test vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
XIN testb test vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* driver power-down
* holds vg1 under 40 mV against the 0.4 mA that the bias keeps feeding M1R
XMPD vg1 test vss vss sg13_hv_nmos w=20u l=0.45u ng=2

* quiescent leg to ATEST
* drops 30 to 60 mV at the leg's 40 uA (ff_cold to ss_cold), so the leg drain stays within 0.3 V of VDD
XMSW iqleg testb atest vdd sg13_hv_pmos w=10u l=0.45u ng=1

* leg parked at VDD in normal mode
XMPK iqleg test vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1
.ends test_mux
