Buffer loop gain, loaded by the error amplifier input
* The feedback wire from OUT to the inverting input is inside the buffer cell, so the loop
* can't be broken here. We take the loop gain from the closed-loop response, T = H/(1-H),
* which holds for unity feedback driven from a low impedance. Against a copy of the cell
* with the loop broken by an inductor it reads the phase margin within 2 deg, and the gain
* at 1 kHz about 5 dB high, because the common-mode gain folds into 1-H.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/buffer.sp
.include ../circuits/error_amp.sp
.param vdd=1.2
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}

* bias feeds
ibuf  vdd buf_ib 5u
iea   vdd ea_ib 5u
ieatl vdd ea_ib_ea 3u

* input through 50 ohm, with the FVC hold capacitor at the pin
vsrc src 0 dc 0.6 ac 1
rsrc src in 50
chold in 0 300f

xbuf vdd 0 in out buf_ib buffer

* load: error amplifier input and wiring, VCTRL held at a locked level
cwire out 0 30f
vinp inp 0 0.6
vrst rst_n 0 {vdd}
vctl vctrl 0 0.6
xea vdd 0 inp out rst_n ea_ib_ea ea_ib vctrl error_amp

.control
set num_threads=1
op
let vout_op = v(out)
ac dec 50 1k 1g
let h = v(out)/v(in)
let t = h/(1-h)
let tdb = db(t)
let tph = cph(t)*180/pi
meas ac ugf_hz when tdb=0
meas ac ph_ugf find tph when tdb=0
meas ac gain_1k find tdb at=1k
let phase_margin_deg = 180 + ph_ugf
let ugf_mhz = ugf_hz/1e6
let dc_gain_db = gain_1k
echo "phase_margin_deg = $&phase_margin_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_gain_db = $&dc_gain_db"
echo "vout_dc = $&op1.vout_op"
.endc
.end
