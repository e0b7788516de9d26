* FVC pair at 2 MHz on both inputs, with its reference, buffers and error amplifier

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/fll_ref.sp
.include ../circuits/fvc_reference.sp
.include ../circuits/fvc_pair.sp
.include ../circuits/buffer.sp
.include ../circuits/error_amp.sp

.param vdd=1.2
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}

* Phase lines from sources with the logic's edges, both sequencers at 2 MHz
* The logic's 450 transistors, clocked at 16 MHz, took most of this bench's time.
* B's clock leads REF by 12.26 ns, as the divider's output did in a tt run.
.param per=500n perb=500n duty=0.5
.param ta=500n
.param tb={ta-12.26n}
.include sequencer.inc
vrst rst_src 0 pwl(0 0 100n 0 100.2n {vdd})
rrst rst_src rst_n 50

xref vdd 0 vx vref1 vref2 ib_fvc ib_bufa ib_bufb ib_amp ib_vco fll_ref
xfref vdd 0 vx ib_fvc rst_n r_share r_reset mirror ib_ea fvc_reference
xfvc vdd 0 mirror rst_n a_charge1 a_charge2 a_share1 a_share2 a_reset1 a_reset2
+ b_charge1 b_charge2 b_share1 b_share2 b_reset1 b_reset2 va vb fvc_pair

* loads as in the loop, wires included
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
* The VCO is left out, so the amplifier's output is held mid-range and the
* VCO's bias input ends in its own input device.
xbufa vdd 0 va vm1 ib_bufa buffer
xbufb vdd 0 vb vm2 ib_bufb buffer
xamp vdd 0 vm2 vm1 rst_n ib_ea ib_amp vctrl error_amp
vctrl vctrl 0 {vdd/2}
xvco_bias ib_vco ib_vco 0 0 sg13_lv_nmos w=4u l=2u

.control
set num_threads=1
* slow_cold settles last, to within 0.1 mV by 6 us
tran 0.5n 6u

* settled output of each FVC over the last reference period
meas tran va_mean avg v(va) from=5.5u to=6u
meas tran vb_mean avg v(vb) from=5.5u to=6u
meas tran va_before avg v(va) from=5u to=5.5u
meas tran vb_before avg v(vb) from=5u to=5.5u
* step from the period before, the C1a and C1b alternation once settled
let va_step_mv = 1000*(va_mean - va_before)
let vb_step_mv = 1000*(vb_mean - vb_before)
echo "v_out_v = $&va_mean"
echo "v_out_v = $&vb_mean"
echo "va_last_step_mv = $&va_step_mv"
echo "vb_last_step_mv = $&vb_step_mv"
.endc

.end
