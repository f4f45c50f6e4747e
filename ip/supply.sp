* Supply network
.subckt supply vdd vdda vddd vss

* damped branch for the bond-wire resonance, 2.2 ohm with 200 pF
XRD vdd n1 vss rppd w=20u l=0.17u b=0
XCD n1 vss cap_cmim w=365u l=365u

* driver feed, 1 ohm and 50 pF
XRF vdd vddd vss rppd w=40u l=0.15u b=0
XCF vddd vss cap_cmim w=183u l=183u

* bias and detector feed, 100 ohm and 20 pF
XRA vdd vdda vss rppd w=2u l=0.77u b=0
XCA vdda vss cap_cmim w=115u l=115u
.ends supply
