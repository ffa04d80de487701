* behavioural ring and feedback divider for the settling run
* the tuning curve (ring frequency in GHz against vctrl at 20 mV spacing about vmid), the tracker's slope, the
* ring's charge on vctrl and the divider delay are fitted to block measurements at the same corner, and only
* ever stand in for ring.sp and the divider blocks in that run

.subckt ringdiv_behavioural vdd vss vctrl vtrack fb ring_ghz
+ params: m=24 delay=100p phase0=0 vtpre=0.35 kt=0 cring=0 ileak=0
+ v1=0.25 v2=0.27 v3=0.29 v4=0.31 v5=0.33 v6=0.35 v7=0.37 v8=0.39 v9=0.41 v10=0.43 v11=0.45
+ f1=5.5 f2=5.6 f3=5.7 f4=5.8 f5=5.9 f6=6 f7=6.1 f8=6.2 f9=6.3 f10=6.4 f11=6.5

* ring frequency, linear between the fitted points and beyond them, plus kt GHz a volt of vtrack off its preset
* ngspice takes pwl only as a whole expression, so the curve has a node of its own
bcurve curve_ghz vss v = pwl(v(vctrl), v1,f1, v2,f2, v3,f3, v4,f4, v5,f5, v6,f6, v7,f7, v8,f8, v9,f9, v10,f10, v11,f11)
bfreq ring_ghz vss v = v(curve_ghz) + kt*(v(vtrack)-vtpre)

* the ring's varactors and leakage on vctrl
cvar vctrl vss {cring}
ivar vctrl vss {ileak}

* feedback phase in fb cycles, on a 1 pF integrator
cphase phase vss 1p
bphase vss phase i = 1p*1e9*v(ring_ghz)/m
.ic v(phase)={phase0}

* a sine that rises through mid-rail at each whole phase, late by the divider delay
* a tanh-shaped edge stalls the time step, so the inverters below square the sine instead
bedge edge vss v = {0.5*vdd}*(1+sin(2*3.141592653589793*(v(phase)-delay*1e9*v(ring_ghz)/m)))

* squaring chain with real output edges
np1 sq1 edge vdd vdd pmos_lvt l=20n nfin=2 $ slow input, small to limit crowbar current
nn1 sq1 edge vss vss nmos_lvt l=20n nfin=2 $ matched to np1
np2 sq2 sq1 vdd vdd pmos_lvt l=20n nfin=2 $ gain stage
nn2 sq2 sq1 vss vss nmos_lvt l=20n nfin=2 $ matched to np2
np3 sq3 sq2 vdd vdd pmos_lvt l=20n nfin=4 $ sharpens the edge
nn3 sq3 sq2 vss vss nmos_lvt l=20n nfin=4 $ matched to np3
np4 fb sq3 vdd vdd pmos_lvt l=20n nfin=4 $ drives the detector's fb input and 2 fF of wire
nn4 fb sq3 vss vss nmos_lvt l=20n nfin=4 $ matched to np4
cw_sq1 sq1 vss {0.15f*wire}
cw_sq2 sq2 vss {0.15f*wire}
cw_sq3 sq3 vss {0.15f*wire}
.ends ringdiv_behavioural
