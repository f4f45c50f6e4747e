* Neutralisation
.subckt neutralisation d g vss

* resonate the drain-to-gate capacitance of the extracted M2 at 1.75 GHz
* 25.5 nH gave the lowest in-band S12 on the extracted core at tt (0.32 pF with its 45 fF of
* drain-to-gate wiring), where the schematic device with its fringe term needed 22.9 nH.
XLN d n1 coil l=25.5n

* DC block between drain and gate, 10 pF in two units within MIM.g, series resonance near 310 MHz
XCB1 n1 g cap_cmim w=57.7u l=57.7u
XCB2 n1 g cap_cmim w=57.7u l=57.7u
.ends neutralisation
