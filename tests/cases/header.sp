.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.option seed=1 reltol=1e-4
.temp 25
.param vdd=0.7
.param rscale=1.0
.param cscale=1.0
.param wire=1
.param vth_sigma=0.012
