* loop_gain_vco: VCTRL for 16 MHz and K_VCO there, free-running VCO at one corner

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/fll_ref.sp
.include ../circuits/vco.sp

.param vdd=1.2
.option method=gear reltol=1e-4
* chgtol as in vco_temp.sp, against the NaN across the latch flip
.option chgtol=1e-15

vdd vdd 0 {vdd}
xref vdd 0 vx vref1 vref2 ib_fvc ib_bufa ib_bufb ib_amp ib_vco fll_ref
xl1 ib_fvc ib_fvc 0 0 sg13_lv_nmos w=2u l=2u
xl2 ib_bufa ib_bufa 0 0 sg13_lv_nmos w=2u l=2u
xl3 ib_bufb ib_bufb 0 0 sg13_lv_nmos w=2u l=2u
xl4 ib_amp ib_amp 0 0 sg13_lv_nmos w=2u l=2u

* VCTRL from a source through 10k, CLK loaded like the divider input
vctrl vctrl_src 0 dc 0.50
rctrl vctrl_src vctrl 10k
vrst rst_src 0 pwl(0 0 20n 0 20.2n {vdd})
rrst rst_src rst_n 50
xvco vdd 0 vctrl vx vref1 vref2 ib_vco rst_n clk vco
cclk clk 0 10f

.control
set num_threads=1
save clk vdd

* secant search for 16 MHz from 0.50 V and 0.60 V
set v_a = 0.50
tran 0.2n 1.2u 0 0.2n
meas tran vsup avg v(vdd) from=0 to=1.2u
let h = vsup/2
set half = $&h
meas tran tp TRIG v(clk) VAL=$half RISE=3 TARG v(clk) VAL=$half RISE=13
let f = 10/tp/1e6
set f_a = $&f
set v_b = 0.60
alter vctrl dc = $v_b
tran 0.2n 1.2u 0 0.2n
meas tran tp TRIG v(clk) VAL=$half RISE=3 TARG v(clk) VAL=$half RISE=13
let f = 10/tp/1e6
set f_b = $&f
repeat 2
  * A search that has already landed on 16 MHz keeps its control voltage
  let vn = $v_b
  let slope = $f_b - $f_a
  if abs(slope) > 1e-6
    let vn = $v_b + (16 - $f_b)*($v_b - $v_a)/slope
  end
  if vn < 0.05
    let vn = 0.05
  end
  if vn > 1.1
    let vn = 1.1
  end
  set v_a = $v_b
  set f_a = $f_b
  set v_b = $&vn
  alter vctrl dc = $v_b
  tran 0.2n 1.2u 0 0.2n
  meas tran tp TRIG v(clk) VAL=$half RISE=3 TARG v(clk) VAL=$half RISE=13
  let f = 10/tp/1e6
  set f_b = $&f
end

* slope from 20 mV either side, and the 16 MHz point from the chord
let v_lo = $v_b - 0.02
set v_lo = $&v_lo
alter vctrl dc = $v_lo
tran 0.2n 1.2u 0 0.2n
meas tran tp TRIG v(clk) VAL=$half RISE=3 TARG v(clk) VAL=$half RISE=13
let f_lo = 10/tp/1e6
set f_lo = $&f_lo
let v_hi = $v_b + 0.02
set v_hi = $&v_hi
alter vctrl dc = $v_hi
tran 0.2n 1.2u 0 0.2n
meas tran tp TRIG v(clk) VAL=$half RISE=3 TARG v(clk) VAL=$half RISE=13
let f_hi = 10/tp/1e6
set f_hi = $&f_hi
let kvco = ($f_hi - $f_lo)/($v_hi - $v_lo)
let v16 = $v_lo + (16 - $f_lo)/kvco

echo "vctrl_search_v = $v_b"
echo "f_search_mhz = $f_b"
echo "f_lo_mhz = $f_lo"
echo "f_hi_mhz = $f_hi"
echo "vctrl_16mhz = $&v16"
echo "kvco_mhz_v = $&kvco"
.endc

.end
