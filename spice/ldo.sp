.subckt ldo vdd vss pd vref vmid vbn vreg

* the ring's regulator: vreg is held at vref over 0.825, the ladder's own share at vref, so the ring's
* top rail sits at the ladder's top and moves with neither vdd nor the ring's load
* a fast loop with its dominant pole at vreg: the pass is a mirror of a diode that carries a small part
* of one input's current, so the gain ahead of the pass is modest and every node but vreg is fast; the
* diode is referred to vdd, so the pass gate follows vdd and the pass current does not, up to the loop's
* crossover, and beyond it the output capacitor holds vreg

* power-down
Npdi pdb pd vss vss nmos_lvt l=20n nfin=1 $ local inverter load
Nppdi pdb pd vdd vdd pmos_lvt l=20n nfin=1 $ local inverter load

* feedback divider, 0.825 and 0.415 of vreg, against vref and vmid
rfb1 vreg fb {1.75k*rscale} $ low impedance, its noise at vreg stays below the amplifier's
rfb2 fb fb2 {4.1k*rscale} $ 0.825 of vreg at fb
rfb3 fb2 vss {4.15k*rscale} $ 0.415 of vreg at fb2, the ladder's share at vmid

* bias: the reference core's unit gate sets the tail and the shunt sources
Ntail tl vbn vss vss nmos_lvt l=200n nfin=88 $ tail, 44 core units, about 40 uA
Nbs bs vbn vss vss nmos_lvt l=200n nfin=84 $ 42 core units into the shunt diode
Npbs bs bs vdd vdd pmos_lvt l=200n nfin=64 $ shunt bias diode
Nbsoff bs pdb vdd vdd pmos_lvt l=20n nfin=1 $ holds the shunt bias off while pd is high

* reference filter: the ladder's own loop is slow, so above a megahertz its top follows vdd; the filter
* keeps that from vreg where the loop would pass it on, and its 150 ns settles within the band search
rf vref vrf {50k*rscale} $ pole near 1 MHz with cf, noise 29 nV per root hertz below it
cf vrf vss {3p*cscale}

* input pair, the filtered reference on the side that drives the pass
Nin1 da vrf tl vss nmos_lvt l=200n nfin=48 $ input, wide for weak inversion, which leaves the tail its headroom
Nin2 db fb tl vss nmos_lvt l=200n nfin=48 $ input, wide for weak inversion, which leaves the tail its headroom
Nsha da bs vdd vdd pmos_lvt l=200n nfin=37 $ shunt, about 22 uA, a little more than the side's 20 uA, so the diode's current comes through the slow path and its gm is small
Nshb db bs vdd vdd pmos_lvt l=200n nfin=37 $ shunt of the other side, keeps the pair balanced
Nda da da vdd vdd pmos_lvt l=20n nfin=1 $ diode, about 1 uA, the pass is 300 of it
Ndb db db vdd vdd pmos_lvt l=20n nfin=1 $ diode of the other side, for balance
Ngoff da pdb vdd vdd pmos_lvt l=20n nfin=1 $ holds the pass off while pd is high

* slow path: an integrating amplifier adds to the diode's current, so the loop's gain at low
* frequencies is that of two stages while the fast path alone sets the crossover. Its pmos pair compares
* vmid with the same share of vreg, so its output is referred to vss, as is the gate that it drives
Npst st bs vdd vdd pmos_lvt l=200n nfin=4 $ tail, a sixteenth of the shunt bias, about 2.4 uA
Nsa sd vmid st vdd pmos_lvt l=200n nfin=8 $ input, long for offset
Nsb sl fb2 st vdd pmos_lvt l=200n nfin=8 $ input, long for offset
Nnsa sd sd vss vss nmos_lvt l=200n nfin=2 $ mirror diode
Nnsb sl sd vss vss nmos_lvt l=200n nfin=2 $ mirror copy, the integrator's output
cs sl vss {2p*cscale} $ puts the slow path's zero near 0.5 MHz, a decade and more below the crossover
Nsl da sl vss vss nmos_lvt l=200n nfin=4 $ supplies the 2 to 5 uA by which the shunt exceeds its side, with the integrator mid-range
Nsloff sl pd vss vss nmos_lvt l=20n nfin=1 $ holds the slow path off while pd is high

* pass and output capacitor
Npass vreg da vdd vdd pmos_lvt l=20n nfin=300 $ 300 diode units, weak inversion at the ring's 0.2 to 0.4 mA
cout vreg vss {100p*cscale} $ the loop's dominant pole and the ring's charge per cycle

* wire loads
cw1 pdb vss {0.15f*wire}
cw2 fb vss {0.15f*wire}
cw3 tl vss {0.15f*wire}
cw4 bs vss {0.15f*wire}
cw5 da vss {0.15f*wire}
cw6 db vss {0.15f*wire}
cw7 vrf vss {0.15f*wire}
cw11 fb2 vss {0.15f*wire}
cw8 st vss {0.15f*wire}
cw9 sd vss {0.15f*wire}
cw10 sl vss {0.15f*wire}
.ends ldo
