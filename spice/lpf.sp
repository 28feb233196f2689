.subckt lpf vctrl vss
R1 vctrl zero {6.3k*rscale} $ zero near 1.5 MHz, crossover 4.7 MHz at 2.1 GHz/V
C1 zero vss {16.6p*cscale}
C2 vctrl vss {1.66p*cscale} $ C1/10
Cw_vctrl vctrl vss {wload}
Cw_zero zero vss {wload}
.ends lpf
