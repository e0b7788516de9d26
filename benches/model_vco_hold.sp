* model_vco_hold: free-running VCO at one control voltage, at -40, 27 and 125 C

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/fll_ref.sp
.include ../circuits/vco.sp

.param vdd=1.2
* fll/vco_runs.py sets this to the 16 MHz point of the staircase
.param vctrl_hold=0.5

vdd vdd 0 {vdd}
xref vdd 0 vx vref1 vref2 ib_fvc ib_bufa ib_bufb ib_amp ib_vco fll_ref
xl1 ib_fvc ib_fvc 0 0 sg13_lv_nmos w=2u l=2u
xl2 ib_bufa ib_bufa 0 0 sg13_lv_nmos w=2u l=2u
xl3 ib_bufb ib_bufb 0 0 sg13_lv_nmos w=2u l=2u
xl4 ib_amp ib_amp 0 0 sg13_lv_nmos w=2u l=2u

vctrl vctrl_src 0 dc {vctrl_hold}
rctrl vctrl_src vctrl 10k
vrst rst_src 0 pwl(0 0 20n 0 20.2n {vdd})
rrst rst_src rst_n 50
xvco vdd 0 vctrl vx vref1 vref2 ib_vco rst_n clk vco
cclk clk 0 10f

.option method=gear reltol=1e-4
.option chgtol=1e-15

.control
set num_threads=1
save clk
set wr_singlescale
set wr_vecnames
option temp=-40
tran 0.5n 550n 0 0.5n
wrdata model_vco_hold_-40.csv v(clk)
option temp=27
tran 0.5n 550n 0 0.5n
wrdata model_vco_hold_27.csv v(clk)
option temp=125
tran 0.5n 550n 0 0.5n
wrdata model_vco_hold_125.csv v(clk)
.endc

.end
