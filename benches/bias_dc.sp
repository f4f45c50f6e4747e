bias generator DC currents
* supply and reference
Vsup vdd 0 {vdd}
Iref vdd iref 50u
Vmb vdd vddb 0

* trim pins through 1 kohm
Vt2 t2 0 {vdd}
Vt1 t1 0 0
Vt0 t0 0 0
Rt2 t2 trim2 1k
Rt1 t1 trim1 1k
Rt0 t0 trim0 1k

Xb vddb 0 iref trim2 trim1 trim0 vg1 vg2 iqleg vdb vsnk bias

* driver and output device at their drain voltages
Vm1 vdd d1 0
XM1 d1 vg1 0 0 sg13_hv_nmos w=100u l=0.45u ng=10
Vm2 vdd d2 0
Xo d2 vg2 0 output_stage
Vatest atest 0 {vdd-0.2}
Rq atest iqleg 1m

.control
op
let im1 = i(vm1)*1e3
let im2 = i(vm2)*1e3
let iatest = -i(vatest)*1e6
let ratio = (500*(-i(vatest)))/i(vm2)*100-100
let ibias = i(vmb)*1e3
echo "m1_ma = $&im1"
echo "m2_code100_ma = $&im2"
echo "iqleg_ua = $&iatest"
echo "iqleg_ratio_error_pct = $&ratio"
echo "bias_supply_ma = $&ibias"
print v(vg1) v(vg2) v(vdb) v(vsnk)

alter vt2 dc = 0
op
let im2 = i(vm2)*1e3
echo "m2_code000_ma = $&im2"

alter vt2 dc = {vdd}
alter vt1 dc = {vdd}
alter vt0 dc = {vdd}
op
let im2 = i(vm2)*1e3
echo "m2_code111_ma = $&im2"
.endc
.end
