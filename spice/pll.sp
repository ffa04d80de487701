* mahclk top level
* the leaf blocks come from the cell netlist that each bench includes ahead of this file

.subckt pll vdd vss ref fb early late phi1 phi2 phi1d phi2d
+ cnt11 cnt10 cnt9 cnt8 cnt7 cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0
+ band5 band4 band3 band2 band1 band0 trim3 trim2 trim1 trim0 s3 s2 s1 s0 post1 post0
+ pump_en force vsel1 vsel0 cnt_en cnt_clr out_en pd track_en track_pre

* detector and pump
xpfd vdd vss ref fb up upb dn dnb early late pfd
xcp vdd vss up upb dn dnb trim3 trim2 trim1 trim0 pump_en ibias vctrl cp
xlf vdd vss vctrl force vpre lf
xbias vdd vss pd ibias vpre vsel1 vsel0 vmid vtpre vref vbn bias

* the ring's regulated top rail
xldo vdd vss pd vref vmid vbn vreg ldo

* tracking path
xtrack vdd vss vctrl vmid vtpre track_en track_pre vtrack track

* oscillator
xring vdd vss vreg vctrl vtrack band5 band4 band3 band2 band1 band0 ring ringb ring

* feedback divider
* the program counter's end-of-count pulse (fb) reloads the swallow counter
xpre vdd vss ring mc pre prescaler
xswallow vdd vss pre fb s3 s2 s1 s0 mc swallow
xprog vdd vss pre pd fb progcnt
xcal vdd vss pre cnt_en cnt_clr cnt11 cnt10 cnt9 cnt8 cnt7 cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 calcnt

* output path
xpost vdd vss ring post1 post0 out_en fout postdiv
xphase vdd vss fout out_en ph1 ph2 ph1d ph2d nonoverlap
xbuf vdd vss ph1 ph2 ph1d ph2d phi1 phi2 phi1d phi2d clkbuf

* long nets
cw_ref ref vss {2f*wire}
cw_fb fb vss {2f*wire}
cw_vctrl vctrl vss {2f*wire}
cw_ibias ibias vss {2f*wire}
cw_vtrack vtrack vss {2f*wire}
cw_vmid vmid vss {2f*wire}
cw_vtpre vtpre vss {2f*wire}
cw_vref vref vss {2f*wire}
cw_vbn vbn vss {2f*wire}
cw_vreg vreg vss {2f*wire}
cw_vpre vpre vss {2f*wire}
cw_ring ring vss {1f*wire}
cw_ringb ringb vss {1f*wire}
cw_pre pre vss {1f*wire}
cw_phi1 phi1 vss {5f*wire}
cw_phi2 phi2 vss {5f*wire}
cw_phi1d phi1d vss {5f*wire}
cw_phi2d phi2d vss {5f*wire}

* local nets
cw_up up vss {0.15f*wire}
cw_upb upb vss {0.15f*wire}
cw_dn dn vss {0.15f*wire}
cw_dnb dnb vss {0.15f*wire}
cw_mc mc vss {0.15f*wire}
cw_fout fout vss {0.15f*wire}
cw_ph1 ph1 vss {0.15f*wire}
cw_ph2 ph2 vss {0.15f*wire}
cw_ph1d ph1d vss {0.15f*wire}
cw_ph2d ph2d vss {0.15f*wire}
cw_early early vss {0.15f*wire}
cw_late late vss {0.15f*wire}
.ends pll
