* fll_ref: self-biased bias reference, VX and the VCO thresholds

.subckt fll_ref VDD VSS VX VREF1 VREF2 IB_FVC IB_BUFA IB_BUFB IB_AMP IB_VCO

* PTAT core, I0 = n*UT*ln(8)/R_S, about 1.5 uA
xmn1 vn vn VSS VSS sg13_lv_nmos w=8u l=2u              $ W/L 4, weak inversion at 1.5 uA
xmn2 vp vn s2 VSS sg13_lv_nmos w=64u l=2u ng=8         $ 8x xmn1; L=2u keeps the gate load on vn small
xrs s2 VSS VSS rppd w=1u l=190u                         $ 49k sets I0
xmp1 vp vp VDD VDD sg13_lv_pmos w=4u l=4u               $ long L for mirror accuracy over supply
xmp2 vn vp VDD VDD sg13_lv_pmos w=4u l=4u
cw1 vp VSS 5f  $ est. wire
cw2 vn VSS 5f  $ est. wire

* start-up
* xmsu1 keeps su high until the core conducts, so the zero-current state is no
* solution of the DC operating point either.
xmsu1 su VSS VDD VDD sg13_lv_pmos w=0.5u l=20u          $ about 0.4 uA pull-up, acts during the supply ramp
xmsu2 su vn VSS VSS sg13_lv_nmos w=16u l=2u ng=2       $ 2x xmn1: sinks 2*I0, holds su low against xmsu1 at ss, 1.32 V, -40 C
xmsu3 vp su VSS VSS sg13_lv_nmos w=0.5u l=4u            $ long L keeps its leakage negligible when off

* VX: NMOS Vgs multiplier (x2.3) plus PTAT drop, zero TC near 0.6 V
xmp3 VX vp VDD VDD sg13_lv_pmos w=8u l=4u ng=2          $ 2*I0 so the divider stays near 100k
xra VX a VSS rppd w=0.5u l=163u                          $ PTAT drop, sets the TC of VX
xr1 a g VSS rppd w=0.5u l=210u                           $ xr1/xr2 sets the multiplier ratio, hence VX
xr2 g VSS VSS rppd w=0.5u l=160u
xmx a g VSS VSS sg13_lv_nmos w=40u l=4u ng=4            $ deep weak inversion, small Vgs keeps xr2 short
xcx VX VSS cap_cmim w=26u l=26u                          $ 1 pF against kickback from the FVC and VCO inputs
cw3 a VSS 3f  $ est. wire

* flat current VX/R_Q
xmqt qt vn VSS VSS sg13_lv_nmos w=8u l=2u              $ 1.5 uA tail
xmq1 q1 nq qt VSS sg13_lv_nmos w=4u l=1u
xmq2 qg VX qt VSS sg13_lv_nmos w=4u l=1u
xmq3 q1 q1 VDD VDD sg13_lv_pmos w=2u l=2u
xmq4 qg q1 VDD VDD sg13_lv_pmos w=2u l=2u
xmqp nq qg VDD VDD sg13_lv_pmos w=4u l=4u               $ 2 uA, same as xmqr
xrq nq VSS VSS rppd w=0.5u l=575u                        $ 300k, I_Q = VX/R_Q = 2 uA
xcq qg qz cap_cmim w=18u l=18u                           $ Miller compensation of the VX/R_Q loop, 0.5 pF
xrz qz nq VSS rppd w=0.5u l=285u                         $ 150k, above 1/gm of xmqp at every corner, so the Miller zero is in the left half plane
cw4 nq VSS 3f  $ est. wire
cw5 qg VSS 3f  $ est. wire

* VREF1 and VREF2
* VREF2 - VREF1 = I_Q*R_R tracks VX*R_R/R_Q. xmtl takes a small PTAT share out
* of it so that dV falls with temperature and cancels the VCO's remaining drift.
xmqr VREF2 qg VDD VDD sg13_lv_pmos w=4u l=4u            $ copy of I_Q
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
