* Output power detector of the cascode variant
.subckt detector_cascode vdd vss rfout vdb vsnk det dref

* attenuator
* 230 fF over 334 fF plus the follower gate gives about 0.35. At 2.75 V and 20 dBm
* (3.16 V peak) the follower's gate then falls to about -0.14 V, so its gate-to-drain
* peaks at 2.87 V against the 3.0 V limit (ff_cold), and its source peaks near 1.0 V
* against the 1.6 V source-to-bulk limit. At 5 dBm the gate still swings about 0.2 V.
* The series capacitance at RFOUT stays near the common-source detector's, so the output
* network needs no retuning for it (the first cut's output power moved by 0.005 dB).
* each capacitor is two units, placed common-centroid with the replica's
XCA1 rfout gd cap_cmim w=8.7u l=8.7u     $ 115 fF a unit, the ratio's top arm
XCA2 rfout gd cap_cmim w=8.7u l=8.7u
XCB1 gd vss cap_cmim w=10.5u l=10.5u    $ 167 fF a unit, large against the follower's gate so the ratio holds over drive
XCB2 gd vss cap_cmim w=10.5u l=10.5u
* replica attenuator, top plate on VSS
XCAR1 vss gr cap_cmim w=8.7u l=8.7u
XCAR2 vss gr cap_cmim w=8.7u l=8.7u
XCBR1 gr vss cap_cmim w=10.5u l=10.5u
XCBR2 gr vss cap_cmim w=10.5u l=10.5u

* gate feeds
* 15 kohm rhigh, corner near 16 MHz
* The follower's Cgs pumps the gate at each power step, and the gate recovers through this resistor.
* With 59 kohm the reading overshot by 0.04 dB and took about 40 ns to come back (ss_hot).
XRGD vdb gd vss rhigh w=0.5u l=4.5u b=0
XRGR vdb gr vss rhigh w=0.5u l=4.5u b=0

* followers
* 80 um x 0.45 um = 36 um2 each, wide so that the peak loss and its source resistance stay low
XMD vdd gd sd vss sg13_hv_nmos w=80u l=0.45u ng=8
XMR vdd gr sr vss sg13_hv_nmos w=80u l=0.45u ng=8

* sinks
* about 300 uA at the constant overdrive from vsnk
* The sink current sets how fast the held peak follows a power step into the hold capacitor
* and the tester pin. With 22 pF there, a step took about 24 ns a time constant at 100 uA and
* 11 ns at 300 uA (ss_hot, extracted core).
XMSD sd vsnk vss vss sg13_hv_nmos w=96u l=1u ng=24
XMSR sr vsnk vss vss sg13_hv_nmos w=96u l=1u ng=24

* hold capacitors
* 2 pF, the sink droops the held peak by about 90 mV a carrier period
XCHD1 sd vss cap_cmim w=25.795u l=25.795u
XCHD2 sd vss cap_cmim w=25.795u l=25.795u
XCHR1 sr vss cap_cmim w=25.795u l=25.795u
XCHR2 sr vss cap_cmim w=25.795u l=25.795u

* output filters
* 115 ohm into the 10 pF of the tester pin, with no capacitor on chip
* The follower charges every capacitor on its source at each power step. With 10 pF more on chip
* a step settled with a time constant of 14 ns instead of 6 ns (ss_hot), while the carrier on DET
* fell only from 4.0 to 2.5 mV peak to peak.
XRFD sd det vss rppd w=4u l=1.5u b=0
XRFR sr dref vss rppd w=4u l=1.5u b=0
.ends detector_cascode
