.subckt vco vctrl band3 band2 band1 band0 vbias hold out vdd vss
.ends vco
