.subckt prescaler vdd vss in mc pre

* clock buffer
Nck1p ckb in vdd vdd pmos_lvt l=20n nfin=2 $ small load on the ring
Nck1n ckb in vss vss nmos_lvt l=20n nfin=2 $ small load on the ring
Nck2p ck ckb vdd vdd pmos_lvt l=20n nfin=5 $ sharp edge into eight clock gates
Nck2n ck ckb vss vss nmos_lvt l=20n nfin=5 $ sharp edge into eight clock gates

* first flop, q1 takes nor(q1, q2 and mc)
* x1 floats while the clock is high, so only the clock device and the slow mc device touch it
Nx1pq b1 q1d vdd vdd pmos_lvt l=20n nfin=3 $ three-high pull-up stack
Nx1p2 a1 q2d b1 vdd pmos_lvt l=20n nfin=3 $ three-high pull-up stack
Nx1pm a1 mc b1 vdd pmos_lvt l=20n nfin=3 $ three-high pull-up stack
Nx1pc x1 ck a1 vdd pmos_lvt l=20n nfin=3 $ three-high pull-up stack
Nx1nq x1 q1d vss vss nmos_lvt l=20n nfin=1 $ single device pull-down
Nx1nm x1 mc c1 vss nmos_lvt l=20n nfin=2 $ two-high pull-down
Nx1n2 c1 q2d vss vss nmos_lvt l=20n nfin=2 $ two-high pull-down
Ny1p y1 ck vdd vdd pmos_lvt l=20n nfin=2 $ precharge within half a cycle
Ny1nx y1 x1 d1 vss nmos_lvt l=20n nfin=3 $ fast evaluate limits the output dip
Ny1nc d1 ck vss vss nmos_lvt l=20n nfin=3 $ fast evaluate limits the output dip
Nq1p q1 y1 vdd vdd pmos_lvt l=20n nfin=3 $ drives the hold chain and the output, wire doubled
Nq1nc q1 ck e1 vss nmos_lvt l=20n nfin=3 $ drives the hold chain and the output, wire doubled
Nq1ny e1 y1 vss vss nmos_lvt l=20n nfin=3 $ drives the hold chain and the output, wire doubled

* second flop, q2 takes q1
Nx2pd a2 q1n vdd vdd pmos_lvt l=20n nfin=3 $ x2 rises within the low half-cycle at the rail
Nx2pc x2 ck a2 vdd pmos_lvt l=20n nfin=3 $ x2 rises within the low half-cycle at the rail
Nx2n x2 q1n vss vss nmos_lvt l=20n nfin=1 $ single device pull-down
Ny2p y2 ck vdd vdd pmos_lvt l=20n nfin=2 $ precharge within half a cycle
Ny2nx y2 x2 d2 vss nmos_lvt l=20n nfin=2 $ evaluate within half a cycle
Ny2nc d2 ck vss vss nmos_lvt l=20n nfin=2 $ evaluate within half a cycle
Nq2p q2 y2 vdd vdd pmos_lvt l=20n nfin=3 $ drives the hold chain, wire doubled
Nq2nc q2 ck e2 vss nmos_lvt l=20n nfin=3 $ drives the hold chain, wire doubled
Nq2ny e2 y2 vss vss nmos_lvt l=20n nfin=3 $ drives the hold chain, wire doubled

* hold delays
* a flop output falls as soon as the clock rises, while the next stage-one pull-up is still on,
* so every flop input is taken two or three inverters behind the flop outputs
Nd1ap q1b q1 vdd vdd pmos_lvt l=20n nfin=2 $ delay stage, fast against its wire
Nd1an q1b q1 vss vss nmos_lvt l=20n nfin=2 $ delay stage, fast against its wire
Nd1bp q1d q1b vdd vdd pmos_lvt l=20n nfin=3 $ drives the first flop and the flop-2 delay stage
Nd1bn q1d q1b vss vss nmos_lvt l=20n nfin=3 $ drives the first flop and the flop-2 delay stage
Nd1cp q1n q1d vdd vdd pmos_lvt l=20n nfin=2 $ delay stage into the wider x2 stage
Nd1cn q1n q1d vss vss nmos_lvt l=20n nfin=2 $ delay stage into the wider x2 stage
Nd2ap q2b q2 vdd vdd pmos_lvt l=20n nfin=2 $ delay stage, fast against its wire
Nd2an q2b q2 vss vss nmos_lvt l=20n nfin=2 $ delay stage, fast against its wire
Nd2bp q2d q2b vdd vdd pmos_lvt l=20n nfin=2 $ x1 settles within the low half-cycle at /3
Nd2bn q2d q2b vss vss nmos_lvt l=20n nfin=2 $ x1 settles within the low half-cycle at /3

* output, taken from q1 itself: pre and the mode control it starts come two inverters earlier than
* from q1d, in time for the mode decision at the rail
Nop preb q1 vdd vdd pmos_lvt l=20n nfin=2 $ light load on q1
Non preb q1 vss vss nmos_lvt l=20n nfin=2 $ light load on q1
Nprep pre preb vdd vdd pmos_lvt l=20n nfin=5 $ pre wire and three counter clocks
Npren pre preb vss vss nmos_lvt l=20n nfin=5 $ pre wire and three counter clocks

* wire load
cw_ckb ckb vss {0.15f*wire}
cw_ck ck vss {0.15f*wire}
cw_a1 a1 vss {0.15f*wire}
cw_b1 b1 vss {0.15f*wire}
cw_c1 c1 vss {0.15f*wire}
cw_x1 x1 vss {0.15f*wire}
cw_d1 d1 vss {0.15f*wire}
cw_y1 y1 vss {0.15f*wire}
cw_e1 e1 vss {0.15f*wire}
cw_q1 q1 vss {0.15f*wire}
cw_a2 a2 vss {0.15f*wire}
cw_x2 x2 vss {0.15f*wire}
cw_d2 d2 vss {0.15f*wire}
cw_y2 y2 vss {0.15f*wire}
cw_e2 e2 vss {0.15f*wire}
cw_q2 q2 vss {0.15f*wire}
cw_q1b q1b vss {0.15f*wire}
cw_q1d q1d vss {0.15f*wire}
cw_q1n q1n vss {0.15f*wire}
cw_q2b q2b vss {0.15f*wire}
cw_q2d q2d vss {0.15f*wire}
cw_preb preb vss {0.15f*wire}
.ends prescaler
