* Lock run: grounded control node, RST_N released at 100 ns, REF +2% at 11 us

.include ../circuits/fll.sp

.param vdd=1.2
.param duty=0.5
.option method=gear reltol=1e-4

* Supply
vdd vdd 0 {vdd}

* REF: 2 MHz with rising edges from 0.5 us, then 2.04 MHz from 11 us, through 50 ohm
vref_early ref_mid 0 pulse(0 {vdd} 0.5u 200p 200p {duty*500n-200p} 500n 21)
vref_late ref_src ref_mid pulse(0 {vdd} 11u 200p 200p {duty*490.196n-200p} 490.196n)
rref ref_src ref 50

* RST_N released at 100 ns, through 50 ohm
vrst rst_src 0 pwl(0 0 100n 0 100.2n {vdd})
rrst rst_src rst_n 50

xdut vdd 0 ref rst_n clk fll
cclk clk 0 50f

.save v(vdd) v(clk) v(ref) v(xdut.vctrl) v(xdut.vx) v(xdut.va) v(xdut.vb) i(vdd)
.save @n.xdut.xamp.xmde.nsg13_lv_nmos[ids]
* The phase lines, checked against the logic's function
.save v(rst_n) v(xdut.clk_vco)
.save v(xdut.a_charge1) v(xdut.a_charge2) v(xdut.a_share1) v(xdut.a_share2) v(xdut.a_reset1) v(xdut.a_reset2) v(xdut.b_charge1) v(xdut.b_charge2) v(xdut.b_share1) v(xdut.b_share2) v(xdut.b_reset1) v(xdut.b_reset2) v(xdut.r_share) v(xdut.r_reset)

* The switching nodes of the VCO and the logic hold a few fC, below the default
* chgtol of 10 fC, so the step control does not see them and strides across
* an edge. A Newton iteration across the VCO's latch flip then gives NaN in the
* transistor model, and no smaller step recovers. chgtol = 1 fC resolves the
* edges, and the 0.5 ns step limit catches the slow comparator output ahead of
* the flip, which chgtol with 2 ns steps did not at slow_cold.
.option chgtol=1e-15

.control
set num_threads=1
* XSPICE lowers trtol to 1 once the logic's core runs as events. xtrtol keeps
* the default of 7, so both views of the logic share one step control.
set xtrtol=7
tran 0.5n 16u 0 0.5n
meas tran idd_avg avg i(vdd) from=10u to=11u
meas tran vdd_avg avg v(vdd) from=10u to=11u
meas tran vctrl_locked avg v(xdut.vctrl) from=10u to=11u
meas tran va_locked avg v(xdut.va) from=10u to=11u
meas tran vb_locked avg v(xdut.vb) from=10u to=11u
meas tran vx_start find v(xdut.vx) at=0
meas tran idd_start find i(vdd) at=0
meas tran t_vctrl_rise when v(xdut.vctrl)=0.1 rise=1

* clocked IB_EA, through the amplifier's input diode
meas tran ib_ea_avg avg @n.xdut.xamp.xmde.nsg13_lv_nmos[ids] from=10u to=11u

let idd_loop_ua = -idd_avg*1e6
let istart_ua = -idd_start*1e6
let t_vctrl_rise_us = t_vctrl_rise*1e6
let ib_ea_ua = ib_ea_avg*1e6
let headroom = vdd_avg - vctrl_locked
let points = length(time)
echo "idd_loop_ua = $&idd_loop_ua"
echo "supply_start_ua = $&istart_ua"
echo "vx_start_v = $&vx_start"
echo "vctrl_locked_v = $&vctrl_locked"
echo "va_locked_v = $&va_locked"
echo "vb_locked_v = $&vb_locked"
echo "t_vctrl_rise_us = $&t_vctrl_rise_us"
echo "ib_ea_ua = $&ib_ea_ua"
echo "vctrl_headroom_v = $&headroom"
echo "time_points = $&points"
rusage tranpoints accept rejected traniter trantime
wrdata lock.csv v(clk) v(ref)
wrdata lock_phases.csv v(ref) v(rst_n) v(xdut.clk_vco) v(xdut.a_charge1) v(xdut.a_charge2) v(xdut.a_share1) v(xdut.a_share2) v(xdut.a_reset1) v(xdut.a_reset2) v(xdut.b_charge1) v(xdut.b_charge2) v(xdut.b_share1) v(xdut.b_share2) v(xdut.b_reset1) v(xdut.b_reset2) v(xdut.r_share) v(xdut.r_reset)
.endc

.end
