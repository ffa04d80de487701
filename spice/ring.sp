.subckt ring vdd vss vctrl vstarve band5 band4 band3 band2 band1 band0 out outb

* starving header
Nhead vring vstarve vdd vdd pmos_lvt l=20n nfin=640 $ drops about 3 % of vdd at full ring current
cw_vring vring vss {0.15f*wire}

* stage 1
Np1 s1 s3 vring vdd pmos_lvt l=60n nfin=160 $ long channel for flicker, sets ring power
Nn1 s1 s3 vss vss nmos_lvt l=60n nfin=128 $ matches the pmos pull-up
Nvar1 vctrl s1 vctrl vss nmos_lvt l=160n nfin=1300 $ varactor, long so the fixed overlap share stays small
cw_s1 s1 vss {1f*wire}

* stage 2
Np2 s2 s1 vring vdd pmos_lvt l=60n nfin=160 $ long channel for flicker, sets ring power
Nn2 s2 s1 vss vss nmos_lvt l=60n nfin=128 $ matches the pmos pull-up
Nvar2 vctrl s2 vctrl vss nmos_lvt l=160n nfin=1300 $ varactor, long so the fixed overlap share stays small
cw_s2 s2 vss {1f*wire}

* stage 3
Np3 s3 s2 vring vdd pmos_lvt l=60n nfin=160 $ long channel for flicker, sets ring power
Nn3 s3 s2 vss vss nmos_lvt l=60n nfin=128 $ matches the pmos pull-up
Nvar3 vctrl s3 vctrl vss nmos_lvt l=160n nfin=1300 $ varactor, long so the fixed overlap share stays small
cw_s3 s3 vss {1f*wire}

* bank on stage 1
cbank1_5 s1 k1_5 {176f*cscale}
Nsw1_5 k1_5 band5 vss vss nmos_lvt l=20n nfin=256 $ on resistance small against the bank capacitor
cw_k1_5 k1_5 vss {0.15f*wire}
cbank1_4 s1 k1_4 {88f*cscale}
Nsw1_4 k1_4 band4 vss vss nmos_lvt l=20n nfin=128 $ on resistance small against the bank capacitor
cw_k1_4 k1_4 vss {0.15f*wire}
cbank1_3 s1 k1_3 {44f*cscale}
Nsw1_3 k1_3 band3 vss vss nmos_lvt l=20n nfin=64 $ on resistance small against the bank capacitor
cw_k1_3 k1_3 vss {0.15f*wire}
cbank1_2 s1 k1_2 {22f*cscale}
Nsw1_2 k1_2 band2 vss vss nmos_lvt l=20n nfin=32 $ on resistance small against the bank capacitor
cw_k1_2 k1_2 vss {0.15f*wire}
cbank1_1 s1 k1_1 {11f*cscale}
Nsw1_1 k1_1 band1 vss vss nmos_lvt l=20n nfin=16 $ on resistance small against the bank capacitor
cw_k1_1 k1_1 vss {0.15f*wire}
cbank1_0 s1 k1_0 {5.5f*cscale}
Nsw1_0 k1_0 band0 vss vss nmos_lvt l=20n nfin=8 $ on resistance small against the bank capacitor
cw_k1_0 k1_0 vss {0.15f*wire}

* bank on stage 2
cbank2_5 s2 k2_5 {176f*cscale}
Nsw2_5 k2_5 band5 vss vss nmos_lvt l=20n nfin=256 $ on resistance small against the bank capacitor
cw_k2_5 k2_5 vss {0.15f*wire}
cbank2_4 s2 k2_4 {88f*cscale}
Nsw2_4 k2_4 band4 vss vss nmos_lvt l=20n nfin=128 $ on resistance small against the bank capacitor
cw_k2_4 k2_4 vss {0.15f*wire}
cbank2_3 s2 k2_3 {44f*cscale}
Nsw2_3 k2_3 band3 vss vss nmos_lvt l=20n nfin=64 $ on resistance small against the bank capacitor
cw_k2_3 k2_3 vss {0.15f*wire}
cbank2_2 s2 k2_2 {22f*cscale}
Nsw2_2 k2_2 band2 vss vss nmos_lvt l=20n nfin=32 $ on resistance small against the bank capacitor
cw_k2_2 k2_2 vss {0.15f*wire}
cbank2_1 s2 k2_1 {11f*cscale}
Nsw2_1 k2_1 band1 vss vss nmos_lvt l=20n nfin=16 $ on resistance small against the bank capacitor
cw_k2_1 k2_1 vss {0.15f*wire}
cbank2_0 s2 k2_0 {5.5f*cscale}
Nsw2_0 k2_0 band0 vss vss nmos_lvt l=20n nfin=8 $ on resistance small against the bank capacitor
cw_k2_0 k2_0 vss {0.15f*wire}

* bank on stage 3
cbank3_5 s3 k3_5 {176f*cscale}
Nsw3_5 k3_5 band5 vss vss nmos_lvt l=20n nfin=256 $ on resistance small against the bank capacitor
cw_k3_5 k3_5 vss {0.15f*wire}
cbank3_4 s3 k3_4 {88f*cscale}
Nsw3_4 k3_4 band4 vss vss nmos_lvt l=20n nfin=128 $ on resistance small against the bank capacitor
cw_k3_4 k3_4 vss {0.15f*wire}
cbank3_3 s3 k3_3 {44f*cscale}
Nsw3_3 k3_3 band3 vss vss nmos_lvt l=20n nfin=64 $ on resistance small against the bank capacitor
cw_k3_3 k3_3 vss {0.15f*wire}
cbank3_2 s3 k3_2 {22f*cscale}
Nsw3_2 k3_2 band2 vss vss nmos_lvt l=20n nfin=32 $ on resistance small against the bank capacitor
cw_k3_2 k3_2 vss {0.15f*wire}
cbank3_1 s3 k3_1 {11f*cscale}
Nsw3_1 k3_1 band1 vss vss nmos_lvt l=20n nfin=16 $ on resistance small against the bank capacitor
cw_k3_1 k3_1 vss {0.15f*wire}
cbank3_0 s3 k3_0 {5.5f*cscale}
Nsw3_0 k3_0 band0 vss vss nmos_lvt l=20n nfin=8 $ on resistance small against the bank capacitor
cw_k3_0 k3_0 vss {0.15f*wire}

* taps, equal load on every stage
Ntp1 tap1 s1 vdd vdd pmos_lvt l=20n nfin=2 $ light tap keeps stage loading even
Ntn1 tap1 s1 vss vss nmos_lvt l=20n nfin=2 $ light tap keeps stage loading even
cw_tap1 tap1 vss {0.15f*wire}
Ntp2 tap2 s2 vdd vdd pmos_lvt l=20n nfin=2 $ light tap keeps stage loading even
Ntn2 tap2 s2 vss vss nmos_lvt l=20n nfin=2 $ light tap keeps stage loading even
cw_tap2 tap2 vss {0.15f*wire}
Ntp3 tap3 s3 vdd vdd pmos_lvt l=20n nfin=2 $ light tap keeps stage loading even
Ntn3 tap3 s3 vss vss nmos_lvt l=20n nfin=2 $ light tap keeps stage loading even
cw_tap3 tap3 vss {0.15f*wire}

* output drivers
Nop out tap3 vdd vdd pmos_lvt l=20n nfin=5 $ drives prescaler, post-divider and 1 fF wire
Non out tap3 vss vss nmos_lvt l=20n nfin=4 $ drives prescaler, post-divider and 1 fF wire
Nip inv tap3 vdd vdd pmos_lvt l=20n nfin=2 $ extra inversion for outb
Nin inv tap3 vss vss nmos_lvt l=20n nfin=2 $ extra inversion for outb
cw_inv inv vss {0.15f*wire}
Nobp outb inv vdd vdd pmos_lvt l=20n nfin=5 $ same strength as the out driver
Nobn outb inv vss vss nmos_lvt l=20n nfin=4 $ same strength as the out driver
.ends ring
