* Phase lines of the two sequencers and the SC reference, from sources
* Edges as in the synthesized logic at tt (delays after the clock's 50% crossing).
* The deck sets per and ta (REF's period and first rising edge), duty (REF's),
* perb and tb (the divided clock's, at 50% duty) and vdd. Every line goes through
* 50 ohm with 200 ps edges.
.param a_chg=0.30n a_chgn=0.36n a_shon=1.05n a_shoff=0.28n a_rson=1.05n a_rsoff=0.27n a_start=0.34n
.param b_chg=0.23n b_chgn=0.28n b_shon=0.92n b_shoff=0.11n b_rson=0.96n b_rsoff=0.18n b_start=0.26n
.param r_shon=0.92n r_shoff=0.20n r_rson=1.01n r_rsoff=0.24n

* sequencer A on REF
vach1 ach1_src 0 pulse(0 {vdd} {ta+a_chg-0.1n} 200p 200p {per-200p} {2*per})
vach2 ach2_src 0 pulse({vdd} 0 {ta+a_chgn-0.1n} 200p 200p {per-200p} {2*per})
vash1 ash1_src 0 pulse(0 {vdd} {ta+per+a_shon-0.1n} 200p 200p {duty*per+a_shoff-a_shon-200p} {2*per})
vash2 ash2_src 0 pulse(0 {vdd} {ta+2*per+a_shon-0.1n} 200p 200p {duty*per+a_shoff-a_shon-200p} {2*per})
vars1 ars1_src 0 pwl(0 {vdd} {ta+a_start-0.1n} {vdd} {ta+a_start+0.1n} 0
+ {ta+(1+duty)*per+a_rson-0.1n} 0 {ta+(1+duty)*per+a_rson+0.1n} {vdd}
+ {ta+2*per+a_rsoff-0.1n} {vdd} {ta+2*per+a_rsoff+0.1n} 0 {ta+2*per+a_start+0.1n} 0) r={ta+a_start+0.1n}
vars2 ars2_src 0 pwl(0 {vdd} {ta+a_start-0.1n} {vdd} {ta+a_start+0.1n} 0
+ {ta+duty*per+a_rson-0.1n} 0 {ta+duty*per+a_rson+0.1n} {vdd}
+ {ta+per+a_rsoff-0.1n} {vdd} {ta+per+a_rsoff+0.1n} 0 {ta+2*per+a_start+0.1n} 0) r={ta+a_start+0.1n}
rach1 ach1_src a_charge1 50
rach2 ach2_src a_charge2 50
rash1 ash1_src a_share1 50
rash2 ash2_src a_share2 50
rars1 ars1_src a_reset1 50
rars2 ars2_src a_reset2 50

* sequencer B on the divided clock
vbch1 bch1_src 0 pulse(0 {vdd} {tb+b_chg-0.1n} 200p 200p {perb-200p} {2*perb})
vbch2 bch2_src 0 pulse({vdd} 0 {tb+b_chgn-0.1n} 200p 200p {perb-200p} {2*perb})
vbsh1 bsh1_src 0 pulse(0 {vdd} {tb+perb+b_shon-0.1n} 200p 200p {perb/2+b_shoff-b_shon-200p} {2*perb})
vbsh2 bsh2_src 0 pulse(0 {vdd} {tb+2*perb+b_shon-0.1n} 200p 200p {perb/2+b_shoff-b_shon-200p} {2*perb})
vbrs1 brs1_src 0 pwl(0 {vdd} {tb+b_start-0.1n} {vdd} {tb+b_start+0.1n} 0
+ {tb+1.5*perb+b_rson-0.1n} 0 {tb+1.5*perb+b_rson+0.1n} {vdd}
+ {tb+2*perb+b_rsoff-0.1n} {vdd} {tb+2*perb+b_rsoff+0.1n} 0 {tb+2*perb+b_start+0.1n} 0) r={tb+b_start+0.1n}
vbrs2 brs2_src 0 pwl(0 {vdd} {tb+b_start-0.1n} {vdd} {tb+b_start+0.1n} 0
+ {tb+0.5*perb+b_rson-0.1n} 0 {tb+0.5*perb+b_rson+0.1n} {vdd}
+ {tb+perb+b_rsoff-0.1n} {vdd} {tb+perb+b_rsoff+0.1n} 0 {tb+2*perb+b_start+0.1n} 0) r={tb+b_start+0.1n}
rbch1 bch1_src b_charge1 50
rbch2 bch2_src b_charge2 50
rbsh1 bsh1_src b_share1 50
rbsh2 bsh2_src b_share2 50
rbrs1 brs1_src b_reset1 50
rbrs2 brs2_src b_reset2 50

* SC reference on REF
vrsh rsh_src 0 pulse(0 {vdd} {ta+r_shon-0.1n} 200p 200p {duty*per+r_shoff-r_shon-200p} {per})
vrrs rrs_src 0 pwl(0 {vdd} {ta+r_rsoff-0.1n} {vdd} {ta+r_rsoff+0.1n} 0
+ {ta+duty*per+r_rson-0.1n} 0 {ta+duty*per+r_rson+0.1n} {vdd}
+ {ta+per+r_rsoff-0.1n} {vdd} {ta+per+r_rsoff+0.1n} 0) r={ta+r_rsoff+0.1n}
rrsh rsh_src r_share 50
rrrs rrs_src r_reset 50
