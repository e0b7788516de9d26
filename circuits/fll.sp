* Frequency-locked loop, top level

.subckt fll VDD VSS REF RST_N CLK

* Bias reference
xref VDD VSS VX VREF1 VREF2 IB_FVC IB_BUFA IB_BUFB IB_AMP IB_VCO fll_ref

* Switched-capacitor current reference and the matched FVC pair
xfref VDD VSS VX IB_FVC RST_N R_SHARE R_RESET MIRROR IB_EA fvc_reference
xfvc VDD VSS MIRROR RST_N
+ A_CHARGE1 A_CHARGE2 A_SHARE1 A_SHARE2 A_RESET1 A_RESET2
+ B_CHARGE1 B_CHARGE2 B_SHARE1 B_SHARE2 B_RESET1 B_RESET2
+ VA VB fvc_pair

* Buffers and error amplifier
xbufa VDD VSS VA VM1 IB_BUFA buffer
xbufb VDD VSS VB VM2 IB_BUFB buffer
xamp VDD VSS VM2 VM1 RST_N IB_EA IB_AMP VCTRL error_amp

* Relaxation VCO
xvco VDD VSS VCTRL VX VREF1 VREF2 IB_VCO RST_N CLK_VCO vco

* Divider, sequencers and clock buffers
xlogic CLK REF CLK_VCO RST_N
+ A_CHARGE1 A_CHARGE2 A_SHARE1 A_SHARE2 A_RESET1 A_RESET2
+ B_CHARGE1 B_CHARGE2 B_SHARE1 B_SHARE2 B_RESET1 B_RESET2
+ R_SHARE R_RESET VDD VSS fll_logic

* Estimated wire loads between blocks
cw_ref REF VSS 30f
cw_rstn RST_N VSS 50f
cw_vx VX VSS 20f
cw_vref1 VREF1 VSS 10f
cw_vref2 VREF2 VSS 10f
cw_va VA VSS 10f
cw_vb VB VSS 10f
cw_vm1 VM1 VSS 10f
cw_vm2 VM2 VSS 10f
cw_vctrl VCTRL VSS 10f
cw_clkvco CLK_VCO VSS 10f
cw_rshare R_SHARE VSS 10f
cw_rreset R_RESET VSS 10f
cw_ach1 A_CHARGE1 VSS 10f
cw_ach2 A_CHARGE2 VSS 10f
cw_ash1 A_SHARE1 VSS 10f
cw_ash2 A_SHARE2 VSS 10f
cw_ars1 A_RESET1 VSS 10f
cw_ars2 A_RESET2 VSS 10f
cw_bch1 B_CHARGE1 VSS 10f
cw_bch2 B_CHARGE2 VSS 10f
cw_bsh1 B_SHARE1 VSS 10f
cw_bsh2 B_SHARE2 VSS 10f
cw_brs1 B_RESET1 VSS 10f
cw_brs2 B_RESET2 VSS 10f

.ends fll
