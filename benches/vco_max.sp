* vco_max: free-running VCO frequency with VCTRL at VDD, the fastest clock the logic can see

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/fll_ref.sp
.include ../circuits/vco.sp

.param vdd=1.2

vdd vdd 0 {vdd}
xref vdd 0 vx vref1 vref2 ib_fvc ib_bufa ib_bufb ib_amp ib_vco fll_ref
xl1 ib_fvc ib_fvc 0 0 sg13_lv_nmos w=2u l=2u
xl2 ib_bufa ib_bufa 0 0 sg13_lv_nmos w=2u l=2u
xl3 ib_bufb ib_bufb 0 0 sg13_lv_nmos w=2u l=2u
xl4 ib_amp ib_amp 0 0 sg13_lv_nmos w=2u l=2u

* VCTRL held at VDD through 10k
vctrl vctrl_src 0 {vdd}
rctrl vctrl_src vctrl 10k

* RST_N released at 20 ns through 50 ohm, CLK loaded like the divider input
vrst rst_src 0 pwl(0 0 20n 0 20.2n {vdd})
rrst rst_src rst_n 50
xvco vdd 0 vctrl vx vref1 vref2 ib_vco rst_n clk vco
cclk clk 0 10f

.option method=gear reltol=1e-4
.option chgtol=1e-15

.control
set num_threads=1
save clk vdd
tran 0.5n 1.5u 0 0.5n

* 10 whole periods after 500 ns, once the start-up from reset has settled
meas tran vsup AVG v(vdd) from=0 to=1.5u
let half = vsup/2
set half = $&half
meas tran tp TRIG v(clk) VAL=$half TD=500n RISE=1 TARG v(clk) VAL=$half TD=500n RISE=11
let f_mhz = 10/tp/1e6
echo "f_mhz = $&f_mhz"
.endc

.end
