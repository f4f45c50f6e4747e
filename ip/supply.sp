* Supply network
.subckt supply vdd vdda vddd vss

* feed the driver, 1.4 ohm and 450 pF
* The 450 pF returns the driver's carrier at the feed coil, 0.25 ohm at 1.75 GHz,
* and through the 1.4 ohm it also damps the bond-wire resonance near 170 MHz,
* so no separate damping branch is needed. The drop is 23 mV at 16 mA.
XRF vdd vddd vss rppd w=140u l=0.5u b=0
XCF vddd vss cap_cmim w=548u l=548u

* feed the bias generator and detector, 20 ohm and 20 pF
XRA vdd vdda vss rppd w=10u l=0.5u b=0
XCA vdda vss cap_cmim w=115u l=115u
.ends supply
