.include $PDK_ROOT/asap7/models/ngspice/7nm_SS.pm
.temp 125
.param vdd=0.665 rscale=1.2 cscale=1.2
