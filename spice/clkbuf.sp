.subckt clkbuf vdd vss in1 in2 in1d in2d out1 out2 out1d out2d

* phase 1
Nb1ap b1a in1 vdd vdd pmos_lvt l=20n nfin=1 $ small load on the phase generator
Nb1an b1a in1 vss vss nmos_lvt l=20n nfin=1 $ small load on the phase generator
Nb1bp b1b b1a vdd vdd pmos_lvt l=20n nfin=5 $ taper of about 4
Nb1bn b1b b1a vss vss nmos_lvt l=20n nfin=5 $ taper of about 4
Nb1cp b1c b1b vdd vdd pmos_lvt l=20n nfin=18 $ taper of about 4
Nb1cn b1c b1b vss vss nmos_lvt l=20n nfin=17 $ taper of about 4
Nb1dp out1 b1c vdd vdd pmos_lvt l=20n nfin=68 $ 105 fF load, 35 ps edges
Nb1dn out1 b1c vss vss nmos_lvt l=20n nfin=62 $ 105 fF load, 35 ps edges

* phase 2
Nb2ap b2a in2 vdd vdd pmos_lvt l=20n nfin=1 $ small load on the phase generator
Nb2an b2a in2 vss vss nmos_lvt l=20n nfin=1 $ small load on the phase generator
Nb2bp b2b b2a vdd vdd pmos_lvt l=20n nfin=5 $ taper of about 4
Nb2bn b2b b2a vss vss nmos_lvt l=20n nfin=5 $ taper of about 4
Nb2cp b2c b2b vdd vdd pmos_lvt l=20n nfin=18 $ taper of about 4
Nb2cn b2c b2b vss vss nmos_lvt l=20n nfin=17 $ taper of about 4
Nb2dp out2 b2c vdd vdd pmos_lvt l=20n nfin=68 $ 105 fF load, 35 ps edges
Nb2dn out2 b2c vss vss nmos_lvt l=20n nfin=62 $ 105 fF load, 35 ps edges

* phase 1d
Nb1dap b1da in1d vdd vdd pmos_lvt l=20n nfin=1 $ small load on the phase generator
Nb1dan b1da in1d vss vss nmos_lvt l=20n nfin=1 $ small load on the phase generator
Nb1dbp b1db b1da vdd vdd pmos_lvt l=20n nfin=5 $ taper of about 4
Nb1dbn b1db b1da vss vss nmos_lvt l=20n nfin=5 $ taper of about 4
Nb1dcp b1dc b1db vdd vdd pmos_lvt l=20n nfin=18 $ taper of about 4
Nb1dcn b1dc b1db vss vss nmos_lvt l=20n nfin=17 $ taper of about 4
Nb1ddp out1d b1dc vdd vdd pmos_lvt l=20n nfin=68 $ 105 fF load, 35 ps edges
Nb1ddn out1d b1dc vss vss nmos_lvt l=20n nfin=62 $ 105 fF load, 35 ps edges

* phase 2d
Nb2dap b2da in2d vdd vdd pmos_lvt l=20n nfin=1 $ small load on the phase generator
Nb2dan b2da in2d vss vss nmos_lvt l=20n nfin=1 $ small load on the phase generator
Nb2dbp b2db b2da vdd vdd pmos_lvt l=20n nfin=5 $ taper of about 4
Nb2dbn b2db b2da vss vss nmos_lvt l=20n nfin=5 $ taper of about 4
Nb2dcp b2dc b2db vdd vdd pmos_lvt l=20n nfin=18 $ taper of about 4
Nb2dcn b2dc b2db vss vss nmos_lvt l=20n nfin=17 $ taper of about 4
Nb2ddp out2d b2dc vdd vdd pmos_lvt l=20n nfin=68 $ 105 fF load, 35 ps edges
Nb2ddn out2d b2dc vss vss nmos_lvt l=20n nfin=62 $ 105 fF load, 35 ps edges

* wire loads
cwb1a b1a vss {0.15f*wire}
cwb1b b1b vss {0.15f*wire}
cwb1c b1c vss {0.15f*wire}
cwb2a b2a vss {0.15f*wire}
cwb2b b2b vss {0.15f*wire}
cwb2c b2c vss {0.15f*wire}
cwb1da b1da vss {0.15f*wire}
cwb1db b1db vss {0.15f*wire}
cwb1dc b1dc vss {0.15f*wire}
cwb2da b2da vss {0.15f*wire}
cwb2db b2db vss {0.15f*wire}
cwb2dc b2dc vss {0.15f*wire}
.ends clkbuf
