* bamspreadclock sense comparator on the loop filter, steps of vctrl across each hold window
.param vdd=0.7 rscale=1.0 cscale=1.0 wload=0.15f
.param vctrl_start=0.35
.param stop=20n max_step=10p

* corner header, cells and stimulus, written next to this deck by benches/qsense.py
.include corner.sp
.include cells.sp
.include qsense_stimulus.sp

* SUPPLY
Vsupply vdd 0 {vdd}

* FILTER AND COMPARATOR
* The steps come from Istep into vctrl, a charge in each hold window.
Xlpf vctrl vzero 0 lpf
Xsense vctrl sample compare sign vdd 0 qsense
.ic v(vctrl)={vctrl_start} v(vzero)={vctrl_start}

* The steps are a few microvolts on 0.35 V, so reltol is tightened to 3.5 uV there. A vntol of
* 1 nV left Newton with no operating point at ff_cold, so it stays at its default. Mismatch seeds
* 13 and 16 of the 78-device comparator ended every method of the operating point with every
* node NaN at tt. 100 GOhm on every node gets past both (1 TOhm only past seed 13), and it moves
* x1 by about 0.3 uV in a hold.
.options method=trap reltol=1e-5 abstol=1e-13 rshunt=1e11
.tran 1p {stop} 0 {max_step}
.save v(vctrl) v(sample) v(compare) v(sign) v(xsense.x3) v(xsense.y3) v(xsense.clock) i(vsupply)
.control
set filetype=binary
run
write qsense.raw
.endc
.end
