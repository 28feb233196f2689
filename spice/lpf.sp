.subckt lpf vctrl vzero vss
R1 vctrl vzero {3.65k*rscale} $ zero near 1.5 MHz, crossover about 4.7 MHz at 3.6 GHz/V
C1 vzero vss {28.6p*cscale}
C2 vctrl vss {2.86p*cscale} $ C1/10
Cw_vctrl vctrl vss {wload}
Cw_zero vzero vss {wload}
.ends lpf
