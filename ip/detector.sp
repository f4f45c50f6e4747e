* Output power detector
.subckt detector vdd vss rfout vdb vsnk det dref

* attenuator
* 380 fF over 150 fF plus the follower gate gives about 0.6, so the source stays under 1.2 V at 15 dBm and 1.62 V
* RFOUT sees about 157 fF in parallel with 127 kohm (small signal, tt, 1.75 GHz), to be absorbed by the output network
* each capacitor is two units, placed common-centroid with the replica's
XCA1 rfout gd cap_cmim w=11.3u l=11.3u
XCA2 rfout gd cap_cmim w=11.3u l=11.3u
XCB1 gd vss cap_cmim w=7.055u l=7.055u
XCB2 gd vss cap_cmim w=7.055u l=7.055u
* replica attenuator, top plate on VSS
XCAR1 vss gr cap_cmim w=11.3u l=11.3u
XCAR2 vss gr cap_cmim w=11.3u l=11.3u
XCBR1 gr vss cap_cmim w=7.055u l=7.055u
XCBR2 gr vss cap_cmim w=7.055u l=7.055u

* gate feeds
* 59 kohm rhigh, corner near 5 MHz
* The follower's Cgs pumps the gate at each power step. With 200 kohm the reading kept a slow tail of about 0.01 dB.
XRGD vdb gd vss rhigh w=0.5u l=18u b=0
XRGR vdb gr vss rhigh w=0.5u l=18u b=0

* followers
* 80 um x 0.45 um = 36 um2 each, wide so that the peak loss and its source resistance stay low
XMD vdd gd sd vss sg13_hv_nmos w=80u l=0.45u ng=8
XMR vdd gr sr vss sg13_hv_nmos w=80u l=0.45u ng=8

* sinks
* about 300 uA at the constant overdrive from vsnk
* The sink current sets how fast the held peak follows a power step into the 22 pF of the
* filter and the tester. At 100 uA a step took about 24 ns a time constant, at 300 uA about
* 11 ns (ss_hot, extracted core), so the detector bench's points settle in half the time.
XMSD sd vsnk vss vss sg13_hv_nmos w=96u l=1u ng=24
XMSR sr vsnk vss vss sg13_hv_nmos w=96u l=1u ng=24

* hold capacitors
* 2 pF, the sink droops the held peak by about 90 mV a carrier period
XCHD1 sd vss cap_cmim w=25.795u l=25.795u
XCHD2 sd vss cap_cmim w=25.795u l=25.795u
XCHR1 sr vss cap_cmim w=25.795u l=25.795u
XCHR2 sr vss cap_cmim w=25.795u l=25.795u

* output filters
* 115 ohm into 10 pF here and 10 pF at the tester pin
* The follower charges all 22 pF at each power step. With 1 kohm a 2.5 dB step was still 0.2 dB short after 100 ns.
XRFD sd det vss rppd w=4u l=1.5u b=0
XRFR sr dref vss rppd w=4u l=1.5u b=0
* 10 pF as two units each, because one device may cover at most 5625 um2 (MIM.g)
XCFD1 det vss cap_cmim w=57.685u l=57.685u
XCFD2 det vss cap_cmim w=57.685u l=57.685u
XCFR1 dref vss cap_cmim w=57.685u l=57.685u
XCFR2 dref vss cap_cmim w=57.685u l=57.685u
.ends detector
