.subckt pll_core ref pd hold band3 band2 band1 band0 icp3 icp2 icp1 icp0
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 cal_low cal_high nsel2 nsel1 nsel0 mod
+ dac5 dac4 dac3 dac2 dac1 dac0 dac_sign sense_sample sense_compare sense_sign fb clk_out vdd vss

* DETECTOR AND PUMP
xpfd ref fb pd up upb dn dnb vdd_pfd vss pfd
xcp up upb dn dnb icp3 icp2 icp1 icp0 hold vctrl dump iu vdd_cp vss cp
xamp vctrl dump dump iamp vdd_amp vss cp_amp
xlpf vctrl vzero vss lpf
xbias pd trim6 trim5 trim4 trim3 trim2 trim1 trim0 iu iamp ical vbias vmid vdd_bias vss bias

* CALIBRATION LEVELS
xvcal hold cal_low cal_high ical vmid vctrl vzero vdd_cal vss vcal

* CANCELLATION DAC AND SENSE
* The DAC copies its unit from the pump's own diode on iu and fires from the reference. Its
* output reaches vctrl through a zero-volt sensor, so that a bench can read its charge apart.
xqdac dac5 dac4 dac3 dac2 dac1 dac0 dac_sign ref hold iu dac_out vdd_dac vss qdac
Vdac_out dac_out vctrl 0
xqsense vctrl sense_sample sense_compare sense_sign vdd_sense vss qsense

* OSCILLATOR, DIVIDER AND BUFFER
xvco vctrl band3 band2 band1 band0 vbias hold ring vdd_vco vss vco
xdiv ring nsel2 nsel1 nsel0 mod pd fb vdd_div vss div
xbuf ring clk_out vdd_buf vss clkbuf
Cspine clk_out vss {20f*cscale}

* SUPPLY SENSORS
Vsupply_pfd vdd vdd_pfd 0
Vsupply_cp vdd vdd_cp 0
Vsupply_amp vdd vdd_amp 0
Vsupply_bias vdd vdd_bias 0
Vsupply_vco vdd vdd_vco 0
Vsupply_div vdd vdd_div 0
Vsupply_buf vdd vdd_buf 0
Vsupply_dac vdd vdd_dac 0
Vsupply_sense vdd vdd_sense 0
Vsupply_cal vdd vdd_cal 0
.ends pll_core
