* Neutralisation
.subckt neutralisation d g vss

* coil resonates the 0.36 pF Cgd of M2 at 1.75 GHz, so the output stage is unilateral in the band
XLN d n1 coil l=22.9n
* DC block between drain and gate, 10 pF, series resonance near 330 MHz
XCB n1 g cap_cmim w=81.6u l=81.6u
.ends neutralisation
