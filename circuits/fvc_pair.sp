* FVC pair with its switched-capacitor current reference

* one FVC: I_C output, ping-pong sampling caps C1a and C1b, hold cap C2
.subckt fvc_pair_core VDD VSS MIRROR RST_N CHARGE1 CHARGE2 SHARE1 SHARE2 RESET1 RESET2 OUT

* I_C output, four units of the reference device
xmout charge MIRROR VDD VDD sg13_lv_pmos w=10u l=16u ng=4  $ 160 um2 at gm/I near 8 for the pair match
cw1 charge VSS 4f  $ est. wire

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
cw2 c1a VSS 5f  $ est. wire
cw3 c1b VSS 5f  $ est. wire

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
cw4 OUT VSS 5f  $ est. wire

* C2 preset to VDD while RST_N is low
xmpre OUT RST_N VDD VDD sg13_lv_pmos w=0.3u l=1u  $ L=1u, under 0.5 nA off at fast_hot
.ends fvc_pair_core


.subckt fvc_pair VDD VSS VX IB RST_N R_SHARE R_RESET A_CHARGE1 A_CHARGE2 A_SHARE1 A_SHARE2
+ A_RESET1 A_RESET2 B_CHARGE1 B_CHARGE2 B_SHARE1 B_SHARE2 B_RESET1 B_RESET2 VA VB IB_EA

* bias from IB
xmib IB IB VSS VSS sg13_lv_nmos w=5u l=2u ng=5  $ 1u fingers, same L as the tail and the preset sink
xmtail tail IB VSS VSS sg13_lv_nmos w=2.5u l=2u  $ about IB/2, sets the OTA gm
cw5 IB VSS 5f  $ est. wire

* reference OTA
xmin1 ota_d1 ref tail VSS sg13_lv_nmos w=8u l=2u  $ weak inversion, its offset only moves V at lock
xmin2 ota_out VX tail VSS sg13_lv_nmos w=8u l=2u
xmld1 ota_d1 ota_d1 VDD VDD sg13_lv_pmos w=8u l=4u  $ wide for low Vsg, keeps the pair saturated at 1.08 V
xmld2 ota_out ota_d1 VDD VDD sg13_lv_pmos w=8u l=4u
cw6 ota_d1 VSS 2f  $ est. wire
cw7 ota_out VSS 4f  $ est. wire

* reference device
xmref ref ota_out VDD VDD sg13_lv_pmos w=2.5u l=16u  $ one unit, a quarter of each I_C output

* The OTA drives only the small reference device directly. The mirror bus
* hangs behind the zero resistor, so its gates (about 5 pF) act as the
* compensation cap and filter the share ripple before it reaches I_C.
xrz ota_out mirror VSS rppd w=0.5u l=354u  $ about 180 kohm, zero near 170 kHz with the bus gates
cw8 mirror VSS 20f  $ est. wire

* reference node
xcf ref VSS cap_cmim w=63u l=63u  $ 6 pF, share step near 15 mV
cw9 ref VSS 5f  $ est. wire

* reference caps
* The two units take turns, one sharing while REF is high and one while REF
* is low. The charge drawn per period then does not depend on the REF duty.
xcra cra VSS cap_cmim w=10u l=10u  $ unit cap shared with C1
xcrb crb VSS cap_cmim w=10u l=10u
cw10 cra VSS 2f  $ est. wire
cw11 crb VSS 2f  $ est. wire

* Share switches are PMOS only. With the gate at VDD they cannot leak from
* the reference node, and 0.6 V of drive settles a unit in under 10 ns.
xmsa cra r_share_n ref VDD sg13_lv_pmos w=1u l=0.5u  $ L=0.5u for lower Vth at slow_cold
xmsb crb r_reset_n ref VDD sg13_lv_pmos w=1u l=0.5u
xmraa cra R_RESET ramid VSS sg13_lv_nmos w=0.3u l=0.13u  $ stacked min L, low leakage
xmrab ramid R_RESET VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmrba crb R_SHARE rbmid VSS sg13_lv_nmos w=0.3u l=0.13u
xmrbb rbmid R_SHARE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmi3n r_share_n R_SHARE VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ small inverter, one gate load
xmi3p r_share_n R_SHARE VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xmi4n r_reset_n R_RESET VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmi4p r_reset_n R_RESET VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* reset load
* C_R is idle while RST_N is low and in the DC operating point. A sink from
* IB stands in for it then, so I_C and IB_EA start near their final values.
xmi5n rst RST_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ small inverter
xmi5p rst RST_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xmpswa ref rst psmid VSS sg13_lv_nmos w=0.3u l=0.13u  $ stacked min L, low leakage
xmpswb psmid rst preset VSS sg13_lv_nmos w=0.3u l=0.13u
xmpsk1 preset IB psk1 VSS sg13_lv_nmos w=1u l=2u  $ three IB fingers in series, IB/15
xmpsk2 psk1 IB psk2 VSS sg13_lv_nmos w=1u l=2u
xmpsk3 psk2 IB VSS VSS sg13_lv_nmos w=1u l=2u

* IB_EA
xmea1 IB_EA mirror VDD VDD sg13_lv_pmos w=10u l=16u ng=4  $ two I_C outputs, IB_EA = 2 x I_C
xmea2 IB_EA mirror VDD VDD sg13_lv_pmos w=10u l=16u ng=4

* the pair
xfa VDD VSS mirror RST_N A_CHARGE1 A_CHARGE2 A_SHARE1 A_SHARE2 A_RESET1 A_RESET2 VA fvc_pair_core
xfb VDD VSS mirror RST_N B_CHARGE1 B_CHARGE2 B_SHARE1 B_SHARE2 B_RESET1 B_RESET2 VB fvc_pair_core
.ends fvc_pair
