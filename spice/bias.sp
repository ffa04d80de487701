.subckt bias vdd vss pd ibias vstarve vpre vsel1 vsel0

* power-down controls
Npd1 pdb pd vss vss nmos_lvt l=20n nfin=2 $ local inverter load
Nppd1 pdb pd vdd vdd pmos_lvt l=20n nfin=2 $ local inverter load
Nst1 vstarve pdb vss vss nmos_lvt l=20n nfin=4 $ static, drives the ring header gate
Npst1 vstarve pdb vdd vdd pmos_lvt l=20n nfin=4 $ static, drives the ring header gate

* preset ladder
Nphdr top pd vdd vdd pmos_lvt l=20n nfin=192 $ 0.35 mA with about 1.5 % of vdd across it
rl5 top vhi {700*rscale}
rl4 vhi vmid {300*rscale}
rl3 vmid vlo {300*rscale}
rl2 vlo vtap {400*rscale}
rl1 vtap vss {300*rscale}

* reference, the 0.15 vdd tap across rref, 8 uA at tt
* the current scales as vdd over rscale, so Icp times R1 holds over the passive spread
Npd vp vp vdd vdd pmos_lvt l=80n nfin=12 $ mirror diode at 8 uA, long for matching
Npa g vp vdd vdd pmos_lvt l=80n nfin=12 $ matches npd
Na g g vtap vss nmos_lvt l=80n nfin=8 $ vgs copy of nb, low density for headroom
Nb vp g src vss nmos_lvt l=80n nfin=8 $ follows vtap onto rref
rref src vss {13k*rscale}
cvp vp vdd {0.5p*cscale}

* start-up
Npk sense vp vdd vdd pmos_lvt l=80n nfin=1 $ a twelfth of the reference when running
Nk sense vtap vss vss nmos_lvt l=80n nfin=1 $ weak pull-down, subthreshold
Ns1 kick sense vss vss nmos_lvt l=20n nfin=1 $ nor of sense and pd
Ns2 kick pd vss vss nmos_lvt l=20n nfin=1 $ nor of sense and pd
Nps1 kmid sense vdd vdd pmos_lvt l=20n nfin=1 $ nor of sense and pd
Nps2 kick pd kmid vdd pmos_lvt l=20n nfin=1 $ nor of sense and pd
Nkick vp kick vss vss nmos_lvt l=40n nfin=1 $ pulls the mirror on until sense rises
Nclr sense pd vss vss nmos_lvt l=20n nfin=1 $ clears sense so the next release restarts

* power-down of the reference
Npoff vp pdb vdd vdd pmos_lvt l=20n nfin=1 $ holds the mirror off
Noff g pd vss vss nmos_lvt l=20n nfin=1 $ holds the loop at zero

* output to the pump diode
Npout ibias vp vdd vdd pmos_lvt l=80n nfin=12 $ copies 8 uA into the pump

* preset decoder
Nsb1 sel1b vsel1 vss vss nmos_lvt l=20n nfin=1 $ decoder, local load
Npsb1 sel1b vsel1 vdd vdd pmos_lvt l=20n nfin=1 $ decoder, local load
Nsb0 sel0b vsel0 vss vss nmos_lvt l=20n nfin=1 $ decoder, local load
Npsb0 sel0b vsel0 vdd vdd pmos_lvt l=20n nfin=1 $ decoder, local load
Nlo1 lo vsel1 vss vss nmos_lvt l=20n nfin=1 $ nor for lo, drives a tg gate
Nlo2 lo vsel0 vss vss nmos_lvt l=20n nfin=1 $ nor for lo, drives a tg gate
Nplo1 lom vsel1 vdd vdd pmos_lvt l=20n nfin=2 $ nor for lo, drives a tg gate
Nplo2 lo vsel0 lom vdd pmos_lvt l=20n nfin=2 $ nor for lo, drives a tg gate
Nlo3 lob lo vss vss nmos_lvt l=20n nfin=1 $ static select, speed unimportant
Nplo3 lob lo vdd vdd pmos_lvt l=20n nfin=1 $ static select, speed unimportant
Nhi1 hi sel1b vss vss nmos_lvt l=20n nfin=1 $ nor for hi, drives a tg gate
Nhi2 hi vsel0 vss vss nmos_lvt l=20n nfin=1 $ nor for hi, drives a tg gate
Nphi1 him sel1b vdd vdd pmos_lvt l=20n nfin=2 $ nor for hi, drives a tg gate
Nphi2 hi vsel0 him vdd pmos_lvt l=20n nfin=2 $ nor for hi, drives a tg gate
Nhi3 hib hi vss vss nmos_lvt l=20n nfin=1 $ static select, speed unimportant
Nphi3 hib hi vdd vdd pmos_lvt l=20n nfin=1 $ static select, speed unimportant

* preset transmission gates
Ntlo vlo lo vpre vss nmos_lvt l=20n nfin=64 $ about 0.2 kohm at mid-rail, ss_hot
Nptlo vlo lob vpre vdd pmos_lvt l=20n nfin=64 $ about 0.2 kohm at mid-rail, ss_hot
Ntmid vmid vsel0 vpre vss nmos_lvt l=20n nfin=64 $ about 0.2 kohm at mid-rail, ss_hot
Nptmid vmid sel0b vpre vdd pmos_lvt l=20n nfin=64 $ about 0.2 kohm at mid-rail, ss_hot
Nthi vhi hi vpre vss nmos_lvt l=20n nfin=64 $ about 0.2 kohm at mid-rail, ss_hot
Npthi vhi hib vpre vdd pmos_lvt l=20n nfin=64 $ about 0.2 kohm at mid-rail, ss_hot

* wire loads
cw1 pdb vss {0.15f*wire}
cw2 top vss {0.15f*wire}
cw3 vhi vss {0.15f*wire}
cw4 vmid vss {0.15f*wire}
cw5 vlo vss {0.15f*wire}
cw6 vtap vss {0.15f*wire}
cw7 vp vss {0.15f*wire}
cw8 g vss {0.15f*wire}
cw9 src vss {0.15f*wire}
cw10 sense vss {0.15f*wire}
cw11 kick vss {0.15f*wire}
cw12 kmid vss {0.15f*wire}
cw13 sel1b vss {0.15f*wire}
cw14 sel0b vss {0.15f*wire}
cw15 lob vss {0.15f*wire}
cw16 lom vss {0.15f*wire}
cw17 lo vss {0.15f*wire}
cw18 hib vss {0.15f*wire}
cw19 him vss {0.15f*wire}
cw20 hi vss {0.15f*wire}
.ends bias
