* model_amp: buffer offset and gain, error amplifier offset, Gm, C_INT, R_Z, Rout, output range and large-signal curve

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/fll_ref.sp
.include ../circuits/buffer.sp
.include ../circuits/error_amp.sp

.param vdd=1.2
.option method=gear reltol=1e-4 chgtol=1e-15

* Inputs at the FVC level, IB_EA at its clocked value
* The SC reference passes no charge in .op, .dc or .ac, so IB_EA comes from a
* source here; model_fvc.sp measures the clocked value.
.param vin=0.6 ib_ea=3.3u
.param hold={vdd/2} overdrive=20m
.param buffers=1 amplifier=1

.csparam supply={vdd}
.csparam vin={vin}
.csparam hold={hold}
.csparam overdrive={overdrive}
.csparam buffers={buffers}
.csparam amplifier={amplifier}

vdd vdd 0 {vdd}
vrst rst_n 0 {vdd}

* bias reference with the loads that the loop gives it
xref vdd 0 vx vref1 vref2 ib_fvc ib_bufa ib_bufb ib_amp ib_vco fll_ref
xfvc_load ib_fvc ib_fvc 0 0 sg13_lv_nmos w=5u l=2u ng=5  $ copy of fvc_reference's IB diode
xvco_load ib_vco ib_vco 0 0 sg13_lv_nmos w=4u l=2u
cw_vx vx 0 20f
cw_vref1 vref1 0 10f
cw_vref2 vref2 0 10f

* Buffers, loaded by an error amplifier's inputs as in the loop
vbuf buf_in 0 {vin}
xbufa vdd 0 buf_in vm1 ib_bufa buffer
xbufb vdd 0 buf_in vm2 ib_bufb buffer
cw_vm1 vm1 0 10f
cw_vm2 vm2 0 10f
iload_ea vdd load_ib_ea {ib_ea}
iload_ib vdd load_ib 5u
vload load_out 0 {hold}
xamp_load vdd 0 vm2 vm1 rst_n load_ib_ea load_ib load_out error_amp

* Error amplifier, output held
* INN stays at the FVC level and INP moves, as V_M1 (REF side) and V_M2 (VCO
* side) do in the loop.
vinp inp 0 dc {vin} ac 0.5
vinn inn 0 dc {vin} ac 0.5 180
vout out 0 dc {hold} ac 0
iea vdd amp_ib_ea {ib_ea}
xamp vdd 0 inp inn rst_n amp_ib_ea ib_amp out error_amp

.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames
print vin
print hold

if buffers > 0
  op
  let buffer_a_offset = v(vm1) - v(buf_in)
  let buffer_b_offset = v(vm2) - v(buf_in)
  print buffer_a_offset buffer_b_offset

  * DC gain of buffer A over +-10 mV
  let low = vin - 0.01
  let high = vin + 0.01
  dc vbuf $&low $&high 0.01
  let buffer_gain = (v(vm1)[2] - v(vm1)[0])/(v(buf_in)[2] - v(buf_in)[0])
  print buffer_gain
end

if amplifier > 0
  * Offset: INP where the held output takes no current
  let low = vin - 0.02
  let high = vin + 0.02
  dc vinp $&low $&high 0.1m
  meas dc amp_zero when i(vout)=0 cross=1
  let amp_offset = amp_zero - vin
  print amp_offset
  set amp_zero = $&amp_zero
  alter vinp dc = $amp_zero

  * Gm, 1 V differential at 1 kHz into the held output
  ac lin 1 1k 1k
  let amp_gm = mag(i(vout))
  print amp_gm

  * C_INT and R_Z from the admittance of the output node
  alter vinp acmag = 0
  alter vinn acmag = 0
  alter vout acmag = 1
  ac lin 1 10k 10k
  let c_int = imag(-i(vout))/(2*pi*10e3)
  print c_int
  ac lin 1 1meg 1meg
  let r_z = real(1/(-i(vout)))
  print r_z

  * DC output resistance at the held output, inputs at the offset
  let low = hold - 0.01
  let high = hold + 0.01
  dc vout $&low $&high 0.01
  let amp_rout = -(v(out)[2] - v(out)[0])/(i(vout)[2] - i(vout)[0])
  print amp_rout

  * Output range: the held output swept at a fixed overdrive of each sign
  let input = $amp_zero + overdrive
  alter vinp dc = $&input
  dc vout 0 $&supply 5m
  wrdata model_amp_range_source.txt i(vout)
  let input = $amp_zero - overdrive
  alter vinp dc = $&input
  dc vout 0 $&supply 5m
  wrdata model_amp_range_sink.txt i(vout)

  * Large-signal curve, output held, INP swept 300 mV either side of INN
  let low = vin - 0.3
  let high = vin + 0.3
  dc vinp $&low $&high 10m
  let differential = v(inp) - v(inn)
  wrdata model_amp_curve.txt differential i(vout)
end
.endc

.end
