* temperature of a corner that benches/ngspice.py writes from its values
.temp {temperature}
