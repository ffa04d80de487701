.subckt pfd vdd vss ref fb up upb dn dnb early late

* edge flops, outputs active low
xfup vdd vss ref rst upl pfd_flop
xfdn vdd vss fb rst dnl pfd_flop

* reset, about 50 ps after both are up
Nr1 both upl vss vss nmos_lvt l=20n nfin=1 $ nor of both active-low flags
Nr2 both dnl vss vss nmos_lvt l=20n nfin=1 $ nor of both active-low flags
Nr3 rmid upl vdd vdd pmos_lvt l=20n nfin=2 $ nor of both active-low flags
Nr4 both dnl rmid vdd pmos_lvt l=20n nfin=2 $ nor of both active-low flags
xrd1 vdd vss both rd1 pfd_slow
xrd2 vdd vss rd1 rst pfd_fast

* complementary outputs
xoup vdd vss upl up upb pfd_split
xodn vdd vss dnl dn dnb pfd_split

* lock window, sampled about 200 ps after each edge, so that flags start near 120 ps of phase
xwr vdd vss ref refd pfd_window
xwf vdd vss fb fbd pfd_window
xlate vdd vss refd up late pfd_sample
xearly vdd vss fbd dn early pfd_sample

cw1 upl vss {0.15f*wire}
cw2 dnl vss {0.15f*wire}
cw3 rst vss {0.15f*wire}
cw4 both vss {0.15f*wire}
cw5 rmid vss {0.15f*wire}
cw6 rd1 vss {0.15f*wire}
cw7 refd vss {0.15f*wire}
cw8 fbd vss {0.15f*wire}
.ends pfd

.subckt pfd_flop vdd vss clk rst ql
Np1 m1 rst vdd vdd pmos_lvt l=20n nfin=2 $ precharge when not in reset
Np2 x clk m1 vdd pmos_lvt l=20n nfin=2 $ precharge while clk is low
Nn1 x rst vss vss nmos_lvt l=20n nfin=2 $ reset discharges x
Np3 ql x vdd vdd pmos_lvt l=20n nfin=2 $ reset lifts ql
Nn2 ql clk m2 vss nmos_lvt l=20n nfin=2 $ clk edge pulls ql low
Nn3 m2 x vss vss nmos_lvt l=20n nfin=2 $ clk edge pulls ql low

* keeper, so ql is static and the operating point is defined
Nn4 qk ql vss vss nmos_lvt l=20n nfin=1 $ keeper sense, light load
Np4 qk ql vdd vdd pmos_lvt l=20n nfin=1 $ keeper sense, light load
Nn5 ql qk vss vss nmos_lvt l=100n nfin=1 $ long and weak, loses to the flop
Np5 ql qk vdd vdd pmos_lvt l=100n nfin=1 $ long and weak, loses to the flop
cw1 m1 vss {0.15f*wire}
cw2 x vss {0.15f*wire}
cw3 m2 vss {0.15f*wire}
cw4 qk vss {0.15f*wire}
.ends pfd_flop

.subckt pfd_split vdd vss ql q qb
Nn1 a ql vss vss nmos_lvt l=20n nfin=1 $ first stage, light load
Np1 a ql vdd vdd pmos_lvt l=20n nfin=2 $ first stage, light load
Nn2 b a vss vss nmos_lvt l=20n nfin=2 $ second stage of the true path
Np2 b a vdd vdd pmos_lvt l=20n nfin=3 $ second stage of the true path
Nn3 q b vss vss nmos_lvt l=20n nfin=4 $ drives a pump input pair
Np3 q b vdd vdd pmos_lvt l=20n nfin=6 $ drives a pump input pair
Nn4 c ql vss vss nmos_lvt l=20n nfin=1 $ first stage of the inverted path
Np4 c ql vdd vdd pmos_lvt l=20n nfin=2 $ first stage of the inverted path
Nt1 c vdd d vss nmos_lvt l=20n nfin=2 $ pass gate, stands in for one inverter delay
Nt2 c vss d vdd pmos_lvt l=20n nfin=2 $ pass gate, stands in for one inverter delay
Nn5 qb d vss vss nmos_lvt l=20n nfin=4 $ drives a pump input pair
Np5 qb d vdd vdd pmos_lvt l=20n nfin=6 $ drives a pump input pair
Nn6 q qb vss vss nmos_lvt l=20n nfin=1 $ weak cross-couple aligns q and qb
Np6 q qb vdd vdd pmos_lvt l=20n nfin=1 $ weak cross-couple aligns q and qb
Nn7 qb q vss vss nmos_lvt l=20n nfin=1 $ weak cross-couple aligns q and qb
Np7 qb q vdd vdd pmos_lvt l=20n nfin=1 $ weak cross-couple aligns q and qb
cw1 a vss {0.15f*wire}
cw2 b vss {0.15f*wire}
cw3 c vss {0.15f*wire}
cw4 d vss {0.15f*wire}
.ends pfd_split

.subckt pfd_slow vdd vss in out
Nn1 out in vss vss nmos_lvt l=120n nfin=1 $ long channel sets about 20 ps a stage
Np1 out in vdd vdd pmos_lvt l=120n nfin=1 $ long channel sets about 20 ps a stage
.ends pfd_slow

.subckt pfd_fast vdd vss in out
Nn1 out in vss vss nmos_lvt l=20n nfin=2 $ drives both flops' reset gates
Np1 out in vdd vdd pmos_lvt l=20n nfin=3 $ drives both flops' reset gates
.ends pfd_fast

.subckt pfd_window vdd vss in out
xd1 vdd vss in w1 pfd_slow
xd2 vdd vss w1 w2 pfd_slow
xd3 vdd vss w2 w3 pfd_slow
xd4 vdd vss w3 w4 pfd_slow
xd5 vdd vss w4 w5 pfd_slow
xd6 vdd vss w5 w6 pfd_slow
xd7 vdd vss w6 w7 pfd_slow
xd8 vdd vss w7 out pfd_slow
cw1 w1 vss {0.15f*wire}
cw2 w2 vss {0.15f*wire}
cw3 w3 vss {0.15f*wire}
cw4 w4 vss {0.15f*wire}
cw5 w5 vss {0.15f*wire}
cw6 w6 vss {0.15f*wire}
cw7 w7 vss {0.15f*wire}
.ends pfd_window

.subckt pfd_sample vdd vss clk d q
Np1 a d vdd vdd pmos_lvt l=20n nfin=1 $ tspc input stage
Np2 n1 clk a vdd pmos_lvt l=20n nfin=1 $ tspc input stage, clock next to n1 against charge sharing
Nn1 n1 d vss vss nmos_lvt l=20n nfin=1 $ tspc input stage
Np3 n2 clk vdd vdd pmos_lvt l=20n nfin=1 $ tspc precharge stage
Nn2 n2 n1 b vss nmos_lvt l=20n nfin=1 $ tspc precharge stage
Nn3 b clk vss vss nmos_lvt l=20n nfin=1 $ tspc precharge stage
Np4 qb n2 vdd vdd pmos_lvt l=20n nfin=2 $ tspc output stage, beats the keeper
Nn4 qb clk c vss nmos_lvt l=20n nfin=2 $ tspc output stage, beats the keeper
Nn5 c n2 vss vss nmos_lvt l=20n nfin=2 $ tspc output stage, beats the keeper
Nn6 q qb vss vss nmos_lvt l=20n nfin=1 $ output buffer, light load
Np6 q qb vdd vdd pmos_lvt l=20n nfin=1 $ output buffer, light load
Nn7 qb q vss vss nmos_lvt l=100n nfin=1 $ long and weak, keeps qb static
Np7 qb q vdd vdd pmos_lvt l=100n nfin=1 $ long and weak, keeps qb static
cw1 a vss {0.15f*wire}
cw2 n1 vss {0.15f*wire}
cw3 n2 vss {0.15f*wire}
cw4 b vss {0.15f*wire}
cw5 qb vss {0.15f*wire}
cw6 c vss {0.15f*wire}
.ends pfd_sample
