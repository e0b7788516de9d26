* fvc_reference: switched-capacitor current reference of the FVC pair, I_C = C_R*VX*f_REF

.subckt fvc_reference VDD VSS VX IB RST_N R_SHARE R_RESET MIRROR IB_EA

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
xmref ref ota_out VDD VDD sg13_lv_pmos w=2.3u l=16u  $ 8% under a quarter of each I_C output, for the drawn C1's wiring

* The OTA drives only the small reference device directly. The mirror bus
* hangs behind the zero resistor, so its gates (about 5 pF) act as the
* compensation cap and filter the share ripple before it reaches I_C.
xrz ota_out MIRROR VSS rppd w=0.5u l=354u  $ about 180 kohm, zero near 170 kHz with the bus gates
cw8 MIRROR VSS 20f  $ est. wire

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
xmea1 IB_EA MIRROR VDD VDD sg13_lv_pmos w=10u l=16u ng=4  $ two I_C outputs, IB_EA = 2 x I_C
xmea2 IB_EA MIRROR VDD VDD sg13_lv_pmos w=10u l=16u ng=4
.ends fvc_reference
