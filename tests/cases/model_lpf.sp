.subckt lpf vctrl vss
R1 vctrl zero {14.5k*rscale} $ zero near 1.4 MHz
C1 zero vss {7.6p*cscale}
C2 vctrl vss {0.76p*cscale}
Cw_vctrl vctrl vss {wload}
Cw_zero zero vss {wload}
.ends lpf
