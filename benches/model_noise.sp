* model_noise: .noise of one buffer, the error amplifier and one FVC's I_C output, FVC capacitances

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/fll_ref.sp
.include ../circuits/fvc_pair.sp
.include ../circuits/buffer.sp
.include ../circuits/error_amp.sp

* fll/noise.py sets vin, ib_ea and i_c
.param vdd=1.2
.param vin=0.6
.param ib_ea=3.3u
.param i_c=1.65u
.param vdrain=0.3
* widths of xmref in fvc_reference and of one I_C output in fvc_pair, both 16 um long
.param w_ref=2.3u w_out=10u

vdd vdd 0 {vdd}
vhigh high 0 {vdd}

* bias reference, unused outputs on diode loads
xref vdd 0 vx vref1 vref2 ib_fvc ib_bufa ib_bufb ib_amp ib_vco fll_ref
xl1 ib_fvc ib_fvc 0 0 sg13_lv_nmos w=2u l=2u
xl2 ib_bufb ib_bufb 0 0 sg13_lv_nmos w=2u l=2u
xl3 ib_vco ib_vco 0 0 sg13_lv_nmos w=4u l=2u

* buffer A, input held at vin, loaded by the amplifier's inverting input and wiring
vbuf buf_in 0 dc {vin} ac 1
xbuf vdd 0 buf_in buf_out ib_bufa buffer
cw_vm1 buf_out 0 10f
vload_inp load_inp 0 {vin}
vload_out load_out 0 {vdd/2}
iload_ea vdd load_ib_ea {ib_ea}
iload_ib vdd load_ib 5u
xload vdd 0 load_inp buf_out high load_ib_ea load_ib load_out error_amp

* error amplifier, inputs at vin and output held mid-range, its output current read by hamp
* IB_EA comes from a source, because the SC reference passes no charge in .op and .ac.
vamp_inp amp_inp 0 dc {vin} ac 1
vamp_inn amp_inn 0 {vin}
vamp_out amp_out 0 {vdd/2}
hamp amp_current 0 vamp_out 1
iamp_ea vdd amp_ib_ea {ib_ea}
xamp vdd 0 amp_inp amp_inn high amp_ib_ea ib_amp amp_out error_amp

* FVC pair with CHARGE1, SHARE1 and RESET2 high, so each I_C runs through C1a's switches into
* a source that holds the hold node at vdrain. A copy of the reference device biases MIRROR.
* Its own noise rides on MIRROR into both FVCs alike, so fll/noise.py takes it out again.
icopy mirror 0 dc {i_c*w_ref/w_out} ac 1
xcopy mirror mirror vdd vdd sg13_lv_pmos w={w_ref} l=16u
xfvc vdd 0 mirror high high 0 high 0 0 high high 0 high 0 0 high fvc_a fvc_b fvc_pair
vfvc_a fvc_a 0 {vdrain}
vfvc_b fvc_b 0 {vdrain}
hfvc fvc_current 0 vfvc_a 1

* FVC A's hold node with C1a under reset (xcap_hold) and shared (xcap_share), each with its
* buffer and wiring as in the loop. C1b sits on the charge node under reset, and the I_C outputs
* are off. Every C1 is tied somewhere: a floating one failed the operating point at slow_cold.
vcap_hold cap_hold 0 dc {vin} ac 1
vcap_share cap_share 0 dc {vin} ac 1
vcap_b cap_b 0 {vin}
xcap_hold vdd 0 vdd high 0 high 0 0 high high 0 high 0 0 high high cap_hold cap_b fvc_pair
xcap_share vdd 0 vdd high 0 high high 0 0 high 0 high 0 0 high high cap_share cap_b fvc_pair
icap_hold vdd cap_hold_ib 5u
icap_share vdd cap_share_ib 5u
xbuf_hold vdd 0 cap_hold cap_hold_out cap_hold_ib buffer
xbuf_share vdd 0 cap_share cap_share_out cap_share_ib buffer
cw_hold cap_hold 0 10f
cw_share cap_share 0 10f
cl_hold cap_hold_out 0 10f
cl_share cap_share_out 0 10f

.option method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let ic_op = i(vfvc_a)
echo "fvc_ic_a = $&ic_op"

* Each noise analysis adds a spectrum plot and a total plot, so the spectra are noise1, 3 and 5
noise v(buf_out) vbuf dec 20 1k 1meg
setplot noise1
wrdata model_noise_buffer.csv onoise_spectrum

noise v(amp_current) vamp_inp dec 20 1k 1meg
setplot noise3
wrdata model_noise_amp.csv inoise_spectrum

* pts_per_summary keeps each device's share, so the copy's can be read
noise v(fvc_current) icopy dec 20 1k 1meg 1
setplot noise5
let copy_share = v(onoise_n.xcopy.nsg13_lv_pmos)
wrdata model_noise_fvc.csv onoise_spectrum copy_share

ac lin 1 10k 10k
let c_hold = -imag(i(vcap_hold))/(2*pi*frequency)
let c_share = -imag(i(vcap_share))/(2*pi*frequency)
echo "fvc_c_hold_f = $&c_hold"
echo "fvc_c_share_f = $&c_share"
.endc

.end
