.subckt swallow vdd vss pre rst s3 s2 s1 s0 mc

* clock buffer
Nckbp ckb pre vdd vdd pmos_lvt l=20n nfin=2 $ four flops on one phase
Nckbn ckb pre vss vss nmos_lvt l=20n nfin=2 $ four flops on one phase
Nckp ck ckb vdd vdd pmos_lvt l=20n nfin=2 $ four flops on one phase
Nckn ck ckb vss vss nmos_lvt l=20n nfin=2 $ four flops on one phase

* state, held inverted at q (n) and true at the slave node (r)
xbit0 vdd vss d0 ck ckb n0 r0 swallow_flop
xbit1 vdd vss d1 ck ckb n1 r1 swallow_flop
xbit2 vdd vss d2 ck ckb n2 r2 swallow_flop
xbit3 vdd vss d3 ck ckb n3 r3 swallow_flop

* mc while the count is not zero
Nmcp0 mc n0 vdd vdd pmos_lvt l=20n nfin=2 $ parallel pull-up into the prescaler gates
Nmcp1 mc n1 vdd vdd pmos_lvt l=20n nfin=2 $ parallel pull-up into the prescaler gates
Nmcp2 mc n2 vdd vdd pmos_lvt l=20n nfin=2 $ parallel pull-up into the prescaler gates
Nmcp3 mc n3 vdd vdd pmos_lvt l=20n nfin=2 $ parallel pull-up into the prescaler gates
Nmcn0 mc n0 m1 vss nmos_lvt l=20n nfin=3 $ four-high stack into the prescaler gates
Nmcn1 m1 n1 m2 vss nmos_lvt l=20n nfin=3 $ four-high stack into the prescaler gates
Nmcn2 m2 n2 m3 vss nmos_lvt l=20n nfin=3 $ four-high stack into the prescaler gates
Nmcn3 m3 n3 vss vss nmos_lvt l=20n nfin=3 $ four-high stack into the prescaler gates

* count enable, off while loading
Nmcbp mcb mc vdd vdd pmos_lvt l=20n nfin=1 $ light load on mc
Nmcbn mcb mc vss vss nmos_lvt l=20n nfin=1 $ light load on mc
Nrup1 ru1 mcb vdd vdd pmos_lvt l=20n nfin=2 $ two-high pull-up, three gates
Nrup2 run rst ru1 vdd pmos_lvt l=20n nfin=2 $ two-high pull-up, three gates
Nrun1 run mcb vss vss nmos_lvt l=20n nfin=1 $ parallel pull-down
Nrun2 run rst vss vss nmos_lvt l=20n nfin=1 $ parallel pull-down

* borrow terms
Nlop low n0 vdd vdd pmos_lvt l=20n nfin=1 $ light internal load
Nlon1 low n0 l1 vss nmos_lvt l=20n nfin=1 $ light internal load
Nlop1 low n1 vdd vdd pmos_lvt l=20n nfin=1 $ light internal load
Nlon2 l1 n1 vss vss nmos_lvt l=20n nfin=1 $ light internal load
Nzep zero low vdd vdd pmos_lvt l=20n nfin=1 $ light internal load
Nzen zero low vss vss nmos_lvt l=20n nfin=1 $ light internal load

* bit 1 next value, r1 xnor r0
Nf1n1 f1 r1 f1a vss nmos_lvt l=20n nfin=1 $ light internal load
Nf1n2 f1a n0 vss vss nmos_lvt l=20n nfin=1 $ light internal load
Nf1n3 f1 n1 f1b vss nmos_lvt l=20n nfin=1 $ light internal load
Nf1n4 f1b r0 vss vss nmos_lvt l=20n nfin=1 $ light internal load
Nf1p1 f1c r1 vdd vdd pmos_lvt l=20n nfin=1 $ light internal load
Nf1p2 f1c n0 vdd vdd pmos_lvt l=20n nfin=1 $ light internal load
Nf1p3 f1 n1 f1c vdd pmos_lvt l=20n nfin=1 $ light internal load
Nf1p4 f1 r0 f1c vdd pmos_lvt l=20n nfin=1 $ light internal load

* bit 2 next value, r2 xor (r1 nor r0)
Nf2n1 f2 r2 f2a vss nmos_lvt l=20n nfin=1 $ light internal load
Nf2n2 f2a zero vss vss nmos_lvt l=20n nfin=1 $ light internal load
Nf2n3 f2 n2 f2b vss nmos_lvt l=20n nfin=1 $ light internal load
Nf2n4 f2b low vss vss nmos_lvt l=20n nfin=1 $ light internal load
Nf2p1 f2c r2 vdd vdd pmos_lvt l=20n nfin=1 $ light internal load
Nf2p2 f2c zero vdd vdd pmos_lvt l=20n nfin=1 $ light internal load
Nf2p3 f2 n2 f2c vdd pmos_lvt l=20n nfin=1 $ light internal load
Nf2p4 f2 low f2c vdd pmos_lvt l=20n nfin=1 $ light internal load

* flop inputs, inverted: load s on rst, else count down while nonzero
Nd0n1 d0 run d0a vss nmos_lvt l=20n nfin=1 $ one pass gate load
Nd0n2 d0a n0 vss vss nmos_lvt l=20n nfin=1 $ one pass gate load
Nd0n3 d0 rst d0b vss nmos_lvt l=20n nfin=1 $ one pass gate load
Nd0n4 d0b s0 vss vss nmos_lvt l=20n nfin=1 $ one pass gate load
Nd0p1 d0c run vdd vdd pmos_lvt l=20n nfin=1 $ one pass gate load
Nd0p2 d0c n0 vdd vdd pmos_lvt l=20n nfin=1 $ one pass gate load
Nd0p3 d0 rst d0c vdd pmos_lvt l=20n nfin=1 $ one pass gate load
Nd0p4 d0 s0 d0c vdd pmos_lvt l=20n nfin=1 $ one pass gate load
Nd1n1 d1 run d1a vss nmos_lvt l=20n nfin=1 $ one pass gate load
Nd1n2 d1a f1 vss vss nmos_lvt l=20n nfin=1 $ one pass gate load
Nd1n3 d1 rst d1b vss nmos_lvt l=20n nfin=1 $ one pass gate load
Nd1n4 d1b s1 vss vss nmos_lvt l=20n nfin=1 $ one pass gate load
Nd1p1 d1c run vdd vdd pmos_lvt l=20n nfin=1 $ one pass gate load
Nd1p2 d1c f1 vdd vdd pmos_lvt l=20n nfin=1 $ one pass gate load
Nd1p3 d1 rst d1c vdd pmos_lvt l=20n nfin=1 $ one pass gate load
Nd1p4 d1 s1 d1c vdd pmos_lvt l=20n nfin=1 $ one pass gate load
Nd2n1 d2 run d2a vss nmos_lvt l=20n nfin=1 $ one pass gate load
Nd2n2 d2a f2 vss vss nmos_lvt l=20n nfin=1 $ one pass gate load
Nd2n3 d2 rst d2b vss nmos_lvt l=20n nfin=1 $ one pass gate load
Nd2n4 d2b s2 vss vss nmos_lvt l=20n nfin=1 $ one pass gate load
Nd2p1 d2c run vdd vdd pmos_lvt l=20n nfin=1 $ one pass gate load
Nd2p2 d2c f2 vdd vdd pmos_lvt l=20n nfin=1 $ one pass gate load
Nd2p3 d2 rst d2c vdd pmos_lvt l=20n nfin=1 $ one pass gate load
Nd2p4 d2 s2 d2c vdd pmos_lvt l=20n nfin=1 $ one pass gate load
Nd3p1 d3 rst vdd vdd pmos_lvt l=20n nfin=1 $ one pass gate load
Nd3p2 d3 s3 vdd vdd pmos_lvt l=20n nfin=1 $ one pass gate load
Nd3n1 d3 rst d3a vss nmos_lvt l=20n nfin=1 $ one pass gate load
Nd3n2 d3a s3 vss vss nmos_lvt l=20n nfin=1 $ one pass gate load

* wire load
cw_ckb ckb vss {0.15f*wire}
cw_ck ck vss {0.15f*wire}
cw_n0 n0 vss {0.15f*wire}
cw_n1 n1 vss {0.15f*wire}
cw_n2 n2 vss {0.15f*wire}
cw_n3 n3 vss {0.15f*wire}
cw_r0 r0 vss {0.15f*wire}
cw_r1 r1 vss {0.15f*wire}
cw_r2 r2 vss {0.15f*wire}
cw_r3 r3 vss {0.15f*wire}
cw_m1 m1 vss {0.15f*wire}
cw_m2 m2 vss {0.15f*wire}
cw_m3 m3 vss {0.15f*wire}
cw_mcb mcb vss {0.15f*wire}
cw_ru1 ru1 vss {0.15f*wire}
cw_run run vss {0.15f*wire}
cw_low low vss {0.15f*wire}
cw_l1 l1 vss {0.15f*wire}
cw_zero zero vss {0.15f*wire}
cw_f1 f1 vss {0.15f*wire}
cw_f1a f1a vss {0.15f*wire}
cw_f1b f1b vss {0.15f*wire}
cw_f1c f1c vss {0.15f*wire}
cw_f2 f2 vss {0.15f*wire}
cw_f2a f2a vss {0.15f*wire}
cw_f2b f2b vss {0.15f*wire}
cw_f2c f2c vss {0.15f*wire}
cw_d0 d0 vss {0.15f*wire}
cw_d0a d0a vss {0.15f*wire}
cw_d0b d0b vss {0.15f*wire}
cw_d0c d0c vss {0.15f*wire}
cw_d1 d1 vss {0.15f*wire}
cw_d1a d1a vss {0.15f*wire}
cw_d1b d1b vss {0.15f*wire}
cw_d1c d1c vss {0.15f*wire}
cw_d2 d2 vss {0.15f*wire}
cw_d2a d2a vss {0.15f*wire}
cw_d2b d2b vss {0.15f*wire}
cw_d2c d2c vss {0.15f*wire}
cw_d3 d3 vss {0.15f*wire}
cw_d3a d3a vss {0.15f*wire}
.ends swallow

.subckt swallow_flop vdd vss d ck ckb q s

* master, open while the clock is low
Nmtn d ckb m vss nmos_lvt l=20n nfin=1 $ minimum pass gate
Nmtp d ck m vdd pmos_lvt l=20n nfin=1 $ minimum pass gate
Nmip mb m vdd vdd pmos_lvt l=20n nfin=1 $ one pass gate and keeper
Nmin mb m vss vss nmos_lvt l=20n nfin=1 $ one pass gate and keeper
Nmkp1 mk1 mb vdd vdd pmos_lvt l=20n nfin=1 $ keeper, minimum
Nmkp2 m ckb mk1 vdd pmos_lvt l=20n nfin=1 $ keeper, minimum
Nmkn2 m ck mk2 vss nmos_lvt l=20n nfin=1 $ keeper, minimum
Nmkn1 mk2 mb vss vss nmos_lvt l=20n nfin=1 $ keeper, minimum

* slave, open while the clock is high
Nstn mb ck s vss nmos_lvt l=20n nfin=1 $ minimum pass gate
Nstp mb ckb s vdd pmos_lvt l=20n nfin=1 $ minimum pass gate
Nsip q s vdd vdd pmos_lvt l=20n nfin=2 $ drives up to six gates
Nsin q s vss vss nmos_lvt l=20n nfin=2 $ drives up to six gates
Nskp1 sk1 q vdd vdd pmos_lvt l=20n nfin=1 $ keeper, minimum
Nskp2 s ck sk1 vdd pmos_lvt l=20n nfin=1 $ keeper, minimum
Nskn2 s ckb sk2 vss nmos_lvt l=20n nfin=1 $ keeper, minimum
Nskn1 sk2 q vss vss nmos_lvt l=20n nfin=1 $ keeper, minimum

* wire load
cw_m m vss {0.15f*wire}
cw_mb mb vss {0.15f*wire}
cw_mk1 mk1 vss {0.15f*wire}
cw_mk2 mk2 vss {0.15f*wire}
cw_sk1 sk1 vss {0.15f*wire}
cw_sk2 sk2 vss {0.15f*wire}
.ends swallow_flop
