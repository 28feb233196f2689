* bamspreadclock cancellation DAC pulsed into a held vctrl, fed by the bias block and the pump's unit diode
.param vdd=0.7 rscale=1.0 cscale=1.0 wload=0.15f
.param vctrl_level=0.35
.param source_ohms=200
.param stop=8.5n max_step=20p

* corner header, cells and stimulus, written next to this deck by benches/qdac.py
.include corner.sp
.include cells.sp
.include qdac_stimulus.sp

* SUPPLY
Vdd vdd 0 {vdd}
Vpd pd 0 0
Vhold hold 0 0

* BIAS, PUMP AND AMPLIFIER
* Vunit carries the eight unit currents that the bias delivers into the pump's unit diode.
* The pump idles at N = 16 with up and dn low, its sources steered into dump.
Vunit bias_iu iu 0
Xbias pd 0 vdd 0 vdd 0 0 0 bias_iu iamp ical vbias vmid vdd 0 bias
Cw_vbias vbias 0 {wload}
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vicp3 icp3 0 {vdd}
Vicp2 icp2 0 {vdd}
Vicp1 icp1 0 0
Vicp0 icp0 0 0
Xcp up upb dn dnb icp3 icp2 icp1 icp0 hold vctrl dump iu vdd 0 cp
Xamp vctrl dump dump iamp vdd 0 cp_amp
Vctrl vctrl 0 {vctrl_level}

* DAC
* strobe, the code and the DAC's hold come from the stimulus through the output resistance of a
* logic gate, while the pump's hold stays low.
Rstrobe strobe_source strobe {source_ohms*rscale}
Rsign sign_source sign {source_ohms*rscale}
Rcode5 code5_source code5 {source_ohms*rscale}
Rcode4 code4_source code4 {source_ohms*rscale}
Rcode3 code3_source code3 {source_ohms*rscale}
Rcode2 code2_source code2 {source_ohms*rscale}
Rcode1 code1_source code1 {source_ohms*rscale}
Rcode0 code0_source code0 {source_ohms*rscale}
Rhold_dac hold_source dac_hold {source_ohms*rscale}
Xdac code5 code4 code3 code2 code1 code0 sign strobe dac_hold iu vctrl vdd 0 qdac

* The first point of the transient is the DC operating point, with strobe low. The zero
* detector's series stack has no DC path while the code is not 0, and at -40 C its leakage left
* no operating point, so 10 GOhm sits on every node as in the core's decks.
.options method=trap rshunt=1e10
.tran 1p {stop} 0 {max_step}
.control
set filetype=binary
run
write qdac.raw
.endc
.end
