* Unity-gain buffer, two-stage Miller with NMOS input

.subckt buffer VDD VSS IN OUT IB

* bias
xmb   IB   IB   VSS VSS sg13_lv_nmos w=10u l=2u ng=2  $ two units of the tail device
xmt   tail IB   VSS VSS sg13_lv_nmos w=5u l=2u        $ 2.5 uA tail
cw1   tail VSS 5f  $ est. wire

* input pair, OUT fed back on the diode side
xm1   n1   OUT  tail VSS sg13_lv_nmos w=24u l=5u ng=4  $ 120 um2 for offset, L=5u raises VGS so the tail keeps headroom at 0.4 V in
xm2   n2   IN   tail VSS sg13_lv_nmos w=24u l=5u ng=4

* active load
xm3   n1   n1   VDD VDD sg13_lv_pmos w=16u l=2u ng=2  $ 32 um2 for offset, low VSG keeps the pair saturated at 0.8 V in
xm4   n2   n1   VDD VDD sg13_lv_pmos w=16u l=2u ng=2
cw2   n1   VSS 3f  $ est. wire
cw3   n2   VSS 3f  $ est. wire

* output stage
xm6   OUT  n2   VDD VDD sg13_lv_pmos w=64u l=2u ng=8  $ four times xm4 at four times its current, so no systematic offset
xm7   OUT  IB   VSS VSS sg13_lv_nmos w=10u l=2u ng=2  $ 5 uA

* Miller compensation with nulling resistor
xrz   n2   nz   VSS rppd w=1u l=55u                   $ about 15k, above 1/gm of xm6 at every corner
xcc   nz   OUT  cap_cmim w=36.5u l=36.5u              $ 2 pF, UGF near 2.5 MHz
cw4   nz   VSS 3f  $ est. wire
.ends buffer
