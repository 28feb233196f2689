* bamspreadclock sense comparator: noise of the first stage in hold, on the loop filter
.param vdd=0.7 rscale=1.0 cscale=1.0 wload=0.15f

* corner header and cells, written next to this deck by benches/sense_noise.py
.include corner.sp
.include cells.sp

* SUPPLY AND CLOCKS
* Both clocks low is the hold, with every zeroing switch open and the latch in reset.
Vsupply vdd 0 {vdd}
Vsample sample 0 0
Vcompare compare 0 0

* FILTER AND COMPARATOR
* The test source sits between the filter and the comparator's input, so the noise is referred
* to vctrl. The filter has no DC path, so vctrl is held at mid supply through 1 GOhm.
Xlpf vctrl vzero 0 lpf
Vinput vctrl sense_in dc 0 ac 1
Xsense sense_in sample compare sign vdd 0 qsense
Vlevel level 0 {vdd/2}
Rlevel level vctrl 1e9 noisy=0

* TRIP POINTS
* Each stage is held at its trip point through 1 GOhm from its output, in place of its open
* switch, which at 100 MHz loads its input less than the switch's own capacitance does.
Rtrip1 xsense.y1 xsense.x1 1e9 noisy=0
Rtrip2 xsense.y2 xsense.x2 1e9 noisy=0
Rtrip3 xsense.y3 xsense.x3 1e9 noisy=0

* The sweep runs past 2 GHz, since its points stop short of the end frequency.
.control
set filetype=binary
noise v(xsense.y1) vinput dec 20 50meg 2.3g 1
setplot previous
write qsense_noise.raw all

* FILTER ELEMENTS
* The driver sums these into R1, C1 and C2 and fails on an element of spice/lpf.sp that is not
* printed here.
print @r.xlpf.r1[resistance]
print @c.xlpf.c1[capacitance]
print @c.xlpf.c2[capacitance]
print @c.xlpf.cw_vctrl[capacitance]
print @c.xlpf.cw_zero[capacitance]
.endc
.end
