.subckt pll_core ref pd hold band3 band2 band1 band0 icp3 icp2 icp1 icp0 nsel2 nsel1 nsel0 mod
+ fb clk_out vdd vss

* DETECTOR AND PUMP
xpfd ref fb up upb dn dnb vdd vss pfd
xcp up upb dn dnb icp3 icp2 icp1 icp0 hold vctrl dump iu vmid vdd vss cp
xamp vctrl dump dump iamp vdd vss cp_amp
xlpf vctrl vss lpf
xbias pd iu iamp vbias vmid vdd vss bias

* OSCILLATOR, DIVIDER AND BUFFER
xvco vctrl band3 band2 band1 band0 vbias hold ring vdd vss vco
xdiv ring nsel2 nsel1 nsel0 mod fb vdd vss div
xbuf ring clk_out vdd vss clkbuf
Cspine clk_out vss {20f*cscale}
.ends pll_core
