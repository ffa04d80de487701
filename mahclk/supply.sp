* mahclk supply: the ring on its regulator, fed from vdd, at the lock point of M = 20
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../spice/bias.sp
.include ../spice/ldo.sp
.include ../spice/ring.sp
.param vdd=0.7 rscale=1.0 cscale=1.0 wire=1 vth_sigma=0.012
.temp 25

* what the bench sets: supply, lock point, footer start and an extra load on vreg
.param supply_v=0.7
.param vctrl_v=0.266
.param vtrack_v=0.358
.param vgnd_v=0.315
.param preload_a=150u
.param load_a=0
.param band5=0
.param band4=1
.param band3=0
.param band2=0
.param band1=1
.param band0=1

* supply, power-down and band code
vdd vdd 0 dc {supply_v} ac 1
vpd pd 0 0
vband5 band5 0 {band5*supply_v}
vband4 band4 0 {band4*supply_v}
vband3 band3 0 {band3*supply_v}
vband2 band2 0 {band2*supply_v}
vband1 band1 0 {band1*supply_v}
vband0 band0 0 {band0*supply_v}

* bias and ring regulator
xbias vdd 0 pd ibias vpre 0 0 vmid vtpre vref vbn bias
Nbd ibias ibias 0 0 nmos_lvt l=40n nfin=2 $ the pump's mirror diode
cw_ibias ibias 0 {2f*wire}
cw_vref vref 0 {2f*wire}
cw_vbn vbn 0 {2f*wire}
cw_vmid vmid 0 {2f*wire}
cw_vtpre vtpre 0 {2f*wire}
xldo vdd 0 pd vref vmid vbn vreg ldo
cw_vreg vreg 0 {2f*wire}
iload vreg 0 {load_a}

* the ring is held still for the operating point, so this source draws its running current then and
* hands it over as the ring starts; without it the regulator's slow path takes microseconds to take it up
iprime vreg 0 pwl(0 {preload_a} 0.2n 0)

* the ring on vreg through a sense source, vctrl and vtrack held as the filter and the hold capacitor hold them
vsense vreg vring 0
vctrl vctrl 0 {vctrl_v}
vtrack vtrack 0 {vtrack_v}
cw_vctrl vctrl 0 {2f*wire}
cw_vtrack vtrack 0 {2f*wire}
xring vdd 0 vring vctrl vtrack band5 band4 band3 band2 band1 band0 out outb ring
cw_out out 0 {1f*wire}
cload_out out 0 {3f*wire}
cw_outb outb 0 {1f*wire}

* one stage held low for the operating point, so the ring starts at once from a footer near its running level
.ic v(xring.s1)=0 v(xring.vgnd)={vgnd_v}

.option method=trap
.control
pre_osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
tran 4p 400n 0 4p
meas tran period trig v(out) val=0.35 rise=1000 targ v(out) val=0.35 rise=1500
meas tran vreg_avg avg v(vreg) from=300n to=400n
meas tran draw_avg avg i(vsense) from=300n to=400n
let ring_ghz = 500 / period / 1e9
print ring_ghz vreg_avg draw_avg
quit
.endc
.end
