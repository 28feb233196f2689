.subckt div in nsel2 nsel1 nsel0 mod out vdd vss
.ends div
