* bamspreadclock check of a written corner header's temperature
.include corner.sp
Vsupply supply 0 {vdd}
Rload supply 0 1k tc1=0.01
.op
.control
run
print i(vsupply)
.endc
.end
