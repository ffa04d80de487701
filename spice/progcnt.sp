.subckt progcnt vdd vss pre rst fb

* clock and reset buffers
Nckbp ckb pre vdd vdd pmos_lvt l=20n nfin=2 $ four flops on one phase
Nckbn ckb pre vss vss nmos_lvt l=20n nfin=2 $ four flops on one phase
Nckp ck ckb vdd vdd pmos_lvt l=20n nfin=2 $ four flops on one phase
Nckn ck ckb vss vss nmos_lvt l=20n nfin=2 $ four flops on one phase
Nrsbp rstb rst vdd vdd pmos_lvt l=20n nfin=1 $ four static gates, not timed
Nrsbn rstb rst vss vss nmos_lvt l=20n nfin=1 $ four static gates, not timed

* johnson ring of four, eight states
* reset holds the end-of-count state 0001, so fb stays high and a running pre reloads the swallow
* counter on every edge until release, and the first fb interval after release is already whole
xbit0 vdd vss q3b ck ckb rst rstb q0 progcnt_flop
xbit1 vdd vss q0 ck ckb rst rstb q1 progcnt_flop
xbit2 vdd vss q1 ck ckb rst rstb q2 progcnt_flop
xbit3 vdd vss q2 ck ckb rst rstb q3 progcnt_setflop
Nq3bp q3b q3 vdd vdd pmos_lvt l=20n nfin=1 $ one pass gate and the decode
Nq3bn q3b q3 vss vss nmos_lvt l=20n nfin=1 $ one pass gate and the decode

* end of count, state 0001 only
Ndep1 de1 q3b vdd vdd pmos_lvt l=20n nfin=2 $ two-high pull-up
Ndep2 dec q2 de1 vdd pmos_lvt l=20n nfin=2 $ two-high pull-up
Nden1 dec q3b vss vss nmos_lvt l=20n nfin=1 $ parallel pull-down
Nden2 dec q2 vss vss nmos_lvt l=20n nfin=1 $ parallel pull-down
Nfbbp fbb dec vdd vdd pmos_lvt l=20n nfin=2 $ taper toward the output
Nfbbn fbb dec vss vss nmos_lvt l=20n nfin=2 $ taper toward the output
Nfbp fb fbb vdd vdd pmos_lvt l=20n nfin=5 $ 2 fF wire, detector and swallow reload
Nfbn fb fbb vss vss nmos_lvt l=20n nfin=5 $ 2 fF wire, detector and swallow reload

* wire load
cw_ckb ckb vss {0.15f*wire}
cw_ck ck vss {0.15f*wire}
cw_rstb rstb vss {0.15f*wire}
cw_q0 q0 vss {0.15f*wire}
cw_q1 q1 vss {0.15f*wire}
cw_q2 q2 vss {0.15f*wire}
cw_q3 q3 vss {0.15f*wire}
cw_q3b q3b vss {0.15f*wire}
cw_de1 de1 vss {0.15f*wire}
cw_dec dec vss {0.15f*wire}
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
