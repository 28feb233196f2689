.subckt lpf vctrl vss
R1 vctrl zero {12.8k*rscale}
C1 zero vss {8.8p*cscale}
C2 vctrl vss {0.88p*cscale}
Cw_vctrl vctrl vss {wload}
Cw_zero zero vss {wload}
.ends lpf
