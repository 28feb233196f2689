.subckt lpf vctrl vss
R1 vctrl zero {14.5k*rscale} $ zero near 1.4 MHz, crossover 4.8 MHz at 0.96 GHz/V
C1 zero vss {7.6p*cscale}
C2 vctrl vss {0.76p*cscale} $ C1/10
Cw_vctrl vctrl vss {wload}
Cw_zero zero vss {wload}
.ends lpf
