.subckt clkbuf in out vdd vss
.ends clkbuf
