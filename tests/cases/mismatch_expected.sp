.subckt sample vdd vss in out
* Nn0 out in vss vss nmos_lvt l=20n nfin=2
Np1 mid in vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,vth_sigma,1)} $ drives mid
Nn1 mid in vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vth_sigma,1)}
  nN2 out mid vss vss nmos_lvt l=40n nfin=2 delvtrand={agauss(0,vth_sigma,1)} ; long channel
Np2 out mid vdd vdd pmos_lvt delvtrand={agauss(0,vth_sigma,1)}
+ l=20n nfin=4 $ continued
NP3 out mid vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vth_sigma,1)} // slash comment
Nn3 out mid vss vss nmos_lvt l=20n nfin=2 delvtrand=0.01 $ fixed offset
Nn4 out mid vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vth_sigma,1)} $ delvtrand named only here
xinv vdd vss in x sample_inv
Rload out x {5k*rscale}
Cw mid vss {0.15f*wire}
.ends

.subckt sample_inv vdd vss in out
Np out in vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vth_sigma,1)} $ light
Nn out in vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vth_sigma,1)} $ light
.ends
