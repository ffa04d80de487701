.subckt progcnt vdd vss pre rst fb

* clock and reset buffers
Nckbp ckb pre vdd vdd pmos_lvt l=20n nfin=2 $ five flops on one phase
Nckbn ckb pre vss vss nmos_lvt l=20n nfin=2 $ five flops on one phase
Nckp ck ckb vdd vdd pmos_lvt l=20n nfin=2 $ five flops on one phase
Nckn ck ckb vss vss nmos_lvt l=20n nfin=2 $ five flops on one phase
Nrsbp rstb rst vdd vdd pmos_lvt l=20n nfin=1 $ five static gates, not timed
Nrsbn rstb rst vss vss nmos_lvt l=20n nfin=1 $ five static gates, not timed

* johnson ring of four, eight states
* reset holds the end-of-count state 0001, so fb stays high and a running pre reloads the swallow
* counter on every edge until release, and the first fb interval after release is already whole
xbit0 vdd vss q3b ck ckb rst rstb q0 progcnt_flop
xbit1 vdd vss q0 ck ckb rst rstb q1 progcnt_flop
xbit2 vdd vss q1 ck ckb rst rstb q2 progcnt_flop
xbit3 vdd vss q2 ck ckb rst rstb q3 progcnt_setflop
Nq3bp q3b q3 vdd vdd pmos_lvt l=20n nfin=1 $ one pass gate
Nq3bn q3b q3 vss vss nmos_lvt l=20n nfin=1 $ one pass gate

* end of count, registered: a fifth flop takes "the next state is 0001" (state 0011, q2 and not q1),
* so fb is two inverters behind a flop and the decode has a whole pre cycle to settle
Nq2bp q2b q2 vdd vdd pmos_lvt l=20n nfin=1 $ one gate, a whole pre cycle to settle
Nq2bn q2b q2 vss vss nmos_lvt l=20n nfin=1 $ one gate, a whole pre cycle to settle
Nenp1 ena q1 vdd vdd pmos_lvt l=20n nfin=2 $ nor, two-high pull-up
Nenp2 en q2b ena vdd pmos_lvt l=20n nfin=2 $ nor, two-high pull-up
Nenn1 en q1 vss vss nmos_lvt l=20n nfin=1 $ nor, one pass gate load
Nenn2 en q2b vss vss nmos_lvt l=20n nfin=1 $ nor, one pass gate load
* reset sets the flop, so fb is high through the reset as before
xend vdd vss en ck ckb rst rstb fbr progcnt_setflop
Nfbbp fbb fbr vdd vdd pmos_lvt l=20n nfin=3 $ taper from the flop toward the output
Nfbbn fbb fbr vss vss nmos_lvt l=20n nfin=3 $ taper from the flop toward the output
Nfbp fb fbb vdd vdd pmos_lvt l=20n nfin=8 $ 2 fF wire, detector and the swallow reload gates
Nfbn fb fbb vss vss nmos_lvt l=20n nfin=8 $ 2 fF wire, detector and the swallow reload gates

* wire load
cw_ckb ckb vss {0.15f*wire}
cw_ck ck vss {0.15f*wire}
cw_rstb rstb vss {0.15f*wire}
cw_q0 q0 vss {0.15f*wire}
cw_q1 q1 vss {0.15f*wire}
cw_q2 q2 vss {0.15f*wire}
cw_q3 q3 vss {0.15f*wire}
cw_q3b q3b vss {0.15f*wire}
cw_q2b q2b vss {0.15f*wire}
cw_en en vss {0.15f*wire}
cw_ena ena vss {0.15f*wire}
cw_fbr fbr vss {0.15f*wire}
cw_fbb fbb vss {0.15f*wire}
.ends progcnt

.subckt progcnt_flop vdd vss d ck ckb rst rstb q

* master, open while the clock is low
Nmtn d ckb m vss nmos_lvt l=20n nfin=1 $ minimum pass gate
Nmtp d ck m vdd pmos_lvt l=20n nfin=1 $ minimum pass gate
Nmgp1 mb m vdd vdd pmos_lvt l=20n nfin=1 $ one pass gate and keeper
Nmgp2 mb rstb vdd vdd pmos_lvt l=20n nfin=1 $ reset pull-up
Nmgn1 mb m mg vss nmos_lvt l=20n nfin=2 $ two-high pull-down
Nmgn2 mg rstb vss vss nmos_lvt l=20n nfin=2 $ two-high pull-down
Nmkp1 mk1 mb vdd vdd pmos_lvt l=20n nfin=1 $ keeper, minimum
Nmkp2 m ckb mk1 vdd pmos_lvt l=20n nfin=1 $ keeper, minimum
Nmkn2 m ck mk2 vss nmos_lvt l=20n nfin=1 $ keeper, minimum
Nmkn1 mk2 mb vss vss nmos_lvt l=20n nfin=1 $ keeper, minimum

* slave, open while the clock is high
Nstn mb ck s vss nmos_lvt l=20n nfin=1 $ minimum pass gate
Nstp mb ckb s vdd pmos_lvt l=20n nfin=1 $ minimum pass gate
Nsgp1 sg s vdd vdd pmos_lvt l=20n nfin=2 $ two-high pull-up
Nsgp2 q rst sg vdd pmos_lvt l=20n nfin=2 $ two-high pull-up
Nsgn1 q s vss vss nmos_lvt l=20n nfin=1 $ drives two gates and a pass gate
Nsgn2 q rst vss vss nmos_lvt l=20n nfin=1 $ reset pull-down
Nskp1 sk1 q vdd vdd pmos_lvt l=20n nfin=1 $ keeper, minimum
Nskp2 s ck sk1 vdd pmos_lvt l=20n nfin=1 $ keeper, minimum
Nskn2 s ckb sk2 vss nmos_lvt l=20n nfin=1 $ keeper, minimum
Nskn1 sk2 q vss vss nmos_lvt l=20n nfin=1 $ keeper, minimum

* wire load
cw_m m vss {0.15f*wire}
cw_mb mb vss {0.15f*wire}
cw_mg mg vss {0.15f*wire}
cw_mk1 mk1 vss {0.15f*wire}
cw_mk2 mk2 vss {0.15f*wire}
cw_s s vss {0.15f*wire}
cw_sg sg vss {0.15f*wire}
cw_sk1 sk1 vss {0.15f*wire}
cw_sk2 sk2 vss {0.15f*wire}
.ends progcnt_flop

.subckt progcnt_setflop vdd vss d ck ckb rst rstb q

* master, open while the clock is low
Nmtn d ckb m vss nmos_lvt l=20n nfin=1 $ minimum pass gate
Nmtp d ck m vdd pmos_lvt l=20n nfin=1 $ minimum pass gate
Nmgp1 mg m vdd vdd pmos_lvt l=20n nfin=2 $ two-high pull-up
Nmgp2 mb rst mg vdd pmos_lvt l=20n nfin=2 $ two-high pull-up
Nmgn1 mb m vss vss nmos_lvt l=20n nfin=1 $ one pass gate and keeper
Nmgn2 mb rst vss vss nmos_lvt l=20n nfin=1 $ set pull-down
Nmkp1 mk1 mb vdd vdd pmos_lvt l=20n nfin=1 $ keeper, minimum
Nmkp2 m ckb mk1 vdd pmos_lvt l=20n nfin=1 $ keeper, minimum
Nmkn2 m ck mk2 vss nmos_lvt l=20n nfin=1 $ keeper, minimum
Nmkn1 mk2 mb vss vss nmos_lvt l=20n nfin=1 $ keeper, minimum

* slave, open while the clock is high
Nstn mb ck s vss nmos_lvt l=20n nfin=1 $ minimum pass gate
Nstp mb ckb s vdd pmos_lvt l=20n nfin=1 $ minimum pass gate
Nsgp1 q s vdd vdd pmos_lvt l=20n nfin=1 $ drives two gates and a pass gate
Nsgp2 q rstb vdd vdd pmos_lvt l=20n nfin=1 $ set pull-up
Nsgn1 q s sg vss nmos_lvt l=20n nfin=2 $ two-high pull-down
Nsgn2 sg rstb vss vss nmos_lvt l=20n nfin=2 $ two-high pull-down
Nskp1 sk1 q vdd vdd pmos_lvt l=20n nfin=1 $ keeper, minimum
Nskp2 s ck sk1 vdd pmos_lvt l=20n nfin=1 $ keeper, minimum
Nskn2 s ckb sk2 vss nmos_lvt l=20n nfin=1 $ keeper, minimum
Nskn1 sk2 q vss vss nmos_lvt l=20n nfin=1 $ keeper, minimum

* wire load
cw_m m vss {0.15f*wire}
cw_mb mb vss {0.15f*wire}
cw_mg mg vss {0.15f*wire}
cw_mk1 mk1 vss {0.15f*wire}
cw_mk2 mk2 vss {0.15f*wire}
cw_s s vss {0.15f*wire}
cw_sg sg vss {0.15f*wire}
cw_sk1 sk1 vss {0.15f*wire}
cw_sk2 sk2 vss {0.15f*wire}
.ends progcnt_setflop
