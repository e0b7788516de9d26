* Local loops: VX/R_Q in fll_ref, I_F = VX/R_F in the VCO, and the sampled reference OTA

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/fll_ref.sp
.include ../circuits/vco.sp
.include ../circuits/fvc_reference.sp
.include ../circuits/fvc_pair.sp

.param vdd=1.2
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}

* Bias reference with its loads
xref vdd 0 vx vref1 vref2 ib_fvc ib_bufa ib_bufb ib_amp ib_vco fll_ref
xl_bufa ib_bufa ib_bufa 0 0 sg13_lv_nmos w=10u l=2u ng=2  $ buffer bias diode
xl_bufb ib_bufb ib_bufb 0 0 sg13_lv_nmos w=10u l=2u ng=2
xl_amp ib_amp ib_amp 0 0 sg13_lv_nmos w=10u l=4u ng=5     $ error amplifier bias diode
cw_vx vx 0 20f
cw_vref1 vref1 0 10f
cw_vref2 vref2 0 10f

* VCO at a locked control voltage
* RST_N is held low, so the VCO's latch sits in its charging state, and the ramp
* node is held at mid-ramp, so the VCO does not run in the transient either.
vctrl vctrl_src 0 0.55
rctrl vctrl_src vctrl 10k
xvco vdd 0 vctrl vx vref1 vref2 ib_vco 0 clk vco
cclk clk 0 10f
vhold xvco.x 0 0.65

* SC reference, clocked as sequencer A clocks it, with the pair on its mirror bus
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
xl_ea ib_ea ib_ea 0 0 sg13_lv_nmos w=16u l=4u ng=4          $ error amplifier tail diode
cw_va va 0 10f
cw_vb vb 0 10f
cw_rstn rst_n 0 50f
cw_rsh r_share 0 10f
cw_rrs r_reset 0 10f

* current step into the reference node, 10% of what C_R draws
.param tstep={ta+10*per}
istep 0 xfref.ref pwl(0 0 {tstep} 0 {tstep+10n} 36n)

* Loop gain
* Each VX/R loop is a Miller two-stage amplifier whose feedback wire runs from
* the loop node (nq, nf) to the gate of the OTA input device (xmq1, xmo1). We
* take the return ratio of that device's gm acting on the loop node. A current
* injected drain to source beside the device adds to gm*v(node), so with
* r = gm*v(node)/i_inj the loop gain is T = -r/(1 + r). This is the loop cut at
* that gate with its load kept. The device's own source feedback stays in the
* network, and the output-side return ratio would not do, because the Miller
* capacitor turns the stage without its gm into a positive feedback loop.
iinj_ref xref.q1 xref.qt dc 0 ac 0
iinj_vco xvco.o1 xvco.ot dc 0 ac 0

.control
set num_threads=1

op
let vmid = (v(vref1) + v(vref2))/2
alter vhold dc = vmid
op
let gm_ref = @n.xref.xmq1.nsg13_lv_nmos[gm]
let gm_vco = @n.xvco.xmo1.nsg13_lv_nmos[gm]
set gm_ref = "$&gm_ref"
set gm_vco = "$&gm_vco"

* VX/R_Q loop of fll_ref
alter iinj_ref acmag = 1
ac dec 40 1k 1g
let r = $gm_ref*v(xref.nq)
let t = -r/(1 + r)
let tdb = db(t)
let tph = cph(t)*180/pi
meas ac ref_ugf when tdb=0 cross=1
meas ac ref_ph find tph when tdb=0 cross=1
let pm = 180 + ref_ph
let ugf = ref_ugf/1e6
set ref_pm = "$&pm"
set ref_ugf = "$&ugf"

* I_F loop of the VCO
alter iinj_ref acmag = 0
alter iinj_vco acmag = 1
ac dec 40 1k 1g
let r = $gm_vco*v(xvco.nf)
let t = -r/(1 + r)
let tdb = db(t)
let tph = cph(t)*180/pi
meas ac vco_ugf when tdb=0 cross=1
meas ac vco_ph find tph when tdb=0 cross=1
let pm = 180 + vco_ph
let ugf = vco_ugf/1e6
set vco_pm = "$&pm"
set vco_ugf = "$&ugf"

* Sampled reference loop
* Per REF period means of the OTA output, which drives the reference device,
* around a step at the start of period 10
save xfref.ota_out
tran 2n 10.3u
linearize xfref.ota_out
let y = vector(20)
let k = 0
while k < 20
  let first = 150 + 250*k
  let last = first + 249
  let y[k] = mean(v(xfref.ota_out)[first,last])
  let k = k + 1
end
let y_pre = (y[8] + y[9])/2
let y_end = (y[18] + y[19])/2
let dy = y_end - y_pre
let e = (y - y_end)/dy
let peak = vecmax(e[10,19])
let overshoot = 0
if peak > 0
  let overshoot = 100*peak
end
let drift = 100*(y[9] - y[8])/dy

* Alternation: three periods in a row on alternate sides of the final value,
* each more than 2% of the step away from it
let alternations = 0
let k = 11
while k < 19
  let s_0 = e[k-1]*e[k]
  let s_1 = e[k]*e[k+1]
  let low = abs(e[k-1])
  if abs(e[k]) < low
    let low = abs(e[k])
  end
  if abs(e[k+1]) < low
    let low = abs(e[k+1])
  end
  if s_0 < 0 & s_1 < 0 & low > 0.02
    let alternations = alternations + 1
  end
  let k = k + 1
end

echo "ref_pm_deg = $ref_pm"
echo "ref_ugf_mhz = $ref_ugf"
echo "vco_pm_deg = $vco_pm"
echo "vco_ugf_mhz = $vco_ugf"
let dy_mv = 1000*dy
echo "ref_ota_step_mv = $&dy_mv"
echo "ref_ota_overshoot_pct = $&overshoot"
echo "ref_ota_alternations = $&alternations"
echo "ref_ota_drift_pct = $&drift"
.endc

.end
