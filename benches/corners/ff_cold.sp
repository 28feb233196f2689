.include $PDK_ROOT/asap7/models/ngspice/7nm_FF.pm
.temp -40
.param vdd=0.735 rscale=0.8 cscale=0.8
