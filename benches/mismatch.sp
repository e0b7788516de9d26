* Mismatch of the locked frequency: FVC pair at 2 MHz, buffers and error amplifier at DC

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/fll_ref.sp
.include ../circuits/fvc_reference.sp
.include ../circuits/fvc_pair.sp
.include ../circuits/buffer.sp
.include ../circuits/error_amp.sp

.param vdd=1.2
.param vin=0.6
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}

* Phase timing
* The phases come from sources with the edges of the synthesized logic, taken
* from a tt run of fll_logic with REF at 2 MHz. The logic is left out to keep a
* sample short. FVC B's clock leads REF by 12.26 ns, as in that run.
.param per=500n perb=500n duty=0.5
.param ta=300n
.param tb={ta-12.26n}
.include sequencer.inc

* RST_N released at 100 ns
vrst rst_src 0 pwl(0 0 100n 0 100.2n {vdd})
rrst rst_src rst_n 50

* FVC pair with its reference, loaded by the buffers and the error amplifier as in the loop
xref vdd 0 vx vref1 vref2 ib_fvc ib_bufa ib_bufb ib_amp ib_vco fll_ref
xfref vdd 0 vx ib_fvc rst_n r_share r_reset mirror ib_ea fvc_reference
xfvc vdd 0 mirror rst_n a_charge1 a_charge2 a_share1 a_share2 a_reset1 a_reset2
+ b_charge1 b_charge2 b_share1 b_share2 b_reset1 b_reset2 va vb fvc_pair
xbufa vdd 0 va vm1 ib_bufa buffer
xbufb vdd 0 vb vm2 ib_bufb buffer
xamp vdd 0 vm2 vm1 rst_n ib_ea ib_amp vctrl error_amp
xvco_load ib_vco ib_vco 0 0 sg13_lv_nmos w=4u l=2u

* wire loads as in the loop
cw_vx vx 0 20f
cw_va va 0 10f
cw_vb vb 0 10f
cw_vm1 vm1 0 10f
cw_vm2 vm2 0 10f
cw_vctrl vctrl 0 10f
cw_rstn rst_n 0 50f
cw_rsh r_share 0 10f
cw_rrs r_reset 0 10f
cw_ach1 a_charge1 0 10f
cw_ach2 a_charge2 0 10f
cw_ash1 a_share1 0 10f
cw_ash2 a_share2 0 10f
cw_ars1 a_reset1 0 10f
cw_ars2 a_reset2 0 10f
cw_bch1 b_charge1 0 10f
cw_bch2 b_charge2 0 10f
cw_bsh1 b_share1 0 10f
cw_bsh2 b_share2 0 10f
cw_brs1 b_reset1 0 10f
cw_brs2 b_reset2 0 10f

* Buffers at DC, each with its own bias
vin_buf in_buf 0 {vin}
ib_dca vdd ib_dca 5u
ib_dcb vdd ib_dcb 5u
xbuf_dca vdd 0 in_buf out_dca ib_dca buffer
xbuf_dcb vdd 0 in_buf out_dcb ib_dcb buffer
cl_dca out_dca 0 50f
cl_dcb out_dcb 0 50f

* Error amplifier at DC, output held at mid-range. IB_EA at its clocked value,
* because the SC reference passes no charge in a DC analysis.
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
* C1a and C1b take turns, so a mismatch between them makes each output step
* between two levels on alternate periods. We read both hold capacitors while
* they hold, after the shares of the ninth and the tenth REF period, and take
* the mean of the two.
save va vb
tran 2n 5.3u
meas tran va_odd avg v(va) from=4.6u to=4.75u
meas tran vb_odd avg v(vb) from=4.6u to=4.75u
meas tran va_even avg v(va) from=5.1u to=5.25u
meas tran vb_even avg v(vb) from=5.1u to=5.25u
let va_mean = (va_odd + va_even)/2
let vb_mean = (vb_odd + vb_even)/2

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
