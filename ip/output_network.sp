* Output network
.subckt output_network d vdd rfout vss

* drain feed, 4.5 nH is about 50 ohm at 1.75 GHz
XLF vdd d coil l=4.5n
* local return for the carrier, 200 pF
XCR vdd vss cap_cmim w=365u l=365u
* pi: drain shunt MIM, series coil, shunt MIM beside the pad
XC1 d vss cap_cmim w=36.5u l=36.5u
XLP d o coil l=2.6n
XC2 o vss cap_cmim w=37.4u l=37.4u
* DC block, 20 pF
XCB o rfout cap_cmim w=115u l=115u
XPAD rfout vss pad
XCW rfout vss cparasitic c=50f
.ends output_network
