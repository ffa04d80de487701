.subckt bias vdd vss pd ibias vpre vsel1 vsel0 vmid vtpre

* power-down controls
Npd1 pdb pd vss vss nmos_lvt l=20n nfin=2 $ local inverter load
Nppd1 pdb pd vdd vdd pmos_lvt l=20n nfin=2 $ local inverter load

* preset ladder
Nphdr top pd vdd vdd pmos_lvt l=20n nfin=192 $ 0.35 mA with about 1.5 % of vdd across it
rl6 top vhi {700*rscale}
rl5 vhi vfour {200*rscale}
rl4 vfour vmid {100*rscale}
rl3 vmid vlo {300*rscale}
rl2 vlo vtap {400*rscale}
rl1 vtap vss {300*rscale}

* reference, the 0.15 vdd tap across rref, 5.5 uA at tt
* the current scales as vdd over rscale, so Icp times R1 holds over the passive spread
Npd vp vp vdd vdd pmos_lvt l=80n nfin=12 $ mirror diode at the reference current, long for matching
Npa g vp vdd vdd pmos_lvt l=80n nfin=12 $ matches npd
Na g g vtap vss nmos_lvt l=80n nfin=8 $ vgs copy of nb, low density for headroom
Nb vp g src vss nmos_lvt l=80n nfin=8 $ follows vtap onto rref
rref src vss {19.5k*rscale}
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
Npout ibias vp vdd vdd pmos_lvt l=80n nfin=12 $ copies the reference into the pump

* tracker preset, the gate voltage at which the ring's footer carries four times this diode's current
* a current preset holds the ring's speed to the reference current over process, where a ladder tap
* would leave it to the footer's threshold
Nptp vtpre vp vdd vdd pmos_lvt l=80n nfin=90 $ 40 uA at tt, charges the tracker capacitor within the preset time
Ntpd vtpre vtpre vss vss nmos_lvt l=80n nfin=16 $ diode, same length and a quarter of the footer

* preset decoder, 0 vlo, 1 vmid, 2 vhi, 3 vfour
Nsb1 sel1b vsel1 vss vss nmos_lvt l=20n nfin=1 $ decoder, local load
Npsb1 sel1b vsel1 vdd vdd pmos_lvt l=20n nfin=1 $ decoder, local load
Nsb0 sel0b vsel0 vss vss nmos_lvt l=20n nfin=1 $ decoder, local load
Npsb0 sel0b vsel0 vdd vdd pmos_lvt l=20n nfin=1 $ decoder, local load
Nnlo1 lo vsel1 vss vss nmos_lvt l=20n nfin=1 $ nor for lo, drives a tg gate
Nnlo2 lo vsel0 vss vss nmos_lvt l=20n nfin=1 $ nor for lo, drives a tg gate
Nplo1 lom vsel1 vdd vdd pmos_lvt l=20n nfin=2 $ nor for lo, drives a tg gate
Nplo2 lo vsel0 lom vdd pmos_lvt l=20n nfin=2 $ nor for lo, drives a tg gate
Nnlo3 lob lo vss vss nmos_lvt l=20n nfin=1 $ static select, speed unimportant
Nplo3 lob lo vdd vdd pmos_lvt l=20n nfin=1 $ static select, speed unimportant
Nnmid1 mid vsel1 vss vss nmos_lvt l=20n nfin=1 $ nor for mid, drives a tg gate
Nnmid2 mid sel0b vss vss nmos_lvt l=20n nfin=1 $ nor for mid, drives a tg gate
Npmid1 midm vsel1 vdd vdd pmos_lvt l=20n nfin=2 $ nor for mid, drives a tg gate
Npmid2 mid sel0b midm vdd pmos_lvt l=20n nfin=2 $ nor for mid, drives a tg gate
Nnmid3 midb mid vss vss nmos_lvt l=20n nfin=1 $ static select, speed unimportant
Npmid3 midb mid vdd vdd pmos_lvt l=20n nfin=1 $ static select, speed unimportant
Nnhi1 hi sel1b vss vss nmos_lvt l=20n nfin=1 $ nor for hi, drives a tg gate
Nnhi2 hi vsel0 vss vss nmos_lvt l=20n nfin=1 $ nor for hi, drives a tg gate
Nphi1 him sel1b vdd vdd pmos_lvt l=20n nfin=2 $ nor for hi, drives a tg gate
Nphi2 hi vsel0 him vdd pmos_lvt l=20n nfin=2 $ nor for hi, drives a tg gate
Nnhi3 hib hi vss vss nmos_lvt l=20n nfin=1 $ static select, speed unimportant
Nphi3 hib hi vdd vdd pmos_lvt l=20n nfin=1 $ static select, speed unimportant
Nnfour1 four sel1b vss vss nmos_lvt l=20n nfin=1 $ nor for four, drives a tg gate
Nnfour2 four sel0b vss vss nmos_lvt l=20n nfin=1 $ nor for four, drives a tg gate
Npfour1 fourm sel1b vdd vdd pmos_lvt l=20n nfin=2 $ nor for four, drives a tg gate
Npfour2 four sel0b fourm vdd pmos_lvt l=20n nfin=2 $ nor for four, drives a tg gate
Nnfour3 fourb four vss vss nmos_lvt l=20n nfin=1 $ static select, speed unimportant
Npfour3 fourb four vdd vdd pmos_lvt l=20n nfin=1 $ static select, speed unimportant

* preset transmission gates
Ntlo vlo lo vpre vss nmos_lvt l=20n nfin=64 $ about 0.2 kohm at mid-rail, ss_hot
Nptlo vlo lob vpre vdd pmos_lvt l=20n nfin=64 $ about 0.2 kohm at mid-rail, ss_hot
Ntmid vmid mid vpre vss nmos_lvt l=20n nfin=64 $ about 0.2 kohm at mid-rail, ss_hot
Nptmid vmid midb vpre vdd pmos_lvt l=20n nfin=64 $ about 0.2 kohm at mid-rail, ss_hot
Nthi vhi hi vpre vss nmos_lvt l=20n nfin=64 $ about 0.2 kohm at mid-rail, ss_hot
Npthi vhi hib vpre vdd pmos_lvt l=20n nfin=64 $ about 0.2 kohm at mid-rail, ss_hot
Ntfour vfour four vpre vss nmos_lvt l=20n nfin=64 $ about 0.2 kohm at mid-rail, ss_hot
Nptfour vfour fourb vpre vdd pmos_lvt l=20n nfin=64 $ about 0.2 kohm at mid-rail, ss_hot

* wire loads
cw1 pdb vss {0.15f*wire}
cw2 top vss {0.15f*wire}
cw3 vhi vss {0.15f*wire}
cw4 vtpre vss {2f*wire}
cw5 vfour vss {0.15f*wire}
cw6 vmid vss {0.15f*wire}
cw7 vlo vss {0.15f*wire}
cw8 vtap vss {0.15f*wire}
cw9 vp vss {0.15f*wire}
cw10 g vss {0.15f*wire}
cw11 src vss {0.15f*wire}
cw12 sense vss {0.15f*wire}
cw13 kick vss {0.15f*wire}
cw14 kmid vss {0.15f*wire}
cw15 sel1b vss {0.15f*wire}
cw16 sel0b vss {0.15f*wire}
cw17 lo vss {0.15f*wire}
cw18 lom vss {0.15f*wire}
cw19 lob vss {0.15f*wire}
cw20 mid vss {0.15f*wire}
cw21 midm vss {0.15f*wire}
cw22 midb vss {0.15f*wire}
cw23 hi vss {0.15f*wire}
cw24 him vss {0.15f*wire}
cw25 hib vss {0.15f*wire}
cw26 four vss {0.15f*wire}
cw27 fourm vss {0.15f*wire}
cw28 fourb vss {0.15f*wire}
.ends bias
