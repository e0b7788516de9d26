* Phases: fll_logic alone as transistors at the loop's clock rates, each phase line loaded as in the loop

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../circuits/fvc_reference.sp
.include ../circuits/fvc_pair.sp
.include ../build/logic/fll_logic_metered.sp

.param vdd=1.2
.option method=gear reltol=1e-4

* Supplies: the pin cells, the core, and the loads on a source of their own,
* so that the first two carry the logic's current alone. Everything rises from
* zero in 10 ns with RST_N low: at slow_cold the operating point at full
* supply fails with the loads in place (the logic alone converges), and from
* zero the transient resets every flip-flop.
vdd vdd 0 pwl(0 0 10n {vdd})
vcore vdd_core 0 pwl(0 0 10n {vdd})
vload vdd_load 0 pwl(0 0 10n {vdd})

* REF at 2 MHz with rising edges from 0.2 us and the VCO clock at 16 MHz from
* 0.15 us, after RST_N is released at 100 ns
vref ref_src 0 pulse(0 {vdd} 0.2u 200p 200p {250n-200p} 500n)
rref ref_src ref 50
vclk clk_src 0 pulse(0 {vdd} 0.15u 200p 200p {31.25n-200p} 62.5n)
rclk clk_src clk_vco 50
vrst rst_src 0 pwl(0 0 100n 0 100.2n {vdd})
rrst rst_src rst_n 50

xlogic clk ref clk_vco rst_n a_charge1 a_charge2 a_share1 a_share2 a_reset1 a_reset2
+ b_charge1 b_charge2 b_share1 b_share2 b_reset1 b_reset2 r_share r_reset vdd 0 vdd_core fll_logic_metered
cclk clk 0 50f

* Loads as in the loop (circuits/fll.sp): the pair on every A and B line, the
* SC reference on R_SHARE and R_RESET and on the pair's mirror bus. VX and the
* reference's bias come from sources at their loop values, and IB_EA ends in
* the amplifier's tail diode.
xfref vdd_load 0 vx ib_fvc rst_n r_share r_reset mirror ib_ea fvc_reference
xfvc vdd_load 0 mirror rst_n a_charge1 a_charge2 a_share1 a_share2 a_reset1 a_reset2
+ b_charge1 b_charge2 b_share1 b_share2 b_reset1 b_reset2 va vb fvc_pair
vx vx 0 pwl(0 0 10n 0.6)
iib vdd_load ib_fvc pwl(0 0 10n 5u)
xl_ea ib_ea ib_ea 0 0 sg13_lv_nmos w=16u l=4u ng=4

* Estimated wire loads of circuits/fll.sp on the lines that the logic drives or reads
cw_ref ref 0 30f
cw_rstn rst_n 0 50f
cw_clkvco clk_vco 0 10f
cw_rshare r_share 0 10f
cw_rreset r_reset 0 10f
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

.save v(vdd) v(ref) i(vdd) i(vcore)
.save v(a_charge1) v(a_charge2) v(a_share1) v(a_share2) v(a_reset1) v(a_reset2)
.save v(b_charge1) v(b_charge2) v(b_share1) v(b_share2) v(b_reset1) v(b_reset2)
.save v(r_share) v(r_reset)

.control
set num_threads=1
* A shares from 0.7 us and B from 0.84 us, and each capacitor shares twice or
* is reset after its share by 2 us. Steps up to 10 ns between the clock edges,
* where nothing moves; the edges fall within 0.3 ps of a run with 1 ns steps (tt).
tran 1n 2u 0 10n

* Mean supply current over two REF periods (16 VCO periods, one B period)
meas tran i_pins avg i(vdd) from=1u to=2u
meas tran i_core avg i(vcore) from=1u to=2u
let idd_logic = -(i_pins + i_core)*1e6
let idd_core = -i_core*1e6
echo "idd_logic_ua = $&idd_logic"
echo "idd_core_ua = $&idd_core"

* One time column and a header, read by name in fll/phases.py
set wr_singlescale
set wr_vecnames
wrdata phases.csv v(vdd) v(ref) v(a_charge1) v(a_charge2) v(a_share1) v(a_share2) v(a_reset1) v(a_reset2)
+ v(b_charge1) v(b_charge2) v(b_share1) v(b_share2) v(b_reset1) v(b_reset2) v(r_share) v(r_reset)
.endc

.end
