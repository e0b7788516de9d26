* fvc_pair: the two matched FVCs, each with its I_C output on the shared mirror bus

* one FVC: I_C output, ping-pong sampling caps C1a and C1b, hold cap C2
.subckt fvc_pair_core VDD VSS MIRROR RST_N CHARGE1 CHARGE2 SHARE1 SHARE2 RESET1 RESET2 OUT

* I_C output, four units of the reference device
xmout charge MIRROR VDD VDD sg13_lv_pmos w=10u l=16u ng=4  $ 160 um2 at gm/I near 8 for the pair match

* charge steering
* CHARGE1 and CHARGE2 are complements, so each gate pair needs no inverter.
xmc1n charge CHARGE1 c1a VSS sg13_lv_nmos w=0.5u l=0.13u  $ min L, low leakage when off
xmc1p charge CHARGE2 c1a VDD sg13_lv_pmos w=1u l=0.3u  $ L=0.3u still conducts at 0.6 V at slow_cold
xmc2n charge CHARGE2 c1b VSS sg13_lv_nmos w=0.5u l=0.13u  $ as xmc1n
xmc2p charge CHARGE1 c1b VDD sg13_lv_pmos w=1u l=0.3u  $ as xmc1p

* sampling caps, 8 units each
xc1a1 c1a VSS cap_cmim w=10u l=10u  $ unit cap shared with C_R
xc1a2 c1a VSS cap_cmim w=10u l=10u
xc1a3 c1a VSS cap_cmim w=10u l=10u
xc1a4 c1a VSS cap_cmim w=10u l=10u
xc1a5 c1a VSS cap_cmim w=10u l=10u
xc1a6 c1a VSS cap_cmim w=10u l=10u
xc1a7 c1a VSS cap_cmim w=10u l=10u
xc1a8 c1a VSS cap_cmim w=10u l=10u
xc1b1 c1b VSS cap_cmim w=10u l=10u
xc1b2 c1b VSS cap_cmim w=10u l=10u
xc1b3 c1b VSS cap_cmim w=10u l=10u
xc1b4 c1b VSS cap_cmim w=10u l=10u
xc1b5 c1b VSS cap_cmim w=10u l=10u
xc1b6 c1b VSS cap_cmim w=10u l=10u
xc1b7 c1b VSS cap_cmim w=10u l=10u
xc1b8 c1b VSS cap_cmim w=10u l=10u

* reset to VSS
* Every NMOS that sits off against about 0.6 V is a stack of two min-L
* devices. A long NMOS with its gate at VSS leaks about 10 nA at fast_hot.
xmr1a c1a RESET1 r1mid VSS sg13_lv_nmos w=0.5u l=0.13u  $ stacked min L, 0.5 nA off at fast_hot
xmr1b r1mid RESET1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmr2a c1b RESET2 r2mid VSS sg13_lv_nmos w=0.5u l=0.13u
xmr2b r2mid RESET2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* share with C2
* C2 leaking into a C1 under reset would scale with the REF duty cycle and
* show up as VA - VB, which is why the NMOS side is stacked here too.
xms1n c1a SHARE1 s1mid VSS sg13_lv_nmos w=0.5u l=0.13u  $ stacked min L, low leakage
xms1m s1mid SHARE1 OUT VSS sg13_lv_nmos w=0.5u l=0.13u
xms1p c1a share1_n OUT VDD sg13_lv_pmos w=1u l=0.3u  $ settles to 0.1% well inside 150 ns at slow_cold
xms2n c1b SHARE2 s2mid VSS sg13_lv_nmos w=0.5u l=0.13u
xms2m s2mid SHARE2 OUT VSS sg13_lv_nmos w=0.5u l=0.13u
xms2p c1b share2_n OUT VDD sg13_lv_pmos w=1u l=0.3u
xmi1n share1_n SHARE1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ small inverter, one gate load
xmi1p share1_n SHARE1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xmi2n share2_n SHARE2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmi2p share2_n SHARE2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* hold cap
xc21 OUT VSS cap_cmim w=10u l=10u  $ 2 units, about C1/3.5 with the buffer gate
xc22 OUT VSS cap_cmim w=10u l=10u

* C2 preset to VDD while RST_N is low
xmpre OUT RST_N VDD VDD sg13_lv_pmos w=0.3u l=1u  $ L=1u, under 0.5 nA off at fast_hot
.ends fvc_pair_core


.subckt fvc_pair VDD VSS MIRROR RST_N A_CHARGE1 A_CHARGE2 A_SHARE1 A_SHARE2 A_RESET1 A_RESET2
+ B_CHARGE1 B_CHARGE2 B_SHARE1 B_SHARE2 B_RESET1 B_RESET2 VA VB
xfa VDD VSS MIRROR RST_N A_CHARGE1 A_CHARGE2 A_SHARE1 A_SHARE2 A_RESET1 A_RESET2 VA fvc_pair_core
xfb VDD VSS MIRROR RST_N B_CHARGE1 B_CHARGE2 B_SHARE1 B_SHARE2 B_RESET1 B_RESET2 VB fvc_pair_core
.ends fvc_pair
