* dsm_cosim on an analog clock: the modulator of benches/modulator.sp on a driven fb, 300 cycles
.param vdd=0.7 rscale=1 cscale=1 wload=0.15f
* corner header, cells with the kit buffer, and the modulator and its program, placed next to
* this deck by tests/test_cosim.py
.include corner.sp
.include cells.sp

* The kit buffer's 10 uohm straps turn rounding into currents above the default
* abstol, and at a 2 ps step Newton then takes ten times the iterations.
.options method=trap abstol=1e-10
Vdd vdd 0 {vdd}
Vclock source 0 pulse(0 {vdd} 1e-09 2e-11 2e-11 1.98e-09 4e-09)
Rclock source clock_in {1k*rscale}

* CLOCK DRIVER
Nclock_n1 clock_mid clock_in 0 0 nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nclock_p1 clock_mid clock_in vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nclock_n2 fb clock_mid 0 0 nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nclock_p2 fb clock_mid vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Cw_clock_in clock_in 0 {wload}
Cw_clock_mid clock_mid 0 {wload}
Cfb fb 0 {2f*cscale}

.include modulator.sp
Cmod mod 0 {2f*cscale}

.tran 10p 1.201e-06 0 100p
.control
set filetype=binary
save v(fb) v(mod)
run
write cosim.raw v(fb) v(mod)
.endc
.end
