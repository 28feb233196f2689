.subckt lpf vctrl vzero vss
R1 vctrl vzero {14.5k*rscale} $ zero near 1.4 MHz
C1 vzero vss {7.6p*cscale}
C2 vctrl vss {0.76p*cscale}
Cw_vctrl vctrl vss {wload}
Cw_zero vzero vss {wload}
.ends lpf
