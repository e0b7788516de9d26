* model_fvc: FVC pair levels, offset, update, droop and gain, and the clocked IB_EA

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/fll_ref.sp
.include ../circuits/fvc_reference.sp
.include ../circuits/fvc_pair.sp
.include ../circuits/buffer.sp
.include ../circuits/error_amp.sp

.param vdd=1.2
.option method=gear reltol=1e-4 chgtol=1e-15

vdd vdd 0 {vdd}

* Timing
* REF at 2 MHz with its duty cycle as a parameter. FVC B runs at 2 MHz for n1
* sequencer cycles of two periods each, then at 2 MHz + step to the end. Edge
* delays after the clock's 50% crossing are those of the synthesized logic at
* tt, and B's clock leads REF by 12.26 ns, as in benches/mismatch.sp.
.param per=500n duty=0.5 ta=300n tb={ta-12.26n}
.param step=0.04 n1=6
.param per_b1={per} per_b2={per/(1+step)} t2={tb+2*n1*per_b1}
.param a_chg=0.30n a_chgn=0.36n a_shon=1.05n a_shoff=0.28n a_rson=1.05n a_rsoff=0.27n a_start=0.34n
.param b_chg=0.23n b_chgn=0.28n b_shon=0.92n b_shoff=0.11n b_rson=0.96n b_rsoff=0.18n b_start=0.26n
.param r_shon=0.92n r_shoff=0.20n r_rson=1.01n r_rsoff=0.24n

* Settled holds
* The SC reference starts from its preset sink and rings before I_C settles.
* At the first share I_C is near its final value at tt, about 35% low at
* slow_cold and 70% high at fast_hot, and the outputs come within 0.3 mV of
* their final level only after about 5 us (fast_hot rings longest). So the
* levels and the offset are read in the holds after the shares at 5.3 and
* 5.8 us, the eleventh and twelfth REF periods. C1a and C1b alternate, so we
* take two holds.
.param settled=10 gap=20n tstep=2n
* B's step is read in the holds after its fifth and sixth shares at the new
* frequency, (1 - u)^5 or about 0.15% of the step from the end with an update
* u near 0.73. gain=0 stops after the settled holds, for a mismatch sample.
.param gain=1
.param tstop={gain*(t2+7*per_b2)+(1-gain)*(ta+(settled+2)*per)}
* A's last two holds that end before B's
.param a_step={floor((t2+7*per_b2-ta)/per+1e-6)-2}
.param a_last={floor((tstop-ta)/per+1e-6)-1}

.csparam per={per}
.csparam duty={duty}
.csparam ta={ta}
.csparam tb={tb}
.csparam t2={t2}
.csparam per_b2={per_b2}
.csparam settled={settled}
.csparam gap={gap}
.csparam gain={gain}
.csparam tstep={tstep}
.csparam tstop={tstop}
.csparam a_step={a_step}
.csparam a_last={a_last}

* RST_N released at 100 ns, every phase through 50 ohm with 200 ps edges
vrst rst_src 0 pwl(0 0 100n 0 100.2n {vdd})
rrst rst_src rst_n 50

* sequencer A and the SC reference's phases, on REF
vach1 ach1_src 0 pulse(0 {vdd} {ta+a_chg-0.1n} 200p 200p {per-200p} {2*per})
vach2 ach2_src 0 pulse({vdd} 0 {ta+a_chgn-0.1n} 200p 200p {per-200p} {2*per})
vash1 ash1_src 0 pulse(0 {vdd} {ta+per+a_shon-0.1n} 200p 200p {duty*per+a_shoff-a_shon-200p} {2*per})
vash2 ash2_src 0 pulse(0 {vdd} {ta+2*per+a_shon-0.1n} 200p 200p {duty*per+a_shoff-a_shon-200p} {2*per})
vars1 ars1_src 0 pwl(0 {vdd} {ta+a_start-0.1n} {vdd} {ta+a_start+0.1n} 0
+ {ta+(1+duty)*per+a_rson-0.1n} 0 {ta+(1+duty)*per+a_rson+0.1n} {vdd}
+ {ta+2*per+a_rsoff-0.1n} {vdd} {ta+2*per+a_rsoff+0.1n} 0 {ta+2*per+a_start+0.1n} 0) r={ta+a_start+0.1n}
vars2 ars2_src 0 pwl(0 {vdd} {ta+a_start-0.1n} {vdd} {ta+a_start+0.1n} 0
+ {ta+duty*per+a_rson-0.1n} 0 {ta+duty*per+a_rson+0.1n} {vdd}
+ {ta+per+a_rsoff-0.1n} {vdd} {ta+per+a_rsoff+0.1n} 0 {ta+2*per+a_start+0.1n} 0) r={ta+a_start+0.1n}
rach1 ach1_src a_charge1 50
rach2 ach2_src a_charge2 50
rash1 ash1_src a_share1 50
rash2 ash2_src a_share2 50
rars1 ars1_src a_reset1 50
rars2 ars2_src a_reset2 50

vrsh rsh_src 0 pulse(0 {vdd} {ta+r_shon-0.1n} 200p 200p {duty*per+r_shoff-r_shon-200p} {per})
vrrs rrs_src 0 pwl(0 {vdd} {ta+r_rsoff-0.1n} {vdd} {ta+r_rsoff+0.1n} 0
+ {ta+duty*per+r_rson-0.1n} 0 {ta+duty*per+r_rson+0.1n} {vdd}
+ {ta+per+r_rsoff-0.1n} {vdd} {ta+per+r_rsoff+0.1n} 0) r={ta+r_rsoff+0.1n}
rrsh rsh_src r_share 50
rrrs rrs_src r_reset 50

* sequencer B on its own clock
* One phase line: a pulse in every sequencer cycle, lead + frac periods after
* the cycle's first edge and width_frac periods + width long. Two sources in
* series give the two frequencies, the first ending after its count. skip
* leaves out the first cycle at 2 MHz (no share before a capacitor has charged
* a full period), and held keeps a reset line high until the first edge.
.subckt b_phase out off=0 on=0 lead=0 frac=0 width=0 width_frac=0.5 skip=0 held=0
v1 out s1 pulse({off} {on} {tb+skip*2*per_b1+frac*per_b1+lead-0.1n} 200p 200p
+ {width_frac*per_b1+width-200p} {2*per_b1} {n1-skip})
v2 s1 s2 pulse(0 {on-off} {t2+frac*per_b2+lead-0.1n} 200p 200p {width_frac*per_b2+width-200p} {2*per_b2})
v0 s2 0 pwl(0 {held*(on-off)} {tb+b_start-0.1n} {held*(on-off)} {tb+b_start+0.1n} 0)
.ends b_phase

xbch1 bch1_src b_phase on={vdd} lead={b_chg} width_frac=1
xbch2 bch2_src b_phase off={vdd} on=0 lead={b_chgn} width_frac=1
xbsh1 bsh1_src b_phase on={vdd} frac=1 lead={b_shon} width={b_shoff-b_shon}
xbsh2 bsh2_src b_phase on={vdd} lead={b_shon} width={b_shoff-b_shon} skip=1
xbrs1 brs1_src b_phase on={vdd} frac=1.5 lead={b_rson} width={b_rsoff-b_rson} held=1
xbrs2 brs2_src b_phase on={vdd} frac=0.5 lead={b_rson} width={b_rsoff-b_rson} held=1
rbch1 bch1_src b_charge1 50
rbch2 bch2_src b_charge2 50
rbsh1 bsh1_src b_share1 50
rbsh2 bsh2_src b_share2 50
rbrs1 brs1_src b_reset1 50
rbrs2 brs2_src b_reset2 50

* FVC pair with its reference, loaded by the buffers and the error amplifier as in the loop
* The VCO is left out, so VCTRL is held mid-range and the VCO's bias ends in its input device.
xref vdd 0 vx vref1 vref2 ib_fvc ib_bufa ib_bufb ib_amp ib_vco fll_ref
xfref vdd 0 vx ib_fvc rst_n r_share r_reset mirror ib_ea fvc_reference
xfvc vdd 0 mirror rst_n a_charge1 a_charge2 a_share1 a_share2 a_reset1 a_reset2
+ b_charge1 b_charge2 b_share1 b_share2 b_reset1 b_reset2 va vb fvc_pair
xbufa vdd 0 va vm1 ib_bufa buffer
xbufb vdd 0 vb vm2 ib_bufb buffer
vm_ea ib_ea ib_ea_amp 0
xamp vdd 0 vm2 vm1 rst_n ib_ea_amp ib_amp vctrl error_amp
vctrl vctrl 0 {vdd/2}
xvco_load ib_vco ib_vco 0 0 sg13_lv_nmos w=4u l=2u

* wire loads as in the loop
cw_vx vx 0 20f
cw_va va 0 10f
cw_vb vb 0 10f
cw_vm1 vm1 0 10f
cw_vm2 vm2 0 10f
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

.control
set num_threads=1
set numdgt=10
save va vb vm_ea#branch
tran $&tstep $&tstop

* every hold of A, from before its first share
let k = 0
while k <= a_last
  let from = ta + (k + duty)*per + gap
  let to = ta + (k + 1)*per - gap
  meas tran va_hold_$&k avg v(va) from=$&from to=$&to
  print va_hold_$&k
  let k = k + 1
end

* B before and after its first share, and settled at 2 MHz
let from = tb + 0.5*per + gap
let to = tb + per - gap
meas tran vb_start avg v(vb) from=$&from to=$&to
let from = tb + 1.5*per + gap
let to = tb + 2*per - gap
meas tran vb_first avg v(vb) from=$&from to=$&to
let from = tb + (settled + 0.5)*per + gap
let to = tb + (settled + 1)*per - gap
meas tran vb_odd avg v(vb) from=$&from to=$&to
let from = tb + (settled + 1.5)*per + gap
let to = tb + (settled + 2)*per - gap
meas tran vb_even avg v(vb) from=$&from to=$&to

* drift of A's settled holds, early third against late third
let from = ta + (settled + duty)*per + gap
let to = ta + (settled + 1)*per - gap
let third = (to - from)/3
let early_end = from + third
let late_start = to - third
meas tran va_odd_early avg v(va) from=$&from to=$&early_end
meas tran va_odd_late avg v(va) from=$&late_start to=$&to
let droop_odd = (va_odd_late - va_odd_early)/(2*third)
let from = ta + (settled + 1 + duty)*per + gap
let to = ta + (settled + 2)*per - gap
let early_end = from + third
let late_start = to - third
meas tran va_even_early avg v(va) from=$&from to=$&early_end
meas tran va_even_late avg v(va) from=$&late_start to=$&to
let droop_even = (va_even_late - va_even_early)/(2*third)

let from = ta + settled*per
let to = ta + (settled + 2)*per
meas tran ib_ea avg i(vm_ea) from=$&from to=$&to

let f_ref = 1/per
print duty
print settled
print ta
print per
print f_ref ib_ea
print vb_start vb_first vb_odd vb_even droop_odd droop_even

* B at 2 MHz + step
* The hold after the share at the step's first edge still carries a period at
* 2 MHz (pre). The last two are read beside A's holds a_step and a_step + 1.
if gain > 0
  let from = t2 + 0.5*per_b2 + gap
  let to = t2 + per_b2 - gap
  meas tran vb_step_pre avg v(vb) from=$&from to=$&to
  let from = t2 + 1.5*per_b2 + gap
  let to = t2 + 2*per_b2 - gap
  meas tran vb_step_first avg v(vb) from=$&from to=$&to
  let from = t2 + 5.5*per_b2 + gap
  let to = t2 + 6*per_b2 - gap
  meas tran vb_step_odd avg v(vb) from=$&from to=$&to
  let from = t2 + 6.5*per_b2 + gap
  let to = t2 + 7*per_b2 - gap
  meas tran vb_step_even avg v(vb) from=$&from to=$&to
  let fb_step = 1/per_b2
  print a_step
  print fb_step
  print vb_step_pre vb_step_first vb_step_odd vb_step_even
end
.endc

.end
