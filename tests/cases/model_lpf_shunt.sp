.subckt lpf vctrl vzero vss
R1 vctrl vzero {14.5k*rscale}
Rleak vctrl vss 1meg
C1 vzero vss {7.6p*cscale}
C2 vctrl vss {0.76p*cscale}
.ends lpf
