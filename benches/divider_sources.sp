* default of a run by hand: 120 input cycles at 6 GHz, 20 ns
Vphase phase 0 PWL(0 0 20e-9 753.9822368615503)
.param step=6.67p stop=20n
