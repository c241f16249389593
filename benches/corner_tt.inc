* Typical corner for running a bench by hand; signoff supplies its own
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rscale=1.0 cscale=1.0 wscale=1.0
