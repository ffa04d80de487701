.subckt inverter vdd vss in out
Np out in vdd vdd pmos_lvt l=20n nfin=2 $ light cell, fast to simulate
Nn out in vss vss nmos_lvt l=20n nfin=2 $ light cell, fast to simulate
.ends
