* Bias generator
.subckt bias vdd vss iref trim2 trim1 trim0 vg1 vg2 iqleg vdb vsnk

* reference mirror
* 50 uA bench reference, 16 fingers of 4 um so that 12 fingers give 37.5 uA
XMN0 iref iref vss vss sg13_hv_nmos w=64u l=2u ng=16
* 12 of 16 fingers: 37.5 uA, four pMOS units of 9.375 uA
XMN1 vbp iref vss vss sg13_hv_nmos w=48u l=2u ng=12
* pMOS unit is one 4 um finger at L 1 um, 9.375 uA
XMP0 vbp vbp vdd vdd sg13_hv_pmos w=16u l=1u ng=4

* driver replica
* 30 units: 0.28 mA, M1 near 9.8 mA (four driver cells)
XMP1 vg1 vbp vdd vdd sg13_hv_pmos w=120u l=1u ng=30
* M1R is one 12 um finger, M1/33 for the driver's four 100 um cells
XM1R vg1 vg1 vss vss sg13_hv_nmos w=12u l=0.45u ng=1

* output replica and trim legs
* base 14 units, legs 1, 2 and 4 units: the nominal code 011 gives 17 units (159.4 uA) and
* one step either side 16 and 18 units, so that both meet the quiescent and IMD3 rows.
* At 18 units nominal the ATEST ratio error reached 9.6% at ss_cold over 8 samples.
XMPB vg2 vbp vdd vdd sg13_hv_pmos w=56u l=1u ng=14
XMPT0 leg0 vbp vdd vdd sg13_hv_pmos w=4u l=1u ng=1
XMPT1 leg1 vbp vdd vdd sg13_hv_pmos w=8u l=1u ng=2
XMPT2 leg2 vbp vdd vdd sg13_hv_pmos w=16u l=1u ng=4
* switches scaled with their legs, so each drops the same 0.10 to 0.23 V and the legs keep their binary weights
XMS0 vg2 trimb0 leg0 vdd sg13_hv_pmos w=5u l=0.45u ng=1
XMS1 vg2 trimb1 leg1 vdd sg13_hv_pmos w=10u l=0.45u ng=1
XMS2 vg2 trimb2 leg2 vdd sg13_hv_pmos w=20u l=0.45u ng=2
* M2R is one finger of M2 (M2/150), so M2 idles near 27 mA at code 011, 1.6 mA a step
* DIBL of M2 at VDD against M2R near 0.91 V adds about 14%, carried in the quiescent budget
XM2R vg2 vg2 vss vss sg13_hv_nmos w=10u l=0.45u ng=1

* trim decode
XIP0 trimb0 trim0 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
XIN0 trimb0 trim0 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XIP1 trimb1 trim1 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
XIN1 trimb1 trim1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XIP2 trimb2 trim2 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
XIN2 trimb2 trim2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* quiescent test leg
* Chain of 1, 1, 2 and 3 fingers of M2 from drain to source, 6/17 of a finger by count (M2/425).
* The lower fingers sit in triode without the DIBL that M2 has at VDD, so the chain reads M2/500 within +5 and -2% over the corners.
XMQ1 iqleg vg2 q1 vss sg13_hv_nmos w=10u l=0.45u ng=1
XMQ2 q1 vg2 q2 vss sg13_hv_nmos w=10u l=0.45u ng=1
XMQ3A q2 vg2 q3 vss sg13_hv_nmos w=10u l=0.45u ng=1
XMQ3B q2 vg2 q3 vss sg13_hv_nmos w=10u l=0.45u ng=1
XMQ4A q3 vg2 vss vss sg13_hv_nmos w=10u l=0.45u ng=1
XMQ4B q3 vg2 vss vss sg13_hv_nmos w=10u l=0.45u ng=1
XMQ4C q3 vg2 vss vss sg13_hv_nmos w=10u l=0.45u ng=1

* detector follower gate bias
* follower replica at 18.75 uA, lifted by 18.6 kohm so the follower sources sit near 0.3 V
XMPD vdb vbp vdd vdd sg13_hv_pmos w=8u l=1u ng=2
XMB vdb vdb sdb vss sg13_hv_nmos w=80u l=0.45u ng=8
XRB sdb vss vss rppd w=1u l=72u b=0

* constant-overdrive sink reference
* wide MT sits near threshold, and its rppd adds a fixed overdrive of 0.17 V
XMPS vsnk vbp vdd vdd sg13_hv_pmos w=8u l=1u ng=2
XRS vsnk vt vss rppd w=1u l=35u b=0
XMT vt vt vss vss sg13_hv_nmos w=40u l=1u ng=4
.ends bias
