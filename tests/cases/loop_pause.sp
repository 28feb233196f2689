* loop pause case: pulses on the nets that a closed-loop run writes, paused by the bench
.csparam paused=0
.include loop_pause_run.sp
Vref ref 0 pulse(0 0.7 1n 20p 20p 1.98n 4n)
Vfb fb 0 pulse(0 0.7 1.2n 20p 20p 1.98n 4n)
Vmod mod 0 0
xcore ref fb core
.subckt core ref fb
Rup ref up 1k
Cup up 0 1f
Rdn fb dn 1k
Cdn dn 0 1f
Rvctrl up vctrl 10k
Cvctrl vctrl 0 10f
.ends core
.tran 1p 40n 0 10p
.control
set filetype=binary
save v(ref) v(fb) v(xcore.up) v(xcore.dn) v(xcore.vctrl) v(mod)
if paused = 0
  run
  write core.raw v(ref) v(fb) v(xcore.up) v(xcore.dn) v(xcore.vctrl) v(mod)
end
.endc
.end
