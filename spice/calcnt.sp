.subckt calcnt vdd vss pre en clr q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0

* clear buffer
Nclbp clrb clr vdd vdd pmos_lvt l=20n nfin=2 $ twelve static gates, not timed
Nclbn clrb clr vss vss nmos_lvt l=20n nfin=2 $ twelve static gates, not timed

* clock gate: en is latched while pre is low, so only whole pre pulses pass
Nprbp preb pre vdd vdd pmos_lvt l=20n nfin=1 $ latch and gate, light load on pre
Nprbn preb pre vss vss nmos_lvt l=20n nfin=1 $ latch and gate, light load on pre
Nltn en preb lat vss nmos_lvt l=20n nfin=1 $ minimum pass gate
Nltp en pre lat vdd pmos_lvt l=20n nfin=1 $ minimum pass gate
Nlbp latb lat vdd vdd pmos_lvt l=20n nfin=1 $ gate and keeper, light load
Nlbn latb lat vss vss nmos_lvt l=20n nfin=1 $ gate and keeper, light load
Nlkp1 lk1 latb vdd vdd pmos_lvt l=20n nfin=1 $ keeper, minimum
Nlkp2 lat preb lk1 vdd pmos_lvt l=20n nfin=1 $ keeper, minimum
Nlkn2 lat pre lk2 vss nmos_lvt l=20n nfin=1 $ keeper, minimum
Nlkn1 lk2 latb vss vss nmos_lvt l=20n nfin=1 $ keeper, minimum
Ngp1 gp preb vdd vdd pmos_lvt l=20n nfin=2 $ two-high pull-up into the first stage
Ngp2 gck latb gp vdd pmos_lvt l=20n nfin=2 $ two-high pull-up into the first stage
Ngn1 gck preb vss vss nmos_lvt l=20n nfin=1 $ parallel pull-down
Ngn2 gck latb vss vss nmos_lvt l=20n nfin=1 $ parallel pull-down

* ripple chain, each stage toggles when the one before falls
xbit0 vdd vss gck clr clrb q0 calcnt_flop
xbit1 vdd vss q0 clr clrb q1 calcnt_flop
xbit2 vdd vss q1 clr clrb q2 calcnt_flop
xbit3 vdd vss q2 clr clrb q3 calcnt_flop
xbit4 vdd vss q3 clr clrb q4 calcnt_flop
xbit5 vdd vss q4 clr clrb q5 calcnt_flop
xbit6 vdd vss q5 clr clrb q6 calcnt_flop
xbit7 vdd vss q6 clr clrb q7 calcnt_flop
xbit8 vdd vss q7 clr clrb q8 calcnt_flop
xbit9 vdd vss q8 clr clrb q9 calcnt_flop
xbit10 vdd vss q9 clr clrb q10 calcnt_flop
xbit11 vdd vss q10 clr clrb q11 calcnt_flop

* wire load
cw_clrb clrb vss {0.15f*wire}
cw_preb preb vss {0.15f*wire}
cw_lat lat vss {0.15f*wire}
cw_latb latb vss {0.15f*wire}
cw_lk1 lk1 vss {0.15f*wire}
cw_lk2 lk2 vss {0.15f*wire}
cw_gp gp vss {0.15f*wire}
cw_gck gck vss {0.15f*wire}
.ends calcnt

.subckt calcnt_flop vdd vss ck clr clrb q

* local clock phases
Ncbp cb ck vdd vdd pmos_lvt l=20n nfin=1 $ one gate on the previous stage
Ncbn cb ck vss vss nmos_lvt l=20n nfin=1 $ one gate on the previous stage
Ncip ci cb vdd vdd pmos_lvt l=20n nfin=1 $ four pass and keeper gates
Ncin ci cb vss vss nmos_lvt l=20n nfin=1 $ four pass and keeper gates

* master, open while ck is high, takes the slave node (not q)
Nmtn s ci m vss nmos_lvt l=20n nfin=1 $ minimum pass gate
Nmtp s cb m vdd pmos_lvt l=20n nfin=1 $ minimum pass gate
Nmgp1 mb m vdd vdd pmos_lvt l=20n nfin=1 $ one pass gate and keeper
Nmgp2 mb clrb vdd vdd pmos_lvt l=20n nfin=1 $ clear pull-up
Nmgn1 mb m mg vss nmos_lvt l=20n nfin=2 $ two-high pull-down
Nmgn2 mg clrb vss vss nmos_lvt l=20n nfin=2 $ two-high pull-down
Nmkp1 mk1 mb vdd vdd pmos_lvt l=20n nfin=1 $ keeper, minimum
Nmkp2 m ci mk1 vdd pmos_lvt l=20n nfin=1 $ keeper, minimum
Nmkn2 m cb mk2 vss nmos_lvt l=20n nfin=1 $ keeper, minimum
Nmkn1 mk2 mb vss vss nmos_lvt l=20n nfin=1 $ keeper, minimum

* slave, open while ck is low
Nstn mb cb s vss nmos_lvt l=20n nfin=1 $ minimum pass gate
Nstp mb ci s vdd pmos_lvt l=20n nfin=1 $ minimum pass gate
Nsgp1 sg s vdd vdd pmos_lvt l=20n nfin=2 $ two-high pull-up
Nsgp2 q clr sg vdd pmos_lvt l=20n nfin=2 $ two-high pull-up
Nsgn1 q s vss vss nmos_lvt l=20n nfin=1 $ next stage clock and keeper
Nsgn2 q clr vss vss nmos_lvt l=20n nfin=1 $ clear pull-down
Nskp1 sk1 q vdd vdd pmos_lvt l=20n nfin=1 $ keeper, minimum
Nskp2 s cb sk1 vdd pmos_lvt l=20n nfin=1 $ keeper, minimum
Nskn2 s ci sk2 vss nmos_lvt l=20n nfin=1 $ keeper, minimum
Nskn1 sk2 q vss vss nmos_lvt l=20n nfin=1 $ keeper, minimum

* wire load
cw_cb cb vss {0.15f*wire}
cw_ci ci vss {0.15f*wire}
cw_m m vss {0.15f*wire}
cw_mb mb vss {0.15f*wire}
cw_mg mg vss {0.15f*wire}
cw_mk1 mk1 vss {0.15f*wire}
cw_mk2 mk2 vss {0.15f*wire}
cw_s s vss {0.15f*wire}
cw_sg sg vss {0.15f*wire}
cw_sk1 sk1 vss {0.15f*wire}
cw_sk2 sk2 vss {0.15f*wire}
.ends calcnt_flop
