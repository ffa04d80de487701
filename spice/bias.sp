.subckt bias vdd vss pd ibias vpre vsel1 vsel0 vmid vtpre vref c1

* power-down controls
Npd1 pdb pd vss vss nmos_lvt l=20n nfin=2 $ local inverter load
Nppd1 pdb pd vdd vdd pmos_lvt l=20n nfin=2 $ local inverter load

* preset ladder on a regulated top
* the top does not follow vdd: a reference core sets vfb, and an error amplifier holds the ladder's
* pass device to it, so every tap, the pump's reference and the ring's regulator (vref and c1 are
* its ports, the reference and the current bias of that regulator) are
* fractions of a voltage that vdd does not move
Nphdr top hg vdd vdd pmos_lvt l=20n nfin=384 $ pass, weak inversion at 0.3 mA so it still has gain with 80 mV across it at 0.665 V
ctop top vss {5p*cscale}

* reference core, a beta multiplier in weak inversion run from the regulated top, so its own supply
* rejection is multiplied by the ladder loop's. Its ptat current runs through rt into a diode: the
* diode's fall with temperature is offset by the drop on rt. The core's resistance is part passive (rc)
* and part a triode device (nr) that does not follow the passive spread, so at low R the current rises
* less than 1/R and the drop on rt (a passive ratio to rc) falls by as much as the diode rises; the top
* stays within 0.572 to 0.582 V over the three corners and 0.553 to 0.597 V at the crossings
Nc1 c1 c1 vss vss nmos_lvt l=200n nfin=8 $ unit device of the multiplier, long for matching; eight fins at 4.5 uA keep about the density that the mirrors on c1 were sized to
Nc2 c2 c1 cs vss nmos_lvt l=200n nfin=64 $ eight units, n vt ln 8 across rc and nr
rc cs cr {11.25k*rscale} $ with nr about 4.5 uA at tt, weak inversion in every device of the core; the current is high for the core's noise at vreg
Nr cr top vss vss nmos_lvt l=500n nfin=8 $ triode from the top, about a third of the core's drop at tt (0.44 at ss_hot, 0.55 with R -20 %), long, eight fins for about 6.6 kohm at tt
Npc2 c2 c2 top top pmos_lvt l=200n nfin=32 $ mirror diode of the core
Npc1 c1 c2 top top pmos_lvt l=200n nfin=32 $ mirror copy into the unit device
Npc3 vc c2 top top pmos_lvt l=200n nfin=32 $ the core current into the reference diode
rt vc vd {15k*rscale} $ ptat drop, 66 mV at tt; sets the temperature slope, the top 15 mV higher at -40 C than at 125 C at ss, as the varactors' step rises when cold
Ncd vd vd vss vss nmos_lvt l=200n nfin=16 $ reference diode, weak inversion, 0.29 V
rst top c1 {20meg*rscale} $ start-up, tens of nanoamperes into the unit device leave no zero-current state
Nc1off c1 pd vss vss nmos_lvt l=20n nfin=1 $ holds the core off while pd is high
Nc2off c2 pdb top top pmos_lvt l=20n nfin=1 $ holds the core's mirror off while pd is high

* error amplifier of the ladder, vfb against the core voltage
Nat at c1 vss vss nmos_lvt l=200n nfin=8 $ tail, four times the core current
Na1 ad vfb at vss nmos_lvt l=200n nfin=8 $ input, long for offset
Na2 hg vc at vss nmos_lvt l=200n nfin=8 $ input, long for offset
Npa1 ad ad vdd vdd pmos_lvt l=200n nfin=4 $ mirror load
Npa2 hg ad vdd vdd pmos_lvt l=200n nfin=4 $ mirror load, drives the pass gate
cc hg vdd {3p*cscale} $ dominant pole on the pass gate, referred to vdd so the gate follows it; 3 pF settles the top after a preset step within the preset time at tt, ss_hot and ff_cold, though not at ss, -40 C, where the preset filter sags 1.02 % of its step at the end of the 200 ns run (doc/failures/supply-core-passive-spread.rst, doc/crossings.rst)

* start-up of the ladder's loop
* while the core is off its diode sits low, and lkick holds the pass on until the core's voltage
* rises, so the top reaches its level within the bias-settle state
rlkick vdd lkick {2meg*rscale} $ weak pull-up, under a microampere
Nlksense lkick vc vss vss nmos_lvt l=20n nfin=4 $ takes the kick low once the core's diode conducts
Nlkoff lkick pd vss vss nmos_lvt l=20n nfin=2 $ no kick while pd is high
Nlkick hg lkick vss vss nmos_lvt l=20n nfin=1 $ pulls the pass gate down
Nhoff hg pdb vdd vdd pmos_lvt l=20n nfin=2 $ holds the pass off while pd is high

* the varactors' flat gain lies lower on the regulated rail than it did on vdd, so vmid sits at 0.415
* of the top, and vhi 0.15 above it; vlo is only 0.135 below, because further down the pump's sink
* leaves its saturation. The gain tap sits 0.06 above vmid, so that ILSB over the gain step, which
* sets the loop gain after trim, is what it was on vdd
rl7 top vref {350*rscale} $ vref, 0.825 of the top, leaves the regulator's input pair and tail their headroom
rl6 vref vfb {432*rscale} $ vfb 0.609, the ladder's feedback tap, puts the top at 0.580 V at tt and 0.582 V at ss_hot
rl5 vfb vhi {88*rscale} $ vhi 0.565
rl4 vhi vfour {180*rscale} $ gain tap 0.475
rl3 vfour vmid {120*rscale} $ vmid 0.415
rl2 vmid vlo {270*rscale} $ vlo 0.28
rl8 vlo vtap {260*rscale} $ pump reference tap 0.15
rl1 vtap vss {300*rscale}

* reference, the 0.15 tap of the regulated top across rref, 5.3 uA at tt
* the current scales as the top over rscale, so Icp times R1 holds over the passive spread
Npd vp vp vdd vdd pmos_lvt l=80n nfin=12 $ mirror diode at the reference current, long for matching
Npa g vp vdd vdd pmos_lvt l=80n nfin=12 $ matches npd
Na g g vtap vss nmos_lvt l=80n nfin=8 $ vgs copy of nb, low density for headroom
Nb vp g src vss nmos_lvt l=80n nfin=8 $ follows vtap onto rref
rref src vss {16.3k*rscale} $ the tap is 0.086 V at tt, so the reference keeps its former 5.3 uA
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
cw29 lkick vss {0.15f*wire}
cw30 hg vss {0.15f*wire}
cw31 vfb vss {0.15f*wire}
cw32 cr vss {0.15f*wire}
cw33 vd vss {0.15f*wire}
.ends bias
