.include $PDK_ROOT/asap7/models/ngspice/7nm_FF.pm
.temp -40
.param vdd=0.735 rscale=1.2 cscale=1.2
