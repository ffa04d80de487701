.subckt track vdd vss vctrl vmid vtpre en pre vtrack

* enable and preset inverters
Nenp enb en vdd vdd pmos_lvt l=20n nfin=1 $ static, local load
Nenn enb en vss vss nmos_lvt l=20n nfin=1 $ static, local load
Nprp preb pre vdd vdd pmos_lvt l=20n nfin=1 $ static, local load
Nprn preb pre vss vss nmos_lvt l=20n nfin=1 $ static, local load

* tail bias, off while en is low
rbias vdd nbias {1.6meg*rscale}
Nbd nbias nbias nsw vss nmos_lvt l=200n nfin=10 $ diode, ten times each tail
Nbsw nsw en vss vss nmos_lvt l=20n nfin=2 $ cuts the bias while en is low
Nbclr nbias enb vss vss nmos_lvt l=20n nfin=1 $ holds the tails off while en is low
Nt1 s1 nbias vss vss nmos_lvt l=200n nfin=1 $ tail of the vctrl side
Nt2 s2 nbias vss vss nmos_lvt l=200n nfin=1 $ tail of the vmid side

* input pair, one resistor between the sources
* the resistor sets gm near 2/rdeg and caps the output at one tail current, which bounds the
* tracked loop's unity gain at every corner
Nin1 d1 vctrl s1 vss nmos_lvt l=200n nfin=4 $ input, long for offset and flicker
Nin2 d2 vmid s2 vss nmos_lvt l=200n nfin=4 $ input, long for offset and flicker
rdeg s1 s2 {12meg*rscale} $ tracked loop near 10 kHz at ss_hot and M = 16, so vctrl is back within half a landing in 20 us

* mirrors to the output, current out when vctrl is above vmid
* each mirror leg has its own source resistor, which holds the copies to their diodes although
* the output sits well away from the diode voltages
Npl1 d1 d1 pl1 vdd pmos_lvt l=200n nfin=2 $ diode load of the vctrl side
Npl2 d2 d2 pl2 vdd pmos_lvt l=200n nfin=2 $ diode load of the vmid side
Npo1 ot d1 po1 vdd pmos_lvt l=200n nfin=2 $ sources the vctrl side current
Npo2 m2 d2 po2 vdd pmos_lvt l=200n nfin=2 $ copies the vmid side current down
rpl1 vdd pl1 {4meg*rscale}
rpl2 vdd pl2 {4meg*rscale}
rpo1 vdd po1 {4meg*rscale}
rpo2 vdd po2 {4meg*rscale}
Nnm2 m2 m2 nm2 vss nmos_lvt l=200n nfin=2 $ diode of the lower mirror
Nno2 ot m2 no2 vss nmos_lvt l=200n nfin=2 $ sinks the vmid side current
rnm2 nm2 vss {4meg*rscale}
rno2 no2 vss {4meg*rscale}

* output gate, holds vtrack while en is low
Ngn ot en vtrack vss nmos_lvt l=20n nfin=1 $ small, leakage into the hold capacitor
Ngp ot enb vtrack vdd pmos_lvt l=20n nfin=1 $ small, leakage into the hold capacitor

* preset gate
Npn vtpre pre vtrack vss nmos_lvt l=20n nfin=8 $ small against the preset diode's own resistance
Npp vtpre preb vtrack vdd pmos_lvt l=20n nfin=8 $ small against the preset diode's own resistance

* integrating capacitor
chold vtrack vss {40p*cscale}

* wire loads
cw1 enb vss {0.15f*wire}
cw2 preb vss {0.15f*wire}
cw3 nbias vss {0.15f*wire}
cw4 nsw vss {0.15f*wire}
cw5 s1 vss {0.15f*wire}
cw6 s2 vss {0.15f*wire}
cw7 d1 vss {0.15f*wire}
cw8 d2 vss {0.15f*wire}
cw9 m2 vss {0.15f*wire}
cw10 ot vss {0.15f*wire}
cw11 pl1 vss {0.15f*wire}
cw12 pl2 vss {0.15f*wire}
cw13 po1 vss {0.15f*wire}
cw14 po2 vss {0.15f*wire}
cw15 nm2 vss {0.15f*wire}
cw16 no2 vss {0.15f*wire}
cw17 vtrack vss {2f*wire}
.ends track
