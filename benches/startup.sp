* startup: fll_ref settling after a 1 us supply ramp, and its DC operating point at full supply

.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

* DC value for the operating point at full supply, PWL ramp for the transient
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
xref vdd 0 vx vref1 vref2 ib_fvc ib_bufa ib_bufb ib_amp ib_vco fll_ref

* each bias pin loaded by the NMOS diode of its block
xl1 ib_fvc ib_fvc 0 0 sg13_lv_nmos w=2u l=2u
xl2 ib_bufa ib_bufa 0 0 sg13_lv_nmos w=2u l=2u
xl3 ib_bufb ib_bufb 0 0 sg13_lv_nmos w=2u l=2u
xl4 ib_amp ib_amp 0 0 sg13_lv_nmos w=2u l=2u
vib ib_vco ib_load 0
xl5 ib_load ib_load 0 0 sg13_lv_nmos w=2u l=2u

.option method=gear reltol=1e-4

.control
set num_threads=1

* operating point at full supply
op
let iref_op_ua = -i(vdd)*1e6
let ib_op_ua = i(vib)*1e6
let vx_op = v(vx)
let vref1_op = v(vref1)
let vref2_op = v(vref2)
echo "iref_op_ua = $&iref_op_ua"
echo "ib_op_ua = $&ib_op_ua"
echo "vx_v = $&vx_op"
echo "vref1_v = $&vref1_op"
echo "vref2_v = $&vref2_op"

* supply ramp from zero
tran 5n 10u 0 20n
meas tran vr2_end AVG v(vref2) from=9.5u to=10u
meas tran ib_end AVG i(vib) from=9.5u to=10u
let err_vref2 = abs(v(vref2)/vr2_end - 1)
let err_ib = abs(i(vib)/ib_end - 1)
meas tran t_vref2 WHEN err_vref2=0.01 CROSS=LAST
meas tran t_ib WHEN err_ib=0.01 CROSS=LAST
let t_settle_us = 1e6*max(t_vref2, t_ib)
echo "t_settle_us = $&t_settle_us"
.endc

.end
