* vco: relaxation VCO, C_OSC ramped between VREF1 and VREF2

.subckt vco VDD VSS VCTRL VX VREF1 VREF2 IB RST_N CLK

* bias
xmb IB IB VSS VSS sg13_lv_nmos w=4u l=2u                $ terminates IB (5 uA)

* floor current I_F = VX/R_F
xmt ot IB VSS VSS sg13_lv_nmos w=0.8u l=2u              $ 1 uA tail
xmo1 o1 nf ot VSS sg13_lv_nmos w=4u l=1u                $ L=1u: low offset, CM 0.6 V
xmo2 og VX ot VSS sg13_lv_nmos w=4u l=1u
xmo3 o1 o1 VDD VDD sg13_lv_pmos w=2u l=2u
xmo4 og o1 VDD VDD sg13_lv_pmos w=2u l=2u
xmf nf og VDD VDD sg13_lv_pmos w=4u l=4u                $ I_F; all og copies share this size
xrf nf VSS VSS rppd w=0.5u l=531u                        $ 275k, I_F = 2.2 uA at tt
xcc og nz cap_cmim w=18u l=18u                           $ Miller compensation, 0.5 pF
xrz nz nf VSS rppd w=0.5u l=285u                         $ 150k, above 1/gm of xmf at every corner, so the Miller zero is in the left half plane
cw1 og VSS 5f  $ est. wire
cw2 nf VSS 3f  $ est. wire

* V-to-I: degenerated pair, VCTRL against VX
* I_A is about I_F + (VCTRL - VX)/R_D, between 0 and 3*I_F, so every current
* here scales with VX/R and VCTRL draws no current. The larger sink on the VX
* side gives the extra range needed at the slow corner.
xmf2 nd og VDD VDD sg13_lv_pmos w=4u l=4u               $ copy of I_F
xmnd nd nd VSS VSS sg13_lv_nmos w=4u l=4u
xmsa sa nd VSS VSS sg13_lv_nmos w=4u l=4u               $ I_F sink
xmsb sb nd VSS VSS sg13_lv_nmos w=8u l=4u               $ 2*I_F sink
xmpa pa VCTRL sa VSS sg13_lv_nmos w=16u l=1u            $ low VGS keeps it saturated up to VCTRL = 0.75 V at ss, 1.08 V
xmpb VDD VX sb VSS sg13_lv_nmos w=16u l=1u
xrd sa sb VSS rppd w=0.5u l=221u                         $ 114k, K_VCO about 23 MHz/V
xmpd pa pa VDD VDD sg13_lv_pmos w=8u l=2u               $ low VSG leaves room for xmpa
cw3 pa VSS 3f  $ est. wire

* charge current I = 2*(I_F + I_A)
xmc1 x og VDD VDD sg13_lv_pmos w=8u l=4u ng=2
xmc2 x pa VDD VDD sg13_lv_pmos w=16u l=2u ng=2

* discharge 2*I steered between x and VDD, so the net discharge is k*I with k = 1
xmf3 ns og VDD VDD sg13_lv_pmos w=4u l=4u               $ I_F + I_A summed into xmns
xma3 ns pa VDD VDD sg13_lv_pmos w=8u l=2u
xmns ns ns VSS VSS sg13_lv_nmos w=4u l=4u
xmk sd ns VSS VSS sg13_lv_nmos w=16u l=4u ng=4          $ 4x xmns
xsw1 x qd sd VSS sg13_lv_nmos w=2u l=0.13u
xsw2 VDD qd_b sd VSS sg13_lv_nmos w=2u l=0.13u
xcosc x VSS cap_cmim w=25u l=25u                         $ C_OSC 0.94 pF, 16 MHz near VCTRL = 0.51 V at tt
cw4 x VSS 5f  $ est. wire
cw5 sd VSS 2f  $ est. wire

* threshold comparators
xcu x VREF2 u IB VDD VSS vco_comp
xcl VREF1 x l IB VDD VSS vco_comp

* state: static SR latch of two NAND gates
* The upper comparator sets it (discharge), the lower one resets it (charge).
* RST_N low forces sn and qb high, so q is low and C_OSC charges: the operating
* point has one solution, and the ramp starts when RST_N is released.
xiu u RST_N sn VDD VSS vco_nand2                         $ sn low: x above VREF2 and RST_N high
xil l rn VDD VSS vco_inv                                 $ rn low: x below VREF1
xlq sn qb q VDD VSS vco_nand2                            $ q = not(sn and qb)
xlqb rn q RST_N qb VDD VSS vco_nand3                     $ qb = not(rn and q and RST_N)
xis1 q qd_b VDD VSS vco_inv                              $ buffers keep the switch gates off the latch
xis2 qd_b qd VDD VSS vco_inv

* output buffer
xio1 qd cb VDD VSS vco_inv
xio2p CLK cb VDD VDD sg13_lv_pmos w=2u l=0.13u          $ drives about 10 fF of logic
xio2n CLK cb VSS VSS sg13_lv_nmos w=1u l=0.13u

.ends vco

.subckt vco_comp inp inn out ib VDD VSS
xmt t ib VSS VSS sg13_lv_nmos w=12.8u l=2u              $ 16 uA tail for a delay near 1 ns
xm1 o1 inp t VSS sg13_lv_nmos w=6u l=0.35u              $ L=0.35u: speed, and CM down to 0.45 V
xm2 o2 inn t VSS sg13_lv_nmos w=6u l=0.35u
xm3 o2 o2 VDD VDD sg13_lv_pmos w=1.5u l=0.35u
xm4 o1 o2 VDD VDD sg13_lv_pmos w=1.5u l=0.35u
* xrcl limits the swing of o1 to about 0.4 V, which sets the delay
xrcl o1 o2 VSS rppd w=0.5u l=48u                         $ 25k
xm5 out o1 VDD VDD sg13_lv_pmos w=0.75u l=0.35u         $ half of xm4 for 4 uA, no systematic offset
xm6 out ib VSS VSS sg13_lv_nmos w=3.2u l=2u             $ 4 uA
.ends vco_comp

.subckt vco_inv a y VDD VSS
xp y a VDD VDD sg13_lv_pmos w=1u l=0.13u
xn y a VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends vco_inv

.subckt vco_nand2 a b y VDD VSS
xpa y a VDD VDD sg13_lv_pmos w=1u l=0.13u
xpb y b VDD VDD sg13_lv_pmos w=1u l=0.13u
xna y a m VSS sg13_lv_nmos w=1u l=0.13u                 $ twice the inverter's NMOS, two in series
xnb m b VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends vco_nand2

.subckt vco_nand3 a b c y VDD VSS
xpa y a VDD VDD sg13_lv_pmos w=1u l=0.13u
xpb y b VDD VDD sg13_lv_pmos w=1u l=0.13u
xpc y c VDD VDD sg13_lv_pmos w=1u l=0.13u
xna y a m1 VSS sg13_lv_nmos w=1.5u l=0.13u              $ three times the inverter's NMOS, three in series
xnb m1 b m2 VSS sg13_lv_nmos w=1.5u l=0.13u
xnc m2 c VSS VSS sg13_lv_nmos w=1.5u l=0.13u
.ends vco_nand3
