.subckt postdiv vdd vss in sel1 sel0 en out

* clock
Nclkinp inb in vdd vdd pmos_lvt l=20n nfin=2 $ light load on the ring
Nclkinn inb in vss vss nmos_lvt l=20n nfin=2 $ light load on the ring
Nckp ck inb vdd vdd pmos_lvt l=20n nfin=5 $ 30 fins of flop clock gates
Nckn ck inb vss vss nmos_lvt l=20n nfin=5 $ 30 fins of flop clock gates
Nckbp ckb ck vdd vdd pmos_lvt l=20n nfin=5 $ 30 fins of flop clock gates
Nckbn ckb ck vss vss nmos_lvt l=20n nfin=5 $ 30 fins of flop clock gates

* mode decode
Ndiv2p1 div2a sel1 vdd vdd pmos_lvt l=20n nfin=1 $ static select
Ndiv2p2 div2 sel0 div2a vdd pmos_lvt l=20n nfin=1 $ static select
Ndiv2n1 div2 sel1 vss vss nmos_lvt l=20n nfin=1 $ static select
Ndiv2n2 div2 sel0 vss vss nmos_lvt l=20n nfin=1 $ static select
Ndiv2bp div2b div2 vdd vdd pmos_lvt l=20n nfin=1 $ static select
Ndiv2bn div2b div2 vss vss nmos_lvt l=20n nfin=1 $ static select

* enable synchroniser
xsync1 vdd vss en ck ckb ena postdiv_dff
xsync2 vdd vss ena ck ckb ens postdiv_dff

* last-pulse flag
* done is set by the output's rising edge once ens is low, so the final output pulse always
* starts after the enable has fallen and the phase generator samples a settled enable on it
Ndap1 dam done vdd vdd pmos_lvt l=20n nfin=2 $ two in series
Ndap2 dai q0 dam vdd pmos_lvt l=20n nfin=2 $ two in series
Ndap3 dai q1b dam vdd pmos_lvt l=20n nfin=2 $ two in series
Ndan1 dai done vss vss nmos_lvt l=20n nfin=1 $ aoi21 pull-down
Ndan2 dai q0 dan vss nmos_lvt l=20n nfin=2 $ two in series
Ndan3 dan q1b vss vss nmos_lvt l=20n nfin=2 $ two in series
Ndnp1 dnm ens vdd vdd pmos_lvt l=20n nfin=2 $ two in series
Ndnp2 dnext dai dnm vdd pmos_lvt l=20n nfin=2 $ two in series
Ndnn1 dnext ens vss vss nmos_lvt l=20n nfin=1 $ nor2 pull-down
Ndnn2 dnext dai vss vss nmos_lvt l=20n nfin=1 $ nor2 pull-down
xdone vdd vss dnext ck ckb done postdiv_dff

* next state of q0, aoi222: not (div2 q0 + div2b q1 + done q0b)
Nd0p1 d0a div2 vdd vdd pmos_lvt l=20n nfin=2 $ three in series, settles within a 7 GHz cycle
Nd0p2 d0a q0 vdd vdd pmos_lvt l=20n nfin=2 $ three in series, settles within a 7 GHz cycle
Nd0p3 d0b div2b d0a vdd pmos_lvt l=20n nfin=2 $ three in series, settles within a 7 GHz cycle
Nd0p4 d0b q1 d0a vdd pmos_lvt l=20n nfin=2 $ three in series, settles within a 7 GHz cycle
Nd0p5 d0 done d0b vdd pmos_lvt l=20n nfin=2 $ three in series, settles within a 7 GHz cycle
Nd0p6 d0 q0b d0b vdd pmos_lvt l=20n nfin=2 $ three in series, settles within a 7 GHz cycle
Nd0n1 d0 div2 d0c vss nmos_lvt l=20n nfin=2 $ two in series
Nd0n2 d0c q0 vss vss nmos_lvt l=20n nfin=2 $ two in series
Nd0n3 d0 div2b d0d vss nmos_lvt l=20n nfin=2 $ two in series
Nd0n4 d0d q1 vss vss nmos_lvt l=20n nfin=2 $ two in series
Nd0n5 d0 done d0e vss nmos_lvt l=20n nfin=2 $ two in series
Nd0n6 d0e q0b vss vss nmos_lvt l=20n nfin=2 $ two in series
xq0 vdd vss d0 ck ckb q0 postdiv_dff

* next state of q1, aoi21: not (div3 q1 + q0b)
Nd1p1 d1a sel0 vdd vdd pmos_lvt l=20n nfin=2 $ aoi21 pull-up
Nd1p2 d1a q1 vdd vdd pmos_lvt l=20n nfin=2 $ aoi21 pull-up
Nd1p3 d1 q0b d1a vdd pmos_lvt l=20n nfin=2 $ aoi21 pull-up
Nd1n1 d1 sel0 d1b vss nmos_lvt l=20n nfin=2 $ two in series
Nd1n2 d1b q1 vss vss nmos_lvt l=20n nfin=2 $ two in series
Nd1n3 d1 q0b vss vss nmos_lvt l=20n nfin=1 $ single device pull-down
xq1 vdd vss d1 ck ckb q1 postdiv_dff

* state complements
Nq0bp q0b q0 vdd vdd pmos_lvt l=20n nfin=2 $ drives two gates
Nq0bn q0b q0 vss vss nmos_lvt l=20n nfin=2 $ drives two gates
Nq1bp q1b q1 vdd vdd pmos_lvt l=20n nfin=1 $ one gate
Nq1bn q1b q1 vss vss nmos_lvt l=20n nfin=1 $ one gate

* output
Noutap outa q1 vdd vdd pmos_lvt l=20n nfin=3 $ fast rise offsets the slow flop fall
Noutan outa q1 vss vss nmos_lvt l=20n nfin=2 $ fanout 3 stage
Noutp out outa vdd vdd pmos_lvt l=20n nfin=5 $ phase generator input and wire
Noutn out outa vss vss nmos_lvt l=20n nfin=7 $ trimmed against pmos for 50 % duty

* wire loads
cwinb inb vss {0.15f*wire}
cwck ck vss {0.15f*wire}
cwckb ckb vss {0.15f*wire}
cwdiv2a div2a vss {0.15f*wire}
cwdiv2 div2 vss {0.15f*wire}
cwdiv2b div2b vss {0.15f*wire}
cwena ena vss {0.15f*wire}
cwens ens vss {0.15f*wire}
cwdam dam vss {0.15f*wire}
cwdai dai vss {0.15f*wire}
cwdan dan vss {0.15f*wire}
cwdnm dnm vss {0.15f*wire}
cwdnext dnext vss {0.15f*wire}
cwdone done vss {0.15f*wire}
cwd0a d0a vss {0.15f*wire}
cwd0b d0b vss {0.15f*wire}
cwd0c d0c vss {0.15f*wire}
cwd0d d0d vss {0.15f*wire}
cwd0e d0e vss {0.15f*wire}
cwd0 d0 vss {0.15f*wire}
cwq0 q0 vss {0.15f*wire}
cwd1a d1a vss {0.15f*wire}
cwd1b d1b vss {0.15f*wire}
cwd1 d1 vss {0.15f*wire}
cwq1 q1 vss {0.15f*wire}
cwq0b q0b vss {0.15f*wire}
cwq1b q1b vss {0.15f*wire}
cwouta outa vss {0.15f*wire}
.ends postdiv

.subckt postdiv_dff vdd vss d ck ckb q

* master, open while ck is low
Nmtn d ckb m vss nmos_lvt l=20n nfin=2 $ pass gate, 70 ps half cycle
Nmtp d ck m vdd pmos_lvt l=20n nfin=2 $ pass gate, 70 ps half cycle
Nmip mb m vdd vdd pmos_lvt l=20n nfin=2 $ drives the slave gate
Nmin mb m vss vss nmos_lvt l=20n nfin=2 $ drives the slave gate
Nmkp1 mk1 mb vdd vdd pmos_lvt l=20n nfin=1 $ keeper, weak
Nmkp2 m ckb mk1 vdd pmos_lvt l=20n nfin=1 $ keeper, weak
Nmkn2 m ck mk2 vss nmos_lvt l=20n nfin=1 $ keeper, weak
Nmkn1 mk2 mb vss vss nmos_lvt l=20n nfin=1 $ keeper, weak

* slave, open while ck is high
Nstn mb ck s vss nmos_lvt l=20n nfin=2 $ pass gate, 70 ps half cycle
Nstp mb ckb s vdd pmos_lvt l=20n nfin=2 $ pass gate, 70 ps half cycle
Nsip q s vdd vdd pmos_lvt l=20n nfin=3 $ up to four gates and a keeper
Nsin q s vss vss nmos_lvt l=20n nfin=3 $ up to four gates and a keeper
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
cwsk1 sk1 vss {0.15f*wire}
cwsk2 sk2 vss {0.15f*wire}
.ends postdiv_dff
