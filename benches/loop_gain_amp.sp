* loop_gain_amp: clocked IB_EA, FVC level, and the error amplifier's Gm, C_INT and R_Z
* The SC reference and the pair run 6 us at 2 MHz. The amplifier then runs in AC with
* IB_EA from a source at the clocked value, because the SC reference passes no charge there.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/fll_ref.sp
.include ../circuits/fvc_reference.sp
.include ../circuits/fvc_pair.sp
.include ../circuits/error_amp.sp

.param vdd=1.2
.param vctrl_hold=0.55
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}

* Bias reference with its loads
xref vdd 0 vx vref1 vref2 ib_fvc ib_bufa ib_bufb ib_amp ib_vco fll_ref
xl_bufa ib_bufa ib_bufa 0 0 sg13_lv_nmos w=10u l=2u ng=2  $ buffer bias diode
xl_bufb ib_bufb ib_bufb 0 0 sg13_lv_nmos w=10u l=2u ng=2
cw_vx vx 0 20f
cw_vref1 vref1 0 10f
cw_vref2 vref2 0 10f

* SC reference and the pair, clocked as sequencer A clocks them
* Edges as in the synthesized logic at tt (delays after REF's 50% crossing).
* Both FVCs of the pair run on A's phases.
.param per=500n
.param ta=300n
.param a_chg=0.30n a_chgn=0.36n a_shon=1.05n a_shoff=0.28n a_rson=1.05n a_rsoff=0.27n a_start=0.34n
.param r_shon=0.92n r_shoff=0.20n r_rson=1.01n r_rsoff=0.24n

vrst rst_src 0 pwl(0 0 100n 0 100.2n {vdd})
rrst rst_src rst_n 50
vrsh rsh_src 0 pulse(0 {vdd} {ta+r_shon-0.1n} 200p 200p {per/2+r_shoff-r_shon-200p} {per})
vrrs rrs_src 0 pwl(0 {vdd} {ta+r_rsoff-0.1n} {vdd} {ta+r_rsoff+0.1n} 0
+ {ta+0.5*per+r_rson-0.1n} 0 {ta+0.5*per+r_rson+0.1n} {vdd}
+ {ta+per+r_rsoff-0.1n} {vdd} {ta+per+r_rsoff+0.1n} 0) r={ta+r_rsoff+0.1n}
rrsh rsh_src r_share 50
rrrs rrs_src r_reset 50

vach1 ach1_src 0 pulse(0 {vdd} {ta+a_chg-0.1n} 200p 200p {per-200p} {2*per})
vach2 ach2_src 0 pulse({vdd} 0 {ta+a_chgn-0.1n} 200p 200p {per-200p} {2*per})
vash1 ash1_src 0 pulse(0 {vdd} {ta+per+a_shon-0.1n} 200p 200p {per/2+a_shoff-a_shon-200p} {2*per})
vash2 ash2_src 0 pulse(0 {vdd} {ta+2*per+a_shon-0.1n} 200p 200p {per/2+a_shoff-a_shon-200p} {2*per})
vars1 ars1_src 0 pwl(0 {vdd} {ta+a_start-0.1n} {vdd} {ta+a_start+0.1n} 0
+ {ta+1.5*per+a_rson-0.1n} 0 {ta+1.5*per+a_rson+0.1n} {vdd}
+ {ta+2*per+a_rsoff-0.1n} {vdd} {ta+2*per+a_rsoff+0.1n} 0 {ta+2*per+a_start+0.1n} 0) r={ta+a_start+0.1n}
vars2 ars2_src 0 pwl(0 {vdd} {ta+a_start-0.1n} {vdd} {ta+a_start+0.1n} 0
+ {ta+0.5*per+a_rson-0.1n} 0 {ta+0.5*per+a_rson+0.1n} {vdd}
+ {ta+per+a_rsoff-0.1n} {vdd} {ta+per+a_rsoff+0.1n} 0 {ta+2*per+a_start+0.1n} 0) r={ta+a_start+0.1n}
rach1 ach1_src charge1 50
rach2 ach2_src charge2 50
rash1 ash1_src share1 50
rash2 ash2_src share2 50
rars1 ars1_src reset1 50
rars2 ars2_src reset2 50

xfref vdd 0 vx ib_fvc rst_n r_share r_reset mirror ib_ea fvc_reference
xfvc vdd 0 mirror rst_n charge1 charge2 share1 share2 reset1 reset2
+ charge1 charge2 share1 share2 reset1 reset2 va vb fvc_pair
vm_ea ib_ea ib_ea_d 0
xl_ea ib_ea_d ib_ea_d 0 0 sg13_lv_nmos w=16u l=4u ng=4  $ copy of the amplifier's xmde
cw_va va 0 10f
cw_vb vb 0 10f
cw_rstn rst_n 0 50f
cw_rsh r_share 0 10f
cw_rrs r_reset 0 10f

* VCO bias load
xl_vco ib_vco ib_vco 0 0 sg13_lv_nmos w=4u l=2u

* Error amplifier, inputs at the FVC level, output held at the VCTRL for 16 MHz
vcm cm 0 0.55
vinp inp cm dc 0 ac 0.5
vinn inn cm dc 0 ac 0.5 180
vout out 0 dc {vctrl_hold} ac 0
iea vdd ea_ib_ea 3u
vrst_on rst_on 0 {vdd}
xea vdd 0 inp inn rst_on ea_ib_ea ib_amp out error_amp

.control
set num_threads=1

* clocked IB_EA and FVC level at 2 MHz
save vm_ea#branch va vb vx
tran 1n 6u
meas tran ib_ea_avg avg i(vm_ea) from=5u to=6u
meas tran ib_ea_early avg i(vm_ea) from=4u to=5u
meas tran va_avg avg v(va) from=5u to=6u
meas tran vb_avg avg v(vb) from=5u to=6u
meas tran vx_avg avg v(vx) from=5u to=6u
let v_fvc = (va_avg + vb_avg)/2
set ib_ea = "$&ib_ea_avg"
set ib_ea_early = "$&ib_ea_early"
set v_fvc = "$&v_fvc"
set vx = "$&vx_avg"

* Gm, 1 V differential at 1 kHz into the held output
save vout#branch
alter vcm dc = $v_fvc
alter iea dc = $ib_ea
ac lin 1 1k 1k
let gm = mag(i(vout))
set gm = "$&gm"

* C_INT and R_Z from the admittance of the output node
alter vinp acmag = 0
alter vinn acmag = 0
alter vout acmag = 1
ac lin 1 10k 10k
let c = imag(-i(vout))/(2*pi*10e3)
set c_int = "$&c"
ac lin 1 1meg 1meg
let r = real(1/(-i(vout)))
set r_z = "$&r"

let ib_ea_ua = $ib_ea*1e6
let settle_pct = 100*($ib_ea/$ib_ea_early - 1)
let gm_us = $gm*1e6
let c_int_pf = $c_int*1e12
let r_z_kohm = $r_z/1e3
let f_zero_khz = 1/(2*pi*$r_z*$c_int)/1e3
let gm_over_c_per_us = $gm/$c_int/1e6
echo "ib_ea_ua = $&ib_ea_ua"
echo "ib_ea_settle_pct = $&settle_pct"
echo "vx_v = $vx"
echo "v_fvc_v = $v_fvc"
echo "gm_us = $&gm_us"
echo "c_int_pf = $&c_int_pf"
echo "r_z_kohm = $&r_z_kohm"
echo "f_zero_khz = $&f_zero_khz"
echo "gm_over_c_per_us = $&gm_over_c_per_us"
.endc

.end
