* Supply network
.subckt supply vdd vdda vddd vss

* damp the bond-wire resonance, 2 ohm with 400 pF
* The branch holds 400 pF because 200 pF could not damp the resonance near 240 MHz to 3 ohm.
* rppd is kept at the kit's 0.5 um minimum length, and its width sets R.
XRD vdd n1 vss rppd w=100u l=0.5u b=0
XCD n1 vss cap_cmim w=516u l=516u

* feed the driver, 1.2 ohm and 50 pF
XRF vdd vddd vss rppd w=167u l=0.5u b=0
XCF vddd vss cap_cmim w=183u l=183u

* feed the bias generator and detector, 20 ohm and 20 pF
XRA vdd vdda vss rppd w=10u l=0.5u b=0
XCA vdda vss cap_cmim w=115u l=115u
.ends supply
