* Error amplifier: folded-cascode OTA with slew boost, integrating onto C_INT and R_Z

.subckt error_amp VDD VSS INP INN RST_N IB_EA IB VCTRL
* R_Z length; 150u gives about 38k, a zero near 400 kHz at tt. Half of it left 16%
* step overshoot at ff, 1.32 V, -40 C with bcs passives, where the integral gain peaks.
.param rz_len=150u

* tail, about a sixth of IB_EA
xmde  IB_EA IB_EA VSS VSS sg13_lv_nmos w=16u l=4u ng=4  $ IB_EA diode, six times the tail
xmt   tail  IB_EA VSS VSS sg13_lv_nmos w=2.7u l=4u      $ 0.55 uA at 3.3 uA in, Gm near 8.3 uS; with K_VCO and the FVC level it sets the integral gain
cw1   tail  VSS 5f  $ est. wire

* input pair
xm1   foldl INP tail VSS sg13_lv_nmos w=20u l=4u ng=4   $ 80 um2 for offset, deep weak inversion
xm2   foldr INN tail VSS sg13_lv_nmos w=20u l=4u ng=4

* bias from IB
xmdb  IB    IB    VSS VSS sg13_lv_nmos w=10u l=4u ng=5  $ five 1 uA units
xmb1  vbp   IB    VSS VSS sg13_lv_nmos w=2u l=4u
xmb2  vbpc  IB    VSS VSS sg13_lv_nmos w=2u l=4u
xmpb  vbp   vbp   VDD VDD sg13_lv_pmos w=20u l=10u      $ replica of xm3
xmpc  vbpc  vbpc  VDD VDD sg13_lv_pmos w=1u l=2u        $ low W/L leaves about 0.2 V across xm3 and xm4
xmp5  vbnc  vbp   VDD VDD sg13_lv_pmos w=20u l=10u
xmnc  vbnc  vbnc  VSS VSS sg13_lv_nmos w=1u l=4u        $ low W/L leaves about 0.15 V across xm9 and xm10

* folded cascode
xm3   foldl vbp   VDD VDD sg13_lv_pmos w=20u l=10u      $ 1 uA, 200 um2 for offset
xm4   foldr vbp   VDD VDD sg13_lv_pmos w=20u l=10u
xm5   casl  vbpc  foldl VDD sg13_lv_pmos w=8u l=1u      $ wide cascodes for a small VDSsat
xm6   VCTRL vbpc  foldr VDD sg13_lv_pmos w=8u l=1u
xm7   casl  vbnc  botl VSS sg13_lv_nmos w=8u l=2u
xm8   VCTRL vbnc  botr VSS sg13_lv_nmos w=8u l=2u
xm9   botl  casl  VSS VSS sg13_lv_nmos w=4u l=16u       $ moderate inversion, gm/I near 10 for offset
xm10  botr  casl  VSS VSS sg13_lv_nmos w=4u l=16u
cw2   foldl VSS 5f  $ est. wire
cw3   foldr VSS 5f  $ est. wire
cw4   casl  VSS 5f  $ est. wire

* slew boost
* A second pair compares each drain current with a fixed 3 uA and only the excess reaches
* VCTRL, so the boost is dead for |INP-INN| below about 40 mV and leaves Gm there alone.
xmbt  btail IB    VSS VSS sg13_lv_nmos w=8u l=4u ng=4   $ 4 uA
xmb3  bl    INP   btail VSS sg13_lv_nmos w=20u l=1u ng=2
xmb4  br    INN   btail VSS sg13_lv_nmos w=20u l=1u ng=2
xmb5  vbt   IB    VSS VSS sg13_lv_nmos w=2u l=4u
xmb6  vbt   vbt   VDD VDD sg13_lv_pmos w=8u l=1u        $ weak inversion, so the threshold sources drop few mV in triode
xmb7  bl    vbt   VDD VDD sg13_lv_pmos w=24u l=1u ng=3  $ 3 uA threshold
xmb8  br    vbt   VDD VDD sg13_lv_pmos w=24u l=1u ng=3
cw5   bl    VSS 3f  $ est. wire
cw6   br    VSS 3f  $ est. wire

* excess currents
* Every mirror here is a stack of two short devices, and the last gate of each path has a
* small bleed. Long devices, or a gate left a few mV off the rail, leak tens of nA into
* VCTRL at fast_hot, which reads as millivolts of offset.
xmb9  bl    bl    bls  VDD sg13_lv_pmos w=0.3u l=0.13u
xmb9s bls   bl    VDD  VDD sg13_lv_pmos w=0.3u l=0.13u
xmb15 pn    bl    b15s VDD sg13_lv_pmos w=0.3u l=0.13u
xmb15s b15s bl    VDD  VDD sg13_lv_pmos w=0.3u l=0.13u
xmb16 pn    pn    b16s VSS sg13_lv_nmos w=0.3u l=0.13u
xmb16s b16s pn    VSS  VSS sg13_lv_nmos w=0.3u l=0.13u
xmbl2 pn    IB    VSS  VSS sg13_lv_nmos w=0.15u l=8u    $ about 40 nA bleed
xmb17 pp    pn    b17s VSS sg13_lv_nmos w=0.3u l=0.13u
xmb17s b17s pn    VSS  VSS sg13_lv_nmos w=0.3u l=0.13u
xmb18 pp    pp    b18s VDD sg13_lv_pmos w=0.15u l=0.13u
xmb18s b18s pp    VDD  VDD sg13_lv_pmos w=0.15u l=0.13u
xmbl3 pp    vbt   VDD  VDD sg13_lv_pmos w=0.6u l=2u     $ about 40 nA bleed
xmb11 VCTRL pp    b11s VDD sg13_lv_pmos w=1u l=0.13u    $ sized for 3 uA out at +150 mV
xmb11s b11s pp    VDD  VDD sg13_lv_pmos w=1u l=0.13u
xmb10 br    br    brs  VDD sg13_lv_pmos w=0.3u l=0.13u
xmb10s brs  br    VDD  VDD sg13_lv_pmos w=0.3u l=0.13u
xmb12 bn    br    b12s VDD sg13_lv_pmos w=0.3u l=0.13u
xmb12s b12s br    VDD  VDD sg13_lv_pmos w=0.3u l=0.13u
xmb13 bn    bn    b13s VSS sg13_lv_nmos w=0.15u l=0.13u
xmb13s b13s bn    VSS  VSS sg13_lv_nmos w=0.15u l=0.13u
xmbl  bn    IB    VSS  VSS sg13_lv_nmos w=0.15u l=8u    $ about 40 nA bleed
xmb14 VCTRL bn    b14s VSS sg13_lv_nmos w=1.6u l=0.13u  $ sized for 3 uA in at -150 mV
xmb14s b14s bn    VSS  VSS sg13_lv_nmos w=1.6u l=0.13u
cw7   pn    VSS 3f  $ est. wire
cw8   pp    VSS 3f  $ est. wire
cw9   bn    VSS 3f  $ est. wire

* reset clamp
xmi1  rst   RST_N VDD VDD sg13_lv_pmos w=1u l=0.5u
xmi2  rst   RST_N VSS VSS sg13_lv_nmos w=0.5u l=0.5u
xmcl1 VCTRL rst   clamp VSS sg13_lv_nmos w=0.5u l=0.13u  $ stacked short devices leak under 1 nA at fast_hot
xmcl2 clamp rst   VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* integrator
xrz   VCTRL zint  VSS rppd w=1u l={rz_len}
xcint zint  VSS cap_cmim w=82u l=82u                    $ C_INT 10 pF
cw10  VCTRL VSS 20f  $ est. wire to the VCO
.ends error_amp
