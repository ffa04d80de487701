.subckt lf vdd vss vctrl force vpre

* filter
r1 vctrl mid {5k*rscale}
c1 mid vss {17p*cscale}
c2 vctrl vss {0.85p*cscale}

* preset switches
Nfi forceb force vss vss nmos_lvt l=20n nfin=2 $ drives 72 fins of switch gate
Npfi forceb force vdd vdd pmos_lvt l=20n nfin=3 $ drives 72 fins of switch gate
Nfm vpre force mid vss nmos_lvt l=20n nfin=64 $ c1 settles in about 100 ns through ladder and mux
Npfm vpre forceb mid vdd pmos_lvt l=20n nfin=64 $ c1 settles in about 100 ns through ladder and mux
Nfc vpre force vctrl vss nmos_lvt l=20n nfin=8 $ c2 only, mid does the rest through r1
Npfc vpre forceb vctrl vdd pmos_lvt l=20n nfin=8 $ c2 only, mid does the rest through r1

cw1 mid vss {0.15f*wire}
cw2 forceb vss {0.15f*wire}
.ends lf
