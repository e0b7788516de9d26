* vco_temp: free-running VCO frequency from -40 to 125 C at the control voltage for 16 MHz at 27 C

.param vdd=1.2

vdd vdd 0 {vdd}
xref vdd 0 vx vref1 vref2 ib_fvc ib_bufa ib_bufb ib_amp ib_vco fll_ref
xl1 ib_fvc ib_fvc 0 0 sg13_lv_nmos w=2u l=2u
xl2 ib_bufa ib_bufa 0 0 sg13_lv_nmos w=2u l=2u
xl3 ib_bufb ib_bufb 0 0 sg13_lv_nmos w=2u l=2u
xl4 ib_amp ib_amp 0 0 sg13_lv_nmos w=2u l=2u

* VCTRL from a source through 10k, CLK loaded like the divider input
vctrl vctrl_src 0 dc 0.55
rctrl vctrl_src vctrl 10k
* RST_N released at 20 ns through 50 ohm, with a 200 ps edge
vrst rst_src 0 pwl(0 0 20n 0 20.2n {vdd})
rrst rst_src rst_n 50
xvco vdd 0 vctrl vx vref1 vref2 ib_vco rst_n clk vco
cclk clk 0 10f

.option method=gear reltol=1e-4
* The VCO's switching nodes hold a few fC, below the default chgtol of 10 fC, so
* the step control would stride across an edge into the latch flip, where the
* transistor model returns NaN (doc/design_notes.rst); as in the lock deck.
.option chgtol=1e-15

.control
set num_threads=1
set half = 0.6

* secant search for 16 MHz at 27 C, six steps from 0.50 V and 0.60 V
option temp=27
set v_a = 0.50
alter vctrl dc = $v_a
tran 0.2n 1.2u 0 0.2n
meas tran vsup AVG v(vdd) from=0 to=1.2u
let h = vsup/2
set half = $&h
meas tran tp TRIG v(clk) VAL=$half RISE=3 TARG v(clk) VAL=$half RISE=13
let f = 10/tp/1e6
set f_a = $&f
echo "step vctrl = $v_a f_mhz = $f_a"

set v_b = 0.60
alter vctrl dc = $v_b
tran 0.2n 1.2u 0 0.2n
meas tran tp TRIG v(clk) VAL=$half RISE=3 TARG v(clk) VAL=$half RISE=13
let f = 10/tp/1e6
set f_b = $&f
echo "step vctrl = $v_b f_mhz = $f_b"

repeat 4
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
  echo "step vctrl = $v_b f_mhz = $f_b"
end
meas tran r1 AVG v(vref1) from=0.4u to=1.2u
meas tran xlow MIN v(xvco.x) from=0.4u to=1.2u
let u = 1e3*(r1 - xlow)
echo "at 27 C: $f_b MHz, undershoot $&u mV"

* the other temperatures at the same control voltage
foreach t -40 -20 0 50 75 100 125
  option temp=$t
  tran 0.2n 1.2u 0 0.2n
  meas tran tp TRIG v(clk) VAL=$half RISE=3 TARG v(clk) VAL=$half RISE=13
  let f = 10/tp/1e6
  meas tran r1 AVG v(vref1) from=0.4u to=1.2u
  meas tran xlow MIN v(xvco.x) from=0.4u to=1.2u
  let u = 1e3*(r1 - xlow)
  echo "at $t C: $&f MHz, undershoot $&u mV"
end

* floor at VCTRL = VSS
alter vctrl dc = 0
option temp=-40
tran 0.2n 2.4u 0 0.2n
meas tran tp TRIG v(clk) VAL=$half RISE=3 TARG v(clk) VAL=$half RISE=13
let f = 10/tp/1e6
set floor_m40 = $&f
option temp=27
tran 0.2n 2.4u 0 0.2n
meas tran tp TRIG v(clk) VAL=$half RISE=3 TARG v(clk) VAL=$half RISE=13
let f = 10/tp/1e6
set floor_27 = $&f
option temp=125
tran 0.2n 2.4u 0 0.2n
meas tran tp TRIG v(clk) VAL=$half RISE=3 TARG v(clk) VAL=$half RISE=13
let f = 10/tp/1e6
set floor_125 = $&f

echo "vctrl_16mhz = $v_b"
echo "floor_mhz_m40 = $floor_m40"
echo "floor_mhz_27 = $floor_27"
echo "floor_mhz_125 = $floor_125"
.endc

.end
