.subckt nonoverlap vdd vss in en phi1 phi2 phi1d phi2d

* input
Ninbp inb in vdd vdd pmos_lvt l=20n nfin=3 $ nor, flop clock and detector
Ninbn inb in vss vss nmos_lvt l=20n nfin=3 $ nor, flop clock and detector
Ninap ina inb vdd vdd pmos_lvt l=20n nfin=3 $ nor and flop clock
Ninan ina inb vss vss nmos_lvt l=20n nfin=3 $ nor and flop clock

* enable retiming
* en is sampled on the rising input edge, while phi1 is already falling, so the enable
* never cuts a phase pulse short
xretime vdd vss en ina inb clear enq nonoverlap_dffr
Nenqbp enqb enq vdd vdd pmos_lvt l=20n nfin=2 $ one nor input
Nenqbn enqb enq vss vss nmos_lvt l=20n nfin=2 $ one nor input

* stopped-clock detector
* The input's high phase charges hold, and the resistor drains it in about 1.4 ns once the
* input stops, well beyond its longest low phase in use (500 ps). The clear then resets the
* retiming flop, which would otherwise keep a random state at power-up with the input at rest.
Nholdp hold inb vdd vdd pmos_lvt l=20n nfin=2 $ recharges within a 170 ps high phase
rhold hold vss {100k*rscale}
chold hold vss {20f*cscale}
Nclearp clear hold vdd vdd pmos_lvt l=20n nfin=1 $ slow input, small crowbar
Nclearn clear hold vss vss nmos_lvt l=20n nfin=1 $ slow input, small crowbar

* nor pair
* phi1 gets the enable; the tied input of phi2 keeps the two pull-up stacks alike
Nn1p1 n1a enqb vdd vdd pmos_lvt l=20n nfin=4 $ three in series
Nn1p2 n1b ina n1a vdd pmos_lvt l=20n nfin=4 $ three in series
Nn1p3 n1 d2 n1b vdd pmos_lvt l=20n nfin=4 $ three in series, latest input next to the output
Nn1n1 n1 enqb vss vss nmos_lvt l=20n nfin=2 $ nor pull-down
Nn1n2 n1 ina vss vss nmos_lvt l=20n nfin=2 $ nor pull-down
Nn1n3 n1 d2 vss vss nmos_lvt l=20n nfin=2 $ nor pull-down
Nn2p1 n2a vss vdd vdd pmos_lvt l=20n nfin=4 $ three in series
Nn2p2 n2b inb n2a vdd pmos_lvt l=20n nfin=4 $ three in series
Nn2p3 n2 d1 n2b vdd pmos_lvt l=20n nfin=4 $ three in series, latest input next to the output
Nn2n1 n2 vss vss vss nmos_lvt l=20n nfin=2 $ matches the enable device of phi1
Nn2n2 n2 inb vss vss nmos_lvt l=20n nfin=2 $ nor pull-down
Nn2n3 n2 d1 vss vss nmos_lvt l=20n nfin=2 $ nor pull-down

* phi1 delay line
Nl1ap l1a n1 vdd vdd pmos_lvt l=20n nfin=2 $ delay stage
Nl1an l1a n1 vss vss nmos_lvt l=20n nfin=2 $ delay stage
Nl1bp phi1 l1a vdd vdd pmos_lvt l=20n nfin=3 $ buffer input and next stage
Nl1bn phi1 l1a vss vss nmos_lvt l=20n nfin=3 $ buffer input and next stage
Nl1cp l1c phi1 vdd vdd pmos_lvt l=20n nfin=2 $ delay stage
Nl1cn l1c phi1 vss vss nmos_lvt l=20n nfin=2 $ delay stage
Nl1dp phi1d l1c vdd vdd pmos_lvt l=20n nfin=3 $ buffer input and next stage
Nl1dn phi1d l1c vss vss nmos_lvt l=20n nfin=3 $ buffer input and next stage
Nl1ep l1e phi1d vdd vdd pmos_lvt l=20n nfin=1 $ feedback delay, sets the gap
Nl1en l1e phi1d vss vss nmos_lvt l=20n nfin=1 $ feedback delay, sets the gap
Nl1fp l1f l1e vdd vdd pmos_lvt l=20n nfin=1 $ feedback delay, sets the gap
Nl1fn l1f l1e vss vss nmos_lvt l=20n nfin=1 $ feedback delay, sets the gap
Nl1gp l1g l1f vdd vdd pmos_lvt l=20n nfin=1 $ feedback delay, sets the gap
Nl1gn l1g l1f vss vss nmos_lvt l=20n nfin=1 $ feedback delay, sets the gap
Nl1hp d1 l1g vdd vdd pmos_lvt l=20n nfin=2 $ drives the nor gate
Nl1hn d1 l1g vss vss nmos_lvt l=20n nfin=2 $ drives the nor gate

* phi2 delay line
Nl2ap l2a n2 vdd vdd pmos_lvt l=20n nfin=2 $ delay stage
Nl2an l2a n2 vss vss nmos_lvt l=20n nfin=2 $ delay stage
Nl2bp phi2 l2a vdd vdd pmos_lvt l=20n nfin=3 $ buffer input and next stage
Nl2bn phi2 l2a vss vss nmos_lvt l=20n nfin=3 $ buffer input and next stage
Nl2cp l2c phi2 vdd vdd pmos_lvt l=20n nfin=2 $ delay stage
Nl2cn l2c phi2 vss vss nmos_lvt l=20n nfin=2 $ delay stage
Nl2dp phi2d l2c vdd vdd pmos_lvt l=20n nfin=3 $ buffer input and next stage
Nl2dn phi2d l2c vss vss nmos_lvt l=20n nfin=3 $ buffer input and next stage
Nl2ep l2e phi2d vdd vdd pmos_lvt l=20n nfin=1 $ feedback delay, sets the gap
Nl2en l2e phi2d vss vss nmos_lvt l=20n nfin=1 $ feedback delay, sets the gap
Nl2fp l2f l2e vdd vdd pmos_lvt l=20n nfin=1 $ feedback delay, sets the gap
Nl2fn l2f l2e vss vss nmos_lvt l=20n nfin=1 $ feedback delay, sets the gap
Nl2gp l2g l2f vdd vdd pmos_lvt l=20n nfin=1 $ feedback delay, sets the gap
Nl2gn l2g l2f vss vss nmos_lvt l=20n nfin=1 $ feedback delay, sets the gap
Nl2hp d2 l2g vdd vdd pmos_lvt l=20n nfin=2 $ drives the nor gate
Nl2hn d2 l2g vss vss nmos_lvt l=20n nfin=2 $ drives the nor gate

* wire loads
cwinb inb vss {0.15f*wire}
cwina ina vss {0.15f*wire}
cwenq enq vss {0.15f*wire}
cwenqb enqb vss {0.15f*wire}
cwhold hold vss {0.15f*wire}
cwclear clear vss {0.15f*wire}
cwn1a n1a vss {0.15f*wire}
cwn1b n1b vss {0.15f*wire}
cwn1 n1 vss {0.15f*wire}
cwn2a n2a vss {0.15f*wire}
cwn2b n2b vss {0.15f*wire}
cwn2 n2 vss {0.15f*wire}
cwl1a l1a vss {0.15f*wire}
cwl1c l1c vss {0.15f*wire}
cwl1e l1e vss {0.15f*wire}
cwl1f l1f vss {0.15f*wire}
cwl1g l1g vss {0.15f*wire}
cwd1 d1 vss {0.15f*wire}
cwl2a l2a vss {0.15f*wire}
cwl2c l2c vss {0.15f*wire}
cwl2e l2e vss {0.15f*wire}
cwl2f l2f vss {0.15f*wire}
cwl2g l2g vss {0.15f*wire}
cwd2 d2 vss {0.15f*wire}
.ends nonoverlap

.subckt nonoverlap_dffr vdd vss d ck ckb clear q

* master, open while ck is low
Nmtn d ckb m vss nmos_lvt l=20n nfin=1 $ minimum, en changes rarely
Nmtp d ck m vdd pmos_lvt l=20n nfin=1 $ minimum, en changes rarely
Nmip mb m vdd vdd pmos_lvt l=20n nfin=1 $ drives the slave gate
Nmin mb m vss vss nmos_lvt l=20n nfin=1 $ drives the slave gate
Nmkp1 mk1 mb vdd vdd pmos_lvt l=20n nfin=1 $ keeper, weak
Nmkp2 m ckb mk1 vdd pmos_lvt l=20n nfin=1 $ keeper, weak
Nmkn2 m ck mk2 vss nmos_lvt l=20n nfin=1 $ keeper, weak
Nmkn1 mk2 mb vss vss nmos_lvt l=20n nfin=1 $ keeper, weak

* slave, open while ck is high; clear forces q low
Nstn mb ck s vss nmos_lvt l=20n nfin=1 $ minimum, en changes rarely
Nstp mb ckb s vdd pmos_lvt l=20n nfin=1 $ minimum, en changes rarely
Nsp1 sa clear vdd vdd pmos_lvt l=20n nfin=2 $ nor2 stack
Nsp2 q s sa vdd pmos_lvt l=20n nfin=2 $ nor2 stack
Nsn1 q clear vss vss nmos_lvt l=20n nfin=1 $ nor2 pull-down
Nsn2 q s vss vss nmos_lvt l=20n nfin=1 $ nor2 pull-down
Nskp1 sk1 q vdd vdd pmos_lvt l=20n nfin=1 $ keeper, weak
Nskp2 s ck sk1 vdd pmos_lvt l=20n nfin=1 $ keeper, weak
Nskn2 s ckb sk2 vss nmos_lvt l=20n nfin=1 $ keeper, weak
Nskn1 sk2 q vss vss nmos_lvt l=20n nfin=1 $ keeper, weak

* wire loads
cwm m vss {0.15f*wire}
cwmb mb vss {0.15f*wire}
cwmk1 mk1 vss {0.15f*wire}
cwmk2 mk2 vss {0.15f*wire}
cws s vss {0.15f*wire}
cwsa sa vss {0.15f*wire}
cwsk1 sk1 vss {0.15f*wire}
cwsk2 sk2 vss {0.15f*wire}
.ends nonoverlap_dffr
