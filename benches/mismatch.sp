* Mismatch of the locked frequency: FVC pair at 2 MHz, buffers and error amplifier at DC

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../circuits/fll_ref.sp
.include ../circuits/fvc_reference.sp
.include ../circuits/fvc_pair.sp
.include ../circuits/buffer.sp
.include ../circuits/error_amp.sp
.include ../build/logic/fll_logic.sp

.param vdd=1.2
.param vin=0.6
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}

* REF at 2 MHz and the VCO clock at 16 MHz, so both FVCs see 2 MHz
vref ref_src 0 pulse(0 {vdd} 0.5u 200p 200p {250n-200p} 500n)
rref ref_src ref 50
vclk clk_src 0 pulse(0 {vdd} 0.3u 200p 200p {31.25n-200p} 62.5n)
rclk clk_src clk_vco 50
vrst rst_src 0 pwl(0 0 100n 0 100.2n {vdd})
rrst rst_src rst_n 50

* FVC pair with its reference, logic and loads as in the loop
xref vdd 0 vx vref1 vref2 ib_fvc ib_bufa ib_bufb ib_amp ib_vco fll_ref
xfref vdd 0 vx ib_fvc rst_n r_share r_reset mirror ib_ea fvc_reference
xfvc vdd 0 mirror rst_n a_charge1 a_charge2 a_share1 a_share2 a_reset1 a_reset2
+ b_charge1 b_charge2 b_share1 b_share2 b_reset1 b_reset2 va vb fvc_pair
xlogic clk ref clk_vco rst_n a_charge1 a_charge2 a_share1 a_share2 a_reset1 a_reset2
+ b_charge1 b_charge2 b_share1 b_share2 b_reset1 b_reset2 r_share r_reset vdd 0 fll_logic
cclk clk 0 50f
xbufa vdd 0 va vm1 ib_bufa buffer
xbufb vdd 0 vb vm2 ib_bufb buffer
xamp vdd 0 vm2 vm1 rst_n ib_ea ib_amp vctrl error_amp
xvco_load vdd 0 ib_vco nmos_diode
.subckt nmos_diode vdd vss in
xm in in vss vss sg13_lv_nmos w=2u l=2u
.ends

* Buffers at DC, each with its own bias
vin_buf in_buf 0 {vin}
ib_dca vdd ib_dca 5u
ib_dcb vdd ib_dcb 5u
xbuf_dca vdd 0 in_buf out_dca ib_dca buffer
xbuf_dcb vdd 0 in_buf out_dcb ib_dcb buffer
cl_dca out_dca 0 50f
cl_dcb out_dcb 0 50f

* Error amplifier at DC, output held at mid-range
vinn_amp inn_amp 0 {vin}
vinp_amp inp_amp 0 {vin}
vout_amp out_amp 0 {vin}
ib_ea_dc vdd ib_ea_dc 3u
ib_amp_dc vdd ib_amp_dc 5u
vrst_dc rst_dc 0 {vdd}
xamp_dc vdd 0 inp_amp inn_amp rst_dc ib_ea_dc ib_amp_dc out_amp error_amp

.control
set num_threads=1

* Amplifier offset: input difference at zero output current
dc vinp_amp 0.59 0.61 0.05m
meas dc amp_zero when i(vout_amp)=0 cross=1
let amp_os_mv = (amp_zero - 0.6)*1000
set amp_os = "$&amp_os_mv"

* Buffer offsets
op
let bufa_os_mv = (v(out_dca) - v(in_buf))*1000
let bufb_os_mv = (v(out_dcb) - v(in_buf))*1000
set bufa_os = "$&bufa_os_mv"
set bufb_os = "$&bufb_os_mv"

* FVC pair at equal frequencies
tran 0.5n 6u
meas tran va_mean avg v(va) from=5.5u to=6u
meas tran vb_mean avg v(vb) from=5.5u to=6u

* Referred to the locked frequency through the FVC gain dV/df = -V/f
let fvc_share = 100*(vb_mean - va_mean)/vb_mean
let f_error = fvc_share + 100*(($bufb_os) - ($bufa_os) - ($amp_os))/1000/vb_mean
echo "amp_os_mv = $amp_os"
echo "bufa_os_mv = $bufa_os"
echo "bufb_os_mv = $bufb_os"
echo "va_v = $&va_mean"
echo "vb_v = $&vb_mean"
echo "fvc_share_pct = $&fvc_share"
echo "f_error_pct = $&f_error"
.endc

.end
