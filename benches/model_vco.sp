* model_vco: VCO frequency against VCTRL, one staircase at the corner's temperature

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/fll_ref.sp
.include ../circuits/vco.sp

.param vdd=1.2
.param vstep={(vdd-0.15)/9}

vdd vdd 0 {vdd}
xref vdd 0 vx vref1 vref2 ib_fvc ib_bufa ib_bufb ib_amp ib_vco fll_ref
xl1 ib_fvc ib_fvc 0 0 sg13_lv_nmos w=2u l=2u
xl2 ib_bufa ib_bufa 0 0 sg13_lv_nmos w=2u l=2u
xl3 ib_bufb ib_bufb 0 0 sg13_lv_nmos w=2u l=2u
xl4 ib_amp ib_amp 0 0 sg13_lv_nmos w=2u l=2u

* VCTRL staircase, ten levels from 0 to VDD - 0.15 V through 10k
* Each step dwells 100 ns to settle and one and a half of its longest period at
* slow_cold, so that a whole period falls inside. fll/vco_runs.py finds the steps
* from v(vctrl_src).
vctrl vctrl_src 0 pwl(0 0 500n 0 501n {vstep}
+ 810n {vstep} 811n {2*vstep} 1120n {2*vstep} 1121n {3*vstep}
+ 1430n {3*vstep} 1431n {4*vstep} 1690n {4*vstep} 1691n {5*vstep}
+ 1930n {5*vstep} 1931n {6*vstep} 2150n {6*vstep} 2151n {7*vstep}
+ 2360n {7*vstep} 2361n {8*vstep} 2560n {8*vstep} 2561n {9*vstep} 2760n {9*vstep})
rctrl vctrl_src vctrl 10k

* RST_N released at 20 ns through 50 ohm, CLK loaded like the divider input
vrst rst_src 0 pwl(0 0 20n 0 20.2n {vdd})
rrst rst_src rst_n 50
xvco vdd 0 vctrl vx vref1 vref2 ib_vco rst_n clk vco
cclk clk 0 10f

* chgtol as in vco_temp.sp, against the NaN across the latch flip. The 0.5 ns
* step limit is the lock deck's, so the model sees the VCO as the loop run does.
.option method=gear reltol=1e-4
.option chgtol=1e-15

.control
set num_threads=1
save clk vctrl_src
tran 0.5n 2760n 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata model_vco.csv v(vctrl_src) v(clk)
.endc

.end
