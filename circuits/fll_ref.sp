* fll_ref: self-biased bias reference, VX and the VCO thresholds

.subckt fll_ref VDD VSS VX VREF1 VREF2 IB_FVC IB_BUFA IB_BUFB IB_AMP IB_VCO

* PTAT core, I0 = n*UT*ln(8)/R_S, about 1.6 uA
* Both mirrors are cascoded. Without them, DIBL of xmn2 in weak inversion
* moved I0 by 7% between 1.08 and 1.32 V.
xmn1 vn vn VSS VSS sg13_lv_nmos w=8u l=2u              $ W/L 4, weak inversion at 1.6 uA
xmn2 e2 vn s2 VSS sg13_lv_nmos w=64u l=2u ng=8         $ 8x xmn1; L=2u keeps the gate load on vn small
xmnc vp vcn e2 VSS sg13_lv_nmos w=16u l=1u ng=2        $ holds xmn2's drain near 0.15 to 0.3 V
xrs s2 VSS VSS rppd w=1u l=160u                         $ 42k sets I0
xmp1 d1 vp VDD VDD sg13_lv_pmos w=4u l=4u
xmc1 vp vc d1 VDD sg13_lv_pmos w=4u l=1u               $ wide-swing cascode, vp stays a plain diode voltage
xmp2 d2 vp VDD VDD sg13_lv_pmos w=4u l=4u
xmc2 vn vc d2 VDD sg13_lv_pmos w=4u l=1u
cw1 vp VSS 5f  $ est. wire
cw2 vn VSS 5f  $ est. wire

* cascode bias
xmcn vc vn VSS VSS sg13_lv_nmos w=8u l=2u
xmcb vc vc VDD VDD sg13_lv_pmos w=1u l=4u              $ W/L 1/16 of xmc1, leaves xmp1 0.2 to 0.4 V
xmcp vcn vp VDD VDD sg13_lv_pmos w=4u l=4u
xmcd vcn vcn VSS VSS sg13_lv_nmos w=1u l=4u            $ about 0.4 V, with room for xmnc at 1.08 V and -40 C

* start-up
* xmsu1 keeps su high until the core conducts, so the zero-current state is no
* solution of the DC operating point either. xmsu2 sinks three times what xmsu1 can
* give at ss, -40 C and 1.32 V, where a weaker sink let su rise and xmsu3
* feed the core. The cascode bias comes from vn, so a kick on vp alone left
* the core stuck with its cascodes off after a slow_cold supply ramp.
xmsu1 su VSS VDD VDD sg13_lv_pmos w=0.5u l=20u          $ 0.3 to 1.2 uA pull-up
xmsu2 su vn VSS VSS sg13_lv_nmos w=32u l=2u ng=4         $ 4x xmn1
xmsu3 vp su VSS VSS sg13_lv_nmos w=0.5u l=4u            $ long L keeps its leakage negligible when off
xmsu4 VDD su vn VSS sg13_lv_nmos w=0.5u l=1u            $ feeds vn too, else the cascodes stay off with vc near VDD

* VX = a share of V_BE plus a PTAT drop, 0.60 V
* A MOS Vgs in place of the PNP spread VX from 0.51 to 0.62 V over corners at
* flat temperature coefficient. V_BE of the substrate PNP moves by 2 mV.
xmp3 d3 vp VDD VDD sg13_lv_pmos w=12u l=4u ng=3         $ 3*I0 into the PNP and the divider
xmc3 e vc d3 VDD sg13_lv_pmos w=12u l=1u ng=3
xmp4 d4 vp VDD VDD sg13_lv_pmos w=4u l=4u               $ I0 into the divider tap
xmc4 VX vc d4 VDD sg13_lv_pmos w=4u l=1u
xq1 VSS VSS e pnpMPA
xq2 VSS VSS e pnpMPA
xq3 VSS VSS e pnpMPA
xq4 VSS VSS e pnpMPA
xr1 e VX VSS rppd w=0.5u l=410u                          $ 213k; xr1 and xr2 set the V_BE share
xr2 VX VSS VSS rppd w=0.5u l=520u                        $ 270k; with xr1 it sets the PTAT share
xcx VX VSS cap_cmim w=26u l=26u                          $ 1 pF against kickback from the FVC and VCO inputs
cw3 e VSS 3f  $ est. wire

* flat current VX/R_Q
xmqt qt vn VSS VSS sg13_lv_nmos w=8u l=2u              $ I0 tail
xmq1 q1 nq qt VSS sg13_lv_nmos w=4u l=1u
xmq2 qg VX qt VSS sg13_lv_nmos w=4u l=1u
xmq3 q1 q1 VDD VDD sg13_lv_pmos w=2u l=2u
xmq4 qg q1 VDD VDD sg13_lv_pmos w=2u l=2u
xmqp nq qg VDD VDD sg13_lv_pmos w=16u l=2u              $ 2 uA, same as xmqr; wide for gm above 1/xrz
xrq nq VSS VSS rppd w=0.5u l=575u                        $ 300k, I_Q = VX/R_Q = 2 uA
xcq qg qz cap_cmim w=18u l=18u                           $ Miller compensation of the VX/R_Q loop, 0.5 pF
xrz qz nq VSS rppd w=0.5u l=100u                         $ 52k, above 1/gm of xmqp at every corner
cw4 nq VSS 3f  $ est. wire
cw5 qg VSS 3f  $ est. wire

* VREF1 and VREF2
* VREF2 - VREF1 = I_Q*R_R tracks VX*R_R/R_Q. xmtl takes a small PTAT share out
* of it so that dV falls with temperature and cancels the VCO's remaining drift.
xmqr VREF2 qg VDD VDD sg13_lv_pmos w=16u l=2u           $ copy of I_Q
xmtl VREF2 vn VSS VSS sg13_lv_nmos w=0.2u l=2u           $ about 40 nA PTAT, sets the slope of dV
xrr VREF2 VREF1 VSS rppd w=0.5u l=240u                   $ dV about 0.25 V
xrb VREF1 b VSS rppd w=0.5u l=90u                        $ lifts VREF1 to about 0.53 V
xmb b VSS VSS b sg13_lv_pmos w=16u l=4u                  $ bulk at source, no body effect
xc1 VREF1 VSS cap_cmim w=26u l=26u                       $ 1 pF against comparator kickback
xc2 VREF2 VSS cap_cmim w=26u l=26u                       $ 1 pF against comparator kickback
cw6 b VSS 3f  $ est. wire

* bias outputs, 5 uA each
xmo1 IB_FVC vp VDD VDD sg13_lv_pmos w=13.4u l=4u ng=2   $ 3.35x xmp1
xmo2 IB_BUFA vp VDD VDD sg13_lv_pmos w=13.4u l=4u ng=2
xmo3 IB_BUFB vp VDD VDD sg13_lv_pmos w=13.4u l=4u ng=2
xmo4 IB_AMP vp VDD VDD sg13_lv_pmos w=13.4u l=4u ng=2
xmo5 IB_VCO vp VDD VDD sg13_lv_pmos w=13.4u l=4u ng=2

.ends fll_ref
