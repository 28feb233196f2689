.include $PDK_ROOT/asap7/models/ngspice/7nm_SS.pm
.temp 125
.param vdd=0.665 rscale=0.8 cscale=0.8
