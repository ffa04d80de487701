.subckt ring vdd vss vreg vctrl vtrack band5 band4 band3 band2 band1 band0 out outb

* the stages and taps run from vreg, the regulated top rail, and only the level shift and the output
* drivers from vdd; vreg moves with neither vdd nor the ring's load (ldo.sp)

* footer on the ring's ground
* the tracker regulates the ground rather than the supply, so every stage still rises to vreg and the
* varactors, which invert from the stage's high level, keep their c-v step on the ladder with the
* presets whatever vtrack does; the ladder's top and vreg come from one reference
Nfoot vgnd vtrack vss vss nmos_lvt l=80n nfin=64 $ four times the preset diode, long so it copies it in saturation
cdec vgnd vss {1p*cscale}
cw_vgnd vgnd vss {1f*wire}

* stage 1
Np1 s1 s3 vreg vreg pmos_lvt l=40n nfin=96 $ twice minimum length for flicker, sets the ring's charge per cycle
Nn1 s1 s3 vgnd vss nmos_lvt l=40n nfin=80 $ balances the pmos pull-up
Nvar1 vctrl s1 vctrl vss nmos_slvt l=160n nfin=23 $ varactor, slvt keeps its flat gain over vmid when cold
cw_s1 s1 vss {1f*wire}

* stage 2
Np2 s2 s1 vreg vreg pmos_lvt l=40n nfin=96 $ twice minimum length for flicker, sets the ring's charge per cycle
Nn2 s2 s1 vgnd vss nmos_lvt l=40n nfin=80 $ balances the pmos pull-up
Nvar2 vctrl s2 vctrl vss nmos_slvt l=160n nfin=23 $ varactor, slvt keeps its flat gain over vmid when cold
cw_s2 s2 vss {1f*wire}

* stage 3
Np3 s3 s2 vreg vreg pmos_lvt l=40n nfin=96 $ twice minimum length for flicker, sets the ring's charge per cycle
Nn3 s3 s2 vgnd vss nmos_lvt l=40n nfin=80 $ balances the pmos pull-up
Nvar3 vctrl s3 vctrl vss nmos_slvt l=160n nfin=23 $ varactor, slvt keeps its flat gain over vmid when cold
cw_s3 s3 vss {1f*wire}

* band gates from the rail
* the switches' on-resistance sits in series with the bank, so gates driven to vdd would carry vdd
* into the ring's frequency; two inverters on vreg give every gate the rail's level
Nbi5p bi5 band5 vreg vreg pmos_lvt l=20n nfin=1 $ static, one gate a bit
Nbi5n bi5 band5 vss vss nmos_lvt l=20n nfin=1 $ static, one gate a bit
Nbg5p bg5 bi5 vreg vreg pmos_lvt l=20n nfin=2 $ drives three switch gates
Nbg5n bg5 bi5 vss vss nmos_lvt l=20n nfin=2 $ drives three switch gates
cw_bi5 bi5 vss {0.15f*wire}
cw_bg5 bg5 vss {0.3f*wire}
Nbi4p bi4 band4 vreg vreg pmos_lvt l=20n nfin=1 $ static, one gate a bit
Nbi4n bi4 band4 vss vss nmos_lvt l=20n nfin=1 $ static, one gate a bit
Nbg4p bg4 bi4 vreg vreg pmos_lvt l=20n nfin=2 $ drives three switch gates
Nbg4n bg4 bi4 vss vss nmos_lvt l=20n nfin=2 $ drives three switch gates
cw_bi4 bi4 vss {0.15f*wire}
cw_bg4 bg4 vss {0.3f*wire}
Nbi3p bi3 band3 vreg vreg pmos_lvt l=20n nfin=1 $ static, one gate a bit
Nbi3n bi3 band3 vss vss nmos_lvt l=20n nfin=1 $ static, one gate a bit
Nbg3p bg3 bi3 vreg vreg pmos_lvt l=20n nfin=2 $ drives three switch gates
Nbg3n bg3 bi3 vss vss nmos_lvt l=20n nfin=2 $ drives three switch gates
cw_bi3 bi3 vss {0.15f*wire}
cw_bg3 bg3 vss {0.3f*wire}
Nbi2p bi2 band2 vreg vreg pmos_lvt l=20n nfin=1 $ static, one gate a bit
Nbi2n bi2 band2 vss vss nmos_lvt l=20n nfin=1 $ static, one gate a bit
Nbg2p bg2 bi2 vreg vreg pmos_lvt l=20n nfin=2 $ drives three switch gates
Nbg2n bg2 bi2 vss vss nmos_lvt l=20n nfin=2 $ drives three switch gates
cw_bi2 bi2 vss {0.15f*wire}
cw_bg2 bg2 vss {0.3f*wire}
Nbi1p bi1 band1 vreg vreg pmos_lvt l=20n nfin=1 $ static, one gate a bit
Nbi1n bi1 band1 vss vss nmos_lvt l=20n nfin=1 $ static, one gate a bit
Nbg1p bg1 bi1 vreg vreg pmos_lvt l=20n nfin=2 $ drives three switch gates
Nbg1n bg1 bi1 vss vss nmos_lvt l=20n nfin=2 $ drives three switch gates
cw_bi1 bi1 vss {0.15f*wire}
cw_bg1 bg1 vss {0.3f*wire}
Nbi0p bi0 band0 vreg vreg pmos_lvt l=20n nfin=1 $ static, one gate a bit
Nbi0n bi0 band0 vss vss nmos_lvt l=20n nfin=1 $ static, one gate a bit
Nbg0p bg0 bi0 vreg vreg pmos_lvt l=20n nfin=2 $ drives three switch gates
Nbg0n bg0 bi0 vss vss nmos_lvt l=20n nfin=2 $ drives three switch gates
cw_bi0 bi0 vss {0.15f*wire}
cw_bg0 bg0 vss {0.3f*wire}

* bank on stage 1
cbank1_5 s1 k1_5 {20f*cscale}
Nsw1_5 k1_5 bg5 vss vss nmos_lvt l=20n nfin=16 $ on resistance small against the bank capacitor
cw_k1_5 k1_5 vss {0.15f*wire}
cbank1_4 s1 k1_4 {10f*cscale}
Nsw1_4 k1_4 bg4 vss vss nmos_lvt l=20n nfin=8 $ on resistance small against the bank capacitor
cw_k1_4 k1_4 vss {0.15f*wire}
cbank1_3 s1 k1_3 {5f*cscale}
Nsw1_3 k1_3 bg3 vss vss nmos_lvt l=20n nfin=4 $ on resistance small against the bank capacitor
cw_k1_3 k1_3 vss {0.15f*wire}
cbank1_2 s1 k1_2 {2.5f*cscale}
Nsw1_2 k1_2 bg2 vss vss nmos_lvt l=20n nfin=2 $ on resistance small against the bank capacitor
cw_k1_2 k1_2 vss {0.15f*wire}
cbank1_1 s1 k1_1 {1.25f*cscale}
Nsw1_1 k1_1 bg1 vss vss nmos_lvt l=20n nfin=1 $ on resistance small against the bank capacitor
cw_k1_1 k1_1 vss {0.15f*wire}
cbank1_0 s1 k1_0 {0.625f*cscale}
Nsw1_0 k1_0 bg0 vss vss nmos_lvt l=20n nfin=1 $ on resistance small against the bank capacitor
cw_k1_0 k1_0 vss {0.15f*wire}

* bank on stage 2
cbank2_5 s2 k2_5 {20f*cscale}
Nsw2_5 k2_5 bg5 vss vss nmos_lvt l=20n nfin=16 $ on resistance small against the bank capacitor
cw_k2_5 k2_5 vss {0.15f*wire}
cbank2_4 s2 k2_4 {10f*cscale}
Nsw2_4 k2_4 bg4 vss vss nmos_lvt l=20n nfin=8 $ on resistance small against the bank capacitor
cw_k2_4 k2_4 vss {0.15f*wire}
cbank2_3 s2 k2_3 {5f*cscale}
Nsw2_3 k2_3 bg3 vss vss nmos_lvt l=20n nfin=4 $ on resistance small against the bank capacitor
cw_k2_3 k2_3 vss {0.15f*wire}
cbank2_2 s2 k2_2 {2.5f*cscale}
Nsw2_2 k2_2 bg2 vss vss nmos_lvt l=20n nfin=2 $ on resistance small against the bank capacitor
cw_k2_2 k2_2 vss {0.15f*wire}
cbank2_1 s2 k2_1 {1.25f*cscale}
Nsw2_1 k2_1 bg1 vss vss nmos_lvt l=20n nfin=1 $ on resistance small against the bank capacitor
cw_k2_1 k2_1 vss {0.15f*wire}
cbank2_0 s2 k2_0 {0.625f*cscale}
Nsw2_0 k2_0 bg0 vss vss nmos_lvt l=20n nfin=1 $ on resistance small against the bank capacitor
cw_k2_0 k2_0 vss {0.15f*wire}

* bank on stage 3
cbank3_5 s3 k3_5 {20f*cscale}
Nsw3_5 k3_5 bg5 vss vss nmos_lvt l=20n nfin=16 $ on resistance small against the bank capacitor
cw_k3_5 k3_5 vss {0.15f*wire}
cbank3_4 s3 k3_4 {10f*cscale}
Nsw3_4 k3_4 bg4 vss vss nmos_lvt l=20n nfin=8 $ on resistance small against the bank capacitor
cw_k3_4 k3_4 vss {0.15f*wire}
cbank3_3 s3 k3_3 {5f*cscale}
Nsw3_3 k3_3 bg3 vss vss nmos_lvt l=20n nfin=4 $ on resistance small against the bank capacitor
cw_k3_3 k3_3 vss {0.15f*wire}
cbank3_2 s3 k3_2 {2.5f*cscale}
Nsw3_2 k3_2 bg2 vss vss nmos_lvt l=20n nfin=2 $ on resistance small against the bank capacitor
cw_k3_2 k3_2 vss {0.15f*wire}
cbank3_1 s3 k3_1 {1.25f*cscale}
Nsw3_1 k3_1 bg1 vss vss nmos_lvt l=20n nfin=1 $ on resistance small against the bank capacitor
cw_k3_1 k3_1 vss {0.15f*wire}
cbank3_0 s3 k3_0 {0.625f*cscale}
Nsw3_0 k3_0 bg0 vss vss nmos_lvt l=20n nfin=1 $ on resistance small against the bank capacitor
cw_k3_0 k3_0 vss {0.15f*wire}

* taps, equal load on every stage
Ntp1 tap1 s1 vreg vreg pmos_lvt l=20n nfin=2 $ light tap keeps stage loading even
Ntn1 tap1 s1 vgnd vss nmos_lvt l=20n nfin=2 $ light tap keeps stage loading even
cw_tap1 tap1 vss {0.15f*wire}
Ntp2 tap2 s2 vreg vreg pmos_lvt l=20n nfin=2 $ light tap keeps stage loading even
Ntn2 tap2 s2 vgnd vss nmos_lvt l=20n nfin=2 $ light tap keeps stage loading even
cw_tap2 tap2 vss {0.15f*wire}
Ntp3 tap3 s3 vreg vreg pmos_lvt l=20n nfin=2 $ light tap keeps stage loading even
Ntn3 tap3 s3 vgnd vss nmos_lvt l=20n nfin=2 $ light tap keeps stage loading even
cw_tap3 tap3 vss {0.15f*wire}

* level shift to full swing
* tap3 only falls to vgnd, which moves with vtrack, so it is coupled through a capacitor into an
* inverter that a feedback resistor holds at its own threshold
cc_lvl tap3 lvlin {5f*cscale}
rfb_lvl lvl lvlin {40k*rscale}
Nlp lvl lvlin vdd vdd pmos_lvt l=20n nfin=2 $ self-biased receiver, light load on tap3
Nln lvl lvlin vss vss nmos_lvt l=20n nfin=2 $ self-biased receiver, light load on tap3
cw_lvlin lvlin vss {0.15f*wire}
cw_lvl lvl vss {0.15f*wire}

* output drivers
Nop out lvl vdd vdd pmos_lvt l=20n nfin=5 $ drives prescaler, post-divider and 1 fF wire
Non out lvl vss vss nmos_lvt l=20n nfin=4 $ drives prescaler, post-divider and 1 fF wire
Nip inv lvl vdd vdd pmos_lvt l=20n nfin=2 $ extra inversion for outb
Nin inv lvl vss vss nmos_lvt l=20n nfin=2 $ extra inversion for outb
cw_inv inv vss {0.15f*wire}
Nobp outb inv vdd vdd pmos_lvt l=20n nfin=5 $ same strength as the out driver
Nobn outb inv vss vss nmos_lvt l=20n nfin=4 $ same strength as the out driver
.ends ring
