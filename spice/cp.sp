.subckt cp vdd vss up upb dn dnb trim3 trim2 trim1 trim0 en ibias vctrl

* bias mirrors, one unit is the bias block's ILSB (5.5 uA at tt)
Nbd ibias ibias vss vss nmos_lvt l=40n nfin=2 $ takes ibias from the bias block
Nref vbp ibias vss vss nmos_lvt l=40n nfin=2 $ one unit for the pmos mirror
Nbp vbp vbp vdd vdd pmos_lvt l=40n nfin=4 $ pmos unit diode
cbn ibias vss {0.2p*cscale}
cbp vbp vdd {0.2p*cscale}

* leg enables
Nenb enb en vss vss nmos_lvt l=20n nfin=1 $ static control
Npenb enb en vdd vdd pmos_lvt l=20n nfin=1 $ static control
xe0 vdd vss trim0 en enb e0 e0b cp_enable
xe1 vdd vss trim1 en enb e1 e1b cp_enable
xe2 vdd vss trim2 en enb e2 e2b cp_enable
xe3 vdd vss trim3 en enb e3 e3b cp_enable

* leg gates, switched between the mirror and the rail
xgb vdd vss en enb ibias vbp gnb gpb cp_gate
xg0 vdd vss e0 e0b ibias vbp gn0 gp0 cp_gate
xg1 vdd vss e1 e1b ibias vbp gn1 gp1 cp_gate
xg2 vdd vss e2 e2b ibias vbp gn2 gp2 cp_gate
xg3 vdd vss e3 e3b ibias vbp gn3 gp3 cp_gate

* source legs, 8 + trim units
Nsb src gpb vdd vdd pmos_lvt l=40n nfin=32 $ base, 8 units
Ns0 src gp0 vdd vdd pmos_lvt l=40n nfin=4 $ trim0, 1 unit
Ns1 src gp1 vdd vdd pmos_lvt l=40n nfin=8 $ trim1, 2 units
Ns2 src gp2 vdd vdd pmos_lvt l=40n nfin=16 $ trim2, 4 units
Ns3 src gp3 vdd vdd pmos_lvt l=40n nfin=32 $ trim3, 8 units

* sink legs, 8 + trim units
Nkb snk gnb vss vss nmos_lvt l=40n nfin=16 $ base, 8 units
Nk0 snk gn0 vss vss nmos_lvt l=40n nfin=2 $ trim0, 1 unit
Nk1 snk gn1 vss vss nmos_lvt l=40n nfin=4 $ trim1, 2 units
Nk2 snk gn2 vss vss nmos_lvt l=40n nfin=8 $ trim2, 4 units
Nk3 snk gn3 vss vss nmos_lvt l=40n nfin=16 $ trim3, 8 units

* switch drive, the pass gates on the down side match the up side inverters
Nui1 su upb vss vss nmos_lvt l=20n nfin=4 $ drives 48 fins of switch gate
Npui1 su upb vdd vdd pmos_lvt l=20n nfin=6 $ drives 48 fins of switch gate
Nui2 sub up vss vss nmos_lvt l=20n nfin=4 $ drives 48 fins of switch gate
Npui2 sub up vdd vdd pmos_lvt l=20n nfin=6 $ drives 48 fins of switch gate
Ndt1 dn vdd sd vss nmos_lvt l=20n nfin=4 $ delay match to the up inverters
Npdt1 dn vss sd vdd pmos_lvt l=20n nfin=4 $ delay match to the up inverters
Ndt2 dnb vdd sdb vss nmos_lvt l=20n nfin=4 $ delay match to the up inverters
Npdt2 dnb vss sdb vdd pmos_lvt l=20n nfin=4 $ delay match to the up inverters

* steering gates
Nwu src su vctrl vss nmos_lvt l=20n nfin=24 $ about 0.5 kohm at mid-rail, ss_hot
Npwu src sub vctrl vdd pmos_lvt l=20n nfin=24 $ about 0.5 kohm at mid-rail, ss_hot
Nwud src sub dumpu vss nmos_lvt l=20n nfin=24 $ same as the output side
Npwud src su dumpu vdd pmos_lvt l=20n nfin=24 $ same as the output side
Nwd snk sd vctrl vss nmos_lvt l=20n nfin=24 $ about 0.5 kohm at mid-rail, ss_hot
Npwd snk sdb vctrl vdd pmos_lvt l=20n nfin=24 $ about 0.5 kohm at mid-rail, ss_hot
Nwdd snk sdb dumpd vss nmos_lvt l=20n nfin=24 $ same as the output side
Npwdd snk sd dumpd vdd pmos_lvt l=20n nfin=24 $ same as the output side

* dumps sit near mid-rail
Ndu dumpu dumpu vss vss nmos_lvt l=40n nfin=28 $ 112 uA at about half vdd
Npdd dumpd dumpd vdd vdd pmos_lvt l=40n nfin=56 $ 112 uA at about half vdd

cw1 vbp vss {0.15f*wire}
cw2 enb vss {0.15f*wire}
cw3 e0 vss {0.15f*wire}
cw4 e0b vss {0.15f*wire}
cw5 e1 vss {0.15f*wire}
cw6 e1b vss {0.15f*wire}
cw7 e2 vss {0.15f*wire}
cw8 e2b vss {0.15f*wire}
cw9 e3 vss {0.15f*wire}
cw10 e3b vss {0.15f*wire}
cw11 gnb vss {0.15f*wire}
cw12 gpb vss {0.15f*wire}
cw13 gn0 vss {0.15f*wire}
cw14 gp0 vss {0.15f*wire}
cw15 gn1 vss {0.15f*wire}
cw16 gp1 vss {0.15f*wire}
cw17 gn2 vss {0.15f*wire}
cw18 gp2 vss {0.15f*wire}
cw19 gn3 vss {0.15f*wire}
cw20 gp3 vss {0.15f*wire}
cw21 src vss {0.15f*wire}
cw22 snk vss {0.15f*wire}
cw23 su vss {0.15f*wire}
cw24 sub vss {0.15f*wire}
cw25 sd vss {0.15f*wire}
cw26 sdb vss {0.15f*wire}
cw27 dumpu vss {0.15f*wire}
cw28 dumpd vss {0.15f*wire}
.ends cp

.subckt cp_enable vdd vss trim en enb on onb
Nn1 trim en on vss nmos_lvt l=20n nfin=1 $ static pass, no stack left floating
Np1 trim enb on vdd pmos_lvt l=20n nfin=1 $ static pass, no stack left floating
Nn2 on enb vss vss nmos_lvt l=20n nfin=1 $ holds the leg off while en is low
Nn3 onb on vss vss nmos_lvt l=20n nfin=1 $ static inverter
Np3 onb on vdd vdd pmos_lvt l=20n nfin=1 $ static inverter
.ends cp_enable

.subckt cp_gate vdd vss on onb vbn vbp gn gp
Nn1 vbn on gn vss nmos_lvt l=20n nfin=1 $ static pass, no dc current
Np1 vbn onb gn vdd pmos_lvt l=20n nfin=1 $ static pass, no dc current
Nn2 gn onb vss vss nmos_lvt l=20n nfin=1 $ holds the sink leg off
Nn3 vbp on gp vss nmos_lvt l=20n nfin=1 $ static pass, no dc current
Np3 vbp onb gp vdd pmos_lvt l=20n nfin=1 $ static pass, no dc current
Np4 gp on vdd vdd pmos_lvt l=20n nfin=1 $ holds the source leg off
.ends cp_gate
